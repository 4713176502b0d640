* zoset liberty: leakage of {cell} in every input state
{models}
.include "{netlist}"
.temp {temp}
.options noinit

Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 {vdd}
Vvpwr vpwr 0 {vdd}
{input_sources}
XDUT {ports} {cell}

.control
set num_threads=1
* gmin is lowered so that the simulator's own shunt conductances are not counted as leakage
option gmin=1e-15

* Power from every source in each input state
{states}
echo zs kind=end
.endc
.end
