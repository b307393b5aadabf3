trim_mc : Monte Carlo circuit (mismatch sections) for the 16 unit currents, fine bits (vs = 0.9 V, vddl = 1.2 V) and the divider ratio; sourced once per seed by trim_mc_loop.cir
{MODELS}
{NETLIST}
.temp {TEMP}
Vdd vdd 0 3.3
Ib pbias 0 {50n*({TEMP}+273.15)/300.15}
XPB pbias pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
Vvs vs 0 0.9
Veu enu 0 1.2
Vef enf 0 1.2
XDAC vdd 0 vs pbias vddl vddl enu enu enu enu enu enu enu enu enu enu enu enu enu enu enu enu enf enf enf enf enf enf purse_sup3v3_trimdac
* (Vddl below also supplies the DAC vddl pin, 1.2 V)
* divider alone, hysteresis switch open: ratio RB/(RT+RH+RB) = v(vsd)/3.0
Vdd3 vdd3 0 3.0
Vddl vddl 0 1.2
Vh hyst 0 0
XDIV vdd3 0 vsd hyst vddl purse_sup3v3_divider
.end
