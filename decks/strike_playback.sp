* zoset playback: direct strike runs on {cell}
.include "{header}"
.include "{netlist}"
.param q=1e-15 ta=150e-12 tb=50e-12 cl=1e-15 pol=1 {level_params}

Vvpwr vpwr 0 {vdd}
Vvpb vpb 0 {vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0
{input_sources}
XDUT {ports} {cell}
Cload {output} 0 {{cl}}

* Double-exponential strike current into the output (pol = 1) or out of it (pol = -1)
Bstrike 0 {output} I = pol*(ta == tb ? q*time/(ta*ta)*exp(-time/ta) : q/(ta-tb)*(exp(-time/ta)-exp(-time/tb)))

.control
set num_threads=1
{body}
echo zs kind=end
.endc
.end
