* out_io : purse_sup3v3_lsup / purse_sup3v3_lsdn function, delay and static current
{MODELS}
{NETLIST}
.temp {TEMP}
VDD vdd 0 3.6
VDDL vddl 0 1.05
VA a 0 PWL(0 0 10u 0 10.1u 1.05 30u 1.05 30.1u 0)
VB b 0 PWL(0 0 10u 0 10.1u 3.3 30u 3.3 30.1u 0)
XU vdd 0 vddl a yu purse_sup3v3_lsup
XD vdd 0 vddl b yd purse_sup3v3_lsdn
CU yu 0 20f
CD yd 0 5f
.control
option method=gear reltol=1e-4
op
let i0 = -(i(VDD)+i(VDDL))
echo "MEAS io_istat_low=$&i0"
tran 0.02u 50u 0 0.05u
meas tran u1 find v(yu) at=25u
meas tran u0 find v(yu) at=45u
meas tran d1 find v(yd) at=25u
meas tran d0 find v(yd) at=45u
meas tran tu trig v(a) val=0.5 rise=1 targ v(yu) val=1.8 rise=1
meas tran td trig v(b) val=0.6 rise=1 targ v(yd) val=0.5 rise=1
meas tran iu avg i(VDD) from=20u to=29u
meas tran iul avg i(VDDL) from=20u to=29u
let i1 = -(iu+iul)
echo "MEAS lsup_y_high=$&u1"
echo "MEAS lsup_y_low=$&u0"
echo "MEAS lsdn_y_high=$&d1"
echo "MEAS lsdn_y_low=$&d0"
echo "MEAS lsup_delay=$&tu"
echo "MEAS lsdn_delay=$&td"
echo "MEAS io_istat_high=$&i1"
.endc
.end
