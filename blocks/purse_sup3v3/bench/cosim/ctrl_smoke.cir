* ctrl_smoke : purse_sup3v3 controller RTL (XSPICE d_cosim) with an ideal analog stand-in
* Bench-only elements: ideal sources, B-sources, bridges.  Filled by ctrl_smoke.py.
.param vl={VL} vt={VL}/2
* vddl-domain power-good: por_n rises at 10 us
VPOR por_n 0 PWL(0 0 10u 0 10.1u {vl})
* monitored rail (PWL) and the rail-good state with hysteresis (3.0 V falling, 3.09 V rising)
VDD vdd 0 PWL({VDD_PWL})
Brok rok 0 V = v(vdd) > 3.09 ? {vl} : (v(vdd) < 3.0 ? 0 : (v(rokd) > {vt} ? {vl} : 0))
Rrok rok rokd 1k
Crok rokd 0 1p
* ideal trim DAC (16 unit cells, seeded mismatch, fine LSB Iu/32; every current 16/7 times larger
* while cal_n is low) and comparator: cmp = I < I*, the balance I* set by the supply as in the core
* (H3: 9 units at the 3.000 V trip, 48 mV per unit) plus the die's offset
Bcmp cmp 0 V = (({ISUM}) * (v(cal_n) > {vt} ? 1 : {CAL_SCALE})) < (9 + (v(vdd) - 3.0) / 0.048 + {OFS}) ? {vl} : 0
* filtered comparator: follows cmp while the controller disables the hysteresis (enrolment)
Bgood good 0 V = (v(rok) > {vt} && (v(hyst_dis) < {vt} || v(cmp) > {vt})) ? {vl} : 0
* 40 kHz RC timebase, gated by osc_en
Vclkf clkf 0 PULSE(0 {vl} 0 10n 10n 12.49u 25u)
Bclk clk 0 V = v(osc_en) > {vt} ? v(clkf) : 0
Vtm tm_trim 0 0
Vsdi sdi 0 0
* serial-port read (host): scs_n low, 93 sclk pulses
Vscs scs_n 0 PWL({SCS_PWL})
Vsclk sclk 0 PWL({SCLK_PWL})
{CTRL}
.control
save v(good) v(rst_rel) v(id_valid) v(sdo) v(osc_en)
tran {TSTEP} {TSTOP} 0 {TMAX}
meas tran t_good when v(good)={VT} rise=1
echo "MEAS t_good=$&t_good"
meas tran t_idv when v(id_valid)={VT} rise=1
echo "MEAS t_id_valid=$&t_idv"
{MEAS}
.endc
.end
