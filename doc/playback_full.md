# SEU playback at tt, 25 C

This report was made by make playback-full JOBS=2 at commit 35f77e6 with changes not committed in signoff/zoset.toml. The playback ran `zoset --build build playback --cells zs_inv_1,zs_inv_2,zs_inv_4,zs_inv_8,zs_nand2_1,zs_nand2_2,zs_nand2_4,zs_nand2_8,zs_nor2_1,zs_nor2_2,zs_nor2_4,zs_nor2_8,zs_nand3_1,zs_nand3_2,zs_nand3_4,zs_nand3_8 --made-by make playback-full JOBS=2 at commit 35f77e6 with changes not committed in signoff/zoset.toml` with seed 1 on 16 cells, and its direct runs included signoff's header and signoff's netlists.

| figure | worst | points | limit |
|---|---|---|---|
| pw_case34_ratio | 1.238 | 5341 | 1 |
| pw_case2_pct | 6.16 | 416 | 10 |
| pw_case1_pct | 8.10 | 3270 | 10 |
| qcrit_ratio | 1.733 | 610 | 1 |
| qcrit_delta_ratio | 2.053 | 602 | 1 |
| pw_case2_random_pct | 6.16 | 416 | 3.0 |
| pw_case1_random_pct | 8.10 | 3263 | 8.5 |
| paper mode, mean width error (%) | 37.01 | 7338 | reported |

## Per cell and input state

The equivalent size is the restoring stack's current with the node at the other rail over that of zs_inv_1 in the state with the same output level, from the device tables. The width rule adds the widths of conducting devices in parallel, and for devices in series it takes the reciprocal of the sum of their reciprocal widths.

| cell and state | output | mode | equivalent size | width rule | judged points | Cases 3 and 4 (ratio of bound) | Cases 1 and 2 (%) | Qcrit (%) | paper mode mean (%) |
|---|---|---|---|---|---|---|---|---|---|
| zs_inv_1 !A | 1 | converged | 1.000 | 1.000 | 130 | 0.327 | 1.32 | 1.63 | 25.47 |
| zs_inv_1 A | 0 | converged | 1.000 | 1.000 | 125 | 0.174 | 1.29 | 0.57 | 38.01 |
| zs_inv_2 !A | 1 | converged | 2.000 | 2.000 | 130 | 0.539 | 2.54 | 1.65 | 21.66 |
| zs_inv_2 A | 0 | converged | 2.000 | 2.000 | 123 | 0.275 | 2.08 | 0.59 | 31.71 |
| zs_inv_4 !A | 1 | converged | 4.000 | 4.000 | 131 | 0.306 | 1.56 | 1.66 | 27.14 |
| zs_inv_4 A | 0 | converged | 4.000 | 4.000 | 124 | 0.152 | 1.23 | 0.56 | 40.89 |
| zs_inv_8 !A | 1 | converged | 8.000 | 8.000 | 130 | 0.461 | 1.26 | 2.14 | 15.50 |
| zs_inv_8 A | 0 | converged | 8.000 | 8.000 | 122 | 0.184 | 1.03 | 0.57 | 24.39 |
| zs_nand2_1 !A&!B | 1 | converged | 2.000 | 2.000 | 122 | 0.393 | 1.96 | 2.26 | 33.76 |
| zs_nand2_1 !A&B | 1 | converged | 1.000 | 1.000 | 129 | 0.365 | 1.61 | 2.11 | 36.96 |
| zs_nand2_1 A&!B | 1 | converged | 1.000 | 1.000 | 130 | 0.803 | 3.26 | 2.50 | 36.54 |
| zs_nand2_1 A&B | 0 | converged | 0.594 | 0.500 | 125 | 0.222 | 1.09 | 1.06 | 56.94 |
| zs_nand2_2 !A&!B | 1 | converged | 4.000 | 4.000 | 123 | 0.734 | 3.27 | 2.06 | 19.42 |
| zs_nand2_2 !A&B | 1 | converged | 2.000 | 2.000 | 131 | 0.587 | 2.14 | 1.45 | 30.80 |
| zs_nand2_2 A&!B | 1 | converged | 2.000 | 2.000 | 130 | 0.627 | 4.08 | 4.70 | 30.97 |
| zs_nand2_2 A&B | 0 | converged | 1.189 | 1.000 | 126 | 0.426 | 1.90 | 0.81 | 58.61 |
| zs_nand2_4 !A&!B | 1 | converged | 8.000 | 8.000 | 122 | 0.393 | 1.96 | 2.06 | 30.78 |
| zs_nand2_4 !A&B | 1 | converged | 4.000 | 4.000 | 130 | 0.365 | 1.61 | 1.44 | 39.73 |
| zs_nand2_4 A&!B | 1 | converged | 4.000 | 4.000 | 129 | 0.522 | 3.26 | 2.37 | 39.22 |
| zs_nand2_4 A&B | 0 | converged | 2.378 | 2.000 | 127 | 0.230 | 3.49 | 0.80 | 60.07 |
| zs_nand2_8 !A&!B | 1 | converged | 16.000 | 16.000 | 123 | 0.471 | 1.96 | 2.06 | 18.23 |
| zs_nand2_8 !A&B | 1 | converged | 8.000 | 8.000 | 129 | 0.381 | 1.61 | 1.49 | 28.58 |
| zs_nand2_8 A&!B | 1 | converged | 8.000 | 8.000 | 130 | 0.522 | 3.26 | 2.92 | 27.88 |
| zs_nand2_8 A&B | 0 | converged | 4.755 | 4.000 | 129 | 0.281 | 1.35 | 0.80 | 49.24 |
| zs_nor2_1 !A&!B | 1 | converged | 0.460 | 0.500 | 129 | 0.654 | 3.38 | 0.58 | 67.42 |
| zs_nor2_1 !A&B | 0 | converged | 1.000 | 1.000 | 125 | 0.201 | 3.83 | 0.53 | 49.50 |
| zs_nor2_1 A&!B | 0 | converged | 1.000 | 1.000 | 130 | 0.679 | 5.40 | 2.34 | 51.11 |
| zs_nor2_1 A&B | 0 | converged | 2.000 | 2.000 | 123 | 0.219 | 0.72 | 0.52 | 44.03 |
| zs_nor2_2 !A&!B | 1 | converged | 0.919 | 1.000 | 130 | 0.753 | 3.38 | 1.27 | 63.14 |
| zs_nor2_2 !A&B | 0 | converged | 2.000 | 2.000 | 126 | 0.269 | 0.70 | 0.54 | 44.89 |
| zs_nor2_2 A&!B | 0 | converged | 2.000 | 2.000 | 127 | 0.679 | 5.40 | 3.20 | 47.75 |
| zs_nor2_2 A&B | 0 | converged | 4.000 | 4.000 | 124 | 0.302 | 0.70 | 0.53 | 36.35 |
| zs_nor2_4 !A&!B | 1 | converged | 1.839 | 2.000 | 129 | 0.753 | 3.38 | 0.46 | 65.62 |
| zs_nor2_4 !A&B | 0 | converged | 4.000 | 4.000 | 123 | 0.208 | 1.82 | 0.53 | 50.22 |
| zs_nor2_4 A&!B | 0 | converged | 4.000 | 4.000 | 130 | 0.679 | 5.40 | 2.34 | 53.08 |
| zs_nor2_4 A&B | 0 | converged | 8.000 | 8.000 | 123 | 0.224 | 0.71 | 0.53 | 39.82 |
| zs_nor2_8 !A&!B | 1 | converged | 3.677 | 4.000 | 131 | 1.238 | 3.38 | 2.49 | 55.62 |
| zs_nor2_8 !A&B | 0 | converged | 8.000 | 8.000 | 121 | 0.320 | 0.82 | 0.53 | 44.43 |
| zs_nor2_8 A&!B | 0 | converged | 8.000 | 8.000 | 126 | 0.717 | 5.87 | 5.43 | 40.32 |
| zs_nor2_8 A&B | 0 | converged | 16.000 | 16.000 | 119 | 0.292 | 2.85 | 0.53 | 22.79 |
| zs_nand3_1 !A&!B&!C | 1 | converged | 3.000 | 3.000 | 121 | 1.018 | 5.16 | 2.23 | 27.24 |
| zs_nand3_1 !A&!B&C | 1 | converged | 2.000 | 2.000 | 122 | 0.868 | 4.05 | 1.97 | 30.42 |
| zs_nand3_1 !A&B&!C | 1 | converged | 2.000 | 2.000 | 122 | 0.868 | 4.34 | 1.97 | 30.60 |
| zs_nand3_1 !A&B&C | 1 | converged | 1.000 | 1.000 | 130 | 0.591 | 3.21 | 1.30 | 32.10 |
| zs_nand3_1 A&!B&!C | 1 | converged | 2.000 | 2.000 | 122 | 0.309 | 2.54 | 3.81 | 28.98 |
| zs_nand3_1 A&!B&C | 1 | converged | 1.000 | 1.000 | 131 | 0.462 | 4.33 | 5.44 | 32.88 |
| zs_nand3_1 A&B&!C | 1 | converged | 1.000 | 1.000 | 130 | 0.842 | 8.10 | 12.34 | 36.33 |
| zs_nand3_1 A&B&C | 0 | converged | 0.416 | 0.333 | 125 | 0.385 | 3.17 | 1.69 | 71.29 |
| zs_nand3_2 !A&!B&!C | 1 | converged | 6.000 | 6.000 | 123 | 0.469 | 1.97 | 2.33 | 10.10 |
| zs_nand3_2 !A&!B&C | 1 | converged | 4.000 | 4.000 | 122 | 0.439 | 2.19 | 2.17 | 14.21 |
| zs_nand3_2 !A&B&!C | 1 | converged | 4.000 | 4.000 | 122 | 0.439 | 2.19 | 2.17 | 13.98 |
| zs_nand3_2 !A&B&C | 1 | converged | 2.000 | 2.000 | 131 | 0.420 | 2.02 | 1.65 | 24.21 |
| zs_nand3_2 A&!B&!C | 1 | converged | 4.000 | 4.000 | 122 | 0.403 | 2.52 | 2.10 | 12.77 |
| zs_nand3_2 A&!B&C | 1 | converged | 2.000 | 2.000 | 131 | 0.433 | 2.75 | 2.26 | 23.81 |
| zs_nand3_2 A&B&!C | 1 | converged | 2.000 | 2.000 | 129 | 1.034 | 5.88 | 5.12 | 24.64 |
| zs_nand3_2 A&B&C | 0 | converged | 0.833 | 0.667 | 127 | 0.416 | 3.91 | 0.77 | 72.11 |
| zs_nand3_4 !A&!B&!C | 1 | converged | 12.000 | 12.000 | 122 | 0.591 | 1.97 | 2.22 | 29.58 |
| zs_nand3_4 !A&!B&C | 1 | converged | 8.000 | 8.000 | 123 | 0.526 | 2.19 | 1.93 | 34.33 |
| zs_nand3_4 !A&B&!C | 1 | converged | 8.000 | 8.000 | 123 | 0.526 | 2.54 | 1.93 | 33.56 |
| zs_nand3_4 !A&B&C | 1 | converged | 4.000 | 4.000 | 130 | 0.448 | 2.02 | 1.24 | 45.66 |
| zs_nand3_4 A&!B&!C | 1 | converged | 8.000 | 8.000 | 123 | 0.261 | 2.67 | 2.10 | 33.88 |
| zs_nand3_4 A&!B&C | 1 | converged | 4.000 | 4.000 | 130 | 0.468 | 2.75 | 2.46 | 47.61 |
| zs_nand3_4 A&B&!C | 1 | converged | 4.000 | 4.000 | 129 | 0.770 | 5.88 | 6.16 | 48.33 |
| zs_nand3_4 A&B&C | 0 | converged | 1.666 | 1.333 | 127 | 0.565 | 2.35 | 1.06 | 78.09 |
| zs_nand3_8 !A&!B&!C | 1 | converged | 24.000 | 24.000 | 122 | 0.928 | 2.97 | 2.22 | 8.79 |
| zs_nand3_8 !A&!B&C | 1 | converged | 16.000 | 16.000 | 123 | 0.809 | 2.50 | 1.93 | 9.92 |
| zs_nand3_8 !A&B&!C | 1 | converged | 16.000 | 16.000 | 123 | 0.809 | 2.53 | 1.93 | 9.82 |
| zs_nand3_8 !A&B&C | 1 | converged | 8.000 | 8.000 | 131 | 0.680 | 2.77 | 1.24 | 19.55 |
| zs_nand3_8 A&!B&!C | 1 | converged | 16.000 | 16.000 | 123 | 0.261 | 2.05 | 3.32 | 8.99 |
| zs_nand3_8 A&!B&C | 1 | converged | 8.000 | 8.000 | 129 | 0.392 | 3.32 | 4.39 | 21.39 |
| zs_nand3_8 A&B&!C | 1 | left out | 8.000 | 8.000 | 0 | none | none | none | none |
| zs_nand3_8 A&B&C | 0 | converged | 3.332 | 2.667 | 127 | 0.698 | 2.05 | 0.95 | 73.54 |

## The gate's Qcrit

The worst of each cell's shapes, the model's least state against the least of the ngspice bisections of its states.

| cell | shapes | worst (ratio of bound) | model | state | ngspice | state |
|---|---|---|---|---|---|---|
| zs_inv_1 | 7 | 0.326 | 40.48 fC | !A | 39.83 fC | !A |
| zs_inv_2 | 7 | 0.330 | 80.96 fC | !A | 79.65 fC | !A |
| zs_inv_4 | 7 | 0.332 | 161.92 fC | !A | 159.28 fC | !A |
| zs_inv_8 | 7 | 0.427 | 579.52 fC | !A | 567.40 fC | !A |
| zs_nand2_1 | 7 | 0.423 | 95.47 fC | !A&B | 93.49 fC | !A&B |
| zs_nand2_2 | 7 | 0.289 | 82.17 fC | !A&B | 81.00 fC | !A&B |
| zs_nand2_4 | 7 | 0.287 | 164.34 fC | !A&B | 162.01 fC | !A&B |
| zs_nand2_8 | 7 | 0.298 | 425.46 fC | !A&B | 419.20 fC | !A&B |
| zs_nor2_1 | 7 | 0.117 | 36.94 fC | !A&!B | 37.15 fC | !A&!B |
| zs_nor2_2 | 7 | 0.255 | 50.01 fC | !A&!B | 50.66 fC | !A&!B |
| zs_nor2_4 | 7 | 0.092 | 212.26 fC | !A&!B | 213.24 fC | !A&!B |
| zs_nor2_8 | 7 | 0.499 | 102.64 fC | !A&!B | 105.27 fC | !A&!B |
| zs_nand3_1 | 7 | 0.214 | 12.45 fC | A&B&C | 12.66 fC | A&B&C |
| zs_nand3_2 | 7 | 0.154 | 91.89 fC | A&B&C | 91.19 fC | A&B&C |
| zs_nand3_4 | 7 | 0.213 | 84.86 fC | A&B&C | 85.77 fC | A&B&C |
| zs_nand3_8 | 0 | none | | | | |

## Paper mode per kind and input state

Mean absolute width error of paper mode over the points that glitch in ngspice, over every drive of the kind, and over the points at the paper's pulse shape (150/50 ps) alone. For its 65 nm NAND2 at 150 fC and 150/50 ps, the paper reports a mean error per input state of at most 3.87% (inputs 11), in "A Fast, Analytical Estimator for the SEU-induced Pulse Width in Combinational Designs", section 4, Table 2. This is a comparison, not a pass mark.

| kind and state | points | mean (%) | points at 150/50 ps | mean (%) |
|---|---|---|---|---|
| inv !A | 439 | 22.45 | 158 | 8.81 |
| inv A | 398 | 33.88 | 135 | 9.66 |
| nand2 !A&!B | 384 | 25.38 | 137 | 5.79 |
| nand2 !A&B | 443 | 33.94 | 158 | 9.95 |
| nand2 A&!B | 445 | 33.59 | 158 | 7.75 |
| nand2 A&B | 434 | 56.15 | 158 | 26.61 |
| nand3 !A&!B&!C | 368 | 19.02 | 129 | 5.96 |
| nand3 !A&!B&C | 387 | 22.29 | 137 | 8.47 |
| nand3 !A&B&!C | 387 | 22.11 | 137 | 8.38 |
| nand3 !A&B&C | 442 | 30.34 | 158 | 10.90 |
| nand3 A&!B&!C | 386 | 21.25 | 137 | 6.19 |
| nand3 A&!B&C | 443 | 31.46 | 158 | 11.29 |
| nand3 A&B&!C | 332 | 36.44 | 119 | 12.91 |
| nand3 A&B&C | 444 | 73.76 | 163 | 59.71 |
| nor2 !A&!B | 452 | 62.95 | 167 | 40.65 |
| nor2 !A&B | 405 | 47.30 | 146 | 12.22 |
| nor2 A&!B | 402 | 48.18 | 145 | 13.51 |
| nor2 A&B | 347 | 36.16 | 109 | 8.50 |

## Misses

- zs_nor2_8 !A&!B load 27.17 fF q 134.77 fC tau 10.6/55.6 ps (estimate): case3, model 122.2 ps, ngspice 115.1 ps, error 1.238 of bound
- zs_nor2_8 !A&!B load 27.17 fF q 136.77 fC tau 10.6/55.6 ps (estimate): case3, model 126.3 ps, ngspice 119.2 ps, error 1.186 of bound
- zs_nor2_8 !A&!B load 27.17 fF q 138.77 fC tau 10.6/55.6 ps (estimate): case3, model 130.3 ps, ngspice 123.2 ps, error 1.141 of bound
- zs_nor2_8 !A&!B load 27.17 fF q 141.44 fC tau 10.6/55.6 ps (estimate): case3, model 135.4 ps, ngspice 128.5 ps, error 1.086 of bound
- zs_nor2_8 !A&!B load 27.17 fF q 145.44 fC tau 10.6/55.6 ps (estimate): case3, model 142.9 ps, ngspice 136.0 ps, error 1.017 of bound
- zs_nor2_8 A&!B load 27.17 fF tau 10.6/55.6 ps (estimate): Qcrit model 251.51 fC, ngspice 238.56 fC, error 1.085 of bound
- zs_nand3_1 !A&!B&!C load 1.30 fF q 43.44 fC tau 15.4/35.9 ps (estimate): case3, model 51.0 ps, ngspice 48.5 ps, error 1.017 of bound
- zs_nand3_1 !A&!B&!C load 1.30 fF q 44.08 fC tau 15.4/35.9 ps (estimate): case3, model 52.4 ps, ngspice 49.9 ps, error 1.018 of bound
- zs_nand3_1 !A&!B&!C load 1.30 fF q 44.73 fC tau 15.4/35.9 ps (estimate): case3, model 53.8 ps, ngspice 51.2 ps, error 1.018 of bound
- zs_nand3_1 !A&!B&!C load 1.30 fF q 45.59 fC tau 15.4/35.9 ps (estimate): case3, model 55.6 ps, ngspice 52.9 ps, error 1.015 of bound
- zs_nand3_1 !A&!B&!C load 1.30 fF q 46.88 fC tau 15.4/35.9 ps (estimate): case3, model 58.2 ps, ngspice 55.4 ps, error 1.007 of bound
- zs_nand3_1 !A&!B&!C load 1.30 fF q 45.43 fC tau 15.4/35.9 ps (case3_search): case3, model 55.3 ps, ngspice 52.6 ps, error 1.016 of bound
- zs_nand3_1 A&B&!C load 1.17 fF tau 75.5/71.9 ps (lookup): Qcrit model 33.79 fC, ngspice 32.00 fC, error 1.123 of bound
- zs_nand3_1 A&B&!C load 13.58 fF tau 18.1/12.4 ps (lookup): Qcrit model 24.42 fC, ngspice 23.05 fC, error 1.187 of bound
- zs_nand3_1 A&B&!C load 1.30 fF tau 15.4/35.9 ps (estimate): Qcrit model 15.78 fC, ngspice 14.04 fC, error 1.733 of bound
- zs_nand3_2 A&B&!C load 3.75 fF q 193.06 fC tau 78.4/192.8 ps (estimate): case3, model 366.8 ps, ngspice 386.8 ps, error 1.034 of bound
- zs_nand3_2 A&B&!C load 15.37 fF tau 119.3/16.4 ps (lookup): Qcrit model 79.90 fC, ngspice 76.01 fC, error 1.024 of bound
- zs_nand3_4 A&B&!C load 32.93 fF tau 88.5/17.1 ps (lookup): Qcrit model 139.08 fC, ngspice 131.95 fC, error 1.081 of bound
- zs_nand3_4 A&B&!C load 48.54 fF tau 12.2/22.3 ps (estimate): Qcrit model 95.85 fC, ngspice 90.29 fC, error 1.232 of bound

## Kept cases that miss their stated figure

None.

## Refused points (5)

- zs_inv_1 A load 4.54 fF q 126.36 fC tau 25.6/236.5 ps (lookup, kept case): the grid cell reaches into the threshold band at 5 fF, 120 fC, tau 20/250 ps (Qcrit 94.9379 fC), so use `zoset estimate` for this point
- zs_nand3_8 A&B&!C load 25.74 fF q 270.00 fC tau 53.6/20.0 ps (estimate, kept case): the state is left out of the table
- zs_nand3_8 A&B&!C load 17.67 fF q 600.00 fC tau 35.8/132.4 ps (lookup, kept case): the state is left out of the table
- zs_nand3_8 A&B&!C load 24.00 fF q 600.00 fC tau 100.0/50.0 ps (lookup, kept case): the state is left out of the table
- zs_nand3_8 A&B&!C load 17.75 fF q 600.00 fC tau 54.7/56.1 ps (lookup, kept case): the state is left out of the table

## Dropped points (57)

- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 13.68 fF q not placed tau 125.1/238.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 13.68 fF q not placed tau 125.1/238.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 13.68 fF q not placed tau 125.1/238.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.62 fF q not placed tau 261.3/213.2 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.62 fF q not placed tau 261.3/213.2 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.62 fF q not placed tau 261.3/213.2 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&!B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&!B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&!B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 12.00 fF q not placed tau 300.0/300.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 19.42 fF q not placed tau 58.7/84.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 19.42 fF q not placed tau 58.7/84.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 19.42 fF q not placed tau 58.7/84.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 1.30 fF q not placed tau 15.4/35.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 1.30 fF q not placed tau 15.4/35.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 1.30 fF q not placed tau 15.4/35.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3

## Runs that could not be judged

- zs_nand3_8 A&B&!C has 0 judged points in case1 (at least 5 are needed)
- zs_nand3_8 A&B&!C has 0 judged points in case4 (at least 5 are needed)
- zs_nand3_8 A&B&!C has 0 judged points in case3 (at least 5 are needed)
- zs_nand3_8 A&B&!C has 0 judged lookups (at least 5 are needed)
- zs_nand3_8 A&B&!C has no point in the threshold band
