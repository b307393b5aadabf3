trim_tran : purse_sup3v3_trimdac turn-on settling: 8 cells on, cell 8 enabled at t = 5 us, vs held at 0.9 V
{MODELS}
{NETLIST}
.temp {TEMP}
* gear: trapezoidal integration leaves a slow spurious drift of ~1 % of a unit on i(vvs) here
.option method=gear reltol=1e-4 abstol=1e-14
Vdd vdd 0 3.3
Ib pbias 0 {50n*({TEMP}+273.15)/300.15}
XPB pbias pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
Vvs vs 0 0.9
Vddl vddl 0 1.2
Veu enu 0 1.2
Vef enf 0 0
Vst enst 0 pulse(0 1.2 5u 10n 10n 1 2)
XDAC vdd 0 vs pbias vddl vddl 0 0 0 0 0 0 0 enst enu enu enu enu enu enu enu enu enf enf enf enf enf enf purse_sup3v3_trimdac
.control
tran 10n 45u 0 50n
let ivs = -i(vvs)
meas tran i0 avg ivs from=3u to=4.9u
meas tran i1 avg ivs from=40u to=45u
let step = i1 - i0
let bad = (abs(ivs - i1) gt 0.005*abs(step)) * (time gt 5u)
let tl = vecmax(time * bad) - 5u
let badt = (abs(ivs - i1) gt 0.005*abs(i1)) * (time gt 5u)
let tlt = vecmax(time * badt) - 5u
echo "MEAS tr_i0=$&i0"
echo "MEAS tr_i1=$&i1"
echo "MEAS tr_settle_step=$&tl"
echo "MEAS tr_settle_total=$&tlt"
.endc
.end
