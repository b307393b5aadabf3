* purse_sup3v3_bgcomp : Brokaw "bandgap comparator" trip reference (prototype)
* out = high when vs > trip (~1.022 V sim, tt). Kit devices only.
* Pins: vdd vss vs out
* Params: lr1 = length of each of 4 R1 segments, lr2 = length of each of 16 R2 segments (tuned 44.4u for min drift) (rhigh w=0.5u)
.subckt purse_sup3v3_bgcomp vdd vss vs out lr1=46.5u lr2=44.4u lb=100u ls=25u
* ---- Brokaw core ----
* HBTs carry selft=0 (the kit's self-heating switch), as in the bias: at <= 100 nA and V_CE < 1 V
* the dissipation is < 0.1 uW (< 1 mK with the kit's rth); with self-heating on, VBIC aborted a
* 10 ms supply ramp ("timestep too small" in Q1 at VDD ~ 1 V) in every solver setting tried.
* Q1: 1x, emitter to e
XQ1 c1 vs e vss npn13G2 Nx=1 selft=0
* Leakage match: 7 off HBTs (base = emitter = e) with their collectors on c1. Each npn13G2 leaks
* ~90 pA from its collector at 125 C (0.1 nA at 105 C, 3 pA at 27 C; kit, V_C 0.9 V): with 8 collectors
* on c2 and one on c1 the mirror's equal currents left Q2 short of 7 leakages, dVBE rose ~0.6 % above
* V_T ln 8 and the trimmed trip bent up above 100 C. Now c1 and c2 both carry 8 collector leakages.
* V_CE of each equals Q1's.
XQL1 c1 e e vss npn13G2 Nx=1 selft=0
XQL2 c1 e e vss npn13G2 Nx=1 selft=0
XQL3 c1 e e vss npn13G2 Nx=1 selft=0
XQL4 c1 e e vss npn13G2 Nx=1 selft=0
XQL5 c1 e e vss npn13G2 Nx=1 selft=0
XQL6 c1 e e vss npn13G2 Nx=1 selft=0
XQL7 c1 e e vss npn13G2 Nx=1 selft=0
* Q2: 8 x Nx=1 in parallel, emitter to e2
XQ2a c2 vs e2 vss npn13G2 Nx=1 selft=0
XQ2b c2 vs e2 vss npn13G2 Nx=1 selft=0
XQ2c c2 vs e2 vss npn13G2 Nx=1 selft=0
XQ2d c2 vs e2 vss npn13G2 Nx=1 selft=0
XQ2e c2 vs e2 vss npn13G2 Nx=1 selft=0
XQ2f c2 vs e2 vss npn13G2 Nx=1 selft=0
XQ2g c2 vs e2 vss npn13G2 Nx=1 selft=0
XQ2h c2 vs e2 vss npn13G2 Nx=1 selft=0
* R1 = 4 x unit (e2 -> e)
XR1a e2  r1a vss rhigh w=0.5e-6 l={lr1} m=1 b=0
XR1b r1a r1b vss rhigh w=0.5e-6 l={lr1} m=1 b=0
XR1c r1b r1c vss rhigh w=0.5e-6 l={lr1} m=1 b=0
XR1d r1c e   vss rhigh w=0.5e-6 l={lr1} m=1 b=0
* R2 = 16 x unit (e -> vss)
XR2a e   r2a vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2b r2a r2b vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2c r2b r2c vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2d r2c r2d vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2e r2d r2e vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2f r2e r2f vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2g r2f r2g vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2h r2g r2h vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2i r2h r2i vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2j r2i r2j vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2k r2j r2k vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2l r2k r2l vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2m r2l r2m vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2n r2m r2n vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2o r2n r2o vss rhigh w=0.5e-6 l={lr2} m=1 b=0
XR2p r2o vss vss rhigh w=0.5e-6 l={lr2} m=1 b=0
* ---- NMOS cascodes (hold HBT collectors near vs) ----
XMC1 n1 vcas c1 vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMC2 n2 vcas c2 vss sg13_hv_nmos w=2u l=1u ng=1 m=1
* cascode gate bias: PMOS source follower from vs (no DC load on vs), own n-well
XMF vss vs vcas vcas sg13_hv_pmos w=1u l=2u ng=1 m=1
XMPC vcas pd vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1
* always-on weak vcas pull-up (VDD based): keeps cascodes alive before the vs-derived bias wakes
XMPK vcas vss vdd vdd sg13_hv_pmos w=0.5u l=200u ng=1 m=1
* ---- bias: current set by vs through long NMOS (VDD independent) ----
XMNV pd vs vss vss sg13_hv_nmos w=0.5u l={lb} ng=1 m=1
XMPD pd pd vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1
* ---- PMOS mirror (diode on Q2 side) ----
XMP2 n2 n2 vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
XMP1 n1 n2 vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
* n1 hold-up cap to vdd: absorbs the charge drawn when the Q1 collector/cascode wakes up
* during a VDD ramp (otherwise n1 dips -> false 'good' glitch). Speed: n1 is
* slewed by the ~20-100 nA imbalance of the Brokaw pair, so its capacitance sets the
* brown-out delay: CN1 9 um2 (was 25), M4 1u/2u (was 2u/20u, 40 um2 of gate on n1 plus its
* Miller capacitance), MNS l=ls=25u (4x the o1 sink, +70 nA), XCO1 25 um2, XMI1p l=2u:
* delay for a 45 mV step below the trip at vs 6.5 us tt / 10.8 us ss -40 C (was 68 / 111 us).
XCN1 vdd n1 cap_cmim w=3e-6 l=3e-6
* ---- second stage: PMOS CS, NMOS sink (gate vs, copy of bias) ----
XMNS o1 vs vss vss sg13_hv_nmos w=0.5u l={ls} ng=1 m=1
XM4  o1 n1 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
* ---- output buffer (two inverters) ----
* o1 hold-down cap against VDD-ramp coupling (M4 off, MNS not yet biased)
XCO1 o1 vss cap_cmim w=5e-6 l=5e-6
* first inverter skewed low-threshold (strong N, weak P)
XMI1n o2 o1 vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMI1p o2 o1 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMI2n out o2 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XMI2p out o2 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
.ends purse_sup3v3_bgcomp
