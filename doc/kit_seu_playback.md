# SEU playback at tt, 25 C

This report was made by make kit-seu JOBS=6 at commit 8e0d6c0. The playback ran `zoset playback --corner tt --temp 25C --cells zs_nand2_1,sky130_fd_sc_hd__nand2_1 --descriptions cells/cells.json,cells/kit/cells.json --seed 1 --out-dir build/kit_seu` with seed 1 on 2 cells, and its direct runs included zoset's own header of the kit's models and zoset's own list of the cell netlists.

| figure | worst | points | limit |
|---|---|---|---|
| pw_case34_ratio | 0.292 | 773 | 1 |
| pw_case2_pct | 1.05 | 39 | 10 |
| pw_case1_pct | 0.69 | 635 | 10 |
| qcrit_ratio | 0.571 | 77 | 1 |
| qcrit_delta_ratio | 0.713 | 70 | 1 |
| pw_case2_random_pct | 1.05 | 39 | 3.0 |
| pw_case1_random_pct | 0.69 | 628 | 2.5 |
| paper mode, mean width error (%) | 30.54 | 1196 | reported |

The direct peak of 918 judged drawn points and 7 kept cases lies past the devices' rating, which ends 0.10 V past VDD for an output held low and 0.15 V past ground for one held high at 1.80 V. These points are judged as every other point, and the column past rating counts the drawn ones per cell and state.

## Per cell and input state

The equivalent size is the restoring stack's current with the node at the other rail over that of zs_inv_1 in the state with the same output level, from the device tables. The width rule adds the widths of conducting devices in parallel, and for devices in series it takes the reciprocal of the sum of their reciprocal widths.

| cell and state | output | mode | equivalent size | width rule | judged points | past rating | Cases 3 and 4 (ratio of bound) | Cases 1 and 2 (%) | Qcrit (%) | Qcrit (ratio of bound) | paper mode mean (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| zs_nand2_1 !A&!B | 1 | converged | 2.000 | 2.000 | 180 | 104 | 0.108 | 0.28 | 2.58 | 0.517 | 15.44 |
| zs_nand2_1 !A&B | 1 | converged | 1.000 | 1.000 | 185 | 113 | 0.100 | 0.22 | 2.11 | 0.423 | 22.09 |
| zs_nand2_1 A&!B | 1 | converged | 1.000 | 1.000 | 186 | 103 | 0.292 | 1.05 | 0.67 | 0.134 | 21.40 |
| zs_nand2_1 A&B | 0 | converged | 0.594 | 0.500 | 175 | 121 | 0.077 | 0.44 | 1.23 | 0.245 | 54.07 |
| sky130_fd_sc_hd__nand2_1 !A&!B | 1 | converged | 1.462 | 2.000 | 175 | 113 | 0.180 | 0.69 | 2.85 | 0.571 | 24.87 |
| sky130_fd_sc_hd__nand2_1 !A&B | 1 | converged | 0.731 | 1.000 | 187 | 136 | 0.168 | 0.44 | 2.32 | 0.464 | 32.57 |
| sky130_fd_sc_hd__nand2_1 A&!B | 1 | converged | 0.731 | 1.000 | 187 | 119 | 0.263 | 0.65 | 0.59 | 0.118 | 32.48 |
| sky130_fd_sc_hd__nand2_1 A&B | 0 | converged | 0.594 | 0.500 | 161 | 109 | 0.073 | 0.41 | 1.42 | 0.284 | 42.00 |

## The gate's Qcrit

The worst of each cell's shapes, the model's least state against the least of the ngspice bisections of its states. Where the table leaves a state out, the figure is incomplete and not judged, and the row gives the shape whose served states differ most.

| cell | shapes | worst (ratio of bound) | model | state | ngspice | state | left out |
|---|---|---|---|---|---|---|---|
| zs_nand2_1 | 7 | 0.423 | 41.36 fC | !A&B | 40.51 fC | !A&B | none |
| sky130_fd_sc_hd__nand2_1 | 7 | 0.464 | 32.10 fC | !A&B | 31.37 fC | !A&B | none |

## Paper mode per kind and input state

Mean absolute width error of paper mode over the points that glitch in ngspice, over every drive of the kind, and over the points at the paper's pulse shape (150/50 ps) alone. For its 65 nm NAND2 at 150 fC and 150/50 ps, the paper reports a mean error per input state of at most 3.87% (inputs 11), in "A Fast, Analytical Estimator for the SEU-induced Pulse Width in Combinational Designs", section 4, Table 2. This is a comparison, not a pass mark.

| kind and state | points | mean (%) | points at 150/50 ps | mean (%) |
|---|---|---|---|---|
| nand2 !A&!B | 274 | 20.33 | 107 | 6.00 |
| nand2 !A&B | 324 | 27.62 | 125 | 9.93 |
| nand2 A&!B | 324 | 27.18 | 125 | 9.47 |
| nand2 A&B | 274 | 48.17 | 98 | 17.91 |

## Misses

None.

## Kept cases that miss their stated figure

None.

## Kept cases of left-out states

A state that the tables leave out has no rows, so its kept cases, lookups too, take the estimate in the state's mode from the device tables. They run directly and get their Qcrit bisection like every kept case, but no figure of the specification counts them and their errors fail nothing, because a state is only left out with its error listed in lib/seu/modes.csv and signoff/pending. The ratio to the bound is the width error over max(5%, 2 ps) of the ngspice width in Cases 3 and 4 and over the stated figure in Cases 1 and 2, and the Qcrit error over max(5%, 1 fC) of the ngspice Qcrit.

None in this run.

## Kept cases of cells outside this run

- inv1_case1_lookup of zs_inv_1: covered by the full playback
- inv2_band_estimate of zs_inv_2: covered by the full playback
- inv1_probe5_case1_lookup of zs_inv_1: covered by the full playback
- inv1_probe5_case2_lookup of zs_inv_1: covered by the full playback
- inv1_probe10_case1_lookup of zs_inv_1: covered by the full playback
- inv1_past_rail_estimate of zs_inv_1: covered by the full playback
- inv1_past_rail_lookup of zs_inv_1: covered by the full playback
- inv1_grid_corner_high of zs_inv_1: covered by the full playback
- inv1_grid_corner_low of zs_inv_1: covered by the full playback
- nand3_8_qcrit_estimate of zs_nand3_8: covered by the full playback
- nand3_8_qcrit_lookup of zs_nand3_8: covered by the full playback
- nand3_8_qcrit_grid of zs_nand3_8: covered by the full playback
- nand3_8_qcrit_lookup_alone of zs_nand3_8: covered by the full playback
- nor2_8_case3_1 of zs_nor2_8: covered by the full playback
- nor2_8_case3_2 of zs_nor2_8: covered by the full playback
- nor2_8_case3_3 of zs_nor2_8: covered by the full playback
- nor2_8_case3_4 of zs_nor2_8: covered by the full playback
- nor2_8_case3_5 of zs_nor2_8: covered by the full playback
- nor2_8_qcrit of zs_nor2_8: covered by the full playback
- nand3_1_case3_1 of zs_nand3_1: covered by the full playback
- nand3_1_case3_2 of zs_nand3_1: covered by the full playback
- nand3_1_case3_3 of zs_nand3_1: covered by the full playback
- nand3_1_case3_4 of zs_nand3_1: covered by the full playback
- nand3_1_case3_5 of zs_nand3_1: covered by the full playback
- nand3_1_case3_6 of zs_nand3_1: covered by the full playback
- nand3_1_qcrit_lookup_1 of zs_nand3_1: covered by the full playback
- nand3_1_qcrit_lookup_2 of zs_nand3_1: covered by the full playback
- nand3_1_qcrit_estimate of zs_nand3_1: covered by the full playback
- nand3_2_case3 of zs_nand3_2: covered by the full playback
- nand3_2_qcrit_lookup of zs_nand3_2: covered by the full playback
- nand3_4_qcrit_lookup of zs_nand3_4: covered by the full playback
- nand3_4_qcrit_estimate of zs_nand3_4: covered by the full playback
- nor2_1_calib_qcrit of zs_nor2_1: covered by the full playback
- nor2_1_calib_qcrit_high of zs_nor2_1: covered by the full playback
- nand3_8_calib_qcrit of zs_nand3_8: covered by the full playback
- nand3_8_calib_case3 of zs_nand3_8: covered by the full playback
- nand3_8_calib_qcrit_low of zs_nand3_8: covered by the full playback
- nand3_8_calib_case3_c of zs_nand3_8: covered by the full playback
- nand3_8_calib_case3_b of zs_nand3_8: covered by the full playback
- nand3_8_calib_case3_low of zs_nand3_8: covered by the full playback
- nor2_4_review_case3 of zs_nor2_4: covered by the full playback
- nor2_4_review_qcrit of zs_nor2_4: covered by the full playback
- nand2_4_review_qcrit of zs_nand2_4: covered by the full playback
- nor2_4_heldback_qcrit of zs_nor2_4: covered by the full playback
- nand3_2_heldback_qcrit of zs_nand3_2: covered by the full playback
- nand3_1_curve_case3_1 of zs_nand3_1: covered by the full playback
- nand3_1_curve_case3_2 of zs_nand3_1: covered by the full playback
- nand3_1_curve_case3_3 of zs_nand3_1: covered by the full playback
- nand3_2_curve_case3_1 of zs_nand3_2: covered by the full playback
- nand3_2_curve_case3_2 of zs_nand3_2: covered by the full playback
- nand3_2_curve_case3_3 of zs_nand3_2: covered by the full playback
- nand3_4_curve_case3_1 of zs_nand3_4: covered by the full playback
- nand3_4_curve_case3_2 of zs_nand3_4: covered by the full playback
- nand3_4_curve_case3_3 of zs_nand3_4: covered by the full playback
- nand3_8_curve_case3_1 of zs_nand3_8: covered by the full playback
- nand3_8_curve_case3_2 of zs_nand3_8: covered by the full playback
- nand3_8_curve_case3_3 of zs_nand3_8: covered by the full playback
- nand3_8_curve_case3_4 of zs_nand3_8: covered by the full playback
- nor2_1_curve_case3_1 of zs_nor2_1: covered by the full playback
- nor2_4_curve_case3_1 of zs_nor2_4: covered by the full playback
- nor2_4_curve_case3_2 of zs_nor2_4: covered by the full playback
- nor2_2_lookup_case3 of zs_nor2_2: covered by the full playback
- nor2_1_grid_corner_a_b of zs_nor2_1: covered by the full playback
- nor2_1_grid_corner_a_nb of zs_nor2_1: covered by the full playback
- nor2_1_grid_corner_na_b of zs_nor2_1: covered by the full playback
- nor2_1_grid_corner_na_nb of zs_nor2_1: covered by the full playback
- nand3_1_grid_corner_a_b_c of zs_nand3_1: covered by the full playback
- nand3_1_grid_corner_a_b_nc of zs_nand3_1: covered by the full playback
- nand3_1_grid_corner_a_nb_c of zs_nand3_1: covered by the full playback
- nand3_1_grid_corner_a_nb_nc of zs_nand3_1: covered by the full playback
- nand3_1_grid_corner_na_b_c of zs_nand3_1: covered by the full playback
- nand3_1_grid_corner_na_b_nc of zs_nand3_1: covered by the full playback
- nand3_1_grid_corner_na_nb_c of zs_nand3_1: covered by the full playback
- nand3_1_grid_corner_na_nb_nc of zs_nand3_1: covered by the full playback
- nor2_2_grid_corner_a_nb of zs_nor2_2: covered by the full playback
- nand3_1_grid_corner_3ff_a_b_c of zs_nand3_1: covered by the full playback
- nor2_2_grid_corner_6ff_a_nb of zs_nor2_2: covered by the full playback
- nor2_1_scaled_row_case3_a_nb of zs_nor2_1: covered by the full playback
- nor2_1_scaled_row_case3_shape_a_nb of zs_nor2_1: covered by the full playback
- nor2_1_scaled_row_case2_a_nb of zs_nor2_1: covered by the full playback
- nor2_1_scaled_lookup_case3_na_nb of zs_nor2_1: covered by the full playback
- nor2_1_mixed_lookup_case3_na_nb of zs_nor2_1: covered by the full playback
- nor2_2_scaled_row_case3_a_nb of zs_nor2_2: covered by the full playback
- nor2_2_scaled_row_case3_shape_a_nb of zs_nor2_2: covered by the full playback
- nor2_2_scaled_row_case2_a_nb of zs_nor2_2: covered by the full playback
- nor2_2_mixed_lookup_case3_na_nb of zs_nor2_2: covered by the full playback
- nor2_4_scaled_row_case3_a_nb of zs_nor2_4: covered by the full playback
- nor2_4_scaled_row_case3_shape_a_nb of zs_nor2_4: covered by the full playback
- nor2_4_scaled_row_case2_a_nb of zs_nor2_4: covered by the full playback
- nor2_4_scaled_lookup_case3_na_nb of zs_nor2_4: covered by the full playback
- nor2_4_mixed_lookup_case3_na_nb of zs_nor2_4: covered by the full playback
- nor2_8_scaled_row_case3_a_nb of zs_nor2_8: covered by the full playback
- nor2_8_scaled_row_case3_shape_a_nb of zs_nor2_8: covered by the full playback
- nor2_8_scaled_row_case2_a_nb of zs_nor2_8: covered by the full playback
- nor2_8_scaled_lookup_case3_na_nb of zs_nor2_8: covered by the full playback
- nor2_8_mixed_lookup_case3_na_nb of zs_nor2_8: covered by the full playback
- inv1_knee_lookup_a_low of zs_inv_1: covered by the full playback
- inv1_knee_lookup_a_high of zs_inv_1: covered by the full playback
- nor2_1_knee_lookup_na_nb of zs_nor2_1: covered by the full playback
- nand3_1_knee_lookup_na_b_c of zs_nand3_1: covered by the full playback
- inv2_knee_lookup_a_low of zs_inv_2: covered by the full playback
- inv2_knee_lookup_a_high of zs_inv_2: covered by the full playback
- nor2_2_knee_lookup_na_nb of zs_nor2_2: covered by the full playback
- nand3_2_knee_lookup_na_b_c of zs_nand3_2: covered by the full playback
- inv4_knee_lookup_a_low of zs_inv_4: covered by the full playback
- inv4_knee_lookup_a_high of zs_inv_4: covered by the full playback
- nor2_4_knee_lookup_na_nb of zs_nor2_4: covered by the full playback
- nand3_4_knee_lookup_na_b_c of zs_nand3_4: covered by the full playback
- inv8_knee_lookup_a_low of zs_inv_8: covered by the full playback
- inv8_knee_lookup_a_high of zs_inv_8: covered by the full playback
- nor2_8_knee_lookup_na_nb of zs_nor2_8: covered by the full playback
- nand3_8_knee_lookup_na_b_c of zs_nand3_8: covered by the full playback

## Refused points (0)

None.

## Dropped points (35)

- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- zs_nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 !A&!B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 !A&!B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 !A&!B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 !A&!B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 !A&!B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/30.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/30.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/30.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/30.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 2.00 fF q not placed tau 150.0/30.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 1.74 fF q not placed tau 61.5/137.4 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3
- sky130_fd_sc_hd__nand2_1 A&B load 3.00 fF q not placed tau 150.0/50.0 ps (case3_search): the direct peak at the band's top charge is already past Case 3

## Runs that could not be judged

None.
