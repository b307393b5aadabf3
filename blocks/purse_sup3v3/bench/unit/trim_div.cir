trim_div : purse_sup3v3_divider at VDD 3.0 V, hysteresis switch on / off
{MODELS}
{NETLIST}
.temp {TEMP}
Vdd vdd 0 3.0
Vddl vddl 0 1.2
Vh hyst 0 1.2
XDIV vdd 0 vs hyst vddl purse_sup3v3_divider
* second copy at VDD 3.6 V for a level-shifter toggle test (hyst_on 0 -> 1 at 10 us, 1 -> 0 at 30 us)
Vdd2 vdd2 0 3.6
Vh2 hyst2 0 pulse(0 1.2 10u 10n 10n 20u 100u)
XDIV2 vdd2 0 vs2 hyst2 vddl purse_sup3v3_divider
.control
op
let vs_on = v(vs)
echo "MEAS vs_hon=$&vs_on"
let ron = (v(xdiv.a) - v(vs)) / @n.xdiv.xmsw.nsg13_hv_nmos[ids]
echo "MEAS ron=$&ron"
let vg = v(xdiv.g)
echo "MEAS vg_on=$&vg"
* a switch-off reference: RH alone = V(a,vs)/I(RB) with the switch open
alter vh dc=0
op
let vs_off = v(vs)
echo "MEAS vs_hoff=$&vs_off"
let rb = v(vs) / (-i(vdd))
let rh = (v(xdiv.a) - v(vs)) / (-i(vdd))
let rt = (3.0 - v(xdiv.a)) / (-i(vdd))
echo "MEAS rt=$&rt"
echo "MEAS rh=$&rh"
echo "MEAS rb=$&rb"
let ratio = v(vs)/3.0
echo "MEAS ratio_off=$&ratio"
let ioffsw = @n.xdiv.xmsw.nsg13_hv_nmos[ids]
echo "MEAS isw_off=$&ioffsw"
let vg = v(xdiv.g)
echo "MEAS vg_off=$&vg"
* on-resistance at the lowest VDD where the switch is on (just below the falling trip)
alter vh dc=1.2
alter vdd dc=2.9
op
let ron = (v(xdiv.a) - v(vs)) / @n.xdiv.xmsw.nsg13_hv_nmos[ids]
echo "MEAS ron_2v9=$&ron"
alter vdd dc=3.6
op
let ron = (v(xdiv.a) - v(vs)) / @n.xdiv.xmsw.nsg13_hv_nmos[ids]
echo "MEAS ron_3v6=$&ron"
* level-shifter toggle at VDD 3.6 V (strongest pull-up)
tran 50n 40u
meas tran vg_hi find v(xdiv2.g) at=25u
meas tran vg_lo find v(xdiv2.g) at=39u
echo "MEAS ls_vg_hi=$&vg_hi"
echo "MEAS ls_vg_lo=$&vg_lo"
.endc
.end
