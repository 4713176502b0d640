* zoset: one strike on zs_inv_1 (A=1, output low) with and without its tau_beta term
.include "{header}"
.include "{netlist}"
.param q={q} ta={tau_alpha} tb={tau_beta} cl={load} keep=1

Vvpwr vpwr 0 {vdd}
Vvpb vpb 0 {vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0
VA A 0 {vdd}
XDUT A vgnd vnb vpb vpwr Y zs_inv_1
Cload Y 0 {{cl}}

* The playback's strike into the output, with keep = 0 dropping exp(-t/tau_beta).
* Without that term the current is Q/(tau_alpha - tau_beta) at time zero, so the source
* is held at zero in the operating point and the node starts at its held level.
Bstrike 0 Y I = time > 0 ? q/(ta-tb)*(exp(-time/ta)-keep*exp(-time/tb)) : 0

.control
set num_threads=1

* with tau_beta
alterparam keep = 1
reset
tran {step} {stop} 0 {step}
meas tran peak max v(Y)
meas tran t1 when v(Y)={half} rise=1
meas tran t2 when v(Y)={half} fall=1
echo zs kind=strike tau_beta_term=1 peak=$&peak t1=$&t1 t2=$&t2
destroy all

* without tau_beta
alterparam keep = 0
reset
tran {step} {stop} 0 {step}
meas tran peak max v(Y)
meas tran t1 when v(Y)={half} rise=1
meas tran t2 when v(Y)={half} fall=1
echo zs kind=strike tau_beta_term=0 peak=$&peak t1=$&t1 t2=$&t2

echo zs kind=end
.endc
.end
