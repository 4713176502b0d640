# Verification

Every figure that Zoset writes is played back against direct ngspice runs of the transistor netlists, and `signoff` judges the Liberty files and holds our own figures to their limits. This page gives the playback bench, the calibration of the stated figures, the kept cases, the kit reference and the planted faults.

## Playback bench

The playback bench (`zoset playback`, bench `seu_playback` in `signoff/zoset.toml`) runs under signoff's header and netlists. Each cell gets eight pulse shapes that all its input states share. Three are grid shapes whose table rows are played back as written: one at the third load with the paper's pulse shape, one drawn, and the grid's corner at the least load and 10/10 ps, where the clamp sets in at the smallest charges, on every seed (the drawn one stands for it where the draw lands there); two lie between grid nodes in every axis for `zoset lookup`, and three are shapes off the grid for `zoset estimate`, among them the paper's stimulus. Lookup charges are drawn only inside grid cells that lie wholly on one side of the band, so each lookup is judged. Estimate charges lie below, inside and just past the band and well above it. Each point runs one direct transient, and each state on each shape gets one ngspice bisection of Qcrit to 0.05 fC, whose first bracket lies within 10% of the model's Qcrit. Case 2 points are placed by bisecting the charge in ngspice until the direct peak lies in the Case 2 window. Case 3 can end within a few percent of charge past the band, so each state on each shape also gets five points placed between the band's top charge and the charge where the direct peak leaves Case 3, which a bisection in ngspice finds. At small loads Case 3 can end inside the band, and in the full playback of commit a9cd1dd, with three points a shape, the states `!A&B` and `A&B` of `zs_nor2_1` had a window past the band on one shape alone and fell short of their count. That shape must give them all five points. Each input state runs in its own ngspice session. The session first prints its inputs and output at the operating point, and the bench fails where an input stands more than 1 mV from the state's level or the output more than 10% of VDD from its own, so a side input can't sit at the wrong level unseen.

A point's case is the direct run's. Counts are kept per cell and input state. Each case that exists for the state needs 5 judged points, a Case 3 point counts only with a nonzero direct width, Case 2 counts only the points its search placed, the lookups need 5 of their own and the band one, and the bench fails on a short count. Case 3 counts as absent only where every Case 3 search found the direct peak past Case 3 already at the band's top charge and no point landed in it. Refused and dropped points are counted per cell and state and named in the report. The gate's Qcrit on each shape, the model's least state against the least of the ngspice bisections, counts in the Qcrit figures beside every state's own. Where the table leaves a state out, that gate figure is listed as incomplete with the state named and is not judged.

Besides `report.md`, the bench writes the short `summary.md`. It gives the figures, then for each cell and state the equivalent inverter's size beside the size by the paper's width rule, the counts and the worst errors, then paper mode's mean width error per kind and state beside the paper's own NAND2 figure, and the misses by name with their errors. The equivalent size is the restoring stack's current with the node at the other rail over that of `zs_inv_1` in its state of the same output level, both from the device tables. CI's bench plays `zs_inv_1`, `zs_nand2_1`, `zs_nor2_1`, `zs_nand3_1` and `zs_nand3_8`, a cell of every kind built and the largest NAND3, and the calibration plays the same list. `make playback-full` plays back every table the same way, with seed 201, through `signoff sim signoff/playback_full.toml seu_playback_full` and copies its summary to `doc/playback_full.md`.

`make kit-seu` scores the kit's own `sky130_fd_sc_hd__nand2_1` from the kit's netlist beside `zs_nand2_1`, in one playback outside signoff with CI's seed 1, and copies its summary to `doc/kit_seu_playback.md` (`doc/kit_seu.md`). It is a score and not a gate.

Where the restoring stack is one device or parallel devices the equivalent size equals the width rule, since `m` scales the current exactly. In `make playback-full` at commit af110a9, series nfets carried more than the rule gives (0.594 of an inverter for two, 0.416 for three), and the series pfets of NOR2 less (0.460 for two). Paper mode lies far from the paper's own figure, as on the inverters, with its single step of equation 7 from the strike's peak and its cap of the peak at VDD + 0.6 V.

The four locked rows hold the specification's bounds. Our own rows hold the stated figures, which `make -j5 calibrate` measures on seeds that CI never uses (101 to 105) with four lookup and five estimate shapes per cell, each seed in a build folder of its own so that the five run side by side. Each stated figure is the worst over those seeds plus the spread of the per-seed worst values, rounded up to the next 0.5%, because CI's worst over N points beats a calibration worst over M points with chance N/(N + M) even when nothing changed. For the Qcrit accuracy, a seed's value is the least delta for which every Qcrit comparison in its `qcrit.csv` lies within max(delta Qcrit, 1 fC). These are the comparisons of the row `qcrit_delta_ratio`, one for each input state and one for each complete gate on every shape, and a comparison within 1 fC needs no delta at all. The report gives each seed's plain worst percentage beside its least delta. The calibration writes `doc/calibration.md` and the three figures into `signoff/zoset.toml`, and a figure is restated only that way. CI's seed 1 then judges them, and `zoset calibrate` refuses a run played back on that seed. Two shapes of each cell are the same in every seed, the paper's pulse shape at the third grid load of the table and the paper's stimulus at 3k fF, so every point on those two repeats. The points of the other five shapes are drawn apart from the calibration's.

Known misses and weak points stay as cases in `tests/cases/kept_points.csv`, and every run plays back each kept case whose cell it holds. Each kept case runs one direct transient and gets an ngspice bisection of Qcrit at its load and pulse shape, so a Qcrit miss stays played back as well as a width miss. A kept case of a served state counts in the locked rows and is reported apart from the drawn points, which alone the stated rows describe. It is held to its stated figure and to the stated Qcrit accuracy, and one that misses must stand in `signoff/pending` as `kept:NAME` with its error, while one that meets them must leave the list, or the bench fails.

A state that its SEU table leaves out has no rows, so its kept cases, lookups among them, take the estimate in the state's mode from the device tables. Every state that `lib/seu/modes.csv` leaves out is estimated in converged mode. These cases run in the state's own ngspice session like every other kept case, and the report and summary give them in their own section with the model's and ngspice's width and Qcrit and each error over its bound. No row of the specification counts them and their errors fail nothing, because the state already stands in `signoff/pending` with its error. A missing direct run or a failed bisection still fails the bench. For example, `build/cmake/zoset --workers 2 playback --cells zs_nand3_4,zs_nor2_1 --kept tests/cases/kept_points.csv` at commit ad455c0 ran the seven kept cases of `zs_nand3_4` A&B&!C and `zs_nor2_1` A&!B beside the one of a served state. Four of the seven lie in the model's threshold band, and the worst of those, `nand3_4_curve_case3_3`, gave 94.67 ps against 83.41 ps in ngspice (2.70 of bound) with its Qcrit within 0.08 of bound.

A kept case whose cell is not in the run is named in the report as covered by the full playback when the bench `seu_playback_full` of `signoff/playback_full.toml` holds its cell. A kept case of a cell that neither list holds fails the bench unless `signoff/pending` lists it as `kept:NAME`. The bench reads the full playback's cell list from its `cell` array, which must equal the `--cells` of its command, and a missing or garbled file fails the bench (option `--full-playback`).

While the model was developed, these points were looked at: the focused list `tests/cases/focused_zs_inv_1.csv`, the design notes' point (`zs_inv_1`, 5 fF, the paper's pulse shape), the kept cases, and the seed-1 playbacks of earlier point layouts, on which the two-piece saturation fit was developed. CI's seed-1 runs of the model before the charge curves were looked at as well. The charge curves and their ramp rate were chosen on the eight points where the averaged CD missed, which are kept cases, and on how far each rate resolves C before the hold rule applies. The full playback with seed 201 first ran after the last change to the model, and its misses left seven states out; two other ramp rates were tried at its missed points and not taken up. The calibration seeds were first run after the last change to the model. The lookup's reading across the knee where the clamp takes over (the E24 charges, each column read at the point's ratio of charge to Qcrit in every cell with a Case 1 or 2 corner, and the monotone cubic along a column) was chosen on the four knee kept cases and on lookups against `zoset estimate` at random points of the tables of `zs_inv_1`, `zs_nand2_1`, `zs_nor2_1` and `zs_nand3_1`; the calibration and the full playback that state and report the figures ran after it.

## Kit reference

The kit reference is an independent check on the characteriser. `zoset liberty` characterises the kit's own counterparts of our cells from the kit's netlists as they ship, and `signoff run signoff/kitref.toml` compares the result with the tables that the kit ships for tt. The cells are `sky130_fd_sc_hd__inv`, `nand2` and `nor2` at drives 1, 2, 4 and 8 and `nand3` at 1, 2 and 4, since the kit has no `nand3_8`.

Each cell is read through its entry in `cells/kit/cells.json`, which gives its function, pins and the device instances of each stack, in the format of `cells/cells.json`. The netlist is `sky130_fd_sc_hd.spice` of the kit, included unchanged. Its pull-ups are `sky130_fd_pr__pfet_01v8_hvt`, and the description and the decks take each device's model from the netlist, so the flavour is never assumed. A drive above 1 has several parallel instances per input rather than `m`, so a stack is written as groups, for example `(X0 | X1) & (X2 | X4)` for the pull-down of `nand2_2`. The description is checked against the netlist's connections in every input state, so a finger left out or put in the wrong group is refused. The same descriptions serve `zoset characterise --descriptions cells/kit/cells.json`, which made the device tables of all 15 cells at tt and 25 C in 632 s on one worker.

Two rules differ from the zs cells. The index ranges and largest load of each cell come from its own entry in the kit's Liberty, and a kit cell that the Liberty lacks is refused rather than given another drive's ranges. Only the ranges are read, never the table values. The area is the footprint of the cell's layout, its `SIZE` in the kit's LEF, because the kit's netlists give no diffusion areas and the rule of the zs cells (gate and diffusion of each device) can't be applied. For these 15 cells the footprint equals the area of the kit's own Liberty, and signoff's liberty check compares it with the LEF that `signoff/kitref.toml` names.

| target | writes | time |
|---|---|---|
| `make kitref` | `build/lib/kitref/zoset_kit_tt_025C_1v80.lib`, all 15 cells | 1,619 s on two workers (15,550 transients) |
| `make kitref-sample` | `build/lib/kitref/zoset_kit_sample_tt_025C_1v80.lib`: `inv_2`, `nand2_1`, `nor2_2`, `nand3_1` | 237 s on two workers (3,934 transients) |
| `make kitref-views` | both, copied to `lib/kitref/` | |

The whole library does not fit in CI beside the rest of `make check`, so CI rebuilds the sample, one cell of every kind with single and multi-finger stacks, and `[[rebuilt]]` compares it with the committed sample. A unit test holds every cell of the committed sample equal to the same cell of the whole committed library. signoff runs its logic, liberty, arcs and reference checks on the whole committed library, with the kit's SPICE as the netlists (the default of kind models). The configuration takes the kind, kit and tt corner of the locked limits and not the locked file itself, whose rows judge the SEU playback of the zs cells. It has no SEU bench.

The reference check holds the median error of our delays and slews against the kit's tables, taken over every arc of every cell, to at most 25% on plain netlists. In `signoff run signoff/kitref.toml` on two cores (37 s) every check passed, and the median was 11.0% over 14,564 entries, which cover every arc of the 15 cells. The medians per cell below come from signoff's `models/reference.tt.csv` of that run.

| cell | entries | median error | signed median |
|---|---|---|---|
| `inv_1` | 572 | 11.6% | −3.4% |
| `inv_2` | 624 | 6.3% | −0.3% |
| `inv_4` | 676 | 5.6% | −5.4% |
| `inv_8` | 728 | 9.8% | −9.7% |
| `nand2_1` | 864 | 7.0% | +1.5% |
| `nand2_2` | 960 | 6.0% | −5.6% |
| `nand2_4` | 960 | 11.3% | −11.3% |
| `nand2_8` | 1,040 | 20.0% | −20.0% |
| `nor2_1` | 936 | 9.4% | −1.6% |
| `nor2_2` | 1,040 | 5.7% | −5.5% |
| `nor2_4` | 1,040 | 12.0% | −12.0% |
| `nor2_8` | 1,344 | 21.4% | −21.3% |
| `nand3_1` | 1,188 | 7.8% | −4.4% |
| `nand3_2` | 1,296 | 8.6% | −8.0% |
| `nand3_4` | 1,296 | 15.9% | −15.9% |

Our tables are faster than the kit's in every cell but `nand2_1`, and the signed median grows with the drive. This is what the plain netlists lead us to expect, because without diffusion areas the kit's models give the devices no junction capacitance, and that missing load grows with the number of fingers.

A kit cell whose arcs or median miss is left out of the library (its name is taken out of `KIT_CELLS` in the Makefile) and stands in `signoff/pending` as `kitref:liberty:CELL/tt/present` with its measured error, as signoff asks for a missed delay, slew or median of kind models. No cell is left out today.

## Planted faults

Four planted faults, each a patch in `tests/faults/`, are judged in signoff's copy of the project. The three code faults are judged by `make focused`, which builds its own binary through the shared ccache, so only the patched files are compiled again, and plays back seven rows of the committed sample table of `zs_inv_1` against the model and against direct runs and ngspice bisections. The netlist fault is judged by signoff's arcs on the committed Liberty, so the fault copy never rebuilds a table from the patched netlist.

| fault | patch | what catches it |
|---|---|---|
| the strike loses its tau_beta term | `tau_beta_dropped.patch` | every committed Qcrit and width against the model, which now flips at 45.55 fC instead of 77.30 fC (state A, 5 fF, 150/50 ps) |
| pull-up and pull-down tables swapped on reading | `stacks_swapped.patch` | the model, whose stack fit fails on every state because the swapped table has no knee where the fit looks for it |
| a charge in fC read as pC | `charge_in_pc.patch` | the committed widths against direct runs at the charge as read (1391 ps in ngspice against 308.9 ps committed at 150 fC) and the committed Qcrit against the ngspice bisection (77,296 fC as read against 76.92 fC) |
| the nfet length doubled in the `zs_nand3_1` netlist | `nand3_length.patch` | signoff's arcs on the committed Liberty (`fails = "arcs"`); in the run of `signoff run signoff/zoset.toml --only faults` at commit 4695e7c the first item to fail was the leakage of `!A&!B&!C`, 0.01385 pW in the Liberty against 0.03909 pW in ngspice at gmin 1e-15 |

The tau_beta fault is judged where it matters. `decks/tau_beta_pair.sp` runs both strikes on `zs_inv_1` with 5 fF, state A, 100 fC and 150/50 ps in one session. Without the term the node peaks at 2.88 V and the glitch is 287.8 ps wide, against 1.99 V and 203.4 ps with it, so the width moves by 8.3 times its bound. The unit test `SpiceTauBeta.DroppedTermMovesPeakAndWidthFarPastTheBound` makes these runs on a tt header at 25 C and 1.8 V.
