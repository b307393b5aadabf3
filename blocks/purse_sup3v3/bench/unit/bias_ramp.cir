* purse_sup3v3_bias: VDD ramp 0 -> 3.3 V (PWL from the driver), hold; optional dip to 0 V and second ramp
{MODELS}
{NETLIST}
.temp {TEMP}
VDD vdd 0 pwl({PWL})
X1 vdd 0 pbias vddl por_n purse_sup3v3_bias
XMM md pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
VM md 0 1.0
.options method=gear reltol=1e-4
.control
tran {TSTEP} {TSTOP} 0 {TMAX} uic
let imir = i(VM)
meas tran ifin find imir at={TFIN}
let i90 = 0.9*ifin
meas tran t90 when imir=i90 rise=1
meas tran por_t when v(por_n)=0.6 rise=1
meas tran vddl_fin find v(vddl) at={TFIN}
meas tran porn_fin find v(por_n) at={TFIN}
let vq1 = vecmax(v(x1.c1))
let vq2 = vecmax(v(x1.c2)-v(x1.e2))
let vqr = vecmax(v(x1.xq))
echo "MEAS ifin=$&ifin"
echo "MEAS t90=$&t90"
echo "MEAS por_t=$&por_t"
echo "MEAS vddl_fin=$&vddl_fin"
echo "MEAS porn_fin=$&porn_fin"
echo "MEAS vce_1=$&vq1"
echo "MEAS vce_2=$&vq2"
echo "MEAS vce_r=$&vqr"
{EXTRA}
.endc
.end
