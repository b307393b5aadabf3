* purse_sup3v3_core : the trip-setting analog core of purse_sup3v3 — bias and
* vddl rail, rail divider with hysteresis switch, bandgap comparator, trim DAC.
* Everything the DC trip depends on; purse_sup3v3_ana adds the glitch filter,
* timebase, output stage and pad level shifters.
* Pins: vdd vss vddl pbias por_n cmp hyst_on cell_en15..cell_en0 fine5..fine0
*   cmp: comparator output shifted to vddl (1 = vs above the trip, rail good)
*   hyst_on: vddl logic, 1 = RH shorted (rail good: falling-trip divider)
* Needs: purse_sup3v3_{bias,divider,bgcomp,io,trimdac}.spice
.subckt purse_sup3v3_core vdd vss vddl pbias por_n cmp hyst_on cal_n
+ cell_en15 cell_en14 cell_en13 cell_en12 cell_en11 cell_en10 cell_en9 cell_en8
+ cell_en7 cell_en6 cell_en5 cell_en4 cell_en3 cell_en2 cell_en1 cell_en0
+ fine5 fine4 fine3 fine2 fine1 fine0
Xbias vdd vss pbias vddl por_n purse_sup3v3_bias
Xdiv vdd vss vs hyst_on vddl purse_sup3v3_divider
* R2 = 16 x 29.1 um rhigh: G = 2R2/R1 = 5.01 (H2, H3: 5.24 for a first-order zero-TC trip; drawn
* lower with RB 99 units to tilt the trimmed trip by the measured TC and keep the mid code centred)
Xbg vdd vss vs cmp_hv purse_sup3v3_bgcomp lr2=29.1u
Xlcmp vdd vss vddl cmp_hv cmp purse_sup3v3_lsdn
Xdac vdd vss vs pbias vddl cal_n
+ cell_en15 cell_en14 cell_en13 cell_en12 cell_en11 cell_en10 cell_en9 cell_en8
+ cell_en7 cell_en6 cell_en5 cell_en4 cell_en3 cell_en2 cell_en1 cell_en0
+ fine5 fine4 fine3 fine2 fine1 fine0 purse_sup3v3_trimdac
.ends purse_sup3v3_core
