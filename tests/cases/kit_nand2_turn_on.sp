* zoset: where X2 (gate B) of the kit's sky130_fd_sc_hd__nand2_1 turns on, A high, B low, output forced below ground
{model_line}
.include "{netlist}"
.temp {temp}

Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 {vdd}
Vvpwr vpwr 0 {vdd}
Va a 0 {vdd}
Vb b 0 0
Vforce y 0 0
Xdut a b vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
save v(y) @m.xdut.x2.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.x2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.x2.msky130_fd_pr__nfet_01v8[vth]
dc vforce 0 {stop} {step}

* Gate overdrive from the terminal that acts as the source, max(vgs, vgs - vds) - |VT|
let vgs = @m.xdut.x2.msky130_fd_pr__nfet_01v8[vgs]
let vds = @m.xdut.x2.msky130_fd_pr__nfet_01v8[vds]
let vth = abs(@m.xdut.x2.msky130_fd_pr__nfet_01v8[vth])
let reversed = vds lt 0
let overdrive = vgs - vds * reversed - vth

* First zero of the overdrive, linear between sweep points
let out = v(y)
let k = 0
while k < length(out)
  if overdrive[k] >= 0
    if k = 0
      let at = out[0]
    else
      let at = out[k - 1] + (out[k] - out[k - 1]) * overdrive[k - 1] / (overdrive[k - 1] - overdrive[k])
    end
    echo zs kind=turn_on device=X2 v=$&at
    break
  end
  let k = k + 1
end

echo zs kind=end
.endc
.end
