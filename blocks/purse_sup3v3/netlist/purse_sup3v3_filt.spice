* purse_sup3v3_filt : glitch filter (current-starved integrator + threshold stage)
* cmp (vddl logic, 1 = rail good). While cmp = 0 a PTAT current (~60 nA at 27 C,
* hv pmos 2.4u/20u from pbias) charges C_F (cmim 13u x 23u, ~0.45 pF) from 0; an hv
* NMOS (gate vf) with a 12.5 nA PTAT load flips when vf reaches about its
* threshold (~0.5 V) -> good falls after t_F = C*Vth/I (~4 us; with the comparator's
* 5-11 us brown-out delay the caught dip width is ~10-20 us, spec 2..20 us).
* cmp = 1 resets C_F at once (hv NMOS, gate cmp) and opens the source (hv PMOS
* switch whose gate is cmp level-shifted to vdd): dips do not accumulate; good
* RISES FAST (~1 us after cmp rises).
* Static current (cmp = 1, good = 1): leakage only (source switched off, threshold
* NMOS off, level shifter static-free).
* Pins: vdd vss vddl pbias cmp good
.subckt purse_sup3v3_filt vdd vss vddl pbias cmp good cw=13u
* ---- cmp -> vdd level (cmph = vdd when cmp = 1)
XLS vdd vss vddl cmp cmph purse_sup3v3_lsup
* ---- integrator
XMPI si pbias vdd vdd sg13_hv_pmos w=2.4u l=20u ng=1 m=1
XMSW vf cmph si vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XCF vf vss cap_cmim w={cw} l=23e-6 m=1
XMRS vf cmp vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- threshold stage: hv NMOS, PTAT 12.5 nA load; d falls when vf > Vth
XMPL d pbias vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMND d vf vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
* ---- to vddl: hv inverter on vddl (3.3 V-tolerant gate) + lv inverter
XMI1p db d vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMI1n db d vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMI2p good db vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMI2n good db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
