* speed reference: the yardstick of every CPU figure of the project (units of this deck's CPU time)
* A fixed deck, never to be edited: a frozen copy (20 Dec 2026) of the oscillator bench of
* purse_sup3v3 at mos_tt, 27 C, VDD 3.3 V (its bias and oscillator subcircuits written out here,
* so that a change of the block's netlists leaves it alone), run for 4 ms (about 140 periods):
* kit PSP MOS, VBIC npn13G2 and r3_cmc resistors, the device mix of the benches. One ngspice
* thread. purse.speedref fills {OSDI_DIR} and {MODELS_DIR} (the kit's ngspice folder).
.control
set num_threads=1
pre_osdi {OSDI_DIR}/psp103.osdi
pre_osdi {OSDI_DIR}/psp103_nqs.osdi
pre_osdi {OSDI_DIR}/r3_cmc.osdi
pre_osdi {OSDI_DIR}/mosvar.osdi
.endc
.lib {MODELS_DIR}/cornerMOSlv.lib mos_tt
.lib {MODELS_DIR}/cornerMOShv.lib mos_tt
.lib {MODELS_DIR}/cornerHBT.lib hbt_typ
.lib {MODELS_DIR}/cornerRES.lib res_typ
.lib {MODELS_DIR}/cornerCAP.lib cap_typ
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

* purse_sup3v3_osc : RC timebase, 40 kHz typ, clk = full-swing vddl pulse train
* Principle: two equal PTAT currents I (pbias mirrors, 1u/20u, ~25 nA) ; one into
* R_osc (rppd) makes vx = I*R ; the other charges C_osc (cmim) from 0. A comparator
* trips when vc = vx, i.e. after t = R*C (I cancels, vddl does not enter). The trip
* resets C through an NMOS; the trip pulse (~1-2 us high) is clk.
* en (vddl logic) = 0: every branch is opened by an hv NMOS at its foot (no current),
* C is held reset, clk = 0.
* Pins: vdd vss vddl pbias en clk
.subckt purse_sup3v3_osc vdd vss vddl pbias en clk lr=385u ncw=48u
* ---- R branch: I -> R_osc (8 MOhm: 40 x rppd 0.5u x 385u in series) -> switch
XMPR vx pbias vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1
XR01 vx  r01 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR02 r01 r02 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR03 r02 r03 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR04 r03 r04 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR05 r04 r05 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR06 r05 r06 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR07 r06 r07 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR08 r07 r08 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR09 r08 r09 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR10 r09 r10 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR11 r10 r11 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR12 r11 r12 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR13 r12 r13 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR14 r13 r14 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR15 r14 r15 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR16 r15 r16 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR17 r16 r17 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR18 r17 r18 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR19 r18 r19 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR20 r19 r20 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR21 r20 r21 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR22 r21 r22 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR23 r22 r23 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR24 r23 r24 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR25 r24 r25 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR26 r25 r26 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR27 r26 r27 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR28 r27 r28 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR29 r28 r29 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR30 r29 r30 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR31 r30 r31 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR32 r31 r32 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR33 r32 r33 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR34 r33 r34 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR35 r34 r35 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR36 r35 r36 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR37 r36 r37 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR38 r37 r38 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR39 r38 r39 vss rppd w=0.5e-6 l={lr} m=1 b=0
XR40 r39 rb  vss rppd w=0.5e-6 l={lr} m=1 b=0
XMSR rb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- C branch: I -> series switch -> C_osc ; reset NMOS across C
XMPC ic pbias vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1
XMSC ic en vc vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XC1 vc vss cap_cmim w={ncw} l=40e-6 m=1
XMR1 vc trip vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMR2 vc enb  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- comparator (vdd domain, hv): PMOS pair, NMOS mirror load
XMPT tail pbias vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMP1 n1 vc tail vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMP2 n2 vx tail vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMN1 n1 n1 sm vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XMN2 n2 n1 sm vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XMSM sm en vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
* second stage: NMOS CS (gate n2), PMOS load 1/2 unit -> o2 falls when vc > vx
XMP3 o2 pbias vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMN3 o2 n2 s3 vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XMS3 s3 en vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
* ---- to vddl: hv inverter on vddl (3.3 V-tolerant gate), lv buffers
XMI1p trip o2 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMI1n trip o2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMI2p tb trip vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMI2n tb trip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI3p clk tb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMI3n clk tb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI4p enb en vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMI4n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.temp 27
VDD vdd 0 PWL(0 0 50u 3.3)
Viv vdd vdd_o 0
Vil vddl vddl_o 0
VEN en 0 PWL(0 0 0.0004 0 0.00040001 1.2)
XB vdd 0 pbias vddl por_n purse_sup3v3_bias
XO vdd_o 0 vddl_o pbias en clk purse_sup3v3_osc
.control
set noaskquit
option method=gear reltol=1e-4 chgtol=1e-16
tran 0.05u 4m 0 0.2u uic
meas tran t_a when v(clk)=0.6 rise=2
meas tran t_b when v(clk)=0.6 rise=122
let period = (t_b - t_a)/120
let npts = length(time)
echo "MEAS period=$&period"
echo "MEAS npts=$&npts"
.endc
.end
