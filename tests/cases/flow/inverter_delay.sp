* Second simulation of a path check: zs_inv_1 from a straight input ramp into a fixed load
.include "{header}"
.include "{cell}"

Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 1.8
Vvpwr vpwr 0 1.8
* 0 to 1.8 V in 83.333 ps, so 50 ps from 20% to 80%
Vin in 0 pwl(0 0 20p 0 103.333p 1.8)
X1 in vgnd vnb vpb vpwr out zs_inv_1
C1 out 0 5f

.control
set num_threads=1
tran 0.5p 600p 0 0.5p
meas tran t_in when v(in)=0.9 rise=1
meas tran t_out when v(out)=0.9 fall=1
let delay = (t_out - t_in)*1e12
echo zs kind=inverter delay_ps=$&delay
echo zs kind=end
.endc
.end
