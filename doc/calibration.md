# Calibration of the stated figures

This report was written by `make calibrate`, which ran `zoset playback` on each seed below with the drawn shapes per cell that the target sets. It played back the tables over 5 seeds that CI never uses, with more drawn shapes per cell than CI's run, and states the Qcrit accuracy delta and the Case 1 and Case 2 width bounds. Each stated figure is the worst over the seeds plus the spread of the per-seed worst values, rounded up to the next 0.5%. CI's seed 1 then judges them. The two shapes with the paper's pulse shape are the same in every seed, so their points repeat, and the points of the other shapes are drawn apart.

| seed | Qcrit points | worst Qcrit error (%) | Case 1 points | worst Case 1 (%) | Case 2 points | worst Case 2 (%) | Cases 3 and 4 points | worst Cases 3 and 4 (ratio of bound) |
|---|---|---|---|---|---|---|---|---|
| 101 | 132 | 2.22 | 704 | 3.22 | 105 | 2.29 | 1175 | 0.784 |
| 102 | 132 | 2.22 | 703 | 3.71 | 107 | 2.67 | 1172 | 0.819 |
| 103 | 132 | 2.24 | 750 | 3.05 | 112 | 2.60 | 1121 | 0.767 |
| 104 | 132 | 2.20 | 745 | 4.87 | 115 | 3.25 | 1116 | 1.181 |
| 105 | 132 | 2.24 | 712 | 3.51 | 106 | 3.39 | 1176 | 0.830 |

| stated figure | worst | least of the per-seed worst | spread | stated |
|---|---|---|---|---|
| Qcrit accuracy delta | 2.24% | 2.20% | 0.04% | 2.5% |
| Case 1 width bound | 4.87% | 3.05% | 1.82% | 7.0% |
| Case 2 width bound | 3.39% | 2.29% | 1.10% | 4.5% |

## Error histograms over every seed

Drawn points only, by the direct run's case; points of the threshold band and kept cases are left out.

### case1 (percent), 3614 points

| range | points |
|---|---|
| 0 to 1.00 | 2834 |
| 1.00 to 2.00 | 617 |
| 2.00 to 5.00 | 163 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case2 (percent), 545 points

| range | points |
|---|---|
| 0 to 1.00 | 446 |
| 1.00 to 2.00 | 85 |
| 2.00 to 5.00 | 14 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case3 (ratio of bound), 3569 points

| range | points |
|---|---|
| 0 to 0.25 | 1974 |
| 0.25 to 0.50 | 1213 |
| 0.50 to 1.00 | 367 |
| 1.00 to above | 15 |

### case4 (ratio of bound), 2191 points

| range | points |
|---|---|
| 0 to 0.25 | 2191 |
| 0.25 to 0.50 | 0 |
| 0.50 to 1.00 | 0 |
| 1.00 to above | 0 |

