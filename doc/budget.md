# Run-time budget

CI must finish within 60 minutes on a two-core machine. This page gives the measured time of each step of `make check`, and the single-core time of each step on its own, for the four inverters at tt.

## CI

Two runs of `.ci/run` were made on clean clones with `HOME` empty and a copy of the shared folder beside the clone. The first ran on all eight cores of the machine (commit abe93f7). The second was held to two cores with `taskset -c 0,1` (commit d78864a). Both ended in SIGNOFF PASS with the same playback figures.

| step | 8 cores | 2 cores |
|---|---|---|
| `.ci/run` in all | 12 min 24 s | 21 min 2 s |
| signoff `spec` (the `seu_playback` bench, 1931 transients) | 138 s | 234 s |
| signoff `faults` (three planted faults, each with its own build and focused playback) | 387 s | 572 s |
| signoff `logic`, `liberty` and `arcs` together | 5 s | 13 s |

signoff's `logic` and `arcs` checks took seconds in both runs, because signoff reused the results of its earlier runs of the same Liberty and netlists on this machine. On a machine where signoff has never simulated these cells they take longer, and that time was not measured here.

The two-core run leaves some 39 minutes of the 60 for later cells, corners and temperatures. The playback and the planted faults are the largest items, and the faults grow with the number of cells only through the build of their binaries.

## Steps on one core

Each step was run alone with `taskset -c 2` on a clean clone of commit d78864a, with an empty cache, timed by the wall clock around each command.

| step | command | time |
|---|---|---|
| build (zoset and the unit tests) | `cmake --build build/cmake -j 1` | 313 s |
| unit tests | `ctest -j 1` | 4.3 s |
| device tables, four inverters, tt, 25 C | `zoset --workers 1 characterise` | 1.5 s |
| SEU tables, four inverters, 92,950 rows each | `zoset --workers 1 table` | 265 s |
| sample SEU table of `zs_inv_1` | `zoset --workers 1 table --grid sample` | 0.1 s |
| Liberty, four inverters, 940 grid points and two edges each | `zoset --workers 1 --no-cache liberty` | 205 s |
| playback bench, four inverters | `zoset --workers 1 --no-cache playback` | 434 s |
| focused playback of `zs_inv_1` | `zoset --workers 1 --no-cache playback --focused` | 12 s |

The rebuilt Liberty and sample table were byte for byte equal to the committed ones.

Most of the table time is node mode, which serves the output-high states of `zs_inv_2`, `zs_inv_4` and `zs_inv_8` and bisects Qcrit with RK4 at every load and pulse shape. The converged mode writes a whole table in about 2 s.

## Per run

| item | measured | run |
|---|---|---|
| one characterisation session of the four inverters | 1.9 s with the tt section's files included one by one, 8.9 s with `.lib` on the whole library | `zoset characterise` before and after the change, with the cache emptied |
| one strike transient, direct | 0.22 s on average, model loads included | the single-core playback above (1931 transients in 427 s) |
| one estimate | 15 us paper, 43 us converged, 1.5 ms node | `zoset estimate --repeat 2000` on `zs_inv_1`, 5 fF, the paper's stimulus |
