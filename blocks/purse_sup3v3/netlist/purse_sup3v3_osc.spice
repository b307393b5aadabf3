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
