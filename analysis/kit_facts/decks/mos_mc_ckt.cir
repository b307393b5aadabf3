* two pairs of identical hv pmos current sources, mos_tt_mismatch; S=B=0, |VDS|=1 V
.lib {MODELS}/cornerMOShv.lib mos_tt_mismatch
VGA ga 0 {VGA}
VGB gb 0 {VGB}
VD d 0 -1
VA1 d a1 0
VA2 d a2 0
VB1 d b1 0
VB2 d b2 0
XMA1 a1 ga 0 0 sg13_hv_pmos w=1u l=10u ng=1 m=1
XMA2 a2 ga 0 0 sg13_hv_pmos w=1u l=10u ng=1 m=1
XMB1 b1 gb 0 0 sg13_hv_pmos w=2u l=20u ng=1 m=1
XMB2 b2 gb 0 0 sg13_hv_pmos w=2u l=20u ng=1 m=1
.end
