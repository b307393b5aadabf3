* out_hold : purse_sup3v3_out, rst_n vs slow VDD ramp (vddl = 0, rst_rel = 0), levels and currents
{MODELS}
{NETLIST}
.temp {TEMP}
VDD vdd 0 PWL(0 0 2m 2)
VDDL vddl 0 0
VREL rel 0 PWL(0 0 1 0)
RL rst_n vdd 1meg
XO vdd 0 vddl rel rst_n purse_sup3v3_out
.control
option method=gear reltol=1e-4
tran 1u 2m 0 2u
* lowest VDD above which rst_n <= 0.2*VDD: last time rst_n - 0.2*VDD crosses 0 going down
let ex = v(rst_n) - 0.2*v(vdd)
meas tran tc when ex=0 fall=last
let vh = tc*1000
echo "MEAS vdd_hold=$&vh"
let ex3 = v(rst_n) - 0.3
meas tran tc3 when ex3=0 fall=last
let vh3 = tc3*1000
echo "MEAS vdd_hold_0v3=$&vh3"
meas tran rmax max v(rst_n) from=0.8m to=2m
echo "MEAS rst_n_max_0v8_2v=$&rmax"
destroy all
* DC levels at 3.3 V with vddl = 1.2 V, no load current other than RL
alter VDD pwl = [ 0 3.3 1 3.3 ]
alter VDDL dc = 1.2
alter VREL pwl = [ 0 0 1 0 ]
op
let vlo = v(rst_n)
let ilo = -(i(VDD)+i(VDDL)) - (3.3-v(rst_n))/1e6
echo "MEAS rst_n_low=$&vlo"
echo "MEAS istat_held=$&ilo"
alter VREL pwl = [ 0 1.2 1 1.2 ]
op
let vhi = v(rst_n)
let ihi = -(i(VDD)+i(VDDL)) - (3.3-v(rst_n))/1e6
echo "MEAS rst_n_high=$&vhi"
echo "MEAS istat_rel=$&ihi"
* release with vddl = 1.05 V (level-shifter margin) and the 1 MOhm pull-up
alter VDDL dc = 1.05
alter VREL pwl = [ 0 1.05 1 1.05 ]
op
let vhi2 = v(rst_n)
echo "MEAS rst_n_high_vddl1v05=$&vhi2"
destroy all
* transient toggle at VDD = 3.6 V, vddl = 1.05 V (weakest level-shifter drive)
alter VDD pwl = [ 0 3.6 1 3.6 ]
alter VREL pwl = [ 0 0 10u 0 10.1u 1.05 30u 1.05 30.1u 0 ]
tran 0.02u 50u 0 0.05u
meas tran r1 find v(rst_n) at=25u
meas tran r0 find v(rst_n) at=45u
meas tran tpr trig v(rel) val=0.5 rise=1 targ v(rst_n) val=1.8 rise=1
meas tran tpf trig v(rel) val=0.5 fall=1 targ v(rst_n) val=1.8 fall=1
echo "MEAS tog_high_3v6=$&r1"
echo "MEAS tog_low_3v6=$&r0"
echo "MEAS t_release=$&tpr"
echo "MEAS t_assert=$&tpf"
destroy all
* fast VDD ramp 0 -> 3.3 V in 3 us, vddl = 0: rst_n must stay low
alter VDD pwl = [ 0 0 3u 3.3 ]
alter VDDL dc = 0
alter VREL pwl = [ 0 0 1 0 ]
tran 0.01u 20u 0 0.02u
meas tran fmax max v(rst_n)
echo "MEAS rst_n_max_fast_ramp=$&fmax"
.endc
.end
