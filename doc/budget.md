# Run-time budget

CI must finish within 60 minutes on a two-core machine. This page gives the measured time of each step of `make check` with the 16 cells, and the time of single steps measured on their own.

## CI

CI's bench plays `zs_inv_1`, `zs_nand2_1`, `zs_nor2_1`, `zs_nand3_1` and `zs_nand3_8`, 23 served input states on eight pulse shapes each, and every kept case of those cells, 81 in all and 20 of them in their three left-out states. The runs below are `.ci/run` on a clean clone with `HOME` empty and a copy of the shared folder beside it.

| step | two cores, commit 4c6ac77 | six cores, commit 4c6ac77 | two cores, commit 257e35c | six cores, commit 257e35c | two cores, commit 294834b | six cores, commit 294834b | two cores, commit 3c0596c | two cores, commit 8b2cf6c |
|---|---|---|---|---|---|---|---|---|
| `.ci/run` in all | 38 min 52 s | 16 min 24 s | 22 min 33 s | 9 min 11 s | 43 min 39 s | 18 min 20 s | 45 min 9 s | 40 min 27 s |
| `make check` | 2,332 s | 983 s | 1,353 s | 551 s | 2,619 s | 1,100 s | 2,709 s | 2,427 s |
| everything before signoff's checks: build through ccache, unit tests, device tables and SEU tables of the five bench cells, the Liberty of the 16 cells, the sample table, the fault build and signoff's own start | about 1,090 s | about 470 s | about 640 s | about 260 s | about 1,330 s | about 540 s | about 1,215 s | about 1,170 s |
| signoff `spec`: the `seu_playback` bench and the `flow` bench beside it (two designs on two Liberties, 68 ngspice runs) | 956 s | 400 s | 562 s | 210 s | 985 s | 388 s | 1,162 s | 1,182 s |
| signoff `faults` (a clean copy, three code faults each compiling only its patched files, and the NAND3 netlist fault judged by `arcs`) | 65 s | 37 s | 36 s | 24 s | 66 s | 44 s | 83 s | 68 s |
| signoff `logic`, `liberty`, `arcs` and `rebuilt` | beside `spec` | beside `spec` | beside `spec` | beside `spec` | beside `spec` | beside `spec` | beside `spec` | beside `spec` |
| the kit reference: `make kitref-sample` (four cells with internal power) and `signoff run signoff/kitref.toml` | 202 s and 24 s | 70 s and 10 s | 99 s and 13 s | 47 s and 7 s | 210 s and 22 s | 87 s and 12 s | 219 s and 28 s | not run |

The two-core runs were held to cores 0 and 1 with `taskset`. Those of 4c6ac77, whose bench adds the grid's corner shape (1 fF, 10/10 ps) to every cell and holds 81 kept cases, ran side by side with its six-core run on cores 2 to 7 from the same start on an otherwise idle machine, so the two-core run had the machine to itself for its last 22 minutes; both ended in SIGNOFF PASS, and signoff's `logic` and `arcs` took 467 s and 490 s beside `spec` in the two-core run. The two-core run of 4c6ac77 leaves 21 minutes of the 60. Those of 257e35c, with the SEU tables on 49 charges, ran side by side with its six-core run on cores 2 to 7 from the same start, on a machine that was idle but for three `zoset probe` runs on one worker each during their first minutes; both ended in SIGNOFF PASS. signoff's `logic` and `arcs` took 323 s and 341 s beside `spec` in the two-core run and 4 s and 6 s in the six-core run, as signoff printed them, and the Liberty of the 16 cells (14,530 transients) took about 5 minutes on two cores. The two-core run of 257e35c leaves 37 minutes of the 60. Those of 294834b and its six-core run on cores 2 to 7 ran side by side from the same start, so the two-core run had the machine to itself for its last 28 minutes. That of 3c0596c ran on a machine that was idle but for a `make kit-seu` of 2 min 35 s on cores 2 to 7 during its build, and that of 8b2cf6c while other jobs (Liberty and playback runs) kept the other six cores busy. Every run ended in SIGNOFF PASS. The steps before signoff's checks are `make check` less signoff's own times, read from the times of the files each step writes. signoff runs its checks side by side, so `logic` and `arcs` overlap the two benches and have no time of their own. The two-core run of 294834b leaves 16 minutes of the 60. Its Liberty of the 16 cells took 14,530 transients with the geometric-centre check, and its bench holds the kept cases of the grid's corner. The two-core runs of b6d818e and a9cd1dd, before the flow, took 28 min 42 s and 29 min 53 s, and that of commit f1bdc7c, before those sessions, 33 min 0 s with the bench at 857 s on an otherwise idle machine.

The run of commit 909bd08 on two cores, before the charge curves, took 39 min 45 s with a bench of 18 states (1,062 s) on a loaded machine. Its steps before signoff's checks, the Liberty of the 16 cells among them, took 1,155 s.

## Single steps on two workers

| step | command | time | run |
|---|---|---|---|
| Liberty of the 16 cells, 11,412 transients, the largest step 1/2000 of each run | `zoset --workers 2 --no-cache liberty` | 998 s | the code of commit 5befdf9, two workers |
| the same for `zs_inv_1`, `zs_nand2_1`, `zs_nor2_4` and `zs_nand3_8` with the largest step 1/2000 and 1/500 | `zoset --workers 4 --no-cache liberty` | 135 s and 62 s on four workers, tables within 0.3% | commit 3eb5ed2 |
| the bench on CI's four cells, 5,823 transients at a 0.5 ps largest step | `signoff run signoff/zoset.toml --only spec` | 1,362 s, 1,100 s of it in ngspice | commit 19cd1d6 |
| playback of `zs_inv_1` and `zs_nand2_1` with a largest step of 0.5, 1 and 2 ps | `zoset --workers 4 --no-cache playback` | 249 s, 195 s and 149 s on four workers | commit 08d66ab |
| device tables of `zs_inv_1`, `zs_nand2_1`, `zs_nor2_1` and `zs_nand3_1`, one session per cell | `zoset --workers 1 characterise` | 21.8 s on one worker | commit d60b9c6 |
| device tables of `zs_inv_1` with its charge curves | `zoset --workers 1 --no-cache characterise` | 3.6 s | commit 677e6c8 |
| the full playback of the 16 cells, seed 201, tables included | `make playback-full JOBS=4` | 23 min 52 s on four cores | commit af110a9 |
| the kit's NAND2 beside `zs_nand2_1`: device tables of three cells, two SEU tables and their playback with seed 1, 2,526 transients | `make kit-seu JOBS=2` | 5 min 26 s on cores 4 and 5 of a shared machine, the direct runs 284.5 s | commit c46bf20 |
| the calibration, five seeds on CI's five cells, two workers each | `make -j5 calibrate JOBS=8 CALIBRATION_JOBS=2` | 27 min 54 s on eight cores | commit 7a2e3a4 |
| Liberty of the 15 kit cells of the kit reference, 15,550 transients | `make kitref JOBS=2`, held to two cores with `taskset` | 1,619 s | the code of commit 1e94088 |
| the kit reference's sample, `inv_2`, `nand2_1`, `nor2_2` and `nand3_1`, 3,934 transients | `zoset --workers 2 --no-cache liberty` on those cells, held to two cores | 237 s | the code of commit 1e94088 |
| both kit libraries with internal power and its energy check, every run afresh | `make kitref-views JOBS=4`, held to four cores | 14 min 0 s | commit c5f6d94, whose libraries 9654d59 commits |
| the kit's NAND2 beside `zs_nand2_1`, as above | `make kit-seu JOBS=6`, on cores 2 to 7 while CI's build ran on cores 0 and 1 | 2 min 35 s | commit 3c0596c |
| `signoff run signoff/kitref.toml` whole, on the committed kit library | `signoff run signoff/kitref.toml -j 2`, held to two cores | 37 s | commit 6147bd2 |
| device tables of the 15 kit cells at tt and 25 C | `zoset --workers 1 characterise --descriptions cells/kit/cells.json`, held to one core | 632 s on one worker | the code of commit 1e94088 |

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

The playback runs one ngspice session per cell and input state, so its sessions spread over every worker. Its point drawing looks the tables up through one index per table, built once, and for `zs_nand3_1` it took 7.8 s before the first ngspice run, against 148 s when each lookup rebuilt the state's grid (`zoset --workers 2 playback --cells zs_nand3_1 --kept ''`, up to the line that starts the ngspice sessions, commit af6f5a6 against a898a3e).

`make calibrate` plays back five seeds with four lookup and five estimate shapes per cell, some 4,000 transients each. At commit 1766311 it took 26 minutes on six workers, tables included. It is not part of CI.

## Per run

| item | measured | run |
|---|---|---|
| one characterisation session of the four inverters | 1.9 s with the tt section's files included one by one, 8.9 s with `.lib` on the whole library | `zoset characterise` before and after the change, with the cache emptied |
| one strike transient, direct | 0.22 s on average, model loads included | the single-core playback above (2,633 transients in 581 s) |
| one estimate | 4.9 us paper, 44 us converged, 1.34 ms node, after a stack fit of 26 to 30 us made once per state | `zoset estimate --repeat 2000` (200 in node mode) on `zs_inv_1` A=1, 5 fF, the paper's stimulus, one core, commit 5f4f961 |
