# Calibration of the stated figures

This report was written by `make calibrate`, which ran `zoset playback` on each seed below with the drawn shapes per cell that the target sets. It played back the tables over 5 seeds that CI never uses, with more drawn shapes per cell than CI's run, and states the Qcrit accuracy delta and the Case 1 and Case 2 width bounds. Each stated figure is the worst over the seeds plus the spread of the per-seed worst values, rounded up to the next 0.5%. CI's seed 1 then judges them. The two shapes with the paper's pulse shape are the same in every seed, so their points repeat, and the points of the other shapes are drawn apart.

The Qcrit accuracy takes the form that CI's row `qcrit_delta_ratio` uses, an error of at most max(delta * Qcrit, 1 fC) against the ngspice bisection; the threshold band of a drive-k cell takes max(delta * Qcrit, k fC). A seed's least delta is the largest delta that any of its Qcrit comparisons needs, and a comparison within 1 fC needs none. The comparisons are the rows of the run's `qcrit.csv`, one for each input state on each shape and one for each complete gate on each shape, which are the comparisons of that row. The plain worst percentage is shown beside the least delta but is not used, because a small Qcrit can miss by a large percentage and still lie within 1 fC.

| seed | Qcrit comparisons | worst Qcrit error (%) | least delta (%) | Case 1 points | worst Case 1 (%) | Case 2 points | worst Case 2 (%) | Cases 3 and 4 points | worst Cases 3 and 4 (ratio of bound) |
|---|---|---|---|---|---|---|---|---|---|
| 101 | 275 | 3.03 | 3.03 | 2076 | 1.00 | 185 | 1.10 | 3272 | 0.277 |
| 102 | 275 | 3.09 | 2.77 | 2157 | 1.63 | 182 | 1.95 | 3188 | 0.467 |
| 103 | 275 | 3.10 | 3.10 | 2181 | 1.47 | 177 | 1.33 | 3194 | 0.363 |
| 104 | 275 | 3.27 | 3.27 | 2195 | 1.79 | 194 | 1.75 | 3181 | 0.423 |
| 105 | 275 | 2.93 | 2.93 | 2220 | 1.23 | 184 | 1.72 | 3159 | 0.427 |

| seed | comparison that sets the least delta | model (fC) | ngspice (fC) | least delta (%) |
|---|---|---|---|---|
| 101 | zs_nand3_1 !A&!B&!C (lookup, 1.13116711 fF, 169.608187/11.1163642 ps) | 95.390 | 92.588 | 3.03 |
| 102 | zs_nand3_8 !A&!B&!C (estimate, 10.1163451 fF, 30.5734932/244.03835 ps) | 1177.054 | 1145.285 | 2.77 |
| 103 | zs_nand3_1 !A&!B&!C (estimate, 1.25116482 fF, 11.5957627/88.1228301 ps) | 57.355 | 55.630 | 3.10 |
| 104 | zs_nand3_1 !A&!B&!C (estimate, 1.05142248 fF, 10.4386322/51.2385714 ps) | 38.148 | 36.941 | 3.27 |
| 105 | zs_nand3_8 !A&!B&!C (estimate, 10.9479924 fF, 119.735877/26.7935366 ps) | 673.206 | 654.025 | 2.93 |

| stated figure | worst | least of the per-seed worst | spread | stated |
|---|---|---|---|---|
| Qcrit accuracy delta | 3.27% | 2.77% | 0.49% | 4.0% |
| Case 1 width bound | 1.79% | 1.00% | 0.78% | 3.0% |
| Case 2 width bound | 1.95% | 1.10% | 0.85% | 3.0% |

## Error histograms over every seed

Drawn points only, by the direct run's case; points of the threshold band and kept cases are left out.

### case1 (percent), 10829 points

| range | points |
|---|---|
| 0 to 1.00 | 10787 |
| 1.00 to 2.00 | 42 |
| 2.00 to 5.00 | 0 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case2 (percent), 922 points

| range | points |
|---|---|
| 0 to 1.00 | 883 |
| 1.00 to 2.00 | 39 |
| 2.00 to 5.00 | 0 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case3 (ratio of bound), 9172 points

| range | points |
|---|---|
| 0 to 0.25 | 8972 |
| 0.25 to 0.50 | 200 |
| 0.50 to 1.00 | 0 |
| 1.00 to above | 0 |

### case4 (ratio of bound), 6822 points

| range | points |
|---|---|
| 0 to 0.25 | 6822 |
| 0.25 to 0.50 | 0 |
| 0.50 to 1.00 | 0 |
| 1.00 to above | 0 |

