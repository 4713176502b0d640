# Calibration of the stated figures

This report was written by `make calibrate`, which ran `zoset playback` on each seed below with the drawn shapes per cell that the target sets. It played back the tables over 5 seeds that CI never uses, with more drawn shapes per cell than CI's run, and states the Qcrit accuracy delta and the Case 1 and Case 2 width bounds. Each stated figure is the worst over the seeds plus the spread of the per-seed worst values, rounded up to the next 0.5%. CI's seed 1 then judges them. The two shapes with the paper's pulse shape and the grid's corner at the least load and 10/10 ps are the same in every seed, so their points repeat, and the points of the other shapes are drawn apart.

The Qcrit accuracy takes the form that CI's row `qcrit_delta_ratio` uses, an error of at most max(delta * Qcrit, 1 fC) against the ngspice bisection; the threshold band of a drive-k cell takes max(delta * Qcrit, k fC). A seed's least delta is the largest delta that any of its Qcrit comparisons needs, and a comparison within 1 fC needs none. The comparisons are the rows of the run's `qcrit.csv`, one for each input state on each shape and one for each complete gate on each shape, which are the comparisons of that row. The plain worst percentage is shown beside the least delta but is not used, because a small Qcrit can miss by a large percentage and still lie within 1 fC.

| seed | Qcrit comparisons | worst Qcrit error (%) | least delta (%) | Case 1 points | worst Case 1 (%) | Case 2 points | worst Case 2 (%) | Cases 3 and 4 points | worst Cases 3 and 4 (ratio of bound) |
|---|---|---|---|---|---|---|---|---|---|
| 101 | 300 | 3.03 | 3.03 | 3052 | 2.56 | 201 | 3.01 | 3337 | 0.712 |
| 102 | 300 | 3.09 | 2.82 | 3133 | 2.56 | 198 | 3.01 | 3253 | 0.712 |
| 103 | 300 | 3.10 | 3.10 | 3157 | 2.56 | 193 | 3.01 | 3259 | 0.712 |
| 104 | 300 | 3.27 | 3.27 | 3171 | 2.56 | 210 | 3.01 | 3246 | 0.712 |
| 105 | 300 | 2.93 | 2.93 | 3196 | 2.56 | 200 | 3.01 | 3224 | 0.712 |

| seed | comparison that sets the least delta | model (fC) | ngspice (fC) | least delta (%) |
|---|---|---|---|---|
| 101 | zs_nand3_1 !A&!B&!C (lookup, 1.13116711 fF, 169.608187/11.1163642 ps) | 95.390 | 92.588 | 3.03 |
| 102 | zs_nand3_8 !A&!B&!C (table, 8 fF, 10/10 ps) | 128.615 | 125.085 | 2.82 |
| 103 | zs_nand3_1 !A&!B&!C (estimate, 1.25116482 fF, 11.5957627/88.1228301 ps) | 57.355 | 55.630 | 3.10 |
| 104 | zs_nand3_1 !A&!B&!C (estimate, 1.05142248 fF, 10.4386322/51.2385714 ps) | 38.148 | 36.941 | 3.27 |
| 105 | zs_nand3_8 !A&!B&!C (estimate, 10.9479924 fF, 119.735877/26.7935366 ps) | 673.206 | 654.025 | 2.93 |

| stated figure | worst | least of the per-seed worst | spread | stated |
|---|---|---|---|---|
| Qcrit accuracy delta | 3.27% | 2.82% | 0.45% | 4.0% |
| Case 1 width bound | 2.56% | 2.56% | 0.00% | 3.0% |
| Case 2 width bound | 3.01% | 3.01% | 0.00% | 3.5% |

## Error histograms over every seed

Drawn points only, by the direct run's case; points of the threshold band and kept cases are left out.

### case1 (percent), 15709 points

| range | points |
|---|---|
| 0 to 1.00 | 15297 |
| 1.00 to 2.00 | 317 |
| 2.00 to 5.00 | 95 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case2 (percent), 1002 points

| range | points |
|---|---|
| 0 to 1.00 | 928 |
| 1.00 to 2.00 | 59 |
| 2.00 to 5.00 | 15 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case3 (ratio of bound), 9372 points

| range | points |
|---|---|
| 0 to 0.25 | 9027 |
| 0.25 to 0.50 | 200 |
| 0.50 to 1.00 | 145 |
| 1.00 to above | 0 |

### case4 (ratio of bound), 6947 points

| range | points |
|---|---|
| 0 to 0.25 | 6947 |
| 0.25 to 0.50 | 0 |
| 0.50 to 1.00 | 0 |
| 1.00 to above | 0 |

