* purse_sup3v3_bias DC bench: op at 3.6 V, then VDD swept 3.6 -> 0 V (start-up is the ramp benches' job), line regulation, supply current, vddl, V_CE
{MODELS}
{NETLIST}
.temp {TEMP}
VDD vdd 0 3.6
X1 vdd 0 pbias vddl por_n purse_sup3v3_bias
* start the op in the running state (start-up itself is checked by the ramp benches)
.nodeset v(x1.ng)=1.3 v(x1.c1)=0.6 v(x1.h)=3.3 v(x1.y)=0
* bench copy of the bias: 2u/20u hv pmos, gate pbias, drain held at 1.0 V
XMM md pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
VM md 0 1.0
ILOAD vddl 0 dc 0
.control
op
dc VDD 3.6 0 -0.01
let imir = i(VM)
let igen = @n.x1.xmp2.nsg13_hv_pmos[ids]
let isup = -i(VDD) - i(VM)
meas dc imir20 find imir at=2.0
meas dc imir33 find imir at=3.3
meas dc imir36 find imir at=3.6
meas dc igen33 find igen at=3.3
meas dc isup33 find isup at=3.3
meas dc isup36 find isup at=3.6
meas dc vddl10 find v(vddl) at=1.0
meas dc vddl15 find v(vddl) at=1.5
meas dc vddl20 find v(vddl) at=2.0
meas dc vddl33 find v(vddl) at=3.3
meas dc vddl36 find v(vddl) at=3.6
meas dc porn20 find v(por_n) at=2.0
meas dc porn33 find v(por_n) at=3.3
let vq1 = vecmax(v(x1.c1))
let vq2 = vecmax(v(x1.c2)-v(x1.e2))
let vqr = vecmax(v(x1.xq))
echo "MEAS imir20=$&imir20"
echo "MEAS imir33=$&imir33"
echo "MEAS imir36=$&imir36"
echo "MEAS igen33=$&igen33"
echo "MEAS isup33=$&isup33"
echo "MEAS isup36=$&isup36"
echo "MEAS vddl10=$&vddl10"
echo "MEAS vddl15=$&vddl15"
echo "MEAS vddl20=$&vddl20"
echo "MEAS vddl33=$&vddl33"
echo "MEAS vddl36=$&vddl36"
echo "MEAS porn20=$&porn20"
echo "MEAS porn33=$&porn33"
echo "MEAS vce_q1=$&vq1"
echo "MEAS vce_q2=$&vq2"
echo "MEAS vce_qr=$&vqr"
* load regulation at 3.3 V
alter VDD dc=3.3
alter ILOAD dc=0
op
let v0 = v(vddl)
echo "MEAS vddl33_0u=$&v0"
alter ILOAD dc=2u
op
let v2 = v(vddl)
let vq2b = v(x1.c2)-v(x1.e2)
echo "MEAS vddl33_2u=$&v2"
alter ILOAD dc=20u
op
let v20 = v(vddl)
echo "MEAS vddl33_20u=$&v20"
.endc
.end
