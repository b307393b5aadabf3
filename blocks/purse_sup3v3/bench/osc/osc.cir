* osc : purse_sup3v3_osc on the block's own bias and vddl (purse_sup3v3_bias): period, start-up delay after en, pulse width, current
* Bench-level elements: the VDD source, the enable source (the controller's osc_en, 0 / 1.2 V
* as its dac_bridge drives it) and two 0 V sources that measure the oscillator's own currents.
* {VDD} DC rail after a 50 us rise; en rises at {TEN}; {NPER} periods are timed after the first.
{MODELS}
{NETLIST}
.temp {TEMP}
VDD vdd 0 PWL(0 0 50u {VDD})
Viv vdd vdd_o 0
Vil vddl vddl_o 0
VEN en 0 PWL(0 0 {TEN} 0 {TEN1} 1.2)
XB vdd 0 pbias vddl por_n purse_sup3v3_bias
XO vdd_o 0 vddl_o pbias en clk purse_sup3v3_osc
.control
set noaskquit
{OPTIONS}
tran 0.05u {TSTOP} 0 0.2u uic
meas tran t_first when v(clk)=0.6 rise=1
meas tran t_a when v(clk)=0.6 rise=2
meas tran t_b when v(clk)=0.6 rise={NLAST}
meas tran t_af when v(clk)=0.6 fall=2
meas tran i_vdd avg i(Viv) from=t_a to=t_b
meas tran i_vddl avg i(Vil) from=t_a to=t_b
meas tran vddl_avg avg v(vddl) from=t_a to=t_b
meas tran i_vdd_off avg i(Viv) from={TOFF0} to={TEN}
let period = (t_b - t_a)/{NPER}
let first = t_a - t_first
let startup = t_first - {TEN}
let width = t_af - t_a
let duty = width/period
let i_run = i_vdd + i_vddl
echo "MEAS osc_period=$&period"
echo "MEAS osc_startup=$&startup"
echo "MEAS osc_first_period=$&first"
echo "MEAS osc_width=$&width"
echo "MEAS osc_duty=$&duty"
echo "MEAS osc_i_vdd=$&i_vdd"
echo "MEAS osc_i_vddl=$&i_vddl"
echo "MEAS osc_i_run=$&i_run"
echo "MEAS osc_i_off=$&i_vdd_off"
echo "MEAS vddl=$&vddl_avg"
* V_CE of every npn13G2 of the bias over the run (filled in by purse.bench_osc)
{VCE}
.endc
.end
