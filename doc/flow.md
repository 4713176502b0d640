# Flow

The flow maps small combinational designs onto each Liberty that Zoset writes, times them with OpenSTA and checks the worst timed paths against ngspice runs of the whole mapped design. `make flow` runs every design of `FLOW_DESIGNS` on every Liberty of `FLOW_LIBS`, given as `LABEL:FILE`. By default these are the committed `lib/zoset_tt_025C_1v80.lib` (label `committed`) and the one that `make sample` rebuilds in `build/lib` (label `rebuilt`). Each run gets its own folder `build/flow/LABEL/DESIGN/`, which is emptied first, and a failing step stops the target.

For each run, Yosys maps the design with `flow/map.tcl` and proves the mapped netlist equal to the RTL, OpenSTA times it with `flow/sta.tcl`, and `zoset paths` checks the reported paths. Both tools run with `TMPDIR=/tmp`, because ABC under Yosys can hang with another temporary folder. The scripts take their inputs from environment variables.

| variable | used by | meaning |
|---|---|---|
| `ZS_DESIGN` | map.tcl, prove.tcl | RTL Verilog file of the design |
| `ZS_TOP` | map.tcl, prove.tcl, sta.tcl | top module |
| `ZS_LIBERTY` | map.tcl, sta.tcl | Liberty file |
| `ZS_OUT` | map.tcl, sta.tcl | run folder |
| `ZS_MAPPED` | prove.tcl | mapped netlist to prove (map.tcl sets it to its own `mapped.v`) |
| `ZS_NETLIST` | sta.tcl | mapped netlist to time |
| `ZS_SDC` | sta.tcl | constraints of the design |
| `ZS_PATHS` | sta.tcl | paths per group and per endpoint in the reports, 20 when unset |

A run folder holds these files.

| file | written by | contents |
|---|---|---|
| `mapped.v` | Yosys | mapped netlist (`write_verilog -noattr -noexpr`) |
| `mapped.json` | Yosys | the same netlist with the same names (`write_json`) |
| `cells.rpt` | Yosys | `stat -liberty` of the mapped netlist |
| `yosys.log`, `sta.log` | make | each tool's whole output |
| `max.rpt`, `min.rpt` | OpenSTA | the worst paths for setup and for hold |
| `DESIGN.sdf` | OpenSTA | the delays of the run (`write_sdf -digits 6`) |
| `max_sdf.rpt`, `min_sdf.rpt` | OpenSTA | the same reports with the SDF read back |

## Designs

The designs are in `tests/cases/flow/`, each with an SDC of the same name. The path check enumerates input vectors, so a design has at most 16 inputs. A mapped design holds no constant and no storage, and a cell drives every output.

| design | inputs | outputs | function |
|---|---|---|---|
| `adder_cmp` | `a[3:0]`, `b[3:0]`, `cin` | `sum[3:0]`, `cout`, `eq` | 4-bit ripple-carry adder with carry in and out, beside a 4-bit equality comparator |
| `decoder_drive` | `sel[2:0]`, `en` | `word[7:0]`, `upper_n` | 3-to-8 decoder with enable, whose word lines drive heavy loads through instantiated drivers |

The adder gives long paths through a carry chain of small cells, and the comparator a tree that gathers four bit comparisons into one output. On the committed Liberty ABC maps the logic of both designs onto drive 1 cells alone, and it can't size cells without a buffer (see below), so `decoder_drive` instantiates its output drivers, as a designer instantiates the drivers of a heavily loaded line. Its word lines are driven by `zs_inv_2`, `zs_inv_4`, `zs_inv_8` and `zs_nor2_2`, and `upper_n` (enable and `sel[2]`, active low) by `zs_nand2_4`. Once mapped it uses every kind of the set (INV, NAND2, NOR2 and NAND3) at drives 1, 2, 4 and 8.

On the committed Liberty the two designs map onto these cells, as given by `cells.rpt` of `make flow JOBS=6` at commit 8b2cf6c.

| design | cells | of which |
|---|---|---|
| `adder_cmp` | 44 | 13 `zs_inv_1`, 18 `zs_nand2_1`, 4 `zs_nand3_1`, 9 `zs_nor2_1` |
| `decoder_drive` | 24 | 5 `zs_inv_1`, 2 `zs_inv_2`, 3 `zs_inv_4`, 2 `zs_inv_8`, 1 `zs_nand2_1`, 1 `zs_nand2_4`, 8 `zs_nand3_1`, 1 `zs_nor2_1`, 1 `zs_nor2_2` |

## Mapping

`flow/map.tcl` reads the Liberty's cells as black boxes, so that a design can instantiate them, then runs `synth -flatten -noabc` and `abc -liberty` with the script `flow/map.abc`. Synthesis leaves out its own ABC pass, whose `scorr` warns that the network is combinational, since the Liberty's mapping follows anyway. It splits the vectors inside the design, so that an unused bit of one is removed rather than left undriven, removes unused nets and gives every private name a short one with `rename -enumerate`, so that `mapped.v` and `mapped.json` carry the same names. The run ends with a Yosys error if any cell other than the Liberty's remains, if `check -assert` finds a net used but undriven or driven twice, or if `mapped.v` holds an `assign`, which would be a constant or an output that no cell drives.

## ABC script

Yosys's default script for `abc -liberty` ends in ABC's `&nf` mapper. Our Liberty has no buffer, and on it `&nf` prints `Error: Cannot find buffer gate in the library.` and crashes, so Yosys stops with `ERROR: ABC failed`. ABC's `buffer`, `upsize`, `dnsize` and `stime` stop in the same way with `Cannot find buffer in the current library.` With one buffer cell added to a copy of the Liberty (the group of `zs_inv_1` with function `A` and a positive unate arc), the default script maps and the sizing steps run.

The set still gets no buffer. A buffer is a two-stage cell, and its SEU table would need strikes on its internal node, which the model does not cover yet. So `flow/map.abc` takes the steps of Yosys's default script for a combinational design (structural hashing, fraiging, `dc2` and choices) and maps with `map`, which needs no buffer. We leave out `scorr` and `dretime`, which serve sequential logic. Since ABC can't size without a buffer, a design that needs a larger drive instantiates it.

The default script stays as a kept case, `tests/cases/flow/abc_default.tcl`. It runs ABC alone through `stdbuf`, because Yosys drops ABC's output when ABC crashes, once on the default script and once on `map` followed by each sizing step of Yosys's script for `-constr`. Then it runs Yosys's own `abc -liberty`. `FlowScripts.DefaultAbcScriptCrashesOnTheCommittedLiberty` requires every crash and both buffer messages on the committed Liberty, and fails with a request to renew the case and its reason if the default script ever maps. `FlowScripts.DefaultAbcScriptMapsOnceTheLibertyHasABuffer` runs the case on a copy with the buffer cell and requires that it maps and that every sizing step runs.

## Proof

`flow/prove.tcl` reads the RTL and the mapped netlist, each with the cells' Verilog views from `cells/verilog`, flattens both and builds a miter (`miter -equiv -flatten -make_assert`). `sat -verify -prove-asserts` then proves every output equal for every input, and a difference ends Yosys with `ERROR: Called with -verify and proof did fail!`. `map.tcl` sources the proof after writing its files, and the proof also runs alone on any mapped netlist given in `ZS_MAPPED`. `FlowScripts.ProofFailsOnANandSwappedForANor` proves a copy of the adder's `mapped.v` in which one `zs_nand2_1` became a `zs_nor2_1`, and requires the failure.

## Constraints

Each SDC uses only a fixed subset of commands, which `zoset paths` reads as well. A virtual clock `vclk` of 2 ns times every path from an input to an output with no input or output delay. Every input ramps in 0.05 ns. The adder's outputs carry a few fF, and the word lines of `decoder_drive` tens of fF, each below the `max_capacitance` of its driver in the Liberty. The Liberty's `max_transition` of every input pin is 1.5 ns, the top of its input transition index, so the check of that limit in `sta.tcl` also keeps every transition at a cell input below the top of the tables.

## Timing

`flow/sta.tcl` reads the Liberty, the mapped netlist and the SDC, links the design and writes `max.rpt` and `min.rpt` with `report_checks -format full -fields {slew cap input_pins} -digits 6`, six digits after the point so that the path check can hold each stage to its table within the rounding. It then writes the SDF, reads it back and writes the same two reports again as `max_sdf.rpt` and `min_sdf.rpt`. After the SDF is read, `report_annotated_delay` must show every arc annotated. Before each pair of reports the script checks the Liberty's limits with `report_check_types -max_slew -max_capacitance -violators`, and ends with an error if any `max_transition` or `max_capacitance` is violated. `FlowScripts.TimingFailsJustPastMaxCapacitance` and `FlowScripts.TimingFailsJustPastMaxTransition` put a load 1% either side of the limit of `zs_nor2_2` and input transitions of 1.49 and 1.51 ns, and the run must pass below each limit and fail past it.

On the committed Liberty, `max.rpt` and `min.rpt` of the same run give these worst paths. The reports with the SDF read back give the same worst arrivals.

| design | worst max path | arrival (ns) | least min path | arrival (ns) |
|---|---|---|---|---|
| `adder_cmp` | `b[0]` to `sum[3]` | 0.604752 | `cin` to `sum[0]` | 0.117920 |
| `decoder_drive` | `en` to `word[4]` | 0.501993 | `en` to `upper_n` | 0.086130 |

## Path check

`zoset paths` checks the timed paths of one run folder against ngspice. It reads `mapped.json` for the netlist, the Liberty for each cell's function and thresholds, the SDC for the input ramps and output loads, and the four reports. A Warning or Error line in either tool's log fails the run, with one expected line: ABC's `Warnings: genlib library reader cannot detect the buffer gate.`, which follows from the set having no buffer.

Each reported path (the 20 worst max and the 20 worst min paths of the design) is traced onto the netlist, and the input vectors are enumerated to find the first one under which the launch edge carries every stage in the report's edges while every side input of a stage holds its level. A path that no vector sensitises is named in the run's `paths.md` and counted, and is not simulated. The enumeration takes at most 20 inputs besides the launch.

Every sensitised path gets one ngspice run of the whole mapped netlist, in which each cell is its transistor netlist from `cells/spice`. The inputs sit at the vector's levels, the launch input ramps as the SDC's input transition, read between the Liberty's slew thresholds, and each output carries its SDC load. Every other input pin on the path's nets is a real gate, so the side loads are the design's own. The deck (`decks/path_check.sp`) measures the last crossing of the Liberty's delay threshold on each stage's output, and the path delay is the endpoint's crossing less the launch's. Each stage must also end within 10% of its rail. The path's error is OpenSTA's delay less the ngspice delay, over the ngspice delay.

Two more checks guard the reports themselves. Each stage delay in a report is compared with the Liberty's table interpolated by our own code at the report's input slew and load (and the output slew too, for a one-input cell, since OpenSTA keeps the worst slew over every arc into a pin). The two may differ only by what the report's rounding to six digits makes of the table. The arrivals with the SDF read back must match the first reports to the SDF's rounding.

Under signoff the `flow` bench of `signoff/zoset.toml` runs `make flow` with signoff's header and netlists, and its row `path_delay` holds the worst `path_error_pct` to 10%. Outside signoff, `zoset paths` writes its own header at the Liberty's nominal voltage and temperature.

`FlowPaths.StageDelayMatchesTheHandInterpolation` compares one stage with a bilinear value worked out in the test's comments from a table whose corners all differ, and `FlowPaths.SwappedEdgeOrDoubledDelayIsCaught` shows that a swapped edge or a doubled delay fails. `FlowPaths.DeckAgreesWithASecondSimulation` runs the path deck of one inverter against a deck written apart (`tests/cases/flow/inverter_delay.sp`).

The table below is the `flow` bench of `.ci/run` on a clean clone of commit 8b2cf6c, under signoff's header and netlists. Both Liberties give the same mapping and the same sensitised paths. Every path of `decoder_drive` is sensitised. The 12 that are not are among the adder's 20 worst max paths, from `a[0]`, `b[0]` or `b[1]` to `sum[3]` or `cout` (604.8 ps down to 561.4 ps in OpenSTA), and each run's `paths.md` names them. The longest sensitised max path of the adder is 581.6 ps in OpenSTA.

| design | Liberty | paths run in ngspice | not sensitised | worst error | worst path |
|---|---|---|---|---|---|
| `adder_cmp` | committed | 28 of 40 | 12 | 4.24% | min `b[2]` fall to `sum[3]` fall |
| `adder_cmp` | rebuilt | 28 of 40 | 12 | 4.24% | the same |
| `decoder_drive` | committed | 40 of 40 | 0 | 4.87% | max `sel[2]` rise to `word[4]` rise (322.8 ps against 307.8 ps) |
| `decoder_drive` | rebuilt | 40 of 40 | 0 | 4.87% | the same |

OpenSTA is long on every max path (up to 4.9%) and mostly short on the min paths (up to 4.2%). That fits OpenSTA's worst slew at each pin, taken over every arc into it, although no run here separates it from the tables' own error. Each stage lies within 0.006 ps of our interpolation of the Liberty's table, inside the reports' rounding, and the SDF read back moves no arrival by more than 0.001 ps.
