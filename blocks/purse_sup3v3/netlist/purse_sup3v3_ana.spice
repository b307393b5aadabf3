* purse_sup3v3_ana : the analog part of purse_sup3v3 (everything but the controller).
* The block purse_sup3v3 = purse_sup3v3_ana + the controller purse_sup3v3_ctrl
* (rtl/purse_sup3v3_ctrl.v: co-simulated through d_cosim in benches, standard
* cells in layout), joined on the controller-side pins below.
*
* Pins, pad side (vdd domain): vdd vss rst_n tm_trim scs_n sclk sdi sdo id_valid
* Pins, controller side (vddl domain):
*   to the controller:   vddl clk por_n good cmp tm_trim_l scs_n_l sclk_l sdi_l
*   from the controller: rst_rel osc_en hyst_dis cal_n cell_en15..cell_en0 fine5..fine0 sdo_l id_valid_l
* Needs: purse_sup3v3_{core,bias,divider,bgcomp,io,filt,logic,trimdac,osc,out}.spice
.subckt purse_sup3v3_ana vdd vss rst_n tm_trim scs_n sclk sdi sdo id_valid
+ vddl clk por_n good cmp tm_trim_l scs_n_l sclk_l sdi_l
+ rst_rel osc_en hyst_dis cal_n
+ cell_en15 cell_en14 cell_en13 cell_en12 cell_en11 cell_en10 cell_en9 cell_en8
+ cell_en7 cell_en6 cell_en5 cell_en4 cell_en3 cell_en2 cell_en1 cell_en0
+ fine5 fine4 fine3 fine2 fine1 fine0 sdo_l id_valid_l
* trip-setting core: bias, vddl, divider, bandgap comparator, trim DAC
Xcore vdd vss vddl pbias por_n cmp hyst_on cal_n
+ cell_en15 cell_en14 cell_en13 cell_en12 cell_en11 cell_en10 cell_en9 cell_en8
+ cell_en7 cell_en6 cell_en5 cell_en4 cell_en3 cell_en2 cell_en1 cell_en0
+ fine5 fine4 fine3 fine2 fine1 fine0 purse_sup3v3_core
Xor vddl vss good hyst_dis hyst_on purse_sup3v3_or2
* glitch filter
Xfilt vdd vss vddl pbias cmp good purse_sup3v3_filt
* timebase
Xosc vdd vss vddl pbias osc_en clk purse_sup3v3_osc
* reset output
Xout vdd vss vddl rst_rel rst_n purse_sup3v3_out
* pads <-> controller
Xltm vdd vss vddl tm_trim tm_trim_l purse_sup3v3_lsdn
Xlcs vdd vss vddl scs_n scs_n_l purse_sup3v3_lsdn
Xlck vdd vss vddl sclk sclk_l purse_sup3v3_lsdn
Xldi vdd vss vddl sdi sdi_l purse_sup3v3_lsdn
Xldo vdd vss vddl sdo_l sdo purse_sup3v3_lsup
Xlid vdd vss vddl id_valid_l id_valid purse_sup3v3_lsup
.ends purse_sup3v3_ana
