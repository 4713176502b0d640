# Answers for programs

`estimate` and `lookup` answer one point given by the options, as text by default or, with `--format csv`, as a column line and one row. With `--points FILE` they read a CSV of points and write a CSV of answers, one row per point in the input order. The points file has a column line that names each quantity with its unit (`load_fF`, `q_fC`, `tau_alpha_ps`, `tau_beta_ps`, or another unit of the same kind such as `q_pC`), the column `state`, and for `estimate` the column `cell`. Lines starting with `#` are skipped.

    cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps
    zs_nand2_1,A&!B,5,150,150,50
    zs_inv_1,!A,5,150,150,50

`--out FILE` writes the answers to a file instead of stdout, through a temporary name, so a failed run leaves no partial file.

Every CSV that Zoset writes, the SEU tables included, loads with pandas once the `#` header lines are skipped.

```python
import pandas as pd
table = pd.read_csv("lib/seu/tt_025C/zs_inv_1.seu.csv", comment="#")
widths = table[table["case"].str.startswith("case")]
```

A missing figure is an empty field (NaN in pandas). Without a glitch there are no crossings, so t1 and t2 are empty, the width is 0 and the text says `t1 none t2 none`. The peak is the voltage of the output node itself, so for an output held high a strike that pulls it past ground gives a negative peak.

| column | unit | meaning | written by |
|---|---|---|---|
| `cell`, `state` | | the cell and its input state as Liberty's when (`A&!B`) | all |
| `output_level` | | the output's logic level in that state, empty where the state is unknown | all |
| `load_fF`, `q_fC`, `tau_alpha_ps`, `tau_beta_ps` | fF, fC, ps | the point, which is the load, the strike's charge and its two time constants | all |
| `mode` | | the estimator mode (`paper`, `converged` or `node`) | table, estimate |
| `case` | | `case1` to `case4` by the peak, and in a table also `threshold` (inside the band, no width written) and `refused` (the strike's peak current is more than the clamp carries at the stack table's end, no figures) | table, estimate |
| `glitch` | | 1 where the peak reaches VDD/2, empty for a refused point | all |
| `peak_V` | V | the output node's voltage at the peak | estimate |
| `t1_ps`, `t2_ps` | ps | the VDD/2 crossings, empty without a glitch | all |
| `pw_ps` | ps | the pulse width t2 - t1, 0 without a glitch | all |
| `qcrit_fC` | fC | the least charge whose glitch reaches VDD/2 in this state at this load and pulse shape | all |
| `band` | | 1 where the charge lies in the threshold band around Qcrit (the interpolated Qcrit for lookup) | estimate, lookup |
| `gate_qcrit_fC`, `gate_state` | fC | the gate's Qcrit, the least over every state of the cell, and the state that sets it, empty where a state is missing | all |
| `served_min_qcrit_fC`, `served_min_state` | fC | the least Qcrit over the states that the table serves (for estimate, that the list of served states keeps) and its state, equal to the gate's where no state is left out | all |
| `gate_missing` | | states without a Qcrit at the point (left out of the table, or where the model failed), so that the gate's Qcrit is empty | all |
| `gate_unproved` | | left-out states that the gate's Qcrit of an estimate covers | estimate |
| `past_rating` | | 1 where the peak lies past the devices' rating (see `doc/method.md`), 0 where it does not, empty for a refused point. A lookup gives 1 where any table row that the point is interpolated from has 1, because the point can't be placed more finely between rows | all |
| `peak_unconverged` | | 1 where paper mode's one-step peak lies below the node's voltage at the strike's peak, empty in the other modes | estimate |
| `extrapolated` | | the word `extrapolated` where the device table or the SEU table is extrapolated in temperature | all |
| `unproved` | | the note of the list of served states where the point's state or cell is left out, empty otherwise | estimate |
| `refused` | | why a point got no answer, empty where it got one | estimate, lookup |

## Refused points and failed inputs

One rule holds for a point given by the options and for a row of a points file. What is wrong with the point itself refuses that point, and the other points are still answered. What is wrong with the input as a whole fails the command before anything is written.

| what is wrong | examples | answer | exit code |
|---|---|---|---|
| the point | a state that the cell does not have, a negative load, a charge or time constant of zero or below, a point outside the table's grid, a peak past the stack table, a lookup in a grid cell that reaches into the threshold band, a lookup point of another cell than the table's | a row (or text line) with the reason in `refused` | 3 |
| the input | an unknown cell, subcommand or option, a garbled or missing file, a missing, unknown or repeated column, a quantity without its unit, a field that is not a number, a device table or SEU table made from another netlist or for another drive than the description gives | a message on stderr, nothing written | 2 |

A load of 0 fF is a point (the cell's own capacitance alone). A refused state is named with the cell's states in Liberty's spelling, e.g. `zs_nand2_1 has no input state 'AB' (its states are !A&!B, !A&B, A&!B, A&B)`. `lookup` ends its reason with ", so use `zoset estimate` for this point" only where estimate answers the point, which is the case for a point outside the grid or in a grid cell that lookup can't interpolate.

## States and cells left out

`lib/seu/modes.csv` lists, per corner and cell, the input states whose figures missed against ngspice, with the mode that serves each and the reason. The mode `none` leaves the state out of its SEU table, and every such state also has a row `state:CORNER:CELL:STATE` in `signoff/pending`. A whole cell is left out by the state `*` with mode `none` (a row such as `tt,CELL,*,none,REASON`), and its row in `signoff/pending` is `cell:CORNER:CELL`. No cell is left out whole now. Every drive of a kind is listed alike, with the same states and modes, because drive k is the drive-1 netlist with m = k and its table is the drive-1 table scaled. `zoset table` refuses a list that treats the drives of one kind unlike, naming both drives (`TableModes.StateLeftOutOnOneDriveFails`). The unit test `TableModesCommitted.EveryRowNamesAStateOfItsCellAndStandsInThePendingList` reads every row through the cell's description and holds the list and `signoff/pending` to each other.

`zoset table` writes no rows for a left-out state and no table at all for a left-out cell, which it refuses with exit code 2 and a message that names the list and the reason. `zoset lookup` refuses a left-out state and says that `zoset estimate` answers it unproved. `zoset estimate` answers a left-out state or cell with its figures, puts the list's note in the column `unproved` and on a text line starting with `unproved:`, and exits with 4 when no point is refused. It reads the list given by `--modes` (by default `ROOT/lib/seu/modes.csv`, as `zoset table` does).

    build/cmake/zoset estimate --cell zs_nand3_4 --state 'A&B&!C' --load 16.203fF --q 1887.25fC --tau-alpha 76.5ps --tau-beta 53.8ps

answers with exit code 4 and ends with `unproved: zs_nand3_4 A&B&!C is left out by ./lib/seu/modes.csv: left out with every drive of NAND3 A&B&!C because ...`.

Where a state is left out, the gate's Qcrit (the least over every state) is not known from the table, so `gate_qcrit_fC` and `gate_state` are empty, `gate_missing` names the left-out states, and the least Qcrit over the served states goes in `served_min_qcrit_fC` with its state in `served_min_state`. That figure lies at or above the gate's, never below. Text answers print `gate qcrit none (missing: A&!B)` followed by `served min qcrit 27.551 fC (!A&!B)` (`zoset lookup` on `zs_nor2_1` `!A&!B` at 5 fF with the paper's stimulus, on the table that `make views JOBS=2` wrote to `build/seu`). `zoset estimate` evaluates every state, so it gives the gate's Qcrit over all of them, but where a left-out state is among them the column `gate_unproved` names it and the text adds `unproved (left out: A&B&!C)`.
