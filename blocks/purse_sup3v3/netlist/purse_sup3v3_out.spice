* purse_sup3v3_out : rst_n output stage (vdd domain, push-pull) with power-on hold
* rst_n = 1 (vdd) only when rst_rel (vddl logic) = 1; otherwise 0.
* Level shifter: hv NMOS inputs MN1 (gate rst_rel) / MN2 (gate rst_relb, lv inverter
* on vddl) into a cross-coupled long hv PMOS pair MP1/MP2. Node g (= xa) is the gate
* of the wide hold NMOS MH (= output pull-down) and of the output PMOS MPO.
* Power-on hold: MP1 (gate xb) is the always-on pull-up of g while xb is low; xb is
* held low with no vddl by MK (NMOS keeper, gate g) and by MN2 (wide, leakage) against
* the narrow MP2; MP1 is made wider than MP2 and CG/CB (g to vdd, xb to vss) bias the
* latch to g = vdd during any vdd ramp. So with vddl absent g follows vdd and MH holds
* rst_n low from VDD ~ Vth.  Static current: none in either state (leakage only).
* Pins: vdd vss vddl rst_rel rst_n
.subckt purse_sup3v3_out vdd vss vddl rst_rel rst_n
XMIp relb rst_rel vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMIn relb rst_rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN1 g  rst_rel vss vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMN2 xb relb    vss vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMP1 g  xb vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XMP2 xb g  vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMK  xb g  vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XCG  g  vdd cap_cmim w=5e-6 l=5e-6 m=1
XCB  xb vss cap_cmim w=5e-6 l=5e-6 m=1
* output: MH = wide hold / pull-down NMOS, MPO = pull-up
XMH  rst_n g vss vss sg13_hv_nmos w=40u l=0.5u ng=4 m=1
XMPO rst_n g vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends
