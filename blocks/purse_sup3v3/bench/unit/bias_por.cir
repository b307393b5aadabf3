* purse_sup3v3_bias: por_n threshold. vddl forced by a bench source, slow triangle 0 -> 1.4 -> 0 V
* (2 ms each way), VDD 3.3 V; thresholds = vddl where por_n crosses 0.4 V; a second rising edge = chatter
{MODELS}
{NETLIST}
.temp {TEMP}
VDD vdd 0 3.3
X1 vdd 0 pbias vddl por_n purse_sup3v3_bias
* start the op in the running state (start-up itself is checked by the ramp benches)
.nodeset v(x1.ng)=1.3 v(x1.c1)=0.6 v(x1.h)=3.3 v(x1.y)=0
VL vddl 0 pwl(0 0 2m 1.4 4m 0)
.options method=gear
.control
tran 2u 4m 0 5u
meas tran t_r when v(por_n)=0.4 rise=1
meas tran t_f when v(por_n)=0.4 fall=1
meas tran vth_rise find v(vddl) at=t_r
meas tran vth_fall find v(vddl) at=t_f
meas tran t_r2 when v(por_n)=0.4 rise=2
let nrise = 1
if ( t_r2 > 0 )
  let nrise = 2
end
let vq1 = vecmax(v(x1.c1))
let vq2 = vecmax(v(x1.c2)-v(x1.e2))
let vqr = vecmax(v(x1.xq))
echo "MEAS vth_rise=$&vth_rise"
echo "MEAS vth_fall=$&vth_fall"
echo "MEAS por_rises=$&nrise"
echo "MEAS vce_1=$&vq1"
echo "MEAS vce_2=$&vq2"
echo "MEAS vce_r=$&vqr"
.endc
.end
