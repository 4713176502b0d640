# Calibration of the stated figures

This report was written by `make calibrate`, which ran `zoset playback` on each seed below with the drawn shapes per cell that the target sets. It played back the tables over 5 seeds that CI never uses, with more drawn shapes per cell than CI's run, and states the Qcrit accuracy delta and the Case 1 and Case 2 width bounds. Each stated figure is the worst over the seeds plus the spread of the per-seed worst values, rounded up to the next 0.5%. CI's seed 1 then judges them on points that this report never saw.

| seed | Qcrit points | worst Qcrit error (%) | Case 1 points | worst Case 1 (%) | Case 2 points | worst Case 2 (%) | Cases 3 and 4 points | worst Cases 3 and 4 (ratio of bound) |
|---|---|---|---|---|---|---|---|---|
| 101 | 132 | 1.96 | 457 | 3.54 | 103 | 1.94 | 646 | 0.423 |
| 102 | 132 | 1.97 | 500 | 4.77 | 103 | 2.19 | 616 | 0.426 |
| 103 | 132 | 2.23 | 505 | 3.14 | 105 | 3.26 | 605 | 0.561 |
| 104 | 132 | 2.09 | 446 | 2.98 | 103 | 2.80 | 653 | 0.536 |
| 105 | 132 | 2.24 | 466 | 4.86 | 100 | 2.01 | 637 | 0.513 |

| stated figure | worst | least of the per-seed worst | spread | stated |
|---|---|---|---|---|
| Qcrit accuracy delta | 2.24% | 1.96% | 0.28% | 3.0% |
| Case 1 width bound | 4.86% | 2.98% | 1.88% | 7.0% |
| Case 2 width bound | 3.26% | 1.94% | 1.33% | 5.0% |

## Error histograms over every seed

Drawn points only, by the direct run's case; points of the threshold band and kept cases are left out.

### case1 (percent), 2374 points

| range | points |
|---|---|
| 0 to 1.00 | 2153 |
| 1.00 to 2.00 | 198 |
| 2.00 to 5.00 | 23 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case2 (percent), 514 points

| range | points |
|---|---|
| 0 to 1.00 | 408 |
| 1.00 to 2.00 | 98 |
| 2.00 to 5.00 | 8 |
| 5.00 to 10.00 | 0 |
| 10.00 to above | 0 |

### case3 (ratio of bound), 1587 points

| range | points |
|---|---|
| 0 to 0.25 | 1221 |
| 0.25 to 0.50 | 344 |
| 0.50 to 1.00 | 22 |
| 1.00 to above | 0 |

### case4 (ratio of bound), 1570 points

| range | points |
|---|---|
| 0 to 0.25 | 1570 |
| 0.25 to 0.50 | 0 |
| 0.50 to 1.00 | 0 |
| 1.00 to above | 0 |

