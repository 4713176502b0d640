# Run-time budget

CI must finish within 60 minutes on a two-core machine. This page gives the measured time of each step of `make check`, and the single-core time of each step on its own, for the four inverters at tt.

## CI

The run below is `.ci/run` on a clean export (`git archive`) of commit 7b9821d with `HOME` empty and a copy of the shared folder beside it, held to two cores with `taskset -c 0,1`. Other builds and runs held the machine's other cores throughout (a load average near 6 on eight cores), so they shared the memory and the disk. It ended in SIGNOFF PASS.

| step | time |
|---|---|
| `.ci/run` in all | 18 min 5 s |
| everything else (build, unit tests, device tables, SEU tables, sample Liberty and sample table, and signoff's own start) | 460 s |
| fault build, which fills the compiler cache of the planted faults (`make fault-build`) | 148 s |
| signoff `spec` (the `seu_playback` bench) | 402 s |
| signoff `faults` (a clean copy and three planted faults, each compiling only the files its patch touches) | 62 s |
| signoff `logic`, `liberty` and `arcs` together | 13 s |

signoff's `logic` and `arcs` checks took seconds on this machine, where signoff had run the same Liberty and netlists before. On a machine where signoff has never simulated these cells they can take longer, and that time was not measured here.

The run leaves some 42 minutes of the 60 for later cells, corners and temperatures. The playback is the largest item. The fault build compiles zoset a second time, because the normal build in `build/cmake` does not go through ccache. signoff copies its cache with the build folder, and each copy then configures its own fault build, compiles the patched files and links, which takes a few seconds before the focused playback.

## Playback on CI's cells

CI's bench now plays one cell of each kind and `zs_nand3_8` (`zs_inv_1`, `zs_nand2_1`, `zs_nor2_1` and `zs_nand3_8`, 18 input states). It took 1,362 s under `signoff run signoff/zoset.toml --only spec`, held to two cores with `taskset -c 0,1` and an empty cache, at commit 19cd1d6 with `[library]` listing the new cells as a change not committed. Its 5,823 direct transients took 1,100 s on the two workers, and the rest went to the model, which chooses and judges the points on one core. Other jobs ran on the machine's other cores meanwhile. The bench is 1,022 s longer than in the CI run above, so that run would take some 40 minutes with nothing else grown.

## Steps on one core

Each step was run alone on one core (`taskset -c N`) with an empty cache, timed by the wall clock around each command. The first rows were measured on a clean clone of commit d78864a, the device tables and SEU tables again at commit 5f4f961, where the stack tables reach past the rail, and the playback at commit 8a789b2.

| step | command | time |
|---|---|---|
| build (zoset and the unit tests) | `cmake --build build/cmake -j 1` | 313 s |
| unit tests | `ctest -j 1` | 4.3 s |
| device tables, four inverters, tt, 25 C, swept up to 200 steps past each rail (5f4f961) | `zoset --workers 1 --no-cache characterise` | 6.1 s |
| SEU tables, four inverters, 101,400 rows each, all in converged mode (5f4f961) | `zoset --workers 1 table` | 26 s |
| sample SEU table of `zs_inv_1` | `zoset --workers 1 table --grid sample` | 0.1 s |
| Liberty, four inverters, 940 grid points and two edges each | `zoset --workers 1 --no-cache liberty` | 205 s |
| playback bench, four inverters, seed 1, 2,633 transients (8a789b2) | `zoset --workers 1 --no-cache playback` | 618 s, of which 581 s in ngspice |
| focused playback of `zs_inv_1` | `zoset --workers 1 --no-cache playback --focused` | 12 s |

The playback runs one ngspice session per cell and input state, so its eight sessions spread over every worker. Besides the direct runs it spends some 40 s on one core in the model, mostly in the lookups that choose the charges of the lookup points.

`make calibrate` plays back five seeds with four lookup and five estimate shapes per cell, some 4,000 transients each. At commit 1766311 it took 26 minutes on six workers, tables included. It is not part of CI.

## Per run

| item | measured | run |
|---|---|---|
| one characterisation session of the four inverters | 1.9 s with the tt section's files included one by one, 8.9 s with `.lib` on the whole library | `zoset characterise` before and after the change, with the cache emptied |
| one strike transient, direct | 0.22 s on average, model loads included | the single-core playback above (2,633 transients in 581 s) |
| one estimate | 4.9 us paper, 44 us converged, 1.34 ms node, after a stack fit of 26 to 30 us made once per state | `zoset estimate --repeat 2000` (200 in node mode) on `zs_inv_1` A=1, 5 fF, the paper's stimulus, one core, commit 5f4f961 |
