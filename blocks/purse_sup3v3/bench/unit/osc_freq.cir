* osc_freq : purse_sup3v3_osc frequency vs vddl and temperature, average currents
{MODELS}
{NETLIST}
.temp {TEMP}
VDD vdd 0 3.3
VDDL vddl 0 1.2
VEN en 0 PWL(0 0 2u 0 2.5u 1.2)
* PTAT 50 nA into a diode-connected 2u/20u hv pmos
IB pbias 0 50n
XMB pbias pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
CB pbias vdd 0.5p
XO vdd 0 vddl pbias en clk purse_sup3v3_osc
.control
option reltol=1e-4 method=gear
let ib = 50e-9*({TEMP}+273.15)/300.15
  alter IB dc = $&ib
foreach vl 1.05 1.2 1.35
  alter VDDL dc = $vl
  alter VEN pwl = [ 0 0 2u 0 2.5u $vl ]
  tran 0.1u 112u 0 0.2u
  meas tran t1 when v(clk)=0.6 rise=2
  meas tran t2 when v(clk)=0.6 rise=4
  let f = 2/(t2-t1)
  meas tran ivdd avg i(VDD) from=t1 to=t2
  meas tran ivddl avg i(VDDL) from=t1 to=t2
  let itot = -(ivdd+ivddl) - ib
  echo "MEAS f_V$vl=$&f"
  echo "MEAS i_V$vl=$&itot"
  destroy all
end
* stopped: at the op point (time = 0) en = 0
alter VDDL dc = 1.2
alter VEN pwl = [ 0 0 1 0 ]
op
let ioff = -(i(VDD)+i(VDDL)) - ib
echo "MEAS ioff=$&ioff"
.endc
.end
