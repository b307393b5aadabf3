* purse_sup3v3_ana full-block transient bench (one scenario; controller pins are bench sources)
{MODELS}
{NETLIST}
.temp {TEMP}
{OPTIONS}
VDD vdd 0 PWL({VDD_PWL})
Vrel rst_rel 0 {REL}
Vosc osc_en 0 0
Vhd hyst_dis 0 {HD}
Vcal cal_n 0 1.2
{CODE_SOURCES}
Vsdo sdo_l 0 0
Vidv id_valid_l 0 0
Vtm tm_trim 0 0
Vcs scs_n 0 0
Vck sclk 0 0
Vdi sdi 0 0
{LOAD}
XDUT vdd 0 rst_n tm_trim scs_n sclk sdi sdo id_valid
+ vddl clk por_n good cmp tm_trim_l scs_n_l sclk_l sdi_l
+ rst_rel osc_en hyst_dis cal_n
+ cell_en15 cell_en14 cell_en13 cell_en12 cell_en11 cell_en10 cell_en9 cell_en8
+ cell_en7 cell_en6 cell_en5 cell_en4 cell_en3 cell_en2 cell_en1 cell_en0
+ fine5 fine4 fine3 fine2 fine1 fine0 sdo_l id_valid_l purse_sup3v3_ana
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {TSTEP} {TSTOP} 0 {TMAX} {UIC}
let idd = -i(VDD)
{VCE_LETS}
wrdata {NAME}.dat v(vdd) idd v(xdut.pbias) v(cmp) v(good) v(vddl) v(rst_n) {EXTRA_VECS} {VCE_VECS}
let npts = length(time)
echo "MEAS npts=$&npts"
.endc
.end
