# Calibration of the stated figures

This report was written by `make calibrate`, which ran `zoset playback` on each seed below with the drawn shapes per cell that the target sets. It played back the tables over 5 seeds that CI never uses, with more drawn shapes per cell than CI's run, and states the Qcrit accuracy delta and the Case 1 and Case 2 width bounds. Each stated figure is the worst over the seeds plus the spread of the per-seed worst values, rounded up to the next 0.5%. CI's seed 1 then judges them. The two shapes with the paper's pulse shape are the same in every seed, so their points repeat, and the points of the other shapes are drawn apart.

The Qcrit accuracy takes the form that the threshold band and CI's row `qcrit_delta_ratio` use, an error of at most max(delta * Qcrit, 1 fC) against the ngspice bisection. A seed's least delta is the largest delta that any of its Qcrit comparisons needs, and a comparison within 1 fC needs none. The comparisons are the rows of the run's `qcrit.csv`, one for each input state on each shape and one for each complete gate on each shape, which are the comparisons of that row. The plain worst percentage is shown beside the least delta but is not used, because a small Qcrit can miss by a large percentage and still lie within 1 fC.

| seed | Qcrit comparisons | worst Qcrit error (%) | least delta (%) | Case 1 points | worst Case 1 (%) | Case 2 points | worst Case 2 (%) | Cases 3 and 4 points | worst Cases 3 and 4 (ratio of bound) |
|---|---|---|---|---|---|---|---|---|---|
| 101 | 253 | 3.12 | 3.12 | 1916 | 1.50 | 158 | 1.10 | 2965 | 0.323 |
| 102 | 253 | 3.09 | 2.97 | 2001 | 1.63 | 160 | 1.95 | 2873 | 0.467 |
| 103 | 253 | 3.10 | 3.10 | 2013 | 1.47 | 152 | 1.33 | 2879 | 0.326 |
| 104 | 253 | 3.27 | 3.27 | 1862 | 1.79 | 164 | 1.75 | 3045 | 0.423 |
| 105 | 253 | 2.79 | 2.79 | 2070 | 1.23 | 160 | 1.72 | 2824 | 0.427 |

| seed | comparison that sets the least delta | model (fC) | ngspice (fC) | least delta (%) |
|---|---|---|---|---|
| 101 | zs_nand3_8 !A&!B&!C (lookup, 9.36760912 fF, 13.7005529/88.0851726 ps) | 469.701 | 455.506 | 3.12 |
| 102 | zs_nand3_8 !A&!B&!C (estimate, 9.43212843 fF, 40.411424/78.2669403 ps) | 576.989 | 560.325 | 2.97 |
| 103 | zs_nand3_1 !A&!B&!C (estimate, 1.25116482 fF, 11.5957627/88.1228301 ps) | 57.355 | 55.630 | 3.10 |
| 104 | zs_nand3_1 !A&!B&!C (estimate, 1.05142248 fF, 10.4386322/51.2385714 ps) | 38.148 | 36.941 | 3.27 |
| 105 | zs_nand2_1 !A&!B (estimate, 1.07614445 fF, 27.2673672/150.678457 ps) | 66.833 | 65.018 | 2.79 |

| stated figure | worst | least of the per-seed worst | spread | stated |
|---|---|---|---|---|
| Qcrit accuracy delta | 3.27% | 2.79% | 0.48% | 4.0% |
| Case 1 width bound | 1.79% | 1.23% | 0.56% | 2.5% |
| Case 2 width bound | 1.95% | 1.10% | 0.85% | 3.0% |

## Error histograms over every seed

Drawn points only, by the direct run's case; points of the threshold band and kept cases are left out.

### case1 (percent), 9862 points

| range | points |
|---|---|
| 0 to 1.00 | 9817 |
| 1.00 to 2.00 | 45 |
| 2.00 to 5.00 | 0 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case2 (percent), 794 points

| range | points |
|---|---|
| 0 to 1.00 | 766 |
| 1.00 to 2.00 | 28 |
| 2.00 to 5.00 | 0 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case3 (ratio of bound), 8294 points

| range | points |
|---|---|
| 0 to 0.25 | 8094 |
| 0.25 to 0.50 | 200 |
| 0.50 to 1.00 | 0 |
| 1.00 to above | 0 |

### case4 (ratio of bound), 6292 points

| range | points |
|---|---|
| 0 to 0.25 | 6292 |
| 0.25 to 0.50 | 0 |
| 0.50 to 1.00 | 0 |
| 1.00 to above | 0 |

