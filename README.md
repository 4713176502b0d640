# Zoset

Zoset estimates, for each output of a small sky130 cell set, how wide the glitch of a particle strike is and how much charge it takes to flip the output. Each cell is characterised once in ngspice (stack currents, the output's charge curves, gate capacitances and turn-on voltages for every input state), and a C++17 core then applies the analytical pulse-width method of "A Fast, Analytical Estimator for the SEU-induced Pulse Width in Combinational Designs" (Garg, Nagpal and Khatri, DAC 2008, sections 3.2 to 3.4) to any load, charge and pulse shape. The same cells get an NLDM Liberty file with internal power from our own ngspice runs, and the same characteriser, run on the kit's own cells from the kit's netlists, is held against the kit's tables (`signoff/kitref.toml`). Every figure that Zoset writes is played back against fresh ngspice runs of the transistor netlists.

The strike is the double-exponential current of the paper's equation 1, injected at the output, with every input of the struck cell held at its level by an ideal source and the load a capacitor to ground. A weakly driven input, on which the strike couples back through the gate-drain capacitance, is not covered. The paper's stimulus (150 fC, tau_alpha 150 ps, tau_beta 50 ps) is among the points of every playback.

`doc/method.md` gives the flow of files, the cells, the charge curves, the case limits, the estimator's modes, the threshold band and the lookup, `doc/verification.md` the playback bench, the calibration, the kept cases and the planted faults, and `doc/usage.md` the points files and every column of the answers and the SEU tables.

The cells built so far are the inverters, NAND2, NOR2 and NAND3 at drives 1, 2, 4 and 8, 16 cells at the tt corner (1.80 V, 25 C). AOI21 and MUX2 and the other corners and temperatures are not built yet, and each stands in `signoff/pending`.

The Liberty is also proved in use (`doc/flow.md`). Yosys maps two small designs of `tests/cases/flow` onto it and proves each mapped netlist equal to its RTL, OpenSTA times them and writes and reads back their SDF, and `zoset paths` runs every one of OpenSTA's worst paths that an input vector sensitises in ngspice, on the whole mapped netlist. Yosys's default `abc -liberty` crashes in ABC's `&nf` on a library without a buffer, and the set has none, because a buffer's SEU table would need strikes on its internal node. So the flow maps with `flow/map.abc`, Yosys's steps for combinational logic ending in ABC's `map`, and a design instantiates the larger drives that ABC can't size without a buffer.

## Commands

| command | what it does |
|---|---|
| `make run` | The main job on the default (sky130, tt, 25 C). It builds, characterises the cells, writes every SEU table to `build/seu/`, renews the committed Liberty `lib/zoset_tt_025C_1v80.lib`, the Verilog views in `cells/verilog/` and the sample table `lib/seu/tt_025C/zs_inv_1.seu.csv`, and then plays back every table (`make playback-full`) |
| `make check` | The tests. Unit tests under ctest, the sample characterised afresh, the fault build, then `signoff run signoff/zoset.toml` (whose `flow` bench runs `make flow` on the committed and the rebuilt Liberty), the sample of the kit reference rebuilt (`make kitref-sample`) and `signoff run signoff/kitref.toml`, and the pending list printed. It fails when signoff fails or when an accuracy row stands in the pending list. `.ci/run` installs the packages and calls it |

More targets serve the figures below. `make kitref-views` renews the kit reference's libraries in `lib/kitref/`, `make kit-seu` scores the kit's `sky130_fd_sc_hd__nand2_1` beside `zs_nand2_1` (`doc/kit_seu.md`), `make calibrate` states the Qcrit accuracy and the Case 1 and Case 2 bounds, `make probe SEED=N CELL=zs_inv_1` scores lookup against the model, and `make focused` is the quick check that the planted faults are judged by. `make playback-full` plays back the tables of every cell under signoff's header and netlists and renews `doc/playback_full.md`. That report names the commit it ran at, so `make playback-full`, `make kit-seu` and `make run` refuse to start, naming the files, while `git status` shows a changed tracked file or an untracked file outside the ignored folders.

The project needs `signoff`, the sign-off tool of this workplace, and only a run that ends in SIGNOFF PASS is signed off. signoff judges what `signoff/zoset.toml` names, which is the 16 cells at tt, and what `signoff/kitref.toml` names, our library of the kit's own 15 counterparts. The rows of `signoff/pending` are the project's own list of what is not built or not met yet, and no release is cut while it holds a row.

Other tools used as installed on the machine are ngspice 45, the sky130A PDK under `$PDK_ROOT`, Yosys 0.69 and OpenSTA 3.1.0. Packages from Debian are CMake, g++, ccache, Eigen 3, nlohmann-json, CLI11, GoogleTest, and OpenSSL's libcrypto, which the design does not name and which we use for the SHA-256 of the cache keys. ccache keeps the compiled objects in `build/ccache`, so the fault build and signoff's copies of it compile only what a patch changes.

## Command line

`make build` builds the binary at `build/cmake/zoset`. It has one subcommand per stage, and `zoset SUBCOMMAND --help` lists every option of that subcommand with its default. The options before the subcommand hold for all of them: `--root` (the project root), `--build` (the build folder), `--workers` (ngspice runs at once, by default the cores that the process may use), `--no-cache` and `--quiet`. The Makefile passes its `JOBS` variable as `--workers`, so `make run JOBS=2` runs two ngspice processes at a time. `zoset --version` prints the version that `CMakeLists.txt` sets.

    build/cmake/zoset --workers 2 characterise --corner tt --cells zs_inv_1,zs_inv_2 --temps 25C
    build/cmake/zoset --workers 2 liberty --corner tt --temp 25C --cells zs_inv_1 --out build/lib/zoset_tt_025C_1v80.lib
    build/cmake/zoset verilog --liberty lib/zoset_tt_025C_1v80.lib --cells zs_inv_1,zs_nand2_1
    build/cmake/zoset --workers 2 table --corner tt --temp 25C --cells zs_inv_1 --out-dir build/seu
    build/cmake/zoset estimate --cell zs_inv_1 --state '!A' --load 5fF --q 150fC --tau-alpha 150ps --tau-beta 50ps
    build/cmake/zoset lookup --table lib/seu/tt_025C/zs_inv_1.seu.csv --state A --load 5fF --q 150fC --tau-alpha 150ps --tau-beta 50ps
    build/cmake/zoset --workers 2 playback --cells zs_inv_1 --out-dir build/playback
    build/cmake/zoset --workers 2 probe --table build/seu/tt_025C/zs_inv_1.seu.csv --count 3000 --seed 1
    build/cmake/zoset --workers 2 paths --liberty lib/zoset_tt_025C_1v80.lib --run-dir build/flow/committed/adder_cmp --top adder_cmp --sdc tests/cases/flow/adder_cmp.sdc
    build/cmake/zoset calibrate --runs build/calibrate/seed_101 build/calibrate/seed_102 build/calibrate/seed_103 build/calibrate/seed_104 build/calibrate/seed_105

`paths` reads the run folder that `make flow` fills with Yosys and OpenSTA. The last line is what `make calibrate` runs after its five playbacks, and it rewrites `doc/calibration.md` and the stated figures in `signoff/zoset.toml`. Device tables and SEU tables lie in one folder per corner and temperature, spelled alike (`build/char/tt_025C/` and `build/seu/tt_025C/`, `ss_n40C` for -40 C). Where a cell has no device table, the message names the `zoset characterise` command that writes it.

Answers and reports go to stdout. The long stages (characterise, liberty, table, playback, paths, calibrate and probe) print progress lines such as `playback: 1/2 ngspice runs (playback_zs_inv_1_0)` to stderr, after a fixed count of finished items and at most 20 times per job, and `--quiet` turns them off.

| exit code | meaning |
|---|---|
| 0 | done |
| 1 | the playback or the focused check failed its figures or counts, or `paths` met a stage off its table, an ngspice run that did not settle or no sensitised path |
| 2 | the input failed as a whole and nothing was written: an unknown cell, subcommand or option, a missing or garbled file, a column or field of a points file without its unit or not a number, or a failed run |
| 3 | `estimate` or `lookup` refused a point and answered the others: an unknown state, a negative load, a charge or time constant of zero or below, or a point outside the table's grid |
| 4 | `estimate` answered every point, but a point's state or cell is left out by `lib/seu/modes.csv`, so its answer is marked unproved |

A value gets the same answer as an option and as a field of a points file. `estimate` and `lookup` also answer a CSV of points (`--points FILE`, `--format csv`, `--out FILE`), and `doc/usage.md` gives the points file, the refusals, the states and cells left out, and every column of the answers and the SEU tables.

## Results

A state is left out of the SEU tables of every drive of its kind when any of its points, drawn or kept, on any drive lies past a locked bound (a Case 3 or 4 width past max(5%, 2 ps), a Case 1 or 2 width past 10% or its stated figure, or a Qcrit past max(5%, 1 fC) of the ngspice bisection) in a full playback (`make playback-full`) or a calibration (`make -j5 calibrate`) run since the model last changed. Drive k is the drive-1 netlist with m = k, so its table, with the threshold band whose floor is k fC on drive k (`doc/method.md`), is the drive-1 table at k times the load and charge, and a miss on one drive stands on every drive, and `zoset table` refuses a list that treats the drives of a kind unlike. The rule holds alike for every cell and drive, and CI's seed never decides it. A left-out state is listed with its measured error in `lib/seu/modes.csv` and `signoff/pending`, and its misses stay as kept cases, which every playback of its cell still runs and reports apart. Its table has no rows for it and no gate Qcrit, only the least Qcrit of the served states in a column of its own, and `zoset estimate` answers it marked unproved with the listed error and exit code 4. A whole cell can be left out the same way, and then `zoset table` writes no table for it. Eight states are out under this rule on all four drives: `A&!B` of NOR2 for a Case 2 width 8.8% wide, and `A&B&!C` of NAND3 for Case 3 widths just above the band, where the nodes between the series devices lag the output.

Each row names the run that made it. `doc/playback_full.md` is the short report of the full playback, with the figures per cell and state, and `doc/calibration.md` holds the calibration's seeds, counts and histograms. CI's own seed-1 figures are printed by every run of `make check` and written to `build/signoff/zoset/spec/seu_playback/tt/summary.md`.

| figure | value | points | limit | run |
|---|---|---|---|---|
| Cases 3 and 4 width error outside the band, every served state of the 16 cells | 0.712 of bound (`zs_nand3_4` `A&!B&!C` at the grid's corner, 4 fF and 10/10 ps, 98.47 fC) | 6,614 | 1 | `make playback-full JOBS=3`, seed 201, commit 01d6a41 |
| Case 2 and Case 1 width error, the same run | 3.01% (`zs_nand2_k` `A&!B` at the grid's corner on every drive) and 2.61% (the onset kept cases) | 411 and 7,517 | 10% | the same |
| Qcrit error against ngspice bisection, the same run | 0.639 of bound, and 0.713 of the stated accuracy (worst 2.85%, `zs_nand3_2` `!A&!B&!C` at the grid's corner) | 671 | 1 | the same |
| Case 1 width at the corner of each grid (k fF, k times 1000 fC, 10/10 ps), the table rows of every served state of `zs_inv_1`, `zs_nand2_1`, `zs_nor2_1` and `zs_nand3_1` | 0.52% at worst (`zs_nand2_1` `A&!B` at 390 fC), and 1.31% in the estimate of the left-out `zs_nor2_1` `A&!B` | 19 and 4 | the stated Case 1 bound | the grid-corner kept cases in the same run |
| Case 1 lookups in grid cells across the knee where the clamp takes over, `zs_inv_1` `A`, `zs_nor2_1` `!A&!B` and `zs_nand3_1` `!A&B&C` on every drive | 0.51% at worst (`zs_inv_1` `A` at 168.22 fC and its copies on drives 2, 4 and 8) | 16 | the stated Case 1 bound | the knee kept cases in the same run |
| Case 1 where the clamp sets in at the least load, `zs_nand3_k` `!A&B&!C` and `A&!B&!C` at 10/10 ps and `zs_nor2_k` `A&B` at 300/10 and 10/300 ps on every drive | 2.61% at worst (the `!A&B&!C` lookup at k fF and 25k fC) | 20 | the stated Case 1 bound | the onset kept cases in the same run |
| Case 3 widths of NAND2 `A&!B` at 10/10 ps just above the band on every drive, at k times 1 to 1.5 fF and 11 fC | all 16 in the band and refused by the lookup, as on drive 1; the first rows above the band (k times 1.5 fF and 18 fC) 0.574 of bound | 16 and 4 | 1 | the edge kept cases in the same run |
| kept cases of the eight left-out states, simulated and judged by nothing | Case 2 widths 8.76% wide (NOR2 `A&!B` on every drive), Case 3 widths up to 1.32 of bound outside the band (`zs_nand3_1` `A&B&!C`) and 4.12 inside it (`zs_nand3_8` `A&B&!C`), Qcrit at most 0.18 of bound | 46 | reported | the same |
| the review's eight points where the averaged CD missed, converged mode with the charge curves against ngspice | Qcrit 0.06% to 0.8% above, widths 0.7% below to 1.2% above; the direct runs give the review's netlist figures within 0.1% | 8 | | the kept cases in `zoset playback --seed 201` on the 16 cells with every state served, commit 677e6c8, on the kit's models outside signoff |
| node mode on the charge curves against ngspice | `zs_nand2_1` `A&!B` Qcrit 0.85% low and width 1.7% high, `zs_nor2_1` `!A&!B` 0.54% low and 0.34% high | 2 | 1.5% and 3% | `ModelSpice.NodeModeOnTheChargeCurvesAgainstNgspice` |
| states left out of the SEU tables | 8 of 72, two states of two kinds on all four drives | | none is the aim | the rule above, `lib/seu/modes.csv` |
| stated Qcrit accuracy delta | 4.0% (worst 3.27%, spread 0.45%) | 1,500 | 5% | `make -j5 calibrate JOBS=3 CALIBRATION_JOBS=1`, seeds 101 to 105, commit 01d6a41 |
| stated Case 1 and Case 2 bounds | 3.0% and 3.5% (worst 2.56% and 3.01% on the grid's corner shape, the same on every seed) | 15,709 and 1,002 | 10% | the same |
| Cases 3 and 4 in the calibration | 0.712 of bound at worst | 16,319 | 1 | the same |
| CI's seed-1 bench on `zs_inv_1`, `zs_nand2_1`, `zs_nor2_1`, `zs_nand3_1` and `zs_nand3_8` | Cases 3 and 4 0.712 of bound, Case 2 3.01%, Case 1 2.61%, Qcrit 0.639 of bound and 0.763 of the stated accuracy; the drawn points 3.01% in Case 2 and 2.56% in Case 1 against the stated 3.5% and 3.0% | 5,240 widths and 255 Qcrit | the rows of `signoff/zoset.toml` | `.ci/run` on a clean clone of commit 4c6ac77 |
| equivalent inverter against the width rule, output low | `zs_nand2_1` `A&B` 0.594 against 0.500, `zs_nand3_1` `A&B&C` 0.416 against 0.333; every output-high state of NAND2 and NAND3 equal to the rule | 12 states | reported | `make playback-full`, commit 01d6a41 |
| equivalent inverter against the width rule, NOR2 output high | `zs_nor2_1` `!A&!B` 0.460 against 0.500 | | reported | the same |
| paper mode, mean width error on NAND2 `A&B` (the paper's inputs 11) | 54.4% over every point, 19.1% at 150/50 ps, against the paper's 3.87% | 756 and 198 | comparison | the same |
| paper mode, mean width error over every served state of the 16 cells | 32.8% | 12,394 | comparison | the same |
| Liberty arcs of the 16 cells against ngspice | 362 of 362 items pass, the 16 energy items within 0.8% of signoff's runs, and `liberty` 68 of 68, `logic` 32 of 32 | 362 | signoff's | `.ci/run` on a clean clone of commit 257e35c |
| internal power against fresh ngspice runs at each table's far corner and worst cell centre | 0.88 of our bound max(10%, 1 fJ) at worst (`zs_inv_4`) | 2 a table | 1 | `make views JOBS=2`, whose Liberty commit 9cbf0a0 holds (`doc/method.md`) |
| timed paths of two mapped designs, OpenSTA on the committed and the rebuilt Liberty against ngspice on the whole netlist | 4.87% at worst (`decoder_drive`, max `sel[2]` rise to `word[4]` rise), with 12 of the adder's 20 worst max paths sensitised by no input vector and named in each run's `paths.md` | 136 | 10% | `.ci/run` at commit 4c6ac77, its `flow` bench (`doc/flow.md`) |
| the kit's 15 cells through our characteriser against the kit's tt tables | median 11.0% over every arc, `nor2_8` furthest at 21.4% | 14,564 | 25% | `signoff run signoff/kitref.toml` in `.ci/run` at commit 4c6ac77 (`doc/verification.md`) |
| SEU score of the kit's `nand2_1` beside `zs_nand2_1`, a score and no gate | Cases 3 and 4 0.263 against 0.292 of bound, Case 2 0.65% against 1.05%, Case 1 0.69% against 0.52%, Qcrit 0.571 against 0.517 of bound | 1,447 | reported | `make kit-seu JOBS=6` at commit 8e0d6c0 (`doc/kit_seu.md`) |
| planted faults caught | 4 of 4, the NAND3 netlist fault by `arcs` | 4 | all | `.ci/run` at commit 4c6ac77 |
| CI on two cores | 38 min 52 s with both signoff runs, the `seu_playback` and `flow` benches side by side 956 s and the kit reference 226 s | | 60 min | `.ci/run` on a clean clone of commit 4c6ac77 (`doc/budget.md`) |
| refused rows of the default tables of the 16 cells | 0 of 6,359,808 | | zero is the aim | `zoset table` on every served state in `make playback-full`, commit 01d6a41 |
| the kit's `sky130_fd_sc_hd__nand2_1` from its own netlist | 4 states characterised, `A&!B` turning on 0.5896 V past ground, and 0.5893 V in a DC sweep of our own deck on the kit's netlist | | 10 mV apart at most | `CharacteriseKit.Nand2OfTheKitCharacterisesFromItsOwnNetlist` |
| one estimate, after a stack fit of 27 to 33 us per state | 5.7 to 6.8 us paper, 84 to 93 us converged, 1.70 ms node | | 10 us | `zoset estimate --repeat 2000` (200 in node mode) on one core, commit af110a9 |
| tau_beta pair, peak and width without and with the term | 2.88 V and 287.8 ps against 1.99 V and 203.4 ps | 2 | | `build/cmake/zoset_tests --gtest_filter=SpiceTauBeta.*`, commit 8a789b2 |
