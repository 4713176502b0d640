* zoset paths: {title}
.include "{header}"
.include "{netlist}"
.options noinit method=gear reltol={reltol}

Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 {vdd}
Vvpwr vpwr 0 {vdd}

* Inputs held at the vector's levels, and the launch port's straight ramp whose
* {slew_low}% to {slew_high}% time is the SDC's input transition
{sources}

* The mapped netlist
{instances}

* Output loads from the SDC
{loads}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran t_launch when v({launch})={mid} {launch_edge}=1
{measures}
echo zs kind=end
.endc
.end
