# Calibration of the stated figures

This report was written by `make calibrate`, which ran `zoset playback` on each seed below with the drawn shapes per cell that the target sets. It played back the tables over 5 seeds that CI never uses, with more drawn shapes per cell than CI's run, and states the Qcrit accuracy delta and the Case 1 and Case 2 width bounds. Each stated figure is the worst over the seeds plus the spread of the per-seed worst values, rounded up to the next 0.5%. CI's seed 1 then judges them. The two shapes with the paper's pulse shape are the same in every seed, so their points repeat, and the points of the other shapes are drawn apart.

| seed | Qcrit points | worst Qcrit error (%) | Case 1 points | worst Case 1 (%) | Case 2 points | worst Case 2 (%) | Cases 3 and 4 points | worst Cases 3 and 4 (ratio of bound) |
|---|---|---|---|---|---|---|---|---|
| 101 | 132 | 1.96 | 528 | 2.85 | 104 | 1.94 | 835 | 0.490 |
| 102 | 132 | 1.97 | 577 | 3.78 | 104 | 2.19 | 780 | 0.558 |
| 103 | 132 | 2.23 | 588 | 3.29 | 106 | 2.16 | 771 | 0.562 |
| 104 | 132 | 2.09 | 520 | 2.38 | 106 | 2.39 | 835 | 0.536 |
| 105 | 132 | 2.24 | 549 | 5.29 | 100 | 2.01 | 818 | 0.560 |

| stated figure | worst | least of the per-seed worst | spread | stated |
|---|---|---|---|---|
| Qcrit accuracy delta | 2.24% | 1.96% | 0.28% | 3.0% |
| Case 1 width bound | 5.29% | 2.38% | 2.91% | 8.5% |
| Case 2 width bound | 2.39% | 1.94% | 0.45% | 3.0% |

## Error histograms over every seed

Drawn points only, by the direct run's case; points of the threshold band and kept cases are left out.

### case1 (percent), 2762 points

| range | points |
|---|---|
| 0 to 1.00 | 2539 |
| 1.00 to 2.00 | 203 |
| 2.00 to 5.00 | 19 |
| 5.00 to 10.00 | 1 |
| 10.00 to above | 0 |

### case2 (percent), 520 points

| range | points |
|---|---|
| 0 to 1.00 | 422 |
| 1.00 to 2.00 | 93 |
| 2.00 to 5.00 | 5 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case3 (ratio of bound), 2484 points

| range | points |
|---|---|
| 0 to 0.25 | 1864 |
| 0.25 to 0.50 | 592 |
| 0.50 to 1.00 | 28 |
| 1.00 to above | 0 |

### case4 (ratio of bound), 1555 points

| range | points |
|---|---|
| 0 to 0.25 | 1555 |
| 0.25 to 0.50 | 0 |
| 0.50 to 1.00 | 0 |
| 1.00 to above | 0 |

