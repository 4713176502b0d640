# Run-time budget

CI must finish within 60 minutes on a two-core machine. This page gives the measured time of each step of `make check` with the 16 cells, and the time of single steps measured on their own.

## CI

The run below is `.ci/run` on a clean clone of commit 909bd08 with `HOME` empty and a copy of the shared folder beside it, held to two cores with `taskset -c 0,1`. For its whole length the playbacks of `make calibrate` held five other cores and a full playback two more, so the run shared the memory and the disk with a loaded machine. It ended in SIGNOFF FAIL, because the bench's count rule still asked for points in the state that the table leaves out (`zs_nand3_8` `A&B&!C`), which commit 97b6a55 mends. Every step ran to its end, so its times are those of a passing run.

| step | time |
|---|---|
| `.ci/run` in all | 39 min 45 s |
| everything before signoff's checks: build through ccache, unit tests, device tables and SEU tables of the four bench cells, the Liberty of the 16 cells, the sample table, the fault build and signoff's own start | 1,155 s |
| signoff `spec` (the `seu_playback` bench on `zs_inv_1`, `zs_nand2_1`, `zs_nor2_1` and `zs_nand3_8`) | 1,062 s |
| signoff `faults` (a clean copy, three code faults each compiling only its patched files, and the NAND3 netlist fault judged by `arcs`) | 77 s |
| signoff `logic`, `liberty`, `arcs` and `rebuilt` together | 91 s |

The run leaves some 20 minutes of the 60. The bench and the Liberty are the largest items, and both grow with the cells. signoff's `logic` and `arcs` took 32 s and 54 s here, where signoff had simulated the same cells before, and on a machine where it never has they can take longer, which was not measured.

## Single steps on two workers

| step | command | time | run |
|---|---|---|---|
| Liberty of the 16 cells, 11,412 transients, the largest step 1/2000 of each run | `zoset --workers 2 --no-cache liberty` | 998 s | the code of commit 5befdf9, two workers |
| the same for `zs_inv_1`, `zs_nand2_1`, `zs_nor2_4` and `zs_nand3_8` with the largest step 1/2000 and 1/500 | `zoset --workers 4 --no-cache liberty` | 135 s and 62 s on four workers, tables within 0.3% | commit 3eb5ed2 |
| the bench on CI's four cells, 5,823 transients at a 0.5 ps largest step | `signoff run signoff/zoset.toml --only spec` | 1,362 s, 1,100 s of it in ngspice | commit 19cd1d6 |
| playback of `zs_inv_1` and `zs_nand2_1` with a largest step of 0.5, 1 and 2 ps | `zoset --workers 4 --no-cache playback` | 249 s, 195 s and 149 s on four workers | commit 08d66ab |
| device tables of `zs_inv_1`, `zs_nand2_1`, `zs_nor2_1` and `zs_nand3_1`, one session per cell | `zoset --workers 1 characterise` | 21.8 s on one worker | commit d60b9c6 |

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
