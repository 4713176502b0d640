# SEU playback at tt, 25 C

This report was made by make playback-full JOBS=3 at commit 01d6a41. The playback ran `zoset --build build playback --cells zs_inv_1,zs_inv_2,zs_inv_4,zs_inv_8,zs_nand2_1,zs_nand2_2,zs_nand2_4,zs_nand2_8,zs_nor2_1,zs_nor2_2,zs_nor2_4,zs_nor2_8,zs_nand3_1,zs_nand3_2,zs_nand3_4,zs_nand3_8 --seed 201` with seed 201 on 16 cells, and its direct runs included signoff's header and signoff's netlists.

| figure | worst | points | limit |
|---|---|---|---|
| pw_case34_ratio | 0.712 | 6614 | 1 |
| pw_case2_pct | 3.01 | 411 | 10 |
| pw_case1_pct | 2.61 | 7517 | 10 |
| qcrit_ratio | 0.639 | 671 | 1 |
| qcrit_delta_ratio | 0.713 | 576 | 1 |
| pw_case2_random_pct | 3.01 | 411 | 3.0 |
| pw_case1_random_pct | 2.56 | 7455 | 3.0 |
| paper mode, mean width error (%) | 32.79 | 12394 | reported |

The direct peak of 10051 judged drawn points and 75 kept cases lies past the devices' rating, which ends 0.10 V past VDD for an output held low and 0.15 V past ground for one held high at 1.80 V. These points are judged as every other point, and the column past rating counts the drawn ones per cell and state.

## Per cell and input state

The equivalent size is the restoring stack's current with the node at the other rail over that of zs_inv_1 in the state with the same output level, from the device tables. The width rule adds the widths of conducting devices in parallel, and for devices in series it takes the reciprocal of the sum of their reciprocal widths.

| cell and state | output | mode | equivalent size | width rule | judged points | past rating | Cases 3 and 4 (ratio of bound) | Cases 1 and 2 (%) | Qcrit (%) | Qcrit (ratio of bound) | paper mode mean (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| zs_inv_1 !A | 1 | converged | 1.000 | 1.000 | 234 | 174 | 0.074 | 0.24 | 2.20 | 0.439 | 22.39 |
| zs_inv_1 A | 0 | converged | 1.000 | 1.000 | 210 | 156 | 0.129 | 0.59 | 0.79 | 0.138 | 34.48 |
| zs_inv_2 !A | 1 | converged | 2.000 | 2.000 | 234 | 169 | 0.074 | 0.24 | 2.22 | 0.443 | 27.14 |
| zs_inv_2 A | 0 | converged | 2.000 | 2.000 | 211 | 143 | 0.152 | 0.59 | 0.71 | 0.140 | 40.37 |
| zs_inv_4 !A | 1 | converged | 4.000 | 4.000 | 233 | 174 | 0.138 | 0.42 | 2.44 | 0.487 | 19.33 |
| zs_inv_4 A | 0 | converged | 4.000 | 4.000 | 213 | 152 | 0.122 | 0.59 | 0.85 | 0.169 | 32.27 |
| zs_inv_8 !A | 1 | converged | 8.000 | 8.000 | 232 | 199 | 0.074 | 0.29 | 2.29 | 0.458 | 18.01 |
| zs_inv_8 A | 0 | converged | 8.000 | 8.000 | 208 | 172 | 0.119 | 0.59 | 0.82 | 0.163 | 28.20 |
| zs_nand2_1 !A&!B | 1 | converged | 2.000 | 2.000 | 223 | 155 | 0.126 | 1.44 | 2.69 | 0.538 | 13.27 |
| zs_nand2_1 !A&B | 1 | converged | 1.000 | 1.000 | 233 | 173 | 0.130 | 0.63 | 2.15 | 0.431 | 21.97 |
| zs_nand2_1 A&!B | 1 | converged | 1.000 | 1.000 | 236 | 159 | 0.615 | 3.01 | 0.95 | 0.142 | 27.70 |
| zs_nand2_1 A&B | 0 | converged | 0.594 | 0.500 | 210 | 164 | 0.066 | 1.11 | 1.31 | 0.261 | 46.48 |
| zs_nand2_2 !A&!B | 1 | converged | 4.000 | 4.000 | 224 | 144 | 0.105 | 1.44 | 2.55 | 0.511 | 15.81 |
| zs_nand2_2 !A&B | 1 | converged | 2.000 | 2.000 | 233 | 159 | 0.097 | 0.32 | 2.13 | 0.427 | 31.10 |
| zs_nand2_2 A&!B | 1 | converged | 2.000 | 2.000 | 235 | 153 | 0.615 | 3.01 | 0.79 | 0.138 | 37.26 |
| zs_nand2_2 A&B | 0 | converged | 1.189 | 1.000 | 219 | 161 | 0.074 | 1.11 | 1.25 | 0.249 | 53.51 |
| zs_nand2_4 !A&!B | 1 | converged | 8.000 | 8.000 | 223 | 152 | 0.105 | 1.44 | 2.78 | 0.555 | 28.87 |
| zs_nand2_4 !A&B | 1 | converged | 4.000 | 4.000 | 233 | 164 | 0.097 | 0.20 | 2.31 | 0.461 | 33.81 |
| zs_nand2_4 A&!B | 1 | converged | 4.000 | 4.000 | 235 | 156 | 0.615 | 3.01 | 0.74 | 0.147 | 38.37 |
| zs_nand2_4 A&B | 0 | converged | 2.378 | 2.000 | 215 | 161 | 0.082 | 1.11 | 1.32 | 0.264 | 58.69 |
| zs_nand2_8 !A&!B | 1 | converged | 16.000 | 16.000 | 223 | 137 | 0.105 | 1.44 | 2.56 | 0.511 | 21.84 |
| zs_nand2_8 !A&B | 1 | converged | 8.000 | 8.000 | 231 | 159 | 0.097 | 0.19 | 2.13 | 0.426 | 31.80 |
| zs_nand2_8 A&!B | 1 | converged | 8.000 | 8.000 | 236 | 147 | 0.615 | 3.01 | 0.67 | 0.134 | 38.44 |
| zs_nand2_8 A&B | 0 | converged | 4.755 | 4.000 | 219 | 156 | 0.089 | 1.11 | 1.25 | 0.250 | 58.59 |
| zs_nor2_1 !A&!B | 1 | converged | 0.460 | 0.500 | 230 | 196 | 0.185 | 0.99 | 2.32 | 0.464 | 35.08 |
| zs_nor2_1 !A&B | 0 | converged | 1.000 | 1.000 | 202 | 148 | 0.081 | 0.41 | 0.91 | 0.181 | 19.69 |
| zs_nor2_1 A&!B | 0 | left out | 1.000 | 1.000 | 0 | 0 | none | none | none | none | none |
| zs_nor2_1 A&B | 0 | converged | 2.000 | 2.000 | 204 | 128 | 0.093 | 1.93 | 1.19 | 0.213 | 14.84 |
| zs_nor2_2 !A&!B | 1 | converged | 0.919 | 1.000 | 236 | 188 | 0.185 | 1.24 | 2.46 | 0.492 | 41.70 |
| zs_nor2_2 !A&B | 0 | converged | 2.000 | 2.000 | 212 | 149 | 0.141 | 0.59 | 0.76 | 0.151 | 35.13 |
| zs_nor2_2 A&!B | 0 | left out | 2.000 | 2.000 | 0 | 0 | none | none | none | none | none |
| zs_nor2_2 A&B | 0 | converged | 4.000 | 4.000 | 215 | 138 | 0.129 | 1.93 | 1.23 | 0.245 | 32.43 |
| zs_nor2_4 !A&!B | 1 | converged | 1.839 | 2.000 | 230 | 180 | 0.185 | 0.99 | 1.94 | 0.388 | 46.72 |
| zs_nor2_4 !A&B | 0 | converged | 4.000 | 4.000 | 211 | 151 | 0.122 | 0.41 | 0.85 | 0.170 | 33.53 |
| zs_nor2_4 A&!B | 0 | left out | 4.000 | 4.000 | 0 | 0 | none | none | none | none | none |
| zs_nor2_4 A&B | 0 | converged | 8.000 | 8.000 | 210 | 134 | 0.103 | 1.93 | 1.21 | 0.241 | 21.71 |
| zs_nor2_8 !A&!B | 1 | converged | 3.677 | 4.000 | 237 | 169 | 0.185 | 0.99 | 1.82 | 0.364 | 61.59 |
| zs_nor2_8 !A&B | 0 | converged | 8.000 | 8.000 | 216 | 154 | 0.139 | 0.41 | 0.75 | 0.150 | 49.57 |
| zs_nor2_8 A&!B | 0 | left out | 8.000 | 8.000 | 0 | 0 | none | none | none | none | none |
| zs_nor2_8 A&B | 0 | converged | 16.000 | 16.000 | 217 | 144 | 0.156 | 1.93 | 1.22 | 0.243 | 34.69 |
| zs_nand3_1 !A&!B&!C | 1 | converged | 3.000 | 3.000 | 228 | 140 | 0.124 | 2.05 | 2.81 | 0.542 | 26.38 |
| zs_nand3_1 !A&!B&C | 1 | converged | 2.000 | 2.000 | 222 | 142 | 0.120 | 1.23 | 2.54 | 0.509 | 29.08 |
| zs_nand3_1 !A&B&!C | 1 | converged | 2.000 | 2.000 | 222 | 142 | 0.104 | 2.56 | 2.54 | 0.509 | 29.07 |
| zs_nand3_1 !A&B&C | 1 | converged | 1.000 | 1.000 | 233 | 156 | 0.115 | 0.32 | 2.11 | 0.423 | 38.49 |
| zs_nand3_1 A&!B&!C | 1 | converged | 2.000 | 2.000 | 227 | 139 | 0.712 | 2.51 | 1.75 | 0.322 | 30.40 |
| zs_nand3_1 A&!B&C | 1 | converged | 1.000 | 1.000 | 236 | 150 | 0.555 | 2.58 | 0.75 | 0.150 | 42.20 |
| zs_nand3_1 A&B&!C | 1 | left out | 1.000 | 1.000 | 0 | 0 | none | none | none | none | none |
| zs_nand3_1 A&B&C | 0 | converged | 0.416 | 0.333 | 229 | 168 | 0.100 | 1.52 | 1.39 | 0.277 | 73.30 |
| zs_nand3_2 !A&!B&!C | 1 | converged | 6.000 | 6.000 | 229 | 142 | 0.124 | 2.05 | 2.85 | 0.571 | 15.47 |
| zs_nand3_2 !A&!B&C | 1 | converged | 4.000 | 4.000 | 222 | 140 | 0.120 | 1.23 | 2.53 | 0.507 | 20.94 |
| zs_nand3_2 !A&B&!C | 1 | converged | 4.000 | 4.000 | 222 | 140 | 0.110 | 2.56 | 2.53 | 0.507 | 21.19 |
| zs_nand3_2 !A&B&C | 1 | converged | 2.000 | 2.000 | 233 | 159 | 0.115 | 0.32 | 2.09 | 0.419 | 32.00 |
| zs_nand3_2 A&!B&!C | 1 | converged | 4.000 | 4.000 | 227 | 134 | 0.712 | 2.51 | 1.67 | 0.334 | 23.93 |
| zs_nand3_2 A&!B&C | 1 | converged | 2.000 | 2.000 | 236 | 150 | 0.555 | 2.58 | 0.73 | 0.146 | 37.56 |
| zs_nand3_2 A&B&!C | 1 | left out | 2.000 | 2.000 | 0 | 0 | none | none | none | none | none |
| zs_nand3_2 A&B&C | 0 | converged | 0.833 | 0.667 | 229 | 176 | 0.105 | 1.52 | 1.37 | 0.273 | 71.34 |
| zs_nand3_4 !A&!B&!C | 1 | converged | 12.000 | 12.000 | 228 | 155 | 0.145 | 2.05 | 2.83 | 0.566 | 16.00 |
| zs_nand3_4 !A&!B&C | 1 | converged | 8.000 | 8.000 | 222 | 155 | 0.150 | 1.23 | 2.59 | 0.517 | 19.92 |
| zs_nand3_4 !A&B&!C | 1 | converged | 8.000 | 8.000 | 222 | 155 | 0.068 | 2.56 | 2.59 | 0.517 | 20.01 |
| zs_nand3_4 !A&B&C | 1 | converged | 4.000 | 4.000 | 232 | 172 | 0.157 | 0.41 | 2.24 | 0.447 | 27.39 |
| zs_nand3_4 A&!B&!C | 1 | converged | 8.000 | 8.000 | 227 | 152 | 0.712 | 2.51 | 1.63 | 0.326 | 21.97 |
| zs_nand3_4 A&!B&C | 1 | converged | 4.000 | 4.000 | 236 | 163 | 0.555 | 2.58 | 0.79 | 0.158 | 31.27 |
| zs_nand3_4 A&B&!C | 1 | left out | 4.000 | 4.000 | 0 | 0 | none | none | none | none | none |
| zs_nand3_4 A&B&C | 0 | converged | 1.666 | 1.333 | 226 | 186 | 0.071 | 1.52 | 1.47 | 0.293 | 64.99 |
| zs_nand3_8 !A&!B&!C | 1 | converged | 24.000 | 24.000 | 230 | 149 | 0.124 | 2.05 | 2.82 | 0.564 | 11.54 |
| zs_nand3_8 !A&!B&C | 1 | converged | 16.000 | 16.000 | 222 | 153 | 0.120 | 1.23 | 2.53 | 0.506 | 12.94 |
| zs_nand3_8 !A&B&!C | 1 | converged | 16.000 | 16.000 | 222 | 152 | 0.085 | 2.56 | 2.53 | 0.506 | 13.17 |
| zs_nand3_8 !A&B&C | 1 | converged | 8.000 | 8.000 | 233 | 169 | 0.115 | 0.33 | 2.10 | 0.420 | 21.37 |
| zs_nand3_8 A&!B&!C | 1 | converged | 16.000 | 16.000 | 227 | 151 | 0.712 | 2.51 | 1.61 | 0.322 | 14.30 |
| zs_nand3_8 A&!B&C | 1 | converged | 8.000 | 8.000 | 236 | 159 | 0.555 | 2.58 | 0.73 | 0.147 | 25.80 |
| zs_nand3_8 A&B&!C | 1 | left out | 8.000 | 8.000 | 0 | 0 | none | none | none | none | none |
| zs_nand3_8 A&B&C | 0 | converged | 3.332 | 2.667 | 227 | 184 | 0.080 | 1.52 | 1.36 | 0.272 | 66.44 |

## The gate's Qcrit

The worst of each cell's shapes, the model's least state against the least of the ngspice bisections of its states. Where the table leaves a state out, the figure is incomplete and not judged, and the row gives the shape whose served states differ most.

| cell | shapes | worst (ratio of bound) | model | state | ngspice | state | left out |
|---|---|---|---|---|---|---|---|
| zs_inv_1 | 8 | 0.439 | 60.52 fC | !A | 59.22 fC | !A | none |
| zs_inv_2 | 8 | 0.443 | 110.76 fC | !A | 108.36 fC | !A | none |
| zs_inv_4 | 8 | 0.487 | 318.19 fC | !A | 310.62 fC | !A | none |
| zs_inv_8 | 8 | 0.458 | 312.00 fC | !A | 305.01 fC | !A | none |
| zs_nand2_1 | 8 | 0.431 | 31.52 fC | !A&B | 30.85 fC | !A&B | none |
| zs_nand2_2 | 8 | 0.427 | 82.72 fC | !A&B | 81.00 fC | !A&B | none |
| zs_nand2_4 | 8 | 0.461 | 203.23 fC | !A&B | 198.65 fC | !A&B | none |
| zs_nand2_8 | 8 | 0.426 | 330.89 fC | !A&B | 323.99 fC | !A&B | none |
| zs_nor2_1 | 8 | not judged (0.464) | 30.57 fC | !A&!B | 29.88 fC | !A&!B | A&!B |
| zs_nor2_2 | 8 | not judged (0.492) | 91.73 fC | !A&!B | 89.53 fC | !A&!B | A&!B |
| zs_nor2_4 | 8 | not judged (0.388) | 133.22 fC | !A&!B | 130.68 fC | !A&!B | A&!B |
| zs_nor2_8 | 8 | not judged (0.364) | 189.88 fC | !A&!B | 186.49 fC | !A&!B | A&!B |
| zs_nand3_1 | 8 | not judged (0.277) | 35.65 fC | A&B&C | 35.16 fC | A&B&C | A&B&!C |
| zs_nand3_2 | 8 | not judged (0.273) | 71.30 fC | A&B&C | 70.34 fC | A&B&C | A&B&!C |
| zs_nand3_4 | 8 | not judged (0.293) | 113.43 fC | A&B&C | 111.79 fC | A&B&C | A&B&!C |
| zs_nand3_8 | 8 | not judged (0.272) | 285.18 fC | A&B&C | 281.35 fC | A&B&C | A&B&!C |

## Paper mode per kind and input state

Mean absolute width error of paper mode over the points that glitch in ngspice, over every drive of the kind, and over the points at the paper's pulse shape (150/50 ps) alone. For its 65 nm NAND2 at 150 fC and 150/50 ps, the paper reports a mean error per input state of at most 3.87% (inputs 11), in "A Fast, Analytical Estimator for the SEU-induced Pulse Width in Combinational Designs", section 4, Table 2. This is a comparison, not a pass mark.

| kind and state | points | mean (%) | points at 150/50 ps | mean (%) |
|---|---|---|---|---|
| inv !A | 838 | 21.66 | 242 | 7.23 |
| inv A | 722 | 33.73 | 179 | 9.79 |
| nand2 !A&!B | 727 | 19.96 | 205 | 5.30 |
| nand2 !A&B | 816 | 29.65 | 242 | 8.19 |
| nand2 A&!B | 844 | 35.39 | 242 | 7.59 |
| nand2 A&B | 756 | 54.36 | 198 | 19.09 |
| nand3 !A&!B&!C | 717 | 17.45 | 189 | 5.78 |
| nand3 !A&!B&C | 739 | 20.71 | 205 | 5.46 |
| nand3 !A&B&!C | 746 | 20.86 | 205 | 5.36 |
| nand3 !A&B&C | 833 | 29.76 | 242 | 10.57 |
| nand3 A&!B&!C | 762 | 22.67 | 205 | 5.00 |
| nand3 A&!B&C | 851 | 34.13 | 242 | 8.73 |
| nand3 A&B&C | 848 | 68.94 | 251 | 53.10 |
| nor2 !A&!B | 890 | 46.25 | 267 | 33.32 |
| nor2 !A&B | 690 | 34.83 | 178 | 9.79 |
| nor2 A&B | 615 | 26.24 | 149 | 6.74 |

## Misses

None.

## Kept cases that miss their stated figure

None.

## Kept cases of left-out states

A state that the tables leave out has no rows, so its kept cases, lookups too, take the estimate in the state's mode from the device tables. They run directly and get their Qcrit bisection like every kept case, but no figure of the specification counts them and their errors fail nothing, because a state is only left out with its error listed in lib/seu/modes.csv and signoff/pending. The ratio to the bound is the width error over max(5%, 2 ps) of the ngspice width in Cases 3 and 4 and over the stated figure in Cases 1 and 2, and the Qcrit error over max(5%, 1 fC) of the ngspice Qcrit.

| case | point | model | direct case | model width | ngspice width | error | ratio to bound | Qcrit model | Qcrit ngspice | Qcrit ratio to bound | past rating |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nor2_1_calib_qcrit | zs_nor2_1 A&!B load 2.56 fF q 150.00 fC tau 18.7/11.2 ps (estimate, kept case) | converged estimate | case1 | 129.15 ps | 128.12 ps | 0.801 % | 0.267 | 16.22 fC | 16.21 fC | 0.013 | 1 |
| nor2_1_curve_case3_1 | zs_nor2_1 A&!B load 1.04 fF q 44.28 fC tau 22.2/64.4 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 98.16 ps | 91.65 ps | 1.422 of bound, band | 1.422 | 33.84 fC | 33.77 fC | 0.039 | 0 |
| nor2_1_grid_corner_a_nb | zs_nor2_1 A&!B load 1.00 fF q 1000.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case1 | 117.63 ps | 116.11 ps | 1.306 % | 0.435 | 10.72 fC | 10.70 fC | 0.017 | 1 |
| nor2_1_scaled_row_case3_a_nb | zs_nor2_1 A&!B load 1.00 fF q 18.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 47.80 ps | 43.43 ps | 2.016 of bound, band | 2.016 | 10.72 fC | 10.70 fC | 0.017 | 0 |
| nor2_1_scaled_row_case3_shape_a_nb | zs_nor2_1 A&!B load 1.00 fF q 22.00 fC tau 20.0/10.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 56.92 ps | 52.15 ps | 1.829 of bound, band | 1.829 | 14.29 fC | 14.27 fC | 0.022 | 0 |
| nor2_1_scaled_row_case2_a_nb | zs_nor2_1 A&!B load 1.00 fF q 22.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case2 | 61.98 ps | 56.99 ps | 8.764 % | 2.921 | 10.72 fC | 10.70 fC | 0.017 | 1 |
| nor2_2_grid_corner_a_nb | zs_nor2_2 A&!B load 2.00 fF q 2000.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case1 | 117.63 ps | 116.11 ps | 1.306 % | 0.435 | 21.44 fC | 21.42 fC | 0.016 | 1 |
| nor2_2_grid_corner_6ff_a_nb | zs_nor2_2 A&!B load 6.00 fF q 2000.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case1 | 129.55 ps | 128.69 ps | 0.669 % | 0.223 | 26.11 fC | 26.09 fC | 0.016 | 1 |
| nor2_2_scaled_row_case3_a_nb | zs_nor2_2 A&!B load 2.00 fF q 36.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 47.80 ps | 43.43 ps | 2.016 of bound, band | 2.016 | 21.44 fC | 21.42 fC | 0.016 | 0 |
| nor2_2_scaled_row_case3_shape_a_nb | zs_nor2_2 A&!B load 2.00 fF q 44.00 fC tau 20.0/10.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 56.92 ps | 52.15 ps | 1.829 of bound, band | 1.829 | 28.58 fC | 28.56 fC | 0.016 | 0 |
| nor2_2_scaled_row_case2_a_nb | zs_nor2_2 A&!B load 2.00 fF q 44.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case2 | 61.98 ps | 56.99 ps | 8.764 % | 2.921 | 21.44 fC | 21.42 fC | 0.016 | 1 |
| nor2_4_review_qcrit | zs_nor2_4 A&!B load 5.99 fF q 160.00 fC tau 14.3/30.1 ps (estimate, kept case) | converged estimate | case1 | 105.99 ps | 104.06 ps | 1.853 % | 0.618 | 80.13 fC | 79.99 fC | 0.035 | 1 |
| nor2_4_heldback_qcrit | zs_nor2_4 A&!B load 61.49 fF q 1359.36 fC tau 46.8/14.1 ps (estimate, kept case) | converged estimate | case1 | 313.88 ps | 314.03 ps | 0.047 % | 0.016 | 172.80 fC | 172.68 fC | 0.014 | 1 |
| nor2_4_curve_case3_1 | zs_nor2_4 A&!B load 4.60 fF q 216.94 fC tau 45.2/59.8 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 123.92 ps | 117.35 ps | 1.119 of bound, band | 1.119 | 165.52 fC | 165.18 fC | 0.041 | 0 |
| nor2_4_curve_case3_2 | zs_nor2_4 A&!B load 8.01 fF q 244.14 fC tau 67.7/53.6 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 132.67 ps | 126.32 ps | 1.006 of bound, band | 1.006 | 193.38 fC | 192.95 fC | 0.045 | 0 |
| nor2_4_scaled_row_case3_a_nb | zs_nor2_4 A&!B load 4.00 fF q 72.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 47.80 ps | 43.43 ps | 2.016 of bound, band | 2.016 | 42.86 fC | 42.85 fC | 0.008 | 0 |
| nor2_4_scaled_row_case3_shape_a_nb | zs_nor2_4 A&!B load 4.00 fF q 88.00 fC tau 20.0/10.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 56.92 ps | 52.15 ps | 1.829 of bound, band | 1.829 | 57.16 fC | 57.09 fC | 0.023 | 0 |
| nor2_4_scaled_row_case2_a_nb | zs_nor2_4 A&!B load 4.00 fF q 88.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case2 | 61.98 ps | 56.99 ps | 8.764 % | 2.921 | 42.86 fC | 42.85 fC | 0.008 | 1 |
| nor2_8_qcrit | zs_nor2_8 A&!B load 27.17 fF q 503.00 fC tau 10.6/55.6 ps (estimate, kept case) | converged estimate | case1 | 155.77 ps | 154.76 ps | 0.652 % | 0.217 | 238.88 fC | 238.58 fC | 0.025 | 1 |
| nor2_8_scaled_row_case3_a_nb | zs_nor2_8 A&!B load 8.00 fF q 144.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 47.80 ps | 43.43 ps | 2.016 of bound, band | 2.016 | 85.73 fC | 85.71 fC | 0.004 | 0 |
| nor2_8_scaled_row_case3_shape_a_nb | zs_nor2_8 A&!B load 8.00 fF q 176.00 fC tau 20.0/10.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 56.92 ps | 52.15 ps | 1.829 of bound, band | 1.829 | 114.32 fC | 114.20 fC | 0.020 | 0 |
| nor2_8_scaled_row_case2_a_nb | zs_nor2_8 A&!B load 8.00 fF q 176.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case2 | 61.98 ps | 56.99 ps | 8.764 % | 2.921 | 85.73 fC | 85.71 fC | 0.004 | 1 |
| nand3_1_qcrit_lookup_1 | zs_nand3_1 A&B&!C load 1.17 fF q 68.00 fC tau 75.5/71.9 ps (lookup, kept case) | converged estimate | case1 | 281.98 ps | 279.91 ps | 0.738 % | 0.246 | 32.28 fC | 31.99 fC | 0.181 | 1 |
| nand3_1_qcrit_lookup_2 | zs_nand3_1 A&B&!C load 13.58 fF q 49.00 fC tau 18.1/12.4 ps (lookup, kept case) | converged estimate | case3 | 190.07 ps | 186.35 ps | 0.399 of bound | 0.399 | 23.07 fC | 23.05 fC | 0.016 | 1 |
| nand3_1_qcrit_estimate | zs_nand3_1 A&B&!C load 1.30 fF q 32.00 fC tau 15.4/35.9 ps (estimate, kept case) | converged estimate | case3 | 145.22 ps | 138.64 ps | 0.949 of bound | 0.949 | 14.17 fC | 14.06 fC | 0.111 | 1 |
| nand3_1_curve_case3_1 | zs_nand3_1 A&B&!C load 3.00 fF q 54.79 fC tau 150.0/50.0 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 191.79 ps | 180.74 ps | 1.223 of bound, band | 1.223 | 43.40 fC | 43.11 fC | 0.134 | 0 |
| nand3_1_curve_case3_2 | zs_nand3_1 A&B&!C load 3.20 fF q 26.88 fC tau 39.0/13.0 ps (estimate, kept case) | converged estimate | case3 | 113.15 ps | 106.12 ps | 1.324 of bound | 1.324 | 16.62 fC | 16.53 fC | 0.091 | 0 |
| nand3_1_curve_case3_3 | zs_nand3_1 A&B&!C load 4.08 fF q 45.23 fC tau 132.5/11.8 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 159.85 ps | 148.30 ps | 1.556 of bound, band | 1.556 | 34.79 fC | 34.61 fC | 0.102 | 0 |
| nand3_1_grid_corner_a_b_nc | zs_nand3_1 A&B&!C load 1.00 fF q 1000.00 fC tau 10.0/10.0 ps (lookup, kept case) | converged estimate | case1 | 149.49 ps | 148.04 ps | 0.978 % | 0.326 | 7.81 fC | 7.74 fC | 0.073 | 1 |
| nand3_2_case3 | zs_nand3_2 A&B&!C load 3.75 fF q 193.06 fC tau 78.4/192.8 ps (estimate, kept case) | converged estimate | case3 | 391.59 ps | 386.77 ps | 0.250 of bound | 0.250 | 111.17 fC | 110.41 fC | 0.138 | 1 |
| nand3_2_qcrit_lookup | zs_nand3_2 A&B&!C load 15.37 fF q 160.00 fC tau 119.3/16.4 ps (lookup, kept case) | converged estimate | case1 | 345.57 ps | 341.74 ps | 1.123 % | 0.374 | 76.29 fC | 76.01 fC | 0.075 | 1 |
| nand3_2_curve_case3_1 | zs_nand3_2 A&B&!C load 2.25 fF q 82.89 fC tau 75.6/56.2 ps (estimate, kept case) | converged estimate | case3 | 170.91 ps | 162.03 ps | 1.097 of bound | 1.097 | 58.34 fC | 57.82 fC | 0.181 | 0 |
| nand3_2_curve_case3_2 | zs_nand3_2 A&B&!C load 6.00 fF q 109.56 fC tau 150.0/50.0 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 191.75 ps | 180.69 ps | 1.224 of bound, band | 1.224 | 86.78 fC | 86.19 fC | 0.138 | 0 |
| nand3_2_curve_case3_3 | zs_nand3_2 A&B&!C load 20.00 fF q 54.00 fC tau 20.0/20.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 81.81 ps | 73.12 ps | 2.376 of bound, band | 2.376 | 42.88 fC | 42.79 fC | 0.039 | 0 |
| nand3_4_qcrit_lookup | zs_nand3_4 A&B&!C load 32.93 fF q 278.00 fC tau 88.5/17.1 ps (lookup, kept case) | converged estimate | case3 | 302.47 ps | 297.94 ps | 0.304 of bound | 0.304 | 132.39 fC | 131.96 fC | 0.065 | 1 |
| nand3_4_qcrit_estimate | zs_nand3_4 A&B&!C load 48.54 fF q 192.00 fC tau 12.2/22.3 ps (estimate, kept case) | converged estimate | case3 | 190.32 ps | 186.44 ps | 0.416 of bound | 0.416 | 90.40 fC | 90.31 fC | 0.020 | 1 |
| nand3_4_curve_case3_1 | zs_nand3_4 A&B&!C load 12.00 fF q 219.13 fC tau 150.0/50.0 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 191.75 ps | 180.69 ps | 1.224 of bound, band | 1.224 | 173.57 fC | 172.40 fC | 0.136 | 0 |
| nand3_4_curve_case3_2 | zs_nand3_4 A&B&!C load 16.80 fF q 147.25 fC tau 21.7/91.5 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 129.32 ps | 117.28 ps | 2.054 of bound, band | 2.054 | 116.63 fC | 115.97 fC | 0.114 | 0 |
| nand3_4_curve_case3_3 | zs_nand3_4 A&B&!C load 20.00 fF q 108.00 fC tau 50.0/15.0 ps (lookup, kept case) | converged estimate | case3 (threshold band) | 94.67 ps | 83.41 ps | 2.698 of bound, band | 2.698 | 85.09 fC | 84.74 fC | 0.082 | 0 |
| nand3_8_qcrit_estimate | zs_nand3_8 A&B&!C load 25.74 fF q 270.00 fC tau 53.6/20.0 ps (estimate, kept case) | converged estimate | case3 | 144.40 ps | 137.73 ps | 0.970 of bound | 0.970 | 165.29 fC | 164.30 fC | 0.120 | 0 |
| nand3_8_qcrit_lookup | zs_nand3_8 A&B&!C load 17.67 fF q 600.00 fC tau 35.8/132.4 ps (lookup, kept case) | converged estimate | case1 | 307.95 ps | 305.96 ps | 0.651 % | 0.217 | 291.03 fC | 288.85 fC | 0.151 | 1 |
| nand3_8_qcrit_grid | zs_nand3_8 A&B&!C load 24.00 fF q 600.00 fC tau 100.0/50.0 ps (lookup, kept case) | converged estimate | case1 | 309.39 ps | 307.95 ps | 0.468 % | 0.156 | 276.75 fC | 274.85 fC | 0.139 | 1 |
| nand3_8_qcrit_lookup_alone | zs_nand3_8 A&B&!C load 17.75 fF q 600.00 fC tau 54.7/56.1 ps (lookup, kept case) | converged estimate | case1 | 272.58 ps | 271.01 ps | 0.577 % | 0.192 | 212.11 fC | 210.47 fC | 0.155 | 1 |
| nand3_8_curve_case3_2 | zs_nand3_8 A&B&!C load 16.16 fF q 316.68 fC tau 87.5/50.9 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 145.50 ps | 133.43 ps | 1.809 of bound, band | 1.809 | 250.84 fC | 248.85 fC | 0.159 | 0 |
| nand3_8_curve_case3_3 | zs_nand3_8 A&B&!C load 24.00 fF q 438.26 fC tau 150.0/50.0 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 191.75 ps | 180.69 ps | 1.224 of bound, band | 1.224 | 347.13 fC | 344.78 fC | 0.137 | 0 |
| nand3_8_curve_case3_4 | zs_nand3_8 A&B&!C load 25.13 fF q 126.90 fC tau 12.6/18.6 ps (estimate, kept case) | converged estimate | case3 (threshold band) | 54.92 ps | 45.53 ps | 4.124 of bound, band | 4.124 | 99.05 fC | 98.60 fC | 0.090 | 0 |

## Kept cases of cells outside this run

None.

## Refused points (18)

- zs_inv_1 A load 24.49 fF q 197.61 fC tau 60.6/163.4 ps (lookup, kept case): the grid cell reaches into the threshold band at 30 fF, 180 fC, tau 50/200 ps (Qcrit 128.82 fC), so use `zoset estimate` for this point
- zs_inv_1 A load 4.54 fF q 126.36 fC tau 25.6/236.5 ps (lookup, kept case): the grid cell reaches into the threshold band at 3 fF, 120 fC, tau 20/250 ps (Qcrit 90.9258 fC), so use `zoset estimate` for this point
- zs_nand2_1 A&!B load 1.50 fF q 11.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 1.5 fF, 11 fC, tau 10/10 ps (Qcrit 7.72954 fC), so use `zoset estimate` for this point
- zs_nand2_1 A&!B load 1.38 fF q 11.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 1 fF, 11 fC, tau 10/10 ps (Qcrit 7.18033 fC), so use `zoset estimate` for this point
- zs_nand2_1 A&!B load 1.25 fF q 11.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 1 fF, 11 fC, tau 10/10 ps (Qcrit 7.18033 fC), so use `zoset estimate` for this point
- zs_nand2_1 A&!B load 1.00 fF q 11.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 1 fF, 11 fC, tau 10/10 ps (Qcrit 7.18033 fC), so use `zoset estimate` for this point
- zs_nand2_2 A&!B load 3.00 fF q 22.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 3 fF, 22 fC, tau 10/10 ps (Qcrit 15.4591 fC), so use `zoset estimate` for this point
- zs_nand2_2 A&!B load 2.75 fF q 22.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 2 fF, 22 fC, tau 10/10 ps (Qcrit 14.3607 fC), so use `zoset estimate` for this point
- zs_nand2_2 A&!B load 2.50 fF q 22.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 2 fF, 22 fC, tau 10/10 ps (Qcrit 14.3607 fC), so use `zoset estimate` for this point
- zs_nand2_2 A&!B load 2.00 fF q 22.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 2 fF, 22 fC, tau 10/10 ps (Qcrit 14.3607 fC), so use `zoset estimate` for this point
- zs_nand2_4 A&!B load 6.00 fF q 44.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 6 fF, 44 fC, tau 10/10 ps (Qcrit 30.9181 fC), so use `zoset estimate` for this point
- zs_nand2_4 A&!B load 5.50 fF q 44.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 4 fF, 44 fC, tau 10/10 ps (Qcrit 28.7213 fC), so use `zoset estimate` for this point
- zs_nand2_4 A&!B load 5.00 fF q 44.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 4 fF, 44 fC, tau 10/10 ps (Qcrit 28.7213 fC), so use `zoset estimate` for this point
- zs_nand2_4 A&!B load 4.00 fF q 44.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 4 fF, 44 fC, tau 10/10 ps (Qcrit 28.7213 fC), so use `zoset estimate` for this point
- zs_nand2_8 A&!B load 12.00 fF q 88.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 12 fF, 88 fC, tau 10/10 ps (Qcrit 61.8363 fC), so use `zoset estimate` for this point
- zs_nand2_8 A&!B load 11.00 fF q 88.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 8 fF, 88 fC, tau 10/10 ps (Qcrit 57.4367 fC), so use `zoset estimate` for this point
- zs_nand2_8 A&!B load 10.00 fF q 88.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 8 fF, 88 fC, tau 10/10 ps (Qcrit 57.4367 fC), so use `zoset estimate` for this point
- zs_nand2_8 A&!B load 8.00 fF q 88.00 fC tau 10.0/10.0 ps (lookup, kept case): the grid cell reaches into the threshold band at 8 fF, 88 fC, tau 10/10 ps (Qcrit 57.4367 fC), so use `zoset estimate` for this point

## Dropped points (560)

- zs_inv_1 !A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 !A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 !A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 !A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 !A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_1 A load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_inv_2 !A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 !A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 !A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 !A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 !A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_2 A load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_inv_4 !A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 !A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 !A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 !A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 !A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_inv_4 A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_4 A load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_inv_8 !A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 !A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 !A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 !A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 !A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_inv_8 A load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nand2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nand2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 4.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_2 A&B load 6.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nand2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_8 A&B load 24.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&!B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 !A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_1 A&B load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&!B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 !A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_2 A&B load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&!B load 4.90 fF q not placed tau 11.9/74.6 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 8.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 !A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_4 A&B load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&!B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 16.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 !A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nor2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nor2_8 A&B load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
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
- zs_nand3_1 !A&!B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&!B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&!B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&!B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&!B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&!C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&!C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&!C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&!C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&!C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 !A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_1 A&B&C load 1.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&!B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&!B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&!B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&!B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&!B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&!C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&!C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&!C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&!C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&!C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 !A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_2 A&B&C load 2.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&!B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&!B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&!B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&!B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&!B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&!C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&!C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&!C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&!C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&!C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 !A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_4 A&B&C load 4.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&!B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&!B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&!B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&!B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&!B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&!C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&!C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&!C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&!C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&!C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 !A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand3_8 A&B&C load 8.00 fF q not placed tau 10.0/10.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3

## Runs that could not be judged

None.
