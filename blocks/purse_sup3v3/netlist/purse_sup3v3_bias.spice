* purse_sup3v3_bias : PTAT bias generator + start-up, vddl regulator, vddl power-good
* Pins:
*   vdd   3.3 V rail (0..3.6 V)          vss   ground
*   pbias gate of the PTAT mirror: an sg13_hv_pmos W=2u L=20u, source vdd, gate pbias
*         carries I_gen = dVBE/R_gen = 50 nA (27 C), PTAT
*   vddl  ~1.2 V logic rail (hv NMOS source follower, 2 uA DC / 20 uA peak, cmim on it)
*   por_n vddl power-good, vddl domain: = vddl when vddl > ~0.9 V and the bias runs, else 0
* HBTs carry selft=0 (the kit's self-heating switch): at <= 100 nA the dissipation is
* < 0.1 uW (dT < 1 mK), and the kit's thermal node (Rt = 1 GOhm, no C) makes VBIC
* fail with "timestep too small" near zero current on slow VDD ramps.
* Kit devices only. Params: lg = length of each of the 4 R_gen segments (rhigh w=0.5u);
* kr = R_ref/R_gen: R_ref is 4 segments of kr*lg (8.46 MOhm, same material; ratio 10).
.subckt purse_sup3v3_bias vdd vss pbias vddl por_n lg=84.6u kr=10
*
* ===== PTAT generator =====
* PMOS mirror: diode MP2 on the resistor (Q2) side, MP1 feeds the Q1 side
XMP2 pbias pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
XMP1 ng    pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
* hv NMOS cascodes: MN1 diode-connected, gate ng shared; both sources sit at ~VBE
XMN1 ng ng c1 vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMN2 pbias ng c2 vss sg13_hv_nmos w=2u l=2u ng=1 m=1
* Q1 (1 unit, diode) and Q2 (8 separate unit HBTs), bases on c1
XQ1  c1 c1 vss vss npn13G2 Nx=1 selft=0
XQ2a c2 c1 e2 vss npn13G2 Nx=1 selft=0
XQ2b c2 c1 e2 vss npn13G2 Nx=1 selft=0
XQ2c c2 c1 e2 vss npn13G2 Nx=1 selft=0
XQ2d c2 c1 e2 vss npn13G2 Nx=1 selft=0
XQ2e c2 c1 e2 vss npn13G2 Nx=1 selft=0
XQ2f c2 c1 e2 vss npn13G2 Nx=1 selft=0
XQ2g c2 c1 e2 vss npn13G2 Nx=1 selft=0
XQ2h c2 c1 e2 vss npn13G2 Nx=1 selft=0
* Leakage match (as in bgcomp): 7 off HBTs with their collectors on c1 (base = emitter = vss),
* so the Q1 and Q2 sides each carry 8 collector leakages (~90 pA each at 125 C) and the PTAT
* current stays PTAT above 100 C. V_CE = V_BE(Q1).
XQL1 c1 vss vss vss npn13G2 Nx=1 selft=0
XQL2 c1 vss vss vss npn13G2 Nx=1 selft=0
XQL3 c1 vss vss vss npn13G2 Nx=1 selft=0
XQL4 c1 vss vss vss npn13G2 Nx=1 selft=0
XQL5 c1 vss vss vss npn13G2 Nx=1 selft=0
XQL6 c1 vss vss vss npn13G2 Nx=1 selft=0
XQL7 c1 vss vss vss npn13G2 Nx=1 selft=0
* R_gen = 4 x rhigh 0.5u x lg (e2 -> vss)
XRG1 e2  rg1 vss rhigh w=0.5e-6 l={lg} m=1 b=0
XRG2 rg1 rg2 vss rhigh w=0.5e-6 l={lg} m=1 b=0
XRG3 rg2 rg3 vss rhigh w=0.5e-6 l={lg} m=1 b=0
XRG4 rg3 vss vss rhigh w=0.5e-6 l={lg} m=1 b=0
* NMOS bias rail nb: MPB (pbias copy, ~6 nA) into diode MNB; sinks MNI, MNK, MNW copy it
XMPB nb pbias vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1 m=1
XMNB nb nb vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
*
* ===== start-up =====
* y high -> MS pulls pbias down (current-limited by its length).
* MSW+MSW2 (weak, ~0.2 uA max) pull y up while h is low; MNI (copy of nb) pulls y down once the bias flows; MPh (pbias copy) then charges h to vdd, which turns MSW
* off: no static current once started. MNh resets h while y is high; C_h holds h low
* during the VDD ramp.
XMS  pbias y vss vss sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XMSW y h msw vdd sg13_hv_pmos w=0.3u l=100u ng=1 m=1
XMSW2 msw h vdd vdd sg13_hv_pmos w=0.3u l=100u ng=1 m=1
XMNI y nb vss vss sg13_hv_nmos w=8u l=4u ng=1 m=1
XMPH h pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
XMNH h y vss vss sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XCH  h vss cap_cmim w=12e-6 l=12e-6 m=1
*
* ===== vddl regulator =====
* reference stack: MPR (pbias copy, 50 nA) -> MND diode -> R_ref -> QR diode
* x = VBE + 9*dVBE (~1.1 V); vddl = x + VGS(MND) - VGS(MNF), both sources near vddl
XMPR vref pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
XMND vref vref x vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XQR  xq xq vss vss npn13G2 Nx=1 selft=0
XRR1 x r1 vss rhigh w=0.5e-6 l={kr*lg} m=1 b=0
XRR2 r1 r2 vss rhigh w=0.5e-6 l={kr*lg} m=1 b=0
XRR3 r2 r3 vss rhigh w=0.5e-6 l={kr*lg} m=1 b=0
XRR4 r3 xq vss rhigh w=0.5e-6 l={kr*lg} m=1 b=0
* follower
XMNF vdd vref vddl vss sg13_hv_nmos w=40u l=1u ng=1 m=1
* minimum load on vddl: copy of nb (~25 nA)
XMNK vddl nb vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
XCL  vddl vss cap_cmim w=40e-6 l=40e-6 m=1
*
* ===== vddl power-good =====
* stage 1: hv NMOS differential pair, tail MNTT (nb copy, ~7 nA), compares vddl with the
* reference tap r2 = VBE + 5*dVBE (~0.88 V, about -0.5 mV/K); PMOS mirror MPA/MPB2.
* t low (~tail) when vddl > r2, t high (vdd) when vddl < r2.
XMNTT tl nb vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XMNTA t vddl tl vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMNTB db r2 tl vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMPA  db db vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
XMPB2 t db vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
* hysteresis: extra width on the vddl side while por_n is high (lowers the falling trip)
XMNT2 t vddl th vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMNS2 th por_n tl vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* stage 2: w = vdd when t low (MPX) and bias runs (MPX2), pulled low by MNW (nb copy)
XMPX2 wx pbias vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1
XMPX  w t wx vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XMNW  w nb vss vss sg13_hv_nmos w=1u l=6u ng=1 m=1
* level-down: two inverters on vddl
XMI1P pb w vddl vddl sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMI1N pb w vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XMI2P por_n pb vddl vddl sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMI2N por_n pb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
.ends purse_sup3v3_bias
