# SEU playback at tt, 25 C

This report was made by make playback-full JOBS=4 at commit aaf11f7. The playback ran `zoset --build build playback --cells zs_inv_1,zs_inv_2,zs_inv_4,zs_inv_8,zs_nand2_1,zs_nand2_2,zs_nand2_4,zs_nand2_8,zs_nor2_1,zs_nor2_2,zs_nor2_4,zs_nor2_8,zs_nand3_1,zs_nand3_2,zs_nand3_4,zs_nand3_8 --seed 201` with seed 201 on 16 cells, and its direct runs included signoff's header and signoff's netlists.

| figure | worst | points | limit |
|---|---|---|---|
| pw_case34_ratio | 0.957 | 5123 | 1 |
| pw_case2_pct | 3.24 | 357 | 10 |
| pw_case1_pct | 6.82 | 3218 | 10 |
| qcrit_ratio | 0.639 | 540 | 1 |
| qcrit_delta_ratio | 0.749 | 511 | 1 |
| pw_case2_random_pct | 3.24 | 357 | 6.5 |
| pw_case1_random_pct | 6.82 | 3208 | 9.0 |
| paper mode, mean width error (%) | 35.56 | 7225 | reported |

The direct peak of 5517 judged drawn points and 11 kept cases lies past the devices' rating, which ends 0.10 V past VDD for an output held low and 0.15 V past ground for one held high at 1.80 V. These points are judged as every other point, and the column past rating counts the drawn ones per cell and state.

## Per cell and input state

The equivalent size is the restoring stack's current with the node at the other rail over that of zs_inv_1 in the state with the same output level, from the device tables. The width rule adds the widths of conducting devices in parallel, and for devices in series it takes the reciprocal of the sum of their reciprocal widths.

| cell and state | output | mode | equivalent size | width rule | judged points | past rating | Cases 3 and 4 (ratio of bound) | Cases 1 and 2 (%) | Qcrit (%) | paper mode mean (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| zs_inv_1 !A | 1 | converged | 1.000 | 1.000 | 143 | 97 | 0.439 | 2.53 | 2.20 | 27.61 |
| zs_inv_1 A | 0 | converged | 1.000 | 1.000 | 123 | 85 | 0.129 | 0.56 | 0.69 | 37.73 |
| zs_inv_2 !A | 1 | converged | 2.000 | 2.000 | 143 | 94 | 0.074 | 0.49 | 2.22 | 35.24 |
| zs_inv_2 A | 0 | converged | 2.000 | 2.000 | 123 | 74 | 0.152 | 0.98 | 0.70 | 48.75 |
| zs_inv_4 !A | 1 | converged | 4.000 | 4.000 | 143 | 92 | 0.138 | 0.49 | 2.44 | 26.89 |
| zs_inv_4 A | 0 | converged | 4.000 | 4.000 | 124 | 84 | 0.122 | 1.68 | 0.85 | 41.13 |
| zs_inv_8 !A | 1 | converged | 8.000 | 8.000 | 143 | 101 | 0.101 | 1.53 | 2.29 | 23.50 |
| zs_inv_8 A | 0 | converged | 8.000 | 8.000 | 121 | 93 | 0.119 | 1.42 | 0.82 | 29.67 |
| zs_nand2_1 !A&!B | 1 | converged | 2.000 | 2.000 | 136 | 92 | 0.126 | 0.67 | 2.69 | 13.17 |
| zs_nand2_1 !A&B | 1 | converged | 1.000 | 1.000 | 143 | 101 | 0.130 | 0.72 | 2.15 | 24.91 |
| zs_nand2_1 A&!B | 1 | converged | 1.000 | 1.000 | 143 | 85 | 0.378 | 3.68 | 0.76 | 25.92 |
| zs_nand2_1 A&B | 0 | converged | 0.594 | 0.500 | 120 | 92 | 0.066 | 2.49 | 1.31 | 51.01 |
| zs_nand2_2 !A&!B | 1 | converged | 4.000 | 4.000 | 137 | 80 | 0.105 | 3.64 | 2.55 | 17.02 |
| zs_nand2_2 !A&B | 1 | converged | 2.000 | 2.000 | 143 | 85 | 0.668 | 0.41 | 2.13 | 41.59 |
| zs_nand2_2 A&!B | 1 | converged | 2.000 | 2.000 | 142 | 78 | 0.372 | 2.36 | 0.69 | 43.76 |
| zs_nand2_2 A&B | 0 | converged | 1.189 | 1.000 | 130 | 87 | 0.074 | 1.38 | 1.25 | 65.12 |
| zs_nand2_4 !A&!B | 1 | converged | 8.000 | 8.000 | 136 | 84 | 0.105 | 0.87 | 2.78 | 32.25 |
| zs_nand2_4 !A&B | 1 | converged | 4.000 | 4.000 | 143 | 88 | 0.097 | 0.82 | 2.31 | 39.06 |
| zs_nand2_4 A&!B | 1 | converged | 4.000 | 4.000 | 142 | 79 | 0.255 | 2.58 | 0.74 | 37.91 |
| zs_nand2_4 A&B | 0 | converged | 2.378 | 2.000 | 125 | 86 | 0.082 | 1.83 | 1.32 | 67.84 |
| zs_nand2_8 !A&!B | 1 | converged | 16.000 | 16.000 | 136 | 77 | 0.376 | 0.84 | 2.56 | 27.13 |
| zs_nand2_8 !A&B | 1 | converged | 8.000 | 8.000 | 141 | 80 | 0.097 | 0.60 | 2.13 | 44.06 |
| zs_nand2_8 A&!B | 1 | converged | 8.000 | 8.000 | 143 | 71 | 0.456 | 2.08 | 0.66 | 46.17 |
| zs_nand2_8 A&B | 0 | converged | 4.755 | 4.000 | 129 | 81 | 0.073 | 1.38 | 1.25 | 71.66 |
| zs_nor2_1 !A&!B | 1 | converged | 0.460 | 0.500 | 137 | 111 | 0.173 | 1.63 | 2.32 | 37.84 |
| zs_nor2_1 !A&B | 0 | converged | 1.000 | 1.000 | 114 | 79 | 0.081 | 0.62 | 0.91 | 16.07 |
| zs_nor2_1 A&!B | 0 | left out | 1.000 | 1.000 | 0 | 0 | none | none | none | none |
| zs_nor2_1 A&B | 0 | converged | 2.000 | 2.000 | 114 | 70 | 0.093 | 1.67 | 1.07 | 13.17 |
| zs_nor2_2 !A&!B | 1 | left out | 0.919 | 1.000 | 0 | 0 | none | none | none | none |
| zs_nor2_2 !A&B | 0 | converged | 2.000 | 2.000 | 123 | 80 | 0.141 | 2.51 | 0.76 | 45.62 |
| zs_nor2_2 A&!B | 0 | converged | 2.000 | 2.000 | 130 | 88 | 0.622 | 2.59 | 0.19 | 42.24 |
| zs_nor2_2 A&B | 0 | converged | 4.000 | 4.000 | 124 | 80 | 0.129 | 0.98 | 0.73 | 45.55 |
| zs_nor2_4 !A&!B | 1 | converged | 1.839 | 2.000 | 143 | 101 | 0.128 | 1.30 | 1.94 | 55.60 |
| zs_nor2_4 !A&B | 0 | converged | 4.000 | 4.000 | 123 | 81 | 0.122 | 1.35 | 0.85 | 40.28 |
| zs_nor2_4 A&!B | 0 | left out | 4.000 | 4.000 | 0 | 0 | none | none | none | none |
| zs_nor2_4 A&B | 0 | converged | 8.000 | 8.000 | 119 | 75 | 0.103 | 1.17 | 1.03 | 27.22 |
| zs_nor2_8 !A&!B | 1 | converged | 3.677 | 4.000 | 143 | 87 | 0.128 | 2.47 | 1.82 | 71.78 |
| zs_nor2_8 !A&B | 0 | converged | 8.000 | 8.000 | 128 | 86 | 0.139 | 1.96 | 0.75 | 59.29 |
| zs_nor2_8 A&!B | 0 | converged | 8.000 | 8.000 | 140 | 95 | 0.957 | 6.82 | 0.19 | 56.04 |
| zs_nor2_8 A&B | 0 | converged | 16.000 | 16.000 | 127 | 85 | 0.156 | 1.48 | 0.74 | 40.99 |
| zs_nand3_1 !A&!B&!C | 1 | converged | 3.000 | 3.000 | 135 | 88 | 0.173 | 0.84 | 2.71 | 13.47 |
| zs_nand3_1 !A&!B&C | 1 | converged | 2.000 | 2.000 | 136 | 86 | 0.142 | 0.36 | 2.54 | 13.99 |
| zs_nand3_1 !A&B&!C | 1 | converged | 2.000 | 2.000 | 136 | 86 | 0.105 | 1.43 | 2.54 | 13.97 |
| zs_nand3_1 !A&B&C | 1 | converged | 1.000 | 1.000 | 143 | 95 | 0.137 | 0.42 | 2.17 | 20.88 |
| zs_nand3_1 A&!B&!C | 1 | converged | 2.000 | 2.000 | 136 | 76 | 0.259 | 1.42 | 1.63 | 14.72 |
| zs_nand3_1 A&!B&C | 1 | converged | 1.000 | 1.000 | 143 | 81 | 0.306 | 1.10 | 0.75 | 23.01 |
| zs_nand3_1 A&B&!C | 1 | left out | 1.000 | 1.000 | 0 | 0 | none | none | none | none |
| zs_nand3_1 A&B&C | 0 | converged | 0.416 | 0.333 | 133 | 108 | 0.092 | 2.32 | 1.43 | 73.34 |
| zs_nand3_2 !A&!B&!C | 1 | converged | 6.000 | 6.000 | 136 | 84 | 0.124 | 0.67 | 2.87 | 9.39 |
| zs_nand3_2 !A&!B&C | 1 | converged | 4.000 | 4.000 | 136 | 86 | 0.137 | 0.35 | 2.58 | 12.14 |
| zs_nand3_2 !A&B&!C | 1 | converged | 4.000 | 4.000 | 136 | 87 | 0.063 | 1.34 | 2.58 | 12.30 |
| zs_nand3_2 !A&B&C | 1 | converged | 2.000 | 2.000 | 142 | 88 | 0.139 | 0.34 | 2.09 | 19.95 |
| zs_nand3_2 A&!B&!C | 1 | converged | 4.000 | 4.000 | 136 | 76 | 0.241 | 0.77 | 1.77 | 11.23 |
| zs_nand3_2 A&!B&C | 1 | converged | 2.000 | 2.000 | 143 | 77 | 0.291 | 1.05 | 0.83 | 17.85 |
| zs_nand3_2 A&B&!C | 1 | left out | 2.000 | 2.000 | 0 | 0 | none | none | none | none |
| zs_nand3_2 A&B&C | 0 | converged | 0.833 | 0.667 | 139 | 107 | 0.063 | 2.32 | 1.37 | 76.82 |
| zs_nand3_4 !A&!B&!C | 1 | converged | 12.000 | 12.000 | 136 | 84 | 0.213 | 0.53 | 2.70 | 20.32 |
| zs_nand3_4 !A&!B&C | 1 | converged | 8.000 | 8.000 | 136 | 82 | 0.183 | 1.39 | 2.64 | 23.24 |
| zs_nand3_4 !A&B&!C | 1 | converged | 8.000 | 8.000 | 136 | 82 | 0.086 | 0.82 | 2.64 | 23.17 |
| zs_nand3_4 !A&B&C | 1 | converged | 4.000 | 4.000 | 143 | 88 | 0.568 | 0.50 | 2.39 | 30.46 |
| zs_nand3_4 A&!B&!C | 1 | converged | 8.000 | 8.000 | 136 | 75 | 0.157 | 0.84 | 1.61 | 23.40 |
| zs_nand3_4 A&!B&C | 1 | converged | 4.000 | 4.000 | 143 | 79 | 0.197 | 1.04 | 0.74 | 30.61 |
| zs_nand3_4 A&B&!C | 1 | left out | 4.000 | 4.000 | 0 | 0 | none | none | none | none |
| zs_nand3_4 A&B&C | 0 | converged | 1.666 | 1.333 | 133 | 97 | 0.072 | 2.48 | 1.64 | 70.68 |
| zs_nand3_8 !A&!B&!C | 1 | converged | 24.000 | 24.000 | 136 | 83 | 0.124 | 0.72 | 3.00 | 24.29 |
| zs_nand3_8 !A&!B&C | 1 | converged | 16.000 | 16.000 | 136 | 86 | 0.120 | 1.03 | 2.74 | 26.50 |
| zs_nand3_8 !A&B&!C | 1 | converged | 16.000 | 16.000 | 136 | 85 | 0.094 | 1.50 | 2.74 | 26.60 |
| zs_nand3_8 !A&B&C | 1 | converged | 8.000 | 8.000 | 143 | 90 | 0.115 | 0.60 | 2.19 | 35.66 |
| zs_nand3_8 A&!B&!C | 1 | converged | 16.000 | 16.000 | 136 | 75 | 0.258 | 1.57 | 1.84 | 26.55 |
| zs_nand3_8 A&!B&C | 1 | left out | 8.000 | 8.000 | 0 | 0 | none | none | none | none |
| zs_nand3_8 A&B&!C | 1 | left out | 8.000 | 8.000 | 0 | 0 | none | none | none | none |
| zs_nand3_8 A&B&C | 0 | converged | 3.332 | 2.667 | 141 | 102 | 0.115 | 2.53 | 1.36 | 73.25 |

## The gate's Qcrit

The worst of each cell's shapes, the model's least state against the least of the ngspice bisections of its states. Where the table leaves a state out, the figure is incomplete and not judged, and the row gives the shape whose served states differ most.

| cell | shapes | worst (ratio of bound) | model | state | ngspice | state | left out |
|---|---|---|---|---|---|---|---|
| zs_inv_1 | 7 | 0.439 | 60.52 fC | !A | 59.22 fC | !A | none |
| zs_inv_2 | 7 | 0.443 | 110.76 fC | !A | 108.36 fC | !A | none |
| zs_inv_4 | 7 | 0.487 | 318.19 fC | !A | 310.62 fC | !A | none |
| zs_inv_8 | 7 | 0.458 | 312.00 fC | !A | 305.01 fC | !A | none |
| zs_nand2_1 | 7 | 0.431 | 31.52 fC | !A&B | 30.85 fC | !A&B | none |
| zs_nand2_2 | 7 | 0.427 | 82.72 fC | !A&B | 81.00 fC | !A&B | none |
| zs_nand2_4 | 7 | 0.461 | 203.23 fC | !A&B | 198.65 fC | !A&B | none |
| zs_nand2_8 | 7 | 0.426 | 330.89 fC | !A&B | 323.99 fC | !A&B | none |
| zs_nor2_1 | 7 | not judged (0.464) | 30.57 fC | !A&!B | 29.88 fC | !A&!B | A&!B |
| zs_nor2_2 | 7 | not judged (0.151) | 147.52 fC | !A&B | 146.41 fC | !A&B | !A&!B |
| zs_nor2_4 | 7 | not judged (0.388) | 133.22 fC | !A&!B | 130.68 fC | !A&!B | A&!B |
| zs_nor2_8 | 7 | 0.364 | 189.88 fC | !A&!B | 186.49 fC | !A&!B | none |
| zs_nand3_1 | 7 | not judged (0.287) | 36.13 fC | A&B&C | 35.62 fC | A&B&C | A&B&!C |
| zs_nand3_2 | 7 | not judged (0.273) | 71.30 fC | A&B&C | 70.34 fC | A&B&C | A&B&!C |
| zs_nand3_4 | 7 | not judged (0.327) | 157.56 fC | A&B&C | 155.03 fC | A&B&C | A&B&!C |
| zs_nand3_8 | 7 | not judged (0.272) | 285.18 fC | A&B&C | 281.35 fC | A&B&C | A&!B&C, A&B&!C |

## Paper mode per kind and input state

Mean absolute width error of paper mode over the points that glitch in ngspice, over every drive of the kind, and over the points at the paper's pulse shape (150/50 ps) alone. For its 65 nm NAND2 at 150 fC and 150/50 ps, the paper reports a mean error per input state of at most 3.87% (inputs 11), in "A Fast, Analytical Estimator for the SEU-induced Pulse Width in Combinational Designs", section 4, Table 2. This is a comparison, not a pass mark.

| kind and state | points | mean (%) | points at 150/50 ps | mean (%) |
|---|---|---|---|---|
| inv !A | 505 | 28.24 | 174 | 8.13 |
| inv A | 401 | 39.12 | 123 | 9.59 |
| nand2 !A&!B | 440 | 22.30 | 153 | 5.30 |
| nand2 !A&B | 494 | 37.30 | 174 | 9.23 |
| nand2 A&!B | 498 | 38.32 | 174 | 7.13 |
| nand2 A&B | 439 | 64.06 | 134 | 22.96 |
| nand3 !A&!B&!C | 421 | 17.02 | 145 | 5.80 |
| nand3 !A&!B&C | 435 | 19.20 | 153 | 5.41 |
| nand3 !A&B&!C | 435 | 19.21 | 153 | 5.32 |
| nand3 !A&B&C | 496 | 26.91 | 174 | 10.15 |
| nand3 A&!B&!C | 434 | 19.14 | 153 | 5.49 |
| nand3 A&!B&C | 366 | 23.89 | 131 | 8.44 |
| nand3 A&B&C | 496 | 73.52 | 179 | 63.26 |
| nor2 !A&!B | 398 | 55.33 | 140 | 40.05 |
| nor2 !A&B | 388 | 41.31 | 122 | 9.38 |
| nor2 A&!B | 228 | 49.57 | 80 | 12.63 |
| nor2 A&B | 351 | 32.51 | 109 | 7.89 |

## Misses

None.

## Kept cases that miss their stated figure

None.

## Kept cases of left-out states

A state that the tables leave out has no rows, so its kept cases, lookups too, take the estimate in the state's mode from the device tables. They run directly and get their Qcrit bisection like every kept case, but no figure of the specification counts them and their errors fail nothing, because a state is only left out with its error listed in lib/seu/modes.csv and signoff/pending. The ratio to the bound is the width error over max(5%, 2 ps) of the ngspice width in Cases 3 and 4 and over the stated figure in Cases 1 and 2, and the Qcrit error over max(5%, 1 fC) of the ngspice Qcrit.

| case | point | model | direct case | model width | ngspice width | error | ratio to bound | Qcrit model | Qcrit ngspice | Qcrit ratio to bound | past rating |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nor2_1_calib_qcrit | zs_nor2_1 A&!B load 2.56 fF q 150.00 fC tau 18.7/11.2 ps (estimate, kept case) | converged estimate | case1 | 121.91 ps | 128.12 ps | 4.846 % | 0.538 | 16.22 fC | 16.21 fC | 0.013 | 1 |
| nor2_1_curve_case3_1 | zs_nor2_1 A&!B load 1.04 fF q 44.28 fC tau 22.2/64.4 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 98.16 ps | 91.65 ps | 1.422 of bound, band | 1.422 | 33.84 fC | 33.77 fC | 0.039 | 0 |
| nor2_2_lookup_case3 | zs_nor2_2 !A&!B load 48.35 fF q 183.02 fC tau 18.3/117.1 ps (lookup, kept case) | converged estimate | case3 | 785.53 ps | 784.28 ps | 0.032 of bound | 0.032 | 87.76 fC | 87.40 fC | 0.082 | 1 |
| nor2_4_review_qcrit | zs_nor2_4 A&!B load 5.99 fF q 160.00 fC tau 14.3/30.1 ps (estimate, kept case) | converged estimate | case1 | 105.61 ps | 104.06 ps | 1.485 % | 0.165 | 80.13 fC | 79.99 fC | 0.035 | 1 |
| nor2_4_heldback_qcrit | zs_nor2_4 A&!B load 61.49 fF q 1359.36 fC tau 46.8/14.1 ps (estimate, kept case) | converged estimate | case1 | 306.53 ps | 314.03 ps | 2.386 % | 0.265 | 172.80 fC | 172.68 fC | 0.014 | 1 |
| nor2_4_curve_case3_1 | zs_nor2_4 A&!B load 4.60 fF q 216.94 fC tau 45.2/59.8 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 123.92 ps | 117.35 ps | 1.119 of bound, band | 1.119 | 165.52 fC | 165.18 fC | 0.041 | 0 |
| nor2_4_curve_case3_2 | zs_nor2_4 A&!B load 8.01 fF q 244.14 fC tau 67.7/53.6 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 132.67 ps | 126.32 ps | 1.006 of bound, band | 1.006 | 193.38 fC | 192.95 fC | 0.045 | 0 |
| nand3_1_qcrit_lookup_1 | zs_nand3_1 A&B&!C load 1.17 fF q 68.00 fC tau 75.5/71.9 ps (lookup, kept case) | converged estimate | case1 | 280.84 ps | 279.91 ps | 0.333 % | 0.037 | 32.28 fC | 31.99 fC | 0.181 | 1 |
| nand3_1_qcrit_lookup_2 | zs_nand3_1 A&B&!C load 13.58 fF q 49.00 fC tau 18.1/12.4 ps (lookup, kept case) | converged estimate | case3 | 190.07 ps | 186.35 ps | 0.399 of bound | 0.399 | 23.07 fC | 23.05 fC | 0.016 | 1 |
| nand3_1_qcrit_estimate | zs_nand3_1 A&B&!C load 1.30 fF q 32.00 fC tau 15.4/35.9 ps (estimate, kept case) | converged estimate | case3 | 145.22 ps | 138.64 ps | 0.949 of bound | 0.949 | 14.17 fC | 14.06 fC | 0.111 | 1 |
| nand3_1_curve_case3_1 | zs_nand3_1 A&B&!C load 3.00 fF q 54.79 fC tau 150.0/50.0 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 191.79 ps | 180.74 ps | 1.223 of bound, band | 1.223 | 43.40 fC | 43.11 fC | 0.134 | 0 |
| nand3_1_curve_case3_2 | zs_nand3_1 A&B&!C load 3.20 fF q 26.88 fC tau 39.0/13.0 ps (estimate, kept case) | converged estimate | case3 | 113.15 ps | 106.12 ps | 1.324 of bound | 1.324 | 16.62 fC | 16.53 fC | 0.091 | 0 |
| nand3_1_curve_case3_3 | zs_nand3_1 A&B&!C load 4.08 fF q 45.23 fC tau 132.5/11.8 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 159.85 ps | 148.30 ps | 1.556 of bound, band | 1.556 | 34.79 fC | 34.61 fC | 0.102 | 0 |
| nand3_2_case3 | zs_nand3_2 A&B&!C load 3.75 fF q 193.06 fC tau 78.4/192.8 ps (estimate, kept case) | converged estimate | case3 | 391.53 ps | 386.77 ps | 0.247 of bound | 0.247 | 111.17 fC | 110.41 fC | 0.138 | 1 |
| nand3_2_qcrit_lookup | zs_nand3_2 A&B&!C load 15.37 fF q 160.00 fC tau 119.3/16.4 ps (lookup, kept case) | converged estimate | case1 | 345.55 ps | 341.74 ps | 1.117 % | 0.124 | 76.29 fC | 76.01 fC | 0.075 | 1 |
| nand3_2_curve_case3_1 | zs_nand3_2 A&B&!C load 2.25 fF q 82.89 fC tau 75.6/56.2 ps (estimate, kept case) | converged estimate | case3 | 170.91 ps | 162.03 ps | 1.097 of bound | 1.097 | 58.34 fC | 57.82 fC | 0.181 | 0 |
| nand3_2_curve_case3_2 | zs_nand3_2 A&B&!C load 6.00 fF q 109.56 fC tau 150.0/50.0 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 191.75 ps | 180.69 ps | 1.224 of bound, band | 1.224 | 86.78 fC | 86.19 fC | 0.138 | 0 |
| nand3_2_curve_case3_3 | zs_nand3_2 A&B&!C load 20.00 fF q 54.00 fC tau 20.0/20.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 81.81 ps | 73.12 ps | 2.376 of bound, band | 2.376 | 42.88 fC | 42.79 fC | 0.039 | 0 |
| nand3_4_qcrit_lookup | zs_nand3_4 A&B&!C load 32.93 fF q 278.00 fC tau 88.5/17.1 ps (lookup, kept case) | converged estimate | case3 | 302.47 ps | 297.94 ps | 0.304 of bound | 0.304 | 132.39 fC | 131.96 fC | 0.065 | 1 |
| nand3_4_qcrit_estimate | zs_nand3_4 A&B&!C load 48.54 fF q 192.00 fC tau 12.2/22.3 ps (estimate, kept case) | converged estimate | case3 | 190.32 ps | 186.44 ps | 0.416 of bound | 0.416 | 90.40 fC | 90.31 fC | 0.020 | 1 |
| nand3_4_curve_case3_1 | zs_nand3_4 A&B&!C load 12.00 fF q 219.13 fC tau 150.0/50.0 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 191.75 ps | 180.69 ps | 1.224 of bound, band | 1.224 | 173.57 fC | 172.40 fC | 0.136 | 0 |
| nand3_4_curve_case3_2 | zs_nand3_4 A&B&!C load 16.80 fF q 147.25 fC tau 21.7/91.5 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 129.32 ps | 117.28 ps | 2.054 of bound, band | 2.054 | 116.63 fC | 115.97 fC | 0.114 | 0 |
| nand3_4_curve_case3_3 | zs_nand3_4 A&B&!C load 20.00 fF q 108.00 fC tau 50.0/15.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 94.67 ps | 83.41 ps | 2.698 of bound, band | 2.698 | 85.09 fC | 84.74 fC | 0.082 | 0 |
| nand3_8_qcrit_estimate | zs_nand3_8 A&B&!C load 25.74 fF q 270.00 fC tau 53.6/20.0 ps (estimate, kept case) | converged estimate | case3 | 144.40 ps | 137.73 ps | 0.970 of bound | 0.970 | 165.29 fC | 164.30 fC | 0.120 | 0 |
| nand3_8_qcrit_lookup | zs_nand3_8 A&B&!C load 17.67 fF q 600.00 fC tau 35.8/132.4 ps (lookup, kept case) | converged estimate | case1 | 307.21 ps | 305.96 ps | 0.409 % | 0.045 | 291.03 fC | 288.85 fC | 0.151 | 1 |
| nand3_8_qcrit_grid | zs_nand3_8 A&B&!C load 24.00 fF q 600.00 fC tau 100.0/50.0 ps (lookup, kept case) | converged estimate | case1 | 308.35 ps | 307.95 ps | 0.128 % | 0.014 | 276.75 fC | 274.85 fC | 0.139 | 1 |
| nand3_8_qcrit_lookup_alone | zs_nand3_8 A&B&!C load 17.75 fF q 600.00 fC tau 54.7/56.1 ps (lookup, kept case) | converged estimate | case1 | 270.18 ps | 271.01 ps | 0.306 % | 0.034 | 212.11 fC | 210.47 fC | 0.155 | 1 |
| nand3_8_calib_qcrit | zs_nand3_8 A&!B&C load 14.21 fF q 150.00 fC tau 13.7/43.6 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 57.06 ps | 52.82 ps | 1.604 of bound, band | 1.604 | 127.04 fC | 126.12 fC | 0.146 | 0 |
| nand3_8_curve_case3_1 | zs_nand3_8 A&!B&C load 25.13 fF q 125.06 fC tau 12.6/18.6 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 50.51 ps | 47.59 ps | 1.230 of bound, band | 1.230 | 99.06 fC | 98.65 fC | 0.082 | 0 |
| nand3_8_curve_case3_2 | zs_nand3_8 A&B&!C load 16.16 fF q 316.68 fC tau 87.5/50.9 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 145.50 ps | 133.43 ps | 1.809 of bound, band | 1.809 | 250.84 fC | 248.85 fC | 0.159 | 0 |
| nand3_8_curve_case3_3 | zs_nand3_8 A&B&!C load 24.00 fF q 438.26 fC tau 150.0/50.0 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 191.75 ps | 180.69 ps | 1.224 of bound, band | 1.224 | 347.13 fC | 344.78 fC | 0.137 | 0 |
| nand3_8_curve_case3_4 | zs_nand3_8 A&B&!C load 25.13 fF q 126.90 fC tau 12.6/18.6 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 54.92 ps | 45.53 ps | 4.124 of bound, band | 4.124 | 99.05 fC | 98.60 fC | 0.090 | 0 |

## Kept cases of cells outside this run

None.

## Refused points (2)

- zs_inv_1 A load 24.49 fF q 197.61 fC tau 60.6/163.4 ps (lookup, kept case): the grid cell reaches into the threshold band at 30 fF, 180 fC, tau 50/200 ps (Qcrit 128.82 fC), so use `zoset estimate` for this point
- zs_inv_1 A load 4.54 fF q 126.36 fC tau 25.6/236.5 ps (lookup, kept case): the grid cell reaches into the threshold band at 3 fF, 120 fC, tau 20/250 ps (Qcrit 90.9258 fC), so use `zoset estimate` for this point

## Dropped points (335)

- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.17 fF q not placed tau 21.7/114.8 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.17 fF q not placed tau 21.7/114.8 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.17 fF q not placed tau 21.7/114.8 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.17 fF q not placed tau 21.7/114.8 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 3.17 fF q not placed tau 21.7/114.8 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.51 fF q not placed tau 192.1/104.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.51 fF q not placed tau 192.1/104.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.51 fF q not placed tau 192.1/104.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.51 fF q not placed tau 192.1/104.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.51 fF q not placed tau 192.1/104.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 7.86 fF q not placed tau 42.5/283.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 7.86 fF q not placed tau 42.5/283.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 7.86 fF q not placed tau 42.5/283.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 7.86 fF q not placed tau 42.5/283.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 7.86 fF q not placed tau 42.5/283.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 3.78 fF q not placed tau 33.8/263.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 3.78 fF q not placed tau 33.8/263.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 3.78 fF q not placed tau 33.8/263.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 3.78 fF q not placed tau 33.8/263.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 3.78 fF q not placed tau 33.8/263.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 250.0/150.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 250.0/150.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 250.0/150.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 250.0/150.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 250.0/150.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 6.07 fF q not placed tau 52.8/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 6.07 fF q not placed tau 52.8/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 6.07 fF q not placed tau 52.8/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 6.07 fF q not placed tau 52.8/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 6.07 fF q not placed tau 52.8/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 10.78 fF q not placed tau 181.7/24.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 10.78 fF q not placed tau 181.7/24.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 10.78 fF q not placed tau 181.7/24.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 10.78 fF q not placed tau 181.7/24.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 10.78 fF q not placed tau 181.7/24.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 13.31 fF q not placed tau 56.6/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 13.31 fF q not placed tau 56.6/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 13.31 fF q not placed tau 56.6/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 13.31 fF q not placed tau 56.6/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 13.31 fF q not placed tau 56.6/19.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.23 fF q not placed tau 22.7/27.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.23 fF q not placed tau 22.7/27.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.23 fF q not placed tau 22.7/27.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.23 fF q not placed tau 22.7/27.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.23 fF q not placed tau 22.7/27.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.58 fF q not placed tau 54.0/91.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.58 fF q not placed tau 54.0/91.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.58 fF q not placed tau 54.0/91.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.58 fF q not placed tau 54.0/91.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.58 fF q not placed tau 54.0/91.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.83 fF q not placed tau 266.8/13.2 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.83 fF q not placed tau 266.8/13.2 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.83 fF q not placed tau 266.8/13.2 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.83 fF q not placed tau 266.8/13.2 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.83 fF q not placed tau 266.8/13.2 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.50 fF q not placed tau 150.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.86 fF q not placed tau 91.7/43.3 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.04 fF q not placed tau 22.2/64.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.36 fF q not placed tau 216.9/65.1 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&!B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/100.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.47 fF q not placed tau 202.3/234.9 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 40.00 fF q not placed tau 50.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 40.00 fF q not placed tau 50.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 40.00 fF q not placed tau 50.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 40.00 fF q not placed tau 50.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 40.00 fF q not placed tau 50.0/125.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 12.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 8.96 fF q not placed tau 245.2/59.7 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 35.82 fF q not placed tau 71.4/110.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 3.66 fF q not placed tau 231.6/215.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 3.66 fF q not placed tau 231.6/215.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 3.66 fF q not placed tau 231.6/215.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 3.66 fF q not placed tau 231.6/215.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 3.66 fF q not placed tau 231.6/215.5 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 150.0/80.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 150.0/80.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 150.0/80.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 150.0/80.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 150.0/80.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3

## Runs that could not be judged

None.
