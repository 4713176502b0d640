# Run-time budget

CI must finish within 60 minutes on a two-core machine. This page gives the measured time of each step of `make check`, and the single-core time of each step on its own, for the four inverters at tt.

## CI

Runs of `.ci/run` were made on clean clones with `HOME` empty and a copy of the shared folder beside the clone, on all eight cores of the machine or held to two with `taskset -c 0,1`. Every run ended in SIGNOFF PASS.

| step | commit abe93f7, 8 cores | commit d78864a, 2 cores | commit ff14a27, 2 cores |
|---|---|---|---|
| `.ci/run` in all | 12 min 24 s | 21 min 2 s | 17 min 16 s |
| signoff `spec` (the `seu_playback` bench) | 138 s | 234 s | 192 s |
| signoff `faults` (three planted faults, each with its own build and focused playback) | 387 s | 572 s | 554 s |
| signoff `logic`, `liberty` and `arcs` together | 5 s | 13 s | 16 s |

The SEU tables of commits abe93f7 and d78864a served three states in node mode, and those of ff14a27 are all in converged mode, so the table step fell from minutes to seconds.

signoff's `logic` and `arcs` checks took seconds in both runs, because signoff reused the results of its earlier runs of the same Liberty and netlists on this machine. On a machine where signoff has never simulated these cells they take longer, and that time was not measured here.

The last two-core run leaves some 43 minutes of the 60 for later cells, corners and temperatures. The playback and the planted faults are the largest items, and the faults grow with the number of cells only through the build of their binaries.

## Steps on one core

Each step was run alone with `taskset -c 2` on a clean clone of commit d78864a, with an empty cache, timed by the wall clock around each command. The SEU tables were timed again at commit ff14a27 (`taskset -c 5`), where every state is in converged mode.

| step | command | time |
|---|---|---|
| build (zoset and the unit tests) | `cmake --build build/cmake -j 1` | 313 s |
| unit tests | `ctest -j 1` | 4.3 s |
| device tables, four inverters, tt, 25 C | `zoset --workers 1 characterise` | 1.5 s |
| SEU tables, four inverters, 92,950 rows each, three states in node mode (d78864a) | `zoset --workers 1 table` | 265 s |
| SEU tables, four inverters, 101,400 rows each, all in converged mode (ff14a27) | `zoset --workers 1 table` | 21 s |
| sample SEU table of `zs_inv_1` | `zoset --workers 1 table --grid sample` | 0.1 s |
| Liberty, four inverters, 940 grid points and two edges each | `zoset --workers 1 --no-cache liberty` | 205 s |
| playback bench, four inverters | `zoset --workers 1 --no-cache playback` | 434 s |
| focused playback of `zs_inv_1` | `zoset --workers 1 --no-cache playback --focused` | 12 s |

The rebuilt Liberty and sample table were byte for byte equal to the committed ones.

Node mode is slow in a table because it bisects Qcrit with RK4 at every load and pulse shape. A state served by it costs about a minute on one core.

## Per run

| item | measured | run |
|---|---|---|
| one characterisation session of the four inverters | 1.9 s with the tt section's files included one by one, 8.9 s with `.lib` on the whole library | `zoset characterise` before and after the change, with the cache emptied |
| one strike transient, direct | 0.22 s on average, model loads included | the single-core playback above (1931 transients in 427 s) |
| one estimate | 6 us paper, 38 us converged, 1.5 ms node, after a stack fit of 28 us made once per state | `zoset estimate --repeat 2000` on `zs_inv_1` A=1, 5 fF, the paper's stimulus, commit ff14a27 |
