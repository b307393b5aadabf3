* filt_glitch : purse_sup3v3_filt, bisection of the cmp-low width that makes good fall
{MODELS}
{NETLIST}
.temp {TEMP}
.param vl=1.2
VDD vdd 0 3.3
VDDL vddl 0 {vl}
* dip of width v(w) starting at 5 us, 100 ns edges
VW w 0 8u
BCMP cmp 0 V = v(vddl)*(1 - (min(max((time-5u)/0.1u, 0), 1) - min(max((time-5u-v(w))/0.1u, 0), 1)))
IB pbias 0 {IB}
XMB pbias pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
CB pbias vdd 0.5p
XF vdd 0 vddl pbias cmp good purse_sup3v3_filt
.control
option method=gear reltol=1e-4
* static current, cmp = 1 (good = 1)
op
let is1 = -(i(VDD)+i(VDDL)) - {IB}
echo "MEAS istat_good=$&is1"
* long dip: delays
alter VW dc = 60u
tran 0.02u 80u 0 0.05u
meas tran tdf trig v(cmp) val=0.6 fall=1 targ v(good) val=0.6 fall=1
meas tran tdr trig v(cmp) val=0.6 rise=1 targ v(good) val=0.6 rise=1
meas tran ilow avg i(VDD) from=50u to=60u
meas tran ilowl avg i(VDDL) from=50u to=60u
let is0 = -(ilow+ilowl) - {IB}
echo "MEAS t_fall_long=$&tdf"
echo "MEAS t_rise=$&tdr"
echo "MEAS istat_bad=$&is0"
destroy all
* bisection on the dip width
let lo = 0.2u
let hi = 30u
let k = 0
while k < 8
  let wm = (lo+hi)/2
  alter VW dc = $&wm
  tran 0.05u 45u 0 0.1u
  meas tran gmin min v(good) from=5u to=45u
  if gmin < 0.6
    let hi = wm
  else
    let lo = wm
  end
  destroy all
  let k = k + 1
end
let tf = (lo+hi)/2
echo "MEAS t_filter=$&tf"
.endc
.end
