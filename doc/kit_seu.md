# SEU score of the kit's NAND2

`make kit-seu` scores the kit's own `sky130_fd_sc_hd__nand2_1` against ngspice on the netlist as the kit ships it. The cell is read through its description in `cells/kit/cells.json`, the kit reference's descriptions, whose netlist is the kit's `sky130_fd_sc_hd.spice` under `$PDK_ROOT`. The target characterises it at tt and 25 C together with `zs_inv_1` (the reference of the equivalent sizes) and our `zs_nand2_1`, writes the SEU tables of both NAND2 cells into `build/seu/`, and plays both back in every input state in one `zoset playback`. The playback has the settings of CI's bench and its seed 1. It runs outside signoff, because the kit's cell is in no signoff configuration, so its direct runs include zoset's own header of the kit's models and its own netlist list, which names `cells/spice/zs_nand2_1.sp` and the kit's file once each. The descriptions are passed with `--descriptions cells/cells.json,cells/kit/cells.json`.

This is a score and not a gate. No limit holds the kit's cell, and a playback that misses its figures or counts still passes the target, which fails only where the playback can't run. The limits of CI's bench are given beside the figures only to read them. The target refuses a tree with changes, like `make playback-full`, and copies the run's summary, which names the run and its commit, to `doc/kit_seu_playback.md`. The draws run through the cells in order, so `zs_nand2_1` gets other points here than in CI's bench, where it follows `zs_inv_1`. The tables below are from `make kit-seu JOBS=2` at commit c46bf20, which read the kit's cell through `tests/cases/kit_cells.json`, and `make kit-seu JOBS=6` at commit 3c0596c, through `cells/kit/cells.json`, gave every figure the same. `make kit-seu JOBS=6` at commit 8e0d6c0, with the lookup across the knee of commit 65c9ae1 (charges on the E24 series), renewed `doc/kit_seu_playback.md`. Its worst figures per cell, split by the run's `points.csv` with the points of the model's threshold band left out, are Cases 3 and 4 at 0.292 (425 points) and 0.263 of bound (348), Case 2 at 1.05% (25) and 0.65% (14) and Case 1 at 0.52% (287) and 0.69% (348), for `zs_nand2_1` and the kit's cell in that order, and the states' Qcrit at 0.517 and 0.571 of bound as before.

## Figures per cell

Each figure is the worst over the cell's judged points, with their count in parentheses. The Case 1 and Qcrit counts of `zs_nand2_1` include its kept case `nand2_1_calib_qcrit`. The split per cell is taken from the run's `points.csv` and `qcrit.csv`.

| figure | `zs_nand2_1` | `sky130_fd_sc_hd__nand2_1` | limit of CI's bench |
|---|---|---|---|
| Cases 3 and 4, ratio of bound | 0.292 (336) | 0.403 (290) | 1 |
| Case 2, % | 1.09 (25) | 0.64 (14) | 10 |
| Case 1, % | 2.00 (196) | 1.80 (229) | 10 |
| Qcrit of the states, ratio of bound | 0.517 (29) | 0.571 (28) | 1 |
| Qcrit of the gate, ratio of bound | 0.423 (7) | 0.464 (7) | 1 |
| threshold band, width of the model where none is written (ratio of bound, reported) | 19.64 (39) | 19.41 (40) | none |
| dropped Case 3 placements | 10 | 25 | none |

The run judged 1,169 points in 2,526 ngspice transients, with no miss, no refused point and no run that could not be judged. The model's Qcrit lay above ngspice's in every comparison of both cells, the gates' included, by 0.12% to 2.58% for `zs_nand2_1` and 0.08% to 2.85% for the kit's cell. The dropped placements are Case 3 searches where the direct peak at the band's top charge already lay past Case 3 (small loads, `A&B` of both cells and `!A&!B` of the kit's cell).

## Figures per input state

The points are counted by the direct run's case, in the order Case 1, Case 2, Case 3 and Case 4. A state without a Case 2 band has none of its points. The Qcrit figures are the state's own bisections on the cell's seven shapes.

| cell and state | output | equivalent size | points | Cases 3 and 4 (ratio of bound) | Cases 1 and 2 (%) | Qcrit (%) | Qcrit (ratio of bound) |
|---|---|---|---|---|---|---|---|
| `zs_nand2_1` `!A&!B` | 1 | 2.000 | 46, no band, 52, 38 | 0.108 | 0.41 | 2.58 | 0.517 |
| `zs_nand2_1` `!A&B` | 1 | 1.000 | 49, 7, 56, 30 | 0.100 | 2.00 | 2.11 | 0.423 |
| `zs_nand2_1` `A&!B` | 1 | 1.000 | 45, 7, 60, 31 | 0.292 | 1.61 | 0.67 | 0.134 |
| `zs_nand2_1` `A&B` | 0 | 0.594 | 55, 7, 37, 32 | 0.077 | 1.38 | 1.23 | 0.245 |
| `sky130_fd_sc_hd__nand2_1` `!A&!B` | 1 | 1.462 | 55, no band, 47, 29 | 0.180 | 0.45 | 2.85 | 0.571 |
| `sky130_fd_sc_hd__nand2_1` `!A&B` | 1 | 0.731 | 58, 7, 59, 19 | 0.403 | 0.44 | 2.32 | 0.464 |
| `sky130_fd_sc_hd__nand2_1` `A&!B` | 1 | 0.731 | 54, 7, 61, 21 | 0.263 | 1.80 | 0.59 | 0.118 |
| `sky130_fd_sc_hd__nand2_1` `A&B` | 0 | 0.594 | 62, no band, 30, 24 | 0.073 | 0.57 | 1.42 | 0.284 |

The worst Case 3 point of the kit's cell is a lookup (`!A&B`, 5.96 fF, 40.54 fC, 13.3/84.5 ps). The converged estimates of the same state reach 0.168 of bound at worst.

## What differs between the two netlists

Both cells have the same topology and sizes. Each device is one instance of W/L 0.65/0.15 um (nfet) or 1.0/0.15 um (pfet), without fingers, and in both pull-downs the nfet of A sits at the output with that of B below it. Two things differ.

| | `zs_nand2_1` | `sky130_fd_sc_hd__nand2_1` |
|---|---|---|
| pull-up devices | `sky130_fd_pr__pfet_01v8` | `sky130_fd_pr__pfet_01v8_hvt` |
| drain and source geometry (`ad`, `as`, `pd`, `ps`) | given for every device | none given |

The pfet flavour shows in every state whose output is high, since the pull-up restores it. The device tables give the kit's pull-up 0.731 of the saturation current of ours (equivalent sizes 1.462 and 0.731 against 2.000 and 1.000), and the model's Vdsat of the pull-up is 0.553 V against 0.729 V. The smaller current shows in the ngspice Qcrit at the table shape of 2 fF and 150/50 ps, 59.27 fC against 76.72 fC in `!A&!B`, 31.48 fC against 40.51 fC in `!A&B` and 32.09 fC against 41.17 fC in `A&!B`, and in the width at the paper's stimulus with 3 fF, 315.5 ps against 254.7 ps, 467.9 ps against 408.5 ps and 491.7 ps against 431.0 ps. In `A&B` the pfets are the opposing devices. Their turn-on past the rail is 0.648 V in the kit's cell against 0.481 V in ours, above the diode's 0.6 V, so the kit's `A&B` has no Case 2 band, where ours has one with 7 points.

Without drain and source geometry the output carries less capacitance. The averaged CD of the device tables is 1.078, 0.921, 1.661 and 1.023 fF in the kit's cell against 1.774, 1.647, 2.518 and 1.794 fF in ours (states `!A&!B`, `!A&B`, `A&!B` and `A&B`), and the gate capacitance of input A is 2.056 fF against 2.142 fF. `A&B`, whose restoring stack is the same in both netlists (equivalent size 0.594 in both), differs by this alone. Its ngspice Qcrit at 2 fF and 150/50 ps is 45.09 fC against 46.13 fC, and its width at the paper's stimulus with 3 fF is 405.2 ps against 420.1 ps, with a direct peak of 2.62 V against 2.77 V.

## Run time

`make kit-seu JOBS=2`, pinned to two cores with `taskset -c 4,5` on a machine shared with other jobs, took 5 min 26 s at commit c46bf20 with an empty cache and the build up to date. The playback's direct runs took 284.5 s of it, 2,526 transients in eight ngspice sessions, one per cell and input state. The characterisation of the three cells and the two SEU tables took 15 s and 21 s on two workers in a trial run of the same commands before the commit.
