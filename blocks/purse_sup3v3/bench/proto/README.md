# purse_sup3v3_bgcomp prototype bench
- run.py trip      : trip at vs (out crosses VDD/2), 3 corners x (-40,27,125) C, VDD=3.3 V
- run.py (dcmisc)  : IDD at vs=1.17 V, max V_CE in DC sweep vs 0.9..1.4 V at VDD=3.6 V
- sweep_tran.py    : VDD ramp 0->3.6 V (10u/100u/1m), vs=0.355*VDD, max V_CE + VDD at which out rises
- mc.py [N]        : mismatch MC (mos_tt_mismatch, hbt_typ_mismatch, res_typ_mismatch, cap_typ_mismatch), setseed 1..N
- noise.py         : noise at balance, output node n1
Netlist: ../../netlist/purse_sup3v3_bgcomp.spice (lr2=44.4u tuned for min tt drift)
