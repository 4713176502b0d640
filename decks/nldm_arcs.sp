* zoset liberty: NLDM arc from {input} of {cell}, the pin's capacitance and the energy from the supplies
{models}
.include "{netlist}"
.temp {temp}
.param vdd={vdd} tin=100e-12 cl=1e-15 level0=0 level1={vdd}
.param td={delay_start} share={ramp_share} ramp={{tin/share}}
.options noinit method=gear reltol={reltol}

Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 {{vdd}}
Vvpwr vpwr 0 {{vdd}}
* Straight ramp whose 20% to 80% time is tin
Vin {input} 0 pwl(0 {{level0}} {{td}} {{level0}} {{td+ramp}} {{level1}} 1 {{level1}})
* Side inputs held at the levels of the arc's when
{side_sources}
XDUT {ports} {cell}
Cload {output} 0 {{cl}}

.control
set num_threads=1
* A leading 0 pads each list, because ngspice cannot index a vector of one value
compose tins values 0 {transitions}
compose loads values 0 {loads}
let mid = {vdd}/2
let low = {vdd}*{slew_low}
let high = {vdd}*{slew_high}

* Both input edges at each point, each from its own operating point. The supplies
* deliver current into their positive node, which ngspice gives as a negative i(V).
* After a run a node's voltage is a vector of the node's name, so no variable used
* after tran may be named as a pin (c is pin C of a NAND3).
let point = 1
while point < length(tins)
  let t = tins[point]
  let cload = loads[point]
  let index = point - 1
  let tstop = {delay_start} + t/{ramp_share} + {settle_base} + {settle_per_farad}*cload
  let window = tstop*1e12
  let tmax = tstop/{steps}
  alterparam tin = $&t
  alterparam cl = $&cload

  alterparam level0 = 0
  alterparam level1 = {vdd}
  reset
  save v({input}) v({output}) i(Vin) i(Vvpwr) i(Vvpb)
  tran $&tmax $&tstop 0 $&tmax
  meas tran t_in when v({input})=$&mid rise=1
  meas tran t_mid when v({output})=$&mid {edge_on_rise}=1
  meas tran t_low when v({output})=$&low {edge_on_rise}=1
  meas tran t_high when v({output})=$&high {edge_on_rise}=1
  meas tran q_in integ i(Vin) from=0 to=$&tstop
  let delay = (t_mid - t_in)*1e12
  let slew = abs(t_high - t_low)*1e12
  let charge = -q_in*1e15
  meas tran q_pwr integ i(Vvpwr) from=0 to=$&tstop
  meas tran q_pb integ i(Vvpb) from=0 to=$&tstop
  let t_in_ps = t_in*1e12
  let supply = -{vdd}*(q_pwr + q_pb)*1e15
  let start = -{vdd}*(i(Vvpwr)[0] + i(Vvpb)[0])*1e9
  let out_end = v({output})[length(time) - 1]
  let load = cload*{vdd}*(out_end - v({output})[0])*1e15
  echo zs kind=arc point=$&index input=rise delay_ps=$&delay slew_ps=$&slew charge_fc=$&charge t_in_ps=$&t_in_ps window_ps=$&window supply_fj=$&supply load_fj=$&load start_nw=$&start out_end_v=$&out_end
  destroy all

  alterparam level0 = {vdd}
  alterparam level1 = 0
  reset
  save v({input}) v({output}) i(Vin) i(Vvpwr) i(Vvpb)
  tran $&tmax $&tstop 0 $&tmax
  meas tran t_in when v({input})=$&mid fall=1
  meas tran t_mid when v({output})=$&mid {edge_on_fall}=1
  meas tran t_low when v({output})=$&low {edge_on_fall}=1
  meas tran t_high when v({output})=$&high {edge_on_fall}=1
  meas tran q_in integ i(Vin) from=0 to=$&tstop
  let delay = (t_mid - t_in)*1e12
  let slew = abs(t_high - t_low)*1e12
  let charge = q_in*1e15
  meas tran q_pwr integ i(Vvpwr) from=0 to=$&tstop
  meas tran q_pb integ i(Vvpb) from=0 to=$&tstop
  let t_in_ps = t_in*1e12
  let supply = -{vdd}*(q_pwr + q_pb)*1e15
  let start = -{vdd}*(i(Vvpwr)[0] + i(Vvpb)[0])*1e9
  let out_end = v({output})[length(time) - 1]
  let load = cload*{vdd}*(out_end - v({output})[0])*1e15
  echo zs kind=arc point=$&index input=fall delay_ps=$&delay slew_ps=$&slew charge_fc=$&charge t_in_ps=$&t_in_ps window_ps=$&window supply_fj=$&supply load_fj=$&load start_nw=$&start out_end_v=$&out_end
  destroy all

  let point = point + 1
end

echo zs kind=end
.endc
.end
