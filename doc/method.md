# Method

This page gives the flow of files, the cells and the method in detail. The README gives the design in short and the results.

## Flow

| stage | command | reads | writes |
|---|---|---|---|
| characterise | `zoset characterise` | `cells/spice/`, `decks/char_*.sp` | `build/char/CORNER_TEMP/CELL.json` |
| table | `zoset table` | device tables, `lib/seu/modes.csv` | `build/seu/CORNER_TEMP/CELL.seu.csv` |
| estimate | `zoset estimate` | device tables, `signoff/zoset.toml` | t1, t2, width, case, Qcrit, the gate's Qcrit and the band flag at any point |
| lookup | `zoset lookup` | one SEU table | interpolated width, Qcrit and the gate's Qcrit, or a refusal |
| liberty | `zoset liberty` | `cells/cells.json`, `cells/spice/`, the kit's Liberty, `decks/nldm_*.sp` | the Liberty file |
| verilog | `zoset verilog` | `cells/cells.json`, the committed Liberty | `cells/verilog/CELL.v` |
| playback | `zoset playback` | tables, device tables, signoff's header and netlists | `points.csv`, `qcrit.csv`, `figures.csv` and `report.md` and `summary.md` in signoff's run folder |
| calibrate | `zoset calibrate` | playback folders of the calibration seeds | `doc/calibration.md` and the stated figures in `signoff/zoset.toml` |
| probe | `zoset probe` | one SEU table and its device tables | the lookup's worst width error against the model per case |

Every stage talks through files. ngspice runs go through one runner. Deck templates in `decks/` are filled, each run gets one worker's folder (`build/run/wNN/`) and one thread, and only the `zs kind=... key=value` lines that a deck prints are read. A failed measure, a missing line or any ngspice error fails the run, and nothing is written. Results are cached under the SHA-256 of the filled deck, the content of every netlist it includes, the content of each model file that the corner's section includes (nested `.include` and `.lib` lines followed), and the ngspice version. An entry is written under a temporary name unique to the host, process and thread and then renamed, so shards on a shared disk can share one cache. The first ngspice run of a process locks the run folders with `flock` on `build/run/wNN.lock`, which holds the process's pid and command line. A second `zoset` on the same build folder then stops with a message that names the holder. Commands that only read tables, and runs served by the cache, take no lock.

Device tables and SEU tables carry the SHA-256 of the netlist they were made from. Each reader (estimate, table, lookup, playback and probe) compares it with `cells/spice/CELL.sp` below `--root` and refuses a stale file with a message that names the file, both hashes and the command that renews it. A netlist that can't be found is refused as well.

Quantities at every interface carry their unit (`150fC`, `5fF`, `150ps`, `25C`), and a number without one is refused. An SEU table names its units in its header, and its figures are read through them.


## Cells

| kind | cells | function | pull-down stack | pull-up stack |
|---|---|---|---|---|
| INV | `zs_inv_k` | Y = !A | XMN | XMP |
| NAND2 | `zs_nand2_k` | Y = !(A&B) | XMNA & XMNB in series, XMNA at Y | XMPA \| XMPB in parallel |
| NOR2 | `zs_nor2_k` | Y = !(A\|B) | XMNA \| XMNB in parallel | XMPB & XMPA in series, XMPB at Y |
| NAND3 | `zs_nand3_k` | Y = !(A&B&C) | XMNA & XMNB & XMNC in series, XMNA at Y | XMPA \| XMPB \| XMPC in parallel |

Every cell exists at k = 1, 2, 4 and 8. Each device is a `sky130_fd_pr__nfet_01v8` 0.65/0.15 um or `sky130_fd_pr__pfet_01v8` 1.0/0.15 um, the kit's unit widths, with `m = k` and its drain and source geometry. A contacted diffusion is 0.29 um long, and the diffusion between two series devices is 0.29 um shared half and half, so a node between two nfets carries the area of one contacted side. Ports are the inputs, then `VGND VNB VPB VPWR`, then `Y`. The Verilog models are written by `zoset verilog` from the cell's description and the committed Liberty, and carry the delay of the Liberty's fastest table entry of each arc in a `specify` block. No layout exists, so the Liberty area is the devices' gate and diffusion area from the netlist (1.2 um2 for `zs_inv_1`).

The characteriser, the table and the playback read a cell through its description in `cells/cells.json`, never through its name. A description gives the function in Liberty's syntax, the pins, and the device instances of each stack as series (`&`) and parallel (`|`) groups. The devices' types, gates, nodes and sizes come from the netlist, which may be one subcircuit of a larger file, so the kit's `sky130_fd_sc_hd__nand2_1` characterises from the kit's netlist as it ships (`tests/cases/kit_cells.json`, test `CharacteriseKit.Nand2OfTheKitCharacterisesFromItsOwnNetlist`). The option `--descriptions` of `characterise`, `liberty`, `table` and `playback` takes other description files, separated by commas, and every cell must be described in exactly one of them. The device tables and SEU tables are then checked against the netlist that the description names, the playback reads the cell's ports from that file, and outside signoff its list of netlists includes each description's file once, so the kit's cells run from the kit's `sky130_fd_sc_hd.spice`. The reference inverter of the equivalent sizes is always `zs_inv_1` from `cells/cells.json`. A description is checked against its netlist in every input state: the stacks as described must conduct exactly where the on devices connect the output to its supply, exactly one stack must conduct, and the function must give the level of the one that does.

Every input state is characterised, and a state is spelled as Liberty's `when`, with the pins in order and `!` on each low one (`A&!B`). States are counted with the first pin as the high bit, so `!A&!B` comes first. State names hold no comma, and every committed list is split on each comma.


## Characterisation

The stack currents are DC sweeps of a forced output with the input state applied, read apart per supply, so they hold the junction clamp beyond each rail. The clamp in sky130 is soft, so each sweep runs from -2.0 V to VDD + 2.0 V and then on, at most 200 steps of 0.1 V past each end, until every state's clamp carries the peak current of the largest strike of the cell's grid (k times 1000 fC at 10/10 ps, 36.8 mA for k = 1). At tt and 25 C the tables of `zs_inv_1` end at -6.8 V and 13.6 V (the recorded session of `tests/cases/record_char_session.sh`, read by `CharacteriseParse.RecordedSessionOfTheUnitInverter`). Every mode refuses a strike whose peak current the clamp at the table's end does not carry, so no row of the default grid is refused. CG is the charge over swing of each input. Each input state is one equivalent inverter. The restoring stack is the one that conducts, and its measured table gives the fit (Rn, K3, K4 and the knees). The playback's report gives each state's size relative to `zs_inv_1`, from the stack's current with the node at the other rail, beside the size that the paper's width rule gives (series widths divided, parallel widths that conduct added).

Far past the rail the devices leave their rating, and there the model agrees with ngspice only because both use the kit's models. The SkyWater SKY130 PDK documentation gives the range in its section "Device Details", in the entries "1.8V NMOS FET" and "1.8V PMOS FET" under "Operating Voltages where SPICE models are valid". That range, which we take as the devices' rating, holds |VDS| and |VGS| of both devices to 1.95 V and the forward bias of a source junction to 0.3 V in the nfet and 0.1 V in the pfet. With the struck node x past the far rail, the restoring stack holds VDD + x (all of it across the one device of an inverter), and the opposing device, whose drain is the node, now has the node as its source with that junction forward biased by x. An output held low thus leaves the rating 0.10 V past VDD, where the opposing pfet's junction reaches 0.1 V before the nfet's VDS reaches 1.95 V. An output held high leaves it 0.15 V below ground, where the restoring pfet's VDS reaches 1.95 V at 1.80 V, before the opposing nfet's junction reaches 0.3 V. The limit is the lesser of VDD plus the opposing device's forward bias and 1.95 V from the held rail, so at 1.60 V it lies 0.10 V and 0.30 V past the rail and at 1.95 V on the rail itself. Every table row, estimate and lookup whose peak lies beyond it carries `past_rating`. Case 2 begins at VDD + |VT|, so every Case 1 and Case 2 peak of the inverters lies past the limit. The playback counts the judged points whose direct peak lies past it apart, per cell and state, and judges them as every other point.

The case limits come from the opposing stack, the one that is off. It turns on where a path of its devices conducts, so we find each device's turn-on and combine them by the stack's structure: a series group turns on with its last device and a parallel group with its first branch. A device turns on where its gate overdrive reaches zero, max(vgs, vgs - vds) - |VT| with the operating point's own vgs, vds and |VT| along the DC sweep of the output past the rail, so the overdrive is taken from whichever terminal acts as the source. For a device at the output that terminal is the output node. For a device deeper in a series stack it is the node between, which follows the output through the devices that are on. In `zs_nand2_1` with `A&!B` the output is held high, XMNA (gate high) is on at the output and XMNB (gate low) is off below it. As the strike pulls the output below ground, the node between follows through XMNA, and the stack turns on where that node falls |VT| of XMNB below its gate, 0.59 V past the rail, against 0.59 V for `!A&B`, where the off device sits at the output, and 0.64 V for `!A&!B`, where both must turn on. For `zs_inv_1` the opposing |VT| is 0.48 V with the output low and 0.58 V with it high (0.74 V and 0.77 V when held at the rail), so both polarities have a narrow Case 2 band. Cases are named by what conducts, with the limits sorted per polarity. The unit tests `CharacteriseTurnOn.DeviceOverdriveFromTheTerminalThatActsAsSource` and `CharacteriseStacks.SeriesTakesItsLastDeviceAndParallelItsFirstBranch` hold the rule, and the kit's NAND2 test applies it to `A&!B` on the kit's netlist.

## Output charge curves

The capacitance that a strike sees at the output depends on where the output is, because a series stack holds a node between its devices that joins the output only over part of the swing. In `zs_nand2_1` with `A&!B` the output is held high, XMNA (gate high) is on at the output and XMNB (gate low) is off below it. The node between sits near 1.4 V, where the leakages balance, and it joins the output only once the output has fallen below it. One capacitance averaged over 0 to VDD (CD, 2.52 fF in this state) then puts the node's charge on the output from the start of the glitch, and the model's Qcrit came out 4% to 12% above ngspice's in such states.

Each input state therefore gets two charge curves of the output in 0.1 V steps. The characterisation session forces the output with a ramp of 18 V/ns from the state's own rail in the strike's direction, through the far rail to the end of the sweep, and back. The static current of both stacks is swept on the ramp's own 10 mV steps, and the charge of each 0.1 V step is the ramp's charge less that current over its ten fine steps, both taken at the same voltages. The falling curve holds the charge from the rail outwards, and the returning curve the charge on the way back, both counted in u from the held rail and cut at the stack table's end. A curve with any C at or below zero fails the run. Where the static current passes 50 times C times the ramp rate (some 1.8 mA for 2 fF), the small capacitive current can't be told from the error of the large one, and there C hardly moves the node, so C is held at its last value from the first such step onwards. In every state of the 16 cells that happens 1.0 V to 1.1 V past the far rail. The test `CharacteriseRate.CurvesAtASecondRampRate` characterises `zs_nand2_1` at half the rate, and its curves to VDD/2 and to VDD agree within 0.7%.

The rate is 18 V/ns because at it the static current of a conducting stack stays below the hold limit up to the clamp, while at the 1.8 V/ns of the CD ramp C is held from 0.1 V off the rail in some states. The nodes between series devices lag the output by an amount that depends on the rate, and 18 V/ns lies inside the range of the glitches' own slews. At tt and 25 C the curve of `zs_nand2_1` `A&!B` gives 1.94 fF from the rail to VDD/2, 23% below its CD, and that of `zs_nor2_1` `!A&!B`, whose series pfets restore the output, 2.30 fF, 18% above. CD itself is still measured, by the separate 1.8 V/ns ramp, for paper mode.

The converged mode takes C from the curves over the swing that each step covers, plus the load: the falling curve from the rail to VDD/2 for the glitch and t1, so Qcrit rests on that swing alone, the falling curve from the rail to the peak for the peak (the peak and that C are solved together by secant steps), and the returning curve from the peak to VDD/2 for t2. The paper's closed forms are unchanged, with C evaluated where the node is. Node mode integrates C(u) du/dt, with C(u) the step capacitance of the falling curve while the net current charges the node and of the returning curve while it discharges it. Paper mode keeps CD plus the load. The unit test `ModelSpice.NodeModeOnTheChargeCurvesAgainstNgspice` runs ngspice on `zs_nand2_1` `A&!B` and `zs_nor2_1` `!A&!B` and holds node mode's Qcrit within 1.5% and its width within 3% there, a margin that the same curves swapped or doubled miss at one of the two points at least.

The single node still misses where the nodes between lag the output by much of the glitch's own time. Near Qcrit the output dwells at its peak while the nodes between are still moving through the on devices, so the charge that the curves place on the way out and on the way back reaches the output at other times than a forced ramp gives. Case 3 widths just above the band then come out 5% to 21% wide in the states where a conducting device ties the node between to the output over an off device below it (`A&!B` of NOR2, `A&B&!C` and `A&!B&C` of NAND3). A second node for the stack's inside is left to the study of internal nodes.

## Estimator

The strike is the double-exponential current of the paper's equation 1, injected at the output. The SEU tables, `zoset estimate`, `zoset lookup` and the playback all hold every input of the struck cell at its level with an ideal source, and the load is a capacitor to ground. A weakly driven input is not covered, because the strike couples back into it through the gate-drain capacitance (a large drive fed by a small gate, for example).

The estimator has three modes. `paper` follows the paper with one expansion step at each crossing. `converged` repeats each expansion until the step is below 0.01 ps and stays inside the paper's structure with three refinements, C taken from the charge curves as described above and the two below. The saturation region gets two line segments with both knees placed by least squares, because the pfet's soft knee (its vdsat is about 0.73 V) leaves a single line 5% to 6% wide in Case 3. Above Case 3 the opposing stack's table current is added piece by piece in place of the paper's cap at VDD + 0.6 V, because the clamp in sky130 is soft. In Case 1, above VDD + 0.6 V, each of those pieces also takes C from the returning curve over its own 0.1 V on the falling edge, because a node between series devices joins the output only within about 0.9 V of the rail. In `zs_nand2_1` with `A&!B`, for example, the returning curve of `zoset characterise` at tt holds about 3.5 fF there and 1.0 fF further out, where the node between is held by its own junction. One C from the peak down to VDD/2 would spread that charge over the whole clamp and make the return short, which the grid-corner kept cases of `tests/cases/kept_points.csv` show. `node` integrates the same single-node equation with RK4 (20,000 steps) on the tabulated currents and the charge curves, and serves as the second simulation in the unit tests.

Paper mode's single step of equation 7 starts from the strike's peak and, on the saturation branch, lands C/K4 later (154 ps for `zs_inv_1` with 5 fF), where the node has often fallen again, even below zero. `zoset estimate --mode paper` prints `peak unconverged 1` with both voltages where that step's peak lies below the node's own voltage at the strike's peak, since a maximum can't lie below another point of its curve. For `zs_inv_1` in state A with 5 fF and the paper's pulse shape the flag is set from 65 fC to 90 fC, which covers paper mode's "no glitch" from 77 to 90 fC. The flag is a lower bound only. At 95 fC it is clear while the peak is still 0.59 V below node mode's.

The default table is written by the converged mode. A state whose figures miss is left out of its table by the rule under Results in the README, listed with its measured error in `lib/seu/modes.csv` and named in `signoff/pending`. A state could also be served by node mode where node mode meets the bounds, named on every row and in the table's header, but no state is served that way now, because node mode misses at the same points. Twelve states are left out (the `state:` rows of `signoff/pending`), three states on every drive of NOR2 and NAND3, each for a width just above the band of the kind described under the charge curves.

The threshold band covers charges from Qcrit - e to Qcrit + 10e around the model's Qcrit where the model's peak is in Case 3 or 4, with e = max(delta Qcrit, k fC), delta the stated Qcrit accuracy and k the cell's drive. Below a Qcrit of k/delta fC the floor rules, so on drive 1 a 10 fC Qcrit has the band 9 to 20 fC, and on drive 4 a 40 fC Qcrit has the band 36 to 80 fC. A drive-k cell is the drive-1 netlist with m = k, so its charges and its Qcrit error are k times the drive-1 ones, and with the floor scaled alike each drive's band, and its table, is the drive-1 one at k times the load and charge. The stated Qcrit accuracy keeps the specification's floor of 1 fC on every drive. The drive is the one the cell's description gives; the device table and the SEU table carry it, and a reader refuses one that is missing or unlike the description's. Just above Qcrit the width grows as the square root of Q - Qcrit, so no width is written in the band. Its rows carry the case `threshold`, the Qcrit and the glitch flag, and `zoset estimate` prints `band 1` for a point inside it. Case 1 and Case 2 points always get a width.

Every table row also holds the least Qcrit over the states that the table serves at its load and pulse shape (`served_min_qcrit_fC`) and the state that sets it (`served_min_state`). Where every state is served this is the gate's Qcrit, which `gate_qcrit_fC` and `gate_state` repeat. Where a state is left out, `gate_missing` names it and the gate's columns stay empty, because the least of the served states lies at or above the gate's minimum, never below. Lookup interpolates each state's Qcrit on its own and takes the least at the point, and `zoset estimate` finds the Qcrit of every state of the cell in the chosen mode and marks the gate's figure unproved where it covers a left-out state. Both print a line such as `gate qcrit 44.174 fC (!A)`, or `gate qcrit none (missing: A)` followed by the served minimum.

## SEU grid and lookup

The SEU grid has loads k times {1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 40, 50} fF, charges k times the E24 series from 10 to 1000 fC (49 charges, steps of 7% to 15%), and tau_alpha and tau_beta each on {10, 15, 20, 30, 50, 65, 80, 100, 125, 150, 200, 250, 300} ps, the full rectangle. Lookup answers only inside grid cells wholly on one side of the band, and interpolates linearly in load and in both time constants. Just above the band the width grows as the square root of Q − Qcrit, so in a grid cell whose corners are all Case 3 the lookup interpolates the squared width, linearly in Q and in the other three axes, and takes its root. Under pw² = a·(Q − Qcrit) this is exact along the charge at every corner, and between corners it is exact where a and a·Qcrit are multilinear in load and the time constants. The crossings of such a cell keep their midpoint, linear in ln Q, and lie half the width either side of it, so t2 − t1 is the width. Where the clamp takes over, from Case 3 or 2 into Case 1, the width's slope in ln Q falls steeply within a few steps of the charge, and that knee, like Qcrit, moves with the load and the time constants. So in a grid cell with a corner in Case 1 or 2, each (load, tau_alpha, tau_beta) corner is read along its own charge column at the charge that gives it the point's ratio of charge to Qcrit (the interpolated Qcrit), and those widths and crossings are interpolated linearly in load and the time constants. Along a column the squared width is linear in Q between two Case 3 rows, the width follows the square-root law from the column's own Qcrit above a threshold row, and an interval with a Case 1 or 2 end takes the monotone cubic in ln Q (Fritsch and Carlson's, with Fritsch and Butland's slopes) through its two rows and the next row with a width on either side, which follows the knee without overshoot and is exact on a straight line in ln Q. The midpoint of the crossings is linear in ln Q. Where the ratio takes a column off its rows with a width, a cell whose corners lie in more than one case refuses the point, and a cell whose corners are all in one case reads every column at the point's own charge. `zoset probe` measures that interpolation against the model itself. It draws points uniformly inside the grid with a fixed seed, evaluates the model in each state's table mode, bins each point by the model's case and prints the worst error per case with its point. It is a score, not a gate.

## Liberty grid

Each arc's tables start on 7 by 7 points, geometric over the index ranges of the kit's cell of the same kind and drive, and every table is checked between its points against ngspice runs. The check runs each grid cell at its centre and holds the bilinear interpolation there within max(5%, 2 ps) in delay and slew (and within the energy bound below in internal power). A miss splits both intervals of its cell, at most four times. Because the index axes are geometric, the interpolation error peaks nearer the cell's geometric centre (the geometric mean of each interval's ends) than its arithmetic one. So a cell whose centre lies within its bound but past half of it is also run and held at its geometric centre, and a miss there splits it the same way. `LibertyBetweenPoints.Nand3RiseInTheLastTransitionIntervalOffItsCentre` runs `zs_nand3_1` `A` with `B` and `C` high at four points off the centre of its last transition interval, where the error of such a cell peaks, and holds the committed Liberty to max(5%, 2 ps) there.

## Liberty energy and defaults

Every arc run of `zoset liberty` also integrates the currents of VPWR and VPB over its window, so each table point gives the energy of both output edges at no extra cost. The internal energy of an edge is what the supplies deliver, less leakage, less the load's share where the output rises. The leakage is the supply power at the start of the run, before the input moves, taken up to the input's 50% crossing, and the settled power of the new input level over the rest of the window. The settled power is read from the start of the other edge's run at the same point, because that run starts from the new level's operating point, while the current at the window's own end can still carry the last of the load's charge. The load's share is the load capacitance times vdd times the output's actual swing in the window (C times vdd squared once the output has settled), since at the largest loads the output is still 0.6 mV short of the rail when the window ends and the supply has not yet delivered that last charge. A run whose output ends more than 2% of vdd from its rail fails. ngspice gives a source that delivers current a negative i(V), so the deck negates it.

| quantity | `zs_inv_1`, 10 ps, 181.3 fF |
|---|---|
| supply energy, output rising | 593.7 fJ |
| C_load times vdd squared | 587.4 fJ |
| `rise_power` | 6.5 fJ |
| `fall_power` | −0.6 fJ |

`rise_power` is written for the output rising and `fall_power` for it falling, in pJ (the library's capacitive_load_unit times its voltage_unit squared), in one `internal_power` group per arc with the timing group's `related_pin` and `when`, on the timing tables' grid through a `power_lut_template` of the same axes. The fall energy can be negative, because the rising input pushes charge through the pfet's gate capacitance into VPWR, and the falling input draws it back on the rise. Every input pin of the set has an arc, so no input carries a power group of its own.

The bound is 10% of the ngspice energy or 1 fJ, whichever is larger. The 1 fJ floor is about twice the largest change that a doubled window with doubled time steps made at a grid point (0.54 fJ for `zs_nand3_8` at its largest load, where 1.5 pJ of load energy is subtracted), and it covers the fall energies near zero, whose relative error means little. On the timing grid alone the fall tables of `zs_inv_8`, `zs_nand2_8` and `zs_nor2_8` missed it between the two slowest inputs, where short-circuit current dominates (by up to 2.2 fJ, or 22%, in `zs_inv_8`). So the between-point check of the power tables at every cell centre joins that of the timing tables and refines the same grid. Before the file is written, fresh runs with twice the settling time and twice the time steps check each power table at its largest transition and load and at the cell centre where the arc runs lie farthest from it, and a miss writes nothing. The test `LibertyEnergy.InverterAtItsLargestLoadAgainstAHandCalculation` holds the energies of `zs_inv_1` to the hand figures above.

The library's defaults come from the cells' own figures. `default_max_transition` is the least top of the cells' transition indices, `default_input_pin_cap` the median of every input pin's capacitance, and `default_inout_pin_cap` the same, since an inout pin loads its net as an input does. `default_output_pin_cap` is 0, because the tables are indexed by the external load and already hold the output's own capacitance. `default_fanout_load` is 1, one unit per input, since no pin sets a `max_fanout`. `default_cell_leakage_power` is the median of the cells' `cell_leakage_power`, and `default_leakage_power_density` the median of each cell's leakage over its area. Each output's `max_capacitance` is the largest load of its own tables, and each input's `max_transition` the largest transition.

## Layout

    src/            common/ and model/, then spice/, cells/, liberty/, characterise/, table/, cli/, playback/ and main.cpp
    decks/          ngspice deck templates
    cells/          netlists, Verilog and the cell descriptions (cells.json)
    lib/            the committed Liberty, the sample SEU table and the list of served states
    signoff/        zoset.toml, the locked zoset.limits.toml, pending
    tests/          unit/ (GoogleTest), cases/ (our inputs and kept cases), faults/ (planted faults)
    doc/            method.md, verification.md, usage.md, design_review.rst, budget.md, calibration.md, playback_full.md

Each folder of `src/` includes only from the folders before it in that list. The cell description (`src/cells/`, the function, the pins, the stacks and the one netlist reader) sits below both the Liberty writer and the characteriser, so every stage reads a cell the same way. The strike grid and the error figures of the model against ngspice live in `src/model/`, so the characteriser, the table, its probe and the playback share them.
