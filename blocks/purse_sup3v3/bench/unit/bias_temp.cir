* purse_sup3v3_bias: I_gen at one temperature, VDD = 3.3 V
{MODELS}
{NETLIST}
.temp {TEMP}
VDD vdd 0 3.3
X1 vdd 0 pbias vddl por_n purse_sup3v3_bias
* start the op in the running state (start-up itself is checked by the ramp benches)
.nodeset v(x1.ng)=1.3 v(x1.c1)=0.6 v(x1.h)=3.3 v(x1.y)=0
XMM md pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
VM md 0 1.0
.control
op
let igen = @n.x1.xmp2.nsg13_hv_pmos[ids]
let imir = i(VM)
let isup = -i(VDD) - i(VM)
let vl = v(vddl)
let pn = v(por_n)
echo "MEAS igen=$&igen"
echo "MEAS imir=$&imir"
echo "MEAS isup=$&isup"
echo "MEAS vddl=$&vl"
echo "MEAS porn=$&pn"
.endc
.end
