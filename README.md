# Zoset

Zoset estimates, for each output of a small sky130 cell set, how wide the glitch of a particle strike is and how much charge it takes to flip the output. Each cell is characterised once in ngspice (stack currents, capacitances and turn-on voltages for every input state), and a C++17 core then applies the analytical pulse-width method of "A Fast, Analytical Estimator for the SEU-induced Pulse Width in Combinational Designs" (Garg, Nagpal and Khatri, DAC 2008, sections 3.2 to 3.4) to any load, charge and pulse shape. The same cells get a plain NLDM Liberty file from our own ngspice runs. Every figure that Zoset writes is played back against fresh ngspice runs of the transistor netlists.

The strike is the double-exponential current of the paper's equation 1, injected at the output. The paper's stimulus (150 fC, tau_alpha 150 ps, tau_beta 50 ps) is among the points of every playback.

This issue built the method on the inverters `zs_inv_1`, `zs_inv_2`, `zs_inv_4` and `zs_inv_8` at the tt corner (1.80 V, 25 C). The other cell kinds, corners, temperatures and the flow through Yosys and OpenSTA are not built yet, and each stands in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make run` | The main job on the default (sky130, tt, 25 C): builds, characterises the cells, writes every SEU table to `build/seu/`, and renews the committed Liberty `lib/zoset_tt_025C_1v80.lib` and sample table `lib/seu/tt_025C/zs_inv_1.seu.csv` |
| `make check` | The tests: unit tests under ctest, the sample characterised afresh, then `signoff run signoff/zoset.toml`, and the pending list printed. It fails when signoff fails or when an accuracy row stands in the pending list. `.ci/run` installs the packages and calls it |

The project needs `signoff`, the sign-off tool of this workplace, and only a run that ends in SIGNOFF PASS is signed off. signoff judges what `signoff/zoset.toml` names, which is the four inverters at tt. The rows of `signoff/pending` are the project's own list of what is not built or not met yet, and no release is cut while it holds a row.

Other tools used as installed on the machine: ngspice 45, the sky130A PDK under `$PDK_ROOT`, OpenSTA and Yosys (through signoff). Packages from Debian: CMake, g++, Eigen 3, nlohmann-json, CLI11, GoogleTest, and OpenSSL's libcrypto, which the design does not name and which we use for the SHA-256 of the cache keys.

## Flow

| stage | command | reads | writes |
|---|---|---|---|
| characterise | `zoset characterise` | `cells/spice/`, `decks/char_*.sp` | `build/char/CORNER_TEMP/CELL.json` |
| table | `zoset table` | device tables, `lib/seu/modes.csv` | `build/seu/CORNER_TEMP/CELL.seu.csv` |
| estimate | `zoset estimate` | device tables | t1, t2, width, case and Qcrit at any point |
| lookup | `zoset lookup` | one SEU table | interpolated width and Qcrit, or a refusal |
| probe | `zoset probe` | one SEU table, its device tables and netlist | the lookup's worst width error against the model per case |
| liberty | `zoset liberty` | `cells/spice/`, `decks/nldm_arcs.sp` | the Liberty file |
| playback | `zoset playback` | tables, device tables, signoff's header and netlists | `points.csv`, `qcrit.csv` and `report.md` in signoff's run folder |

Every stage talks through files. ngspice runs go through one runner: deck templates in `decks/` are filled, each run gets one worker's folder (`build/run/wNN/`) and one thread, and only the `zs kind=... key=value` lines that a deck prints are read. A failed measure, a missing line or any ngspice error fails the run, and nothing is written. Results are cached under the SHA-256 of the filled deck, the content of every netlist it includes, the model library and section, and the ngspice version.

Quantities at every interface carry their unit (`150fC`, `5fF`, `150ps`, `25C`), and a number without one is refused.

## Cells

| cell | function | devices |
|---|---|---|
| `zs_inv_k`, k = 1, 2, 4, 8 | Y = !A | `sky130_fd_pr__nfet_01v8` 0.65/0.15 um and `sky130_fd_pr__pfet_01v8` 1.0/0.15 um, each with `m = k` and its drain and source geometry |

Ports are `A VGND VNB VPB VPWR Y`. The Verilog models carry the delay of the Liberty's fastest table entry in a `specify` block. No layout exists, so the Liberty area is the devices' gate and diffusion area from the netlist (1.2 um2 for `zs_inv_1`).

## Method

The stack currents are DC sweeps of a forced output from -2.0 V to VDD + 2.0 V with the input state applied, read apart per supply, so they hold the junction clamp beyond each rail. CD is the charge of a slow output ramp less the static current, averaged over 0 to VDD, and CG is the charge over swing of each input. The opposing device's |VT| is its operating-point threshold where the node stands its own |VT| past the rail. Held at the rail it reads 0.74 V and 0.77 V for `zs_inv_1`, but at its turn-on it reads 0.48 V (output low) and 0.58 V (output high), so both polarities have a narrow Case 2 band.

The estimator has three modes. `paper` follows the paper with one expansion step at each crossing. `converged` repeats each expansion until the step is below 0.01 ps, and stays inside the paper's structure with two refinements. The saturation region gets two line segments instead of one, with both knees placed by least squares, because the pfet's soft knee (its vdsat is about 0.73 V) left the single line 5% to 6% wide in Case 3. Above Case 3 the opposing stack's table current is added piece by piece, in place of the paper's cap at VDD + 0.6 V, because the clamp in sky130 is soft. `node` integrates the same single-node equation with RK4 (20,000 steps) on the tabulated currents, and serves as the second simulation in the unit tests. Cases are named by what conducts, with the limits sorted per polarity.

The default table is written by the converged mode. Where its figures miss in the playback, the state is served by node mode, named in the table's header and listed with its measured error in `lib/seu/modes.csv` and in `signoff/pending`. With the single saturation line the output-high states of `zs_inv_2`, `zs_inv_4` and `zs_inv_8` missed (up to 1.27 of the Case 3 bound in the playback of the CI run at commit d78864a) and were served so. With the two segments every state is within its bounds, the list is empty and every table is in converged mode.

The threshold band covers charges from (1 - delta) to (1 + 10 delta) times the model's Qcrit where the model's peak is in Case 3 or 4. There the width grows as the square root of Q - Qcrit, so no width is written, and the rows carry the case `threshold`, the Qcrit and the glitch flag. Case 1 and Case 2 points always get a width. delta is the worst Qcrit error of the playback rounded up to the next 0.5%, held by our own `qcrit_delta` row in `signoff/zoset.toml`. It stands at 2.0% now.

The SEU grid is denser than the first plan's. With loads k times {1, 2, 5, 10, 20, 50} fF and eight time constants, the lookup's interpolation error reached 2.4 times its bound on `zs_inv_1`, mostly along the load axis. That figure came from a scratch program that is not kept, and `zoset probe` (below) now measures the same thing on the default grid. The grid now has loads k times {1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 40, 50} fF, charges k times the E12 series from 10 to 1000 fC, and tau_alpha and tau_beta each on {10, 15, 20, 30, 50, 65, 80, 100, 125, 150, 200, 250, 300} ps, the full rectangle. Lookup interpolates linearly in load and in both time constants and in ln Q, only inside grid cells wholly on one side of the band.

`zoset probe` compares a written table's lookup with the model itself. It draws points uniformly inside the grid (log in load and charge, linear in both time constants) with a fixed seed, evaluates the model in each state's table mode as the table writer does, and bins each point by the model's case. For each case it prints the points judged, the lookup's refusals by kind, and the worst width error with its point, in Cases 3 and 4 as a ratio of max(5% of the model width, 2 ps) and in Cases 1 and 2 in percent. It is a score, not a gate. `make probe SEED=N CELL=zs_inv_1` builds, characterises and writes the default table first. Over seeds 1 to 10 with 3,000 points each on `zs_inv_1` (commit 8981206), no point reached the specification's limits. The worst Case 1 and Case 2 errors of the lookup alone do lie above the stated bounds in `signoff/zoset.toml`, which the playback holds against ngspice, and the playback's few lookup points have not hit such a point yet.

| model case | points | refused by lookup | judged | worst |
|---|---|---|---|---|
| Case 1 | 12,466 | 526 | 11,940 | 5.60% (seed 3) |
| Case 2 | 98 | 54 | 44 | 4.02% (seed 5) |
| Case 3 | 1,578 | 1,083 | 495 | 0.746 of bound (seed 9) |
| Case 4 | 14,194 | 1,467 | 12,727 | 0.000 of bound |

The other 1,664 points lie in the model's threshold band (1,322) or leave its stack table (342), and the lookup refused each of them. Most refusals are grid cells that reach into the threshold band, so two thirds of the Case 3 points get no width from the lookup and `zoset estimate` serves them. At every worst point with a nonzero error the lookup lies below the model. The playback's lookup points sample this, so a rare miss between them is not excluded.

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit ff14a27, held to two cores (the playback bench `seu_playback`, seed 1, inside `signoff run signoff/zoset.toml`), unless a sentence names another run. The bench's report lies in `build/signoff/zoset/spec/seu_playback/tt/` after such a run.

| figure | value | points | limit |
|---|---|---|---|
| Cases 3 and 4 width error, outside the band (`pw_case34_ratio`) | 0.523 of bound | 311 | 1 |
| Case 2 width error (`pw_case2_pct`) | 1.55% | 49 | 10% |
| Case 1 width error (`pw_case1_pct`) | 3.05% | 322 | 10% |
| Qcrit error against ngspice bisection (`qcrit_ratio`) | 0.368 of bound (1.84%) | 64 | 1 |
| threshold band, worst width of the model where none is written | 19.51 of bound | 65 | reported only |

The playback compares rows of the written tables, `zoset lookup` at points off the grid in every axis, and `zoset estimate` at unseen loads, charges and pulse shapes, each against one direct ngspice transient on signoff's header and netlists. Each (state, load, pulse shape) gets a Qcrit bisection in ngspice to 0.05 fC. Case 2 points are found by bisecting the charge in ngspice until the direct peak lies in the band. The report holds histograms per case and per input state, the misses by name, and the converged mode's figures for every state. Most of the worst points are lookups, so the interpolation between grid points, not the model, sets today's figures.

The paper mode, in the same run, has a mean absolute width error of 30% over 546 points that glitch in ngspice, against the paper's own 4% on its 65 nm cells. It is a comparison, not a pass mark. Most of the gap is its Qcrit (90.7 fC against 76.9 fC in ngspice for `zs_inv_1` with 5 fF and the paper's pulse) and its cap of the peak at VDD + 0.6 V, because the clamp in sky130 is soft.

One estimate takes 6 us in paper mode, 38 us in converged mode and 1.5 ms in node mode, after a stack fit of 28 us that a sweep makes once per input state (`zoset estimate --repeat 2000` on `zs_inv_1` A=1, 5 fF, the paper's stimulus, one core, commit ff14a27). One direct ngspice transient takes 0.22 s on average, model loads included (the single-core playback in `doc/budget.md`). The 10 us per point of the first budget is not met by the converged mode, and stands in `signoff/pending`.

The Liberty passes signoff's `logic`, `liberty` and `arcs` checks in the same run (48 of 48 arc items). Its grids start at 7 by 7 over the kit's ranges and gained one refinement pass each, to 9 to 10 transitions by 11 to 12 loads, until our own between-point check held. The worst arc item is the between-point rise slew of `zs_inv_8`, 183.1 ps in the table against 187.5 ps in ngspice, 0.47 of its bound.

The Liberty's pin capacitance and leakage, which signoff compares only within a factor of 1.35, are held by a unit test against a second simulation, the characterisation session of `zs_inv_1`: its CG (2.1425 fF) against the Liberty's 2.1426 fF within 5%, and the leakage with A high (0.508 nW from the off pull-up's swept current) against the Liberty's 0.504 nW within 10%, with the two `when` states in the right order.

## Faults

Three planted faults, each a patch in `tests/faults/`, are caught by `make focused`, which builds its own binary and plays back seven rows of the committed sample table of `zs_inv_1` against the model and against direct runs.

| fault | patch |
|---|---|
| the strike loses its tau_beta term | `tau_beta_dropped.patch` |
| pull-up and pull-down tables swapped on reading | `stacks_swapped.patch` |
| a charge in fC read as pC | `charge_in_pc.patch` |

At a focused stimulus of `zs_inv_1` with 5 fF (A=1, 100 fC, 150/50 ps), a direct ngspice run without the tau_beta term peaks at 2.88 V and is 287.8 ps wide, against 1.99 V and 203.4 ps with it, so the width moves by 8.3 times its bound. Both runs are made in one session by `decks/tau_beta_pair.sp`, which has the playback's strike source with the exp(-t/tau_beta) term switched by a parameter. The unit test `SpiceTauBeta.DroppedTermMovesPeakAndWidthFarPastTheBound` runs it on a tt header at 25 C and 1.8 V, prints the figures above, and checks the run with the term against the playback's own deck at the same point. Without the term the strike current is already Q/(tau_alpha - tau_beta) at time zero, so the deck holds the source at zero in the operating point and the node starts at its held level.

## Layout

    src/            spice/ characterise/ model/ table/ liberty/ playback/ common/ and main.cpp
    decks/          ngspice deck templates
    cells/          netlists and Verilog
    lib/            the committed Liberty, the sample SEU table and the list of served states
    signoff/        zoset.toml, the locked zoset.limits.toml, pending
    tests/          unit/ (GoogleTest), cases/ (our inputs), faults/ (planted faults)
    doc/            design_review.rst, budget.md
