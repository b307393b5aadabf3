"""DC trip bench of purse_sup3v3 on its trip-setting core (purse_sup3v3_core).

The hysteresis switch is forced by a bench source (hyst_on = 1: RH shorted,
falling-trip divider; 0: rising-trip divider), so the comparator is monostable.
The trip is measured in closed loop (see O1 below): a bench VCVS servoes VDD so
that the comparator sits on its threshold, and v(vdd) of that operating point is
the trip. Two ngspice sessions per corner (or Monte Carlo die):

  1. at 27 C: the trim search as the controller does it (rtl: 5-bit SAR for the
     largest cell count T <= 16 with cmp = 1 at fine 0 and VDD = 3.000 V, then a
     6-bit SAR for the largest fine code F at T; hyst_dis = 1), every decision
     from one operating point at VDD = 3.000 V (the DAC's channel currents at the
     comparator's threshold: servo_lines below); the falling trip at the mid code
     {8, 32} (untrimmed) and at codes {0, 0} and {16, 63} (trim span). A code is
     the trim store's 11-bit value 64*T + F;
  2. falling and rising trip at the trimmed code over temperature: `dc temp`
     sweeps from 27 C to each other temperature (trip vs T curve, ~7 K steps);
  3. V_CE of every npn13G2 in every analysis, and over VDD 0..3.6 V at each temperature
     (corners; not for Monte Carlo dies): a DC sweep through a weak bench servo, and where its
     continuation stops, a quasi-static ramp over the rest (VB_VCE, QS_SLOPE below).
"""
import argparse
import glob
import json
import math
import os
import sys

from . import hier, ngspice, spec as specmod

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BLOCK = "purse_sup3v3"
NETDIR = os.path.join(ROOT, "blocks", BLOCK, "netlist")
SPEC = os.path.join(ROOT, "spec", BLOCK + ".yaml")
BENCHES = os.path.join(ROOT, "build", BLOCK, "benches")
V_TARGET = 3.000      # trim target, tester VDD (spec trip_fall typ)
CODE_MID, CODE_MAX = 64 * 8 + 32, 64 * 16 + 63     # trim store {T, F}: 8 cells + fine 32; full scale
VL = 1.2              # controller logic level on the DAC switches and hyst_on
V_TOP = 3.6           # top of the V_CE sweeps (3.6 -> 0 V)
T_TRIM = 27
# The trip is measured in closed loop: a bench VCVS servoes VDD = VB - v(o1), where o1 is
# the comparator's second-stage output (gain VDD -> o1 about 1e5, rising with VDD), so
# the operating point sits on the comparator's threshold and v(vdd) there is the trip;
# o1 anywhere in its linear range moves the servoed VDD by < 40 uV (o1 swing / gain).
# VB_OP = 3.9 V (ops: the SAR, the untrimmed and span trips) puts o1 at 0.9 V for a 3.0 V trip,
# VB_SWEEP = 4.5 V (dc temp sweeps) at 1.5 V; the VDD window is VB - 3.6 .. VB. An op whose
# comparator never switches in the window sits at VDD = VB: at 4.5 V such an op (shorted-cell
# fault, code 32) failed after minutes of stepping, at 3.9 V it converged in 7 s; but with
# o1 at 0.9 V the dc temp continuation ran 10x slower (o1 near the edge of its range).
# Why closed loop (docs/benches.md): in open loop an op near the trip does not converge, and
# at -40 C the 3.6 V op of some Monte Carlo dies failed every stepping method; the closed
# loop converges at 27 C and reaches other temperatures by `dc temp` continuation.
O1 = "xcore.xbg.o1"
VB_OP = 3.9
VB_SWEEP = 4.5
O1_MIN = 0.1          # o1 closer than this to a rail: the loop ran out of range (no trip)
# Newton iterations per DC-sweep point and per gmin step (itl2), and of the op's last Newton
# solve (itl1). The open-loop runs (V_CE sweeps through the comparator's switching point) keep
# 500 / 500 (ngspice defaults 100 / 50). The closed-loop runs use itl2 = 100 (ITL2_LOOP): ngspice's
# dynamic gmin stepping gives up a step only after itl2 iterations and then tries a smaller one,
# and a sweep point that misses itl2 is solved again by a fresh op, so with 500 a hard step or point
# burned 500 iterations before either. Measured on Monte Carlo die 0 (seed 1001), 18 Dec: the four
# SAR trials T = 16, 8, 12, 10 took 15,878 Newton iterations with itl2 = 500 and 3,881 with 100
# (17.6 -> 5.1 CPU-s), the four `dc temp` sweeps 22,566 and 3,354 (28.5 -> 6.0 CPU-s), every
# trip the same to the 6 digits printed (one-off runs of those decks).
ITL1 = ITL2 = 500
ITL2_LOOP = 100

PORTS = (["vdd", "0", "vddl", "pbias", "por_n", "cmp", "hyst_on", "cal_n"]
         + [f"cell_en{k}" for k in range(15, -1, -1)] + [f"fine{b}" for b in range(5, -1, -1)])


def netlists(netdir=NETDIR):
    return sorted(glob.glob(os.path.join(netdir, BLOCK + "_*.spice")))


def decode(code):
    """(cell count T, fine F) of a trim code 64*T + F (T clamped to 16, as the rtl)."""
    return min(code // 64, 16), code % 64


def set_code(var):
    """Control lines driving the DAC sources from code variable `var` = 64*T + F
    (rtl decode: cells 0..T-1 on, T clamped to 16; fine = F)."""
    lines = [f"let tc = floor({var} / 64)", f"let ff = {var} - 64 * tc", "if tc > 16", "let tc = 16", "end"]
    for k in range(16):
        lines += [f"if tc > {k}", f"alter Vce{k} dc = {VL}", "else", f"alter Vce{k} dc = 0", "end"]
    for b in range(6):
        lines += [f"let fb = floor(ff / {2 ** b}) - 2 * floor(ff / {2 ** (b + 1)})",
                  f"let fv = fb * {VL}", f"alter Vf{b} dc = $&fv"]
    return "\n".join(lines)


# `mm` before each HBT's vecmax: an HBT whose V_CE vector is missing (the analysis left no plot,
# or a node name is wrong) leaves it there and is counted in `vcebad` instead of being skipped
VCE_NONE = -1e9


def vce_update(n):
    """Lines that fold the V_CE maximum of the last analysis into `vcemax`; an HBT whose V_CE
    could not be read counts in `vcebad` (session_vce then reads the session as missing)."""
    out = []
    for i in range(n):
        out += [f"let mm = {VCE_NONE:g}", f"let mm = vecmax(vce{i})", f"if mm < {VCE_NONE / 2:g}",
                "let vcebad = vcebad + 1", "end", "if mm > vcemax", "let vcemax = mm", "end"]
    return "\n".join(out)


def session_vce(r):
    """The V_CE maximum of one ngspice session from its MEAS values, NaN when it is missing: the
    session failed (no MEAS), printed no vcemax or vcebad, left an HBT unread (vcebad > 0), or
    read nothing (vcemax still 0: no analysis ran). Never 0 for a missing reading."""
    x, bad = r.get("vcemax"), r.get("vcebad")
    if x is None or bad is None or bad != 0 or not x > 0:
        return float("nan")
    return float(x)


def fold_vce(readings):
    """The largest V_CE over sessions; NaN when there is none or any is missing (NaN): a session
    without its V_CE fails the vce_max row, it is never skipped."""
    if not readings or not all(x > 0 for x in readings):
        return float("nan")
    return max(readings)


def first_point(readings, agree=0.5e-3):
    """The trip at T_TRIM from the first points of the `dc temp` sweeps that start there (trip()
    values: -1 = none): the largest reached; -1 when none reached it, or when two readings of
    this one operating point differ by more than `agree` (trip_fall's resolution: the retries'
    loop bases move it by < 10 uV), since then one of them is wrong."""
    ok = [x for x in readings if x > 0.5]
    if not ok or max(ok) - min(ok) > agree:
        return -1.0
    return max(ok)


# cleared in the const plot before each analysis: a failed analysis leaves no stale value
RESET = "setplot const\n" + "\n".join(f"let {v} = 0" for v in ("tv", "ov", "ok", "tt", "np", "mt0"))
# A closed-loop op from scratch sometimes fails (gmin, source stepping and the transient op
# all give up; which ones fail changes with any perturbation of the Newton path, even an
# `alter` to the same value): an analysis that did not converge is retried with VB moved,
# which shifts o1 by the same amount and the trip by < 10 uV.
# loop base of the reach analyses (ENROL_STATES): the full-pedestal state trips at 4.14 V (mos_tt,
# 27 C) and above 4.41 V (mos_ff, 125 C: j = 11 at 4.41 V), above the window of VB_OP / VB_SWEEP
# (VDD up to VB); at 5.0 V the window is 1.4 .. 5.0 V (one-off runs of the reach states, 17 Dec)
VB_REACH = 5.0
# the reach states fail more often than the trim search: die 58 of base seed 1 (make at cc3e855)
# left the state j = 1 of group 1 unconverged at 5.0, 4.85 and 5.15 V; eight loop bases after the
# first, the ladder the enrolment's DC method needed first (enrol.VB_RETRY is this one)
RETRY = {VB_OP: (4.5, 4.2), VB_SWEEP: (4.35, 4.65), VB_REACH: (4.85, 5.15, 4.7, 5.3, 4.55, 5.45, 4.4, 5.6)}


def _with_retries(analysis, vce_lines, n_hbt, vb0, retries=None):
    """analysis: lines that run one analysis at loop base vb0 and set tv, tt from it; retried at
    the loop bases `retries` (default RETRY[vb0])."""
    out = [RESET, analysis]
    for vb in RETRY[vb0] if retries is None else retries:
        # retried only when the analysis did not converge (tv stays 0); a converged op whose o1
        # is out of range (no trip in the window: a fault, or a SAR trial far off) is final
        out += ["let good = vecmax(tv)", "if good lt 0.1", RESET, f"alter Vb dc = {vb}", analysis,
                f"alter Vb dc = {vb0}", "end"]
    return "\n".join(out + [vce_lines, vce_update(n_hbt)])


def _trips(o1=O1):
    """tt = v(vdd) where o1 (the comparator's second stage, node o1) is inside its linear range,
    else 0 (no trip)."""
    return "\n".join(["let tv = v(vdd)", f"let ov = v({o1})",
                      f"let ok = (ov gt {O1_MIN}) and (ov lt tv - {O1_MIN})", "let tt = tv * ok"])


def loop_op(name, vce_lines, n_hbt, vb=VB_OP):
    """Closed-loop op: MEAS name = the servoed VDD, or 0 (read as NaN) when no attempt
    converged or o1 is outside its linear range (the loop's VDD window misses the trip)."""
    pre = [] if vb == VB_OP else [f"alter Vb dc = {vb}"]
    post = [] if vb == VB_OP else [f"alter Vb dc = {VB_OP}"]
    return "\n".join(pre + [_with_retries("op\n" + _trips(), vce_lines, n_hbt, vb)]
                      + ["let mt0 = vecmax(tt)", f'echo "MEAS {name}=$&mt0"', "setplot const", "destroy all"]
                      + post)


def temp_points(t_end):
    """Temperatures of a DC temperature sweep from T_TRIM to t_end (the continuation
    from the 27 C operating point; about 7 K steps)."""
    n = max(1, round(abs(t_end - T_TRIM) / 7))
    return [T_TRIM + (t_end - T_TRIM) * i / n for i in range(n + 1)]


def temp_sweep(pre, t_end, vce_lines, n_hbt, vb=VB_SWEEP):
    """Closed-loop `dc temp` T_TRIM -> t_end: MEAS <pre>_<i> = trip at temp_points()[i]
    (points the sweep did not reach, or where o1 left its range, are absent/0)."""
    pts = temp_points(t_end)
    step = (t_end - T_TRIM) / (len(pts) - 1)
    out = [f"alter Vb dc = {vb}",
           _with_retries(f"dc temp {T_TRIM} {t_end} {step:.6g}\n" + _trips(), vce_lines, n_hbt, vb),
           "let np = length(tt)"]
    for i in range(len(pts)):
        out += [f"if np gt {i}", f"let mt0 = tt[{i}]", f'echo "MEAS {pre}_{i}=$&mt0"', "end"]
    return "\n".join(out + ["setplot const", "destroy all"])


def noise_deck(code, v_trip, temp=T_TRIM, loop_gain=0.01):
    """.noise of the whole core at its falling trip, VDD-referred.

    An op right at the trip does not converge in open loop (the comparator's
    gain), so the bench closes a loop around the core: VDD = vb + k*v(n1)
    (k = loop_gain; VDD up -> vs up -> n1 down: negative feedback) through a
    1 GH inductor (DC only), while a 1 F capacitor ties VDD to the AC source
    Vac (the loop is open for AC). The op then sits at the balance point, and
    `noise v(xbg.n1) Vac` gives the noise of divider, trim DAC, bias and
    comparator referred to VDD; `ac` gives the open-loop gain VDD -> n1 and
    its bandwidth. The E element, L and C are bench parts, not block parts."""
    tc, ff = decode(code)
    src = "\n".join([f"Vce{k} cell_en{k} 0 {VL if k < tc else 0}" for k in range(16)]
                    + [f"Vf{b} fine{b} 0 {VL * ((ff >> b) & 1)}" for b in range(6)])
    return f"""* {BLOCK} noise at the trip (core, loop closed at DC only)
{{MODELS}}
{{NETLIST}}
.option rshunt={RSHUNT}
Vbase vb 0 {v_trip - 1.5 * loop_gain:.6f}
Eloop vx vb xcore.xbg.n1 0 {loop_gain}
Lbrk vx vdd 1e9
Cin vdd vac 1
Vac vac 0 dc 0 ac 1
Vhy hyst_on 0 {VL}
Vcal cal_n 0 {VL}
{src}
XCORE {' '.join(PORTS)} {BLOCK}_core
.control
set noaskquit
option temp={temp}
op
let vop = v(vdd)
let vn1 = v(xcore.xbg.n1)
echo "MEAS noise_vdd=$&vop"
echo "MEAS noise_vn1=$&vn1"
ac dec 20 0.1 1e5
let gmag = mag(v(xcore.xbg.n1))
wrdata noise_ac.dat gmag
noise v(xcore.xbg.n1) Vac dec 20 0.1 1e5
setplot noise1
wrdata noise_spec.dat inoise_spectrum
echo "MEAS noise_done=1"
.endc
.end
"""


# Convergence aid, measured (untrimmed falling trip, code 544, 27 C, closed-loop op): a shunt
# 1/rshunt from every node to ground moves the trip by +3.55 / +4.40 / +2.69 mV at mos_tt / ss / ff
# with rshunt = 1e12, +0.35 / +0.44 / +0.27 mV with 1e13 and +0.03 / +0.04 / +0.03 mV with 1e14,
# against none. 1e13 is kept: under a tenth of the trip's margin (+-22.5 mV limits, 2.25 mV), and
# without it the mos_ss op needed 200-300 s of stepping instead of 20 s. The trim search centres
# every trimmed trip on 3.000 V, which takes the shift out of the trimmed rows.
RSHUNT = "1e13"
# How an operating point is sought (ngspice `optran`): the first Newton iteration, then dynamic gmin
# stepping, which ngspice follows with true gmin stepping; no source stepping and no transient op.
# Measured on the 20-die short campaign (die logs of build/purse_sup3v3/work/mc_seed1, 17 Dec): every
# op that converged did so in dynamic gmin stepping (385 of them); source stepping and the transient
# op never rescued one (19 failed ops, each then retried at another loop base, RETRY), and they took
# about 70 of the 84 CPU-s a failed op cost (one failed SAR op of die 18 re-run alone: 84 s with
# them, 38 s without). A transient op that "succeeds" stops after a fixed time, not at equilibrium,
# so a trip read from one would not be a DC figure.
OP_METHODS = "optran 1 1 0 0 0 0"
# The closed-loop runs skip the first plain Newton solve: it never converged there (every op in
# the die logs needed gmin stepping) and cost itl1 = 500 iterations each time (one-off runs of
# die 0's SAR trials: 500 iterations per op saved, the same trips).
OP_METHODS_LOOP = "optran 0 1 0 0 0 0"


# Reach of the enrolment's pedestal search (rtl header: 4 groups of 4 cells, group g measured on a
# pedestal of j = 0..12 of the other cells in the order 4g+4, 4g+5, ... (mod 16) at fine 48, with
# cal_n = 0 (every unit and fine current 16/7 times its trim value); hyst_dis = 1 holds the
# hysteresis switch in its rail-good state). One unit of margin at each end of the search is
# 1 <= j <= 11, so the balance is bracketed for VDD between the trips of j = 1 and j = 12
# (hand_analysis H14). name -> (cells on, fine); the rows take the largest low end and the
# smallest high end over the groups.
ENROL_FINE = 48
ENROL_GROUPS = 4
ENROL_PED = 12
ENROL_STATES = {}
for _g in range(ENROL_GROUPS):
    _ped = [(4 * _g + 4 + _i) % 16 for _i in range(ENROL_PED)]
    ENROL_STATES[f"g{_g}_lo"] = (_ped[:1], ENROL_FINE)
    ENROL_STATES[f"g{_g}_hi"] = (_ped, ENROL_FINE)


# The Monte Carlo dies' reach states (27 C only) are first estimated from the channel currents
# (servo_lines) at two supplies per end: a state's balance minus its current, linear in VDD between
# them, gives its trip. Measured against the closed-loop ops of 5df61f2's dies 0, 3, 5 and 18: the
# j = 1 states (2.74 .. 2.84 V) within 0.012 mV at 2.8 / 3.0 V; the full-pedestal states (3.95 ..
# 4.15 V) within 0.3 .. 3.6 mV at 4.1 / 4.4 V (more outside the pair: the reference's PMOS mirror
# moves the unit currents with VDD). Only the states whose estimate lies within REACH_WINDOW of
# the row's extreme (the largest j = 1 trip, the smallest full-pedestal trip) are then measured by a
# closed-loop op, as before; the others are further from the extreme than the estimate's error, so
# the extreme is a closed-loop op. A measured state more than half the window from its estimate
# makes the bench measure every state by its op (reach_fallback).
REACH_V = {"lo": (2.8, 3.0), "hi": (4.0, 4.3)}
# At a process corner (the kit's corner models, no mismatch) the four groups' states are the same
# devices in the same states (one unit cell, or twelve, and fine 48), so they trip at the same VDD:
# the DC trip benches of 54d9cee's CI run read 2.8527 / 2.8527 / 2.8527 / 2.8527 V at mos_tt 27 C,
# and the groups differed by at most 0.3 mV at the five corners and their temperatures (125 C: the
# dc temp continuation's own spread), under the rows' 0.5 mV resolution. There the bench measures
# group 0's two states; the Monte Carlo dies, whose cells differ, all four groups'.
REACH_GROUPS_CORNER = (0,)
REACH_WINDOW = {"lo": 1e-3, "hi": 10e-3}
REACH_CHANNELS = {end: (sorted({c for st, (cs, _) in ENROL_STATES.items() if st.endswith(end) for c in cs}),
                        [b for b in range(6) if ENROL_FINE >> b & 1]) for end in ("lo", "hi")}


def reach_servo_lines(o1, dac, vce_text, vb_restore):
    """Control lines: the channel currents of each end's states at its two supplies (enrolment
    scale, cal_n = 0; the loop and cal_n restored after)."""
    out = ["alter Vcal dc = 0"]
    for end, vs in REACH_V.items():
        cells, bits = REACH_CHANNELS[end]
        out += [servo_lines(v, o1, dac, vce_text, vb_restore, pre=f"r{end}{i}", cells=cells, bits=bits)
                for i, v in enumerate(vs)]
    return "\n".join(out + [f"alter Vcal dc = {VL}"])


def reach_estimates(r):
    """{state: estimated trip} of ENROL_STATES from reach_servo_lines' readings; None when a
    reading is missing."""
    est = {}
    for end, vs in REACH_V.items():
        cells, bits = REACH_CHANNELS[end]
        cur = [servo_currents(r, f"r{end}{i}", cells, bits) for i in range(len(vs))]
        if None in cur:
            return None
        for st, (on, fine) in ENROL_STATES.items():
            if st.endswith(end):
                d = [need - sum(u[c] for c in on) - fine_current(f, fine) for u, f, need in cur]
                est[st] = vs[0] + d[0] * (vs[1] - vs[0]) / (d[0] - d[1]) if d[0] != d[1] else float("nan")
    return est


def reach_candidates(est):
    """The states whose estimate lies within REACH_WINDOW of its end's extreme (lo: the largest,
    hi: the smallest), in ENROL_STATES order; every state when an estimate is not a number."""
    if any(not math.isfinite(x) for x in est.values()):
        return list(ENROL_STATES)
    lo = max(x for st, x in est.items() if st.endswith("_lo"))
    hi = min(x for st, x in est.items() if st.endswith("_hi"))
    return [st for st in ENROL_STATES if (st.endswith("_lo") and est[st] >= lo - REACH_WINDOW["lo"])
            or (st.endswith("_hi") and est[st] <= hi + REACH_WINDOW["hi"])]


def state_lines(cells, fine, hy, cal=VL):
    """Control lines setting the DAC sources to the cells in `cells` and fine code `fine`,
    the hysteresis source to hy and cal_n to cal (0: the enrolment's scaled currents)."""
    lines = [f"alter Vce{k} dc = {VL if k in cells else 0}" for k in range(16)]
    lines += [f"alter Vf{b} dc = {VL * ((fine >> b) & 1)}" for b in range(6)]
    return "\n".join(lines + [f"alter Vhy dc = {hy}", f"alter Vcal dc = {cal}"])


def _sub_deck(hbts, lines, temp, loop=True, supply=None, itl2=None):
    """One short ngspice session (fresh state): code/hysteresis set in lines.
    loop: VDD servoed to the trip (bench VCVS on o1), else a plain VDD source
    (`supply`: its element lines instead, e.g. a PWL ramp or the V_CE sweep's weak servo).
    itl2: Newton iterations per DC-sweep point (default: ITL2_LOOP closed, ITL2 open)."""
    closed = loop and supply is None
    itl2 = itl2 or (ITL2_LOOP if closed else ITL2)
    methods = OP_METHODS_LOOP if closed else OP_METHODS
    supply = supply or (f"Vb vb 0 {VB_OP}\nEloop vdd vb {O1} 0 -1\n{servo_elements('xcore.vs', O1)}" if loop
                        else f"VDD vdd 0 {V_TOP}")
    # cal_n: a source at the logic level in the closed-loop analyses (vddl sits near 1.2 V there;
    # state_lines moves it); in the open-loop sweeps and ramps it follows the block's own vddl, as
    # the controller's output does (a 1.2 V source from t = 0 with vddl still at 0 made the 2 ms
    # ramp from 0 V abort at 2.5 ns at mos_ss, -40 C, with every tmax; tied to vddl it completed:
    # one-off runs of that deck, 17 Dec)
    cal = f"Vcal cal_n 0 {VL}" if closed else "Vcal cal_n vddl 0"
    sources = "\n".join([f"Vce{k} cell_en{k} 0 0" for k in range(16)]
                        + [f"Vf{b} fine{b} 0 0" for b in range(6)])
    zeros = "c tc ff fb fv mm vcemax vcebad good".split()
    init = "\n".join([f"let {v} = 0" for v in zeros] + ["let vlo = -1", "let vhi = -1"])
    return f"""* {BLOCK} DC trip bench, one sweep (core, hysteresis switch forced)
{{MODELS}}
{{NETLIST}}
.option rshunt={RSHUNT} itl1={ITL1} itl2={itl2}
{supply}
Vhy hyst_on 0 {VL}
{cal}
{sources}
XCORE {' '.join(PORTS)} {BLOCK}_core
.control
set noaskquit
{methods}
setplot const
{init}
option temp={temp}
{lines}
echo "MEAS vcemax=$&vcemax"
echo "MEAS vcebad=$&vcebad"
.endc
.end
"""


# V_CE over VDD 0 .. V_TOP at each temperature (not for Monte Carlo dies), by a DC sweep. An open-loop
# sweep of VDD 3.6 -> 0 V failed at 11 of the 15 corner-temperatures of the full form (one-off runs of
# this bench at 1a40992, 19 Dec): at or just below its 3.6 V operating point (-40 C: mos_tt/ff/fs/ss/
# sf), at the comparator's switching point (VDD = the trip: a gain of some 1e5 from VDD to o1, so a
# 50 mV step jumps its whole linear range) or in the bias's start-up region (0.5 .. 1.05 V). So VDD
# is set by a weak bench servo, VDD = VB - K_VCE * v(o1), and VB is swept from VB_VCE down to 0 V:
# outside the switching point VDD is VB within K_VCE * v(o1) (< 37 mV), and across it the loop (gain
# K_VCE x 1e5 = 1e3) turns the comparator's step into a slope that Newton follows: the sweep passed
# the trip at 14 of the 15 (mos_ss -40 C: its first point, VB 3.7 V, did not converge; at 3.65 V it
# stopped at the trip, at 3.75 V after one point; the ramp below covers it there). Each point's V_CE
# and v(vdd) are read as they are; VB_VCE = 3.7 V puts the top at VDD 3.66 V. ITL2_LOOP (100)
# iterations a point, as the closed-loop runs: with 500 the same sweeps took 3-4 times the CPU, and
# reached the same VDD (one-off runs, 19 Dec: mos_tt -40 C 54.7 -> 15.5 CPU-s).
VB_VCE = 3.7
K_VCE = 0.01
VCE_SUPPLY = f"Vb vb 0 {VB_VCE}\nEloop vdd vb {O1} 0 -{K_VCE}"
VCE_SWEEP = f"dc Vb {VB_VCE} 0 -50m"
# Below the trip the DC continuation can still stop where the bias starts (0.15 .. 1.75 V at 9 of
# the 15; a fresh operating point at every 50 mV from 0.05 to 2 V failed at 21 to 31 of the 40 in
# that region at mos_tt/ss 27 C and mos_tt -40 C: the weak-inversion start-up loop, nA currents on
# 1e13-ohm shunts, one-off runs, 19 Dec). The rest of the span, 0 .. the sweep's lowest VDD +
# QS_OVERLAP, is then read from a quasi-static ramp at the sweep's slope QS_SLOPE, started from the
# operating point at VDD = 0 (every node at 0 V), with the options of bench_full's quasi-static
# ramp; where the sweep read nothing, the ramp runs to V_TOP. The HBT collectors sit on cascodes
# whose gates follow vs, so V_CE follows VDD slowly and a 1.8 V/ms ramp reads it close to DC; the
# record names both methods. An earlier form started the ramp with `uic` from the all-zero state:
# its first step is not a solution of the circuit, and at mos_sf 125 C it read V_CE 1.134 V at
# t = 2.5 ns, VDD 4.5 uV (the comparator's Q1, xbg.c1 - xbg.e), where the DC sweep reads 0.434 V
# over the whole span (docs/benches.md, V_CE at mos_sf 125 C); at mos_tt 125 C and mos_ff -40 C
# that start aborted ("timestep too small" at the first time points) with every tmax. tmax is halved
# when the ramp aborts: a whole ramp 0 -> V_TOP without `uic` at -40 C aborted at the trip with 2 us
# at mos_tt/sf/ff and completed with 0.5 us (one-off decks, 19 Dec).
QS_SLOPE = 1.8e3          # V/s (3.6 V in 2 ms)
QS_OVERLAP = 0.1
QS_TMAX = (2e-6, 1e-6, 0.5e-6, 0.25e-6)
COVER_TOL = 0.01


# after a V_CE sweep: the VDD span it covered (covers)
SWEEP_SPAN = "\n".join(["let vlo = vecmin(v(vdd))", "let vhi = vecmax(v(vdd))", 'echo "MEAS vce_vlo=$&vlo"',
                        'echo "MEAS vce_vhi=$&vhi"'])


def qs_time(v_end):
    return v_end / QS_SLOPE


def qs_ramp(tmax, v_end=V_TOP):
    """The quasi-static ramp's analysis lines: VDD 0 -> v_end (its source: qs_supply) from the
    operating point at VDD = 0 (no `uic`)."""
    return f"option method=gear reltol=1e-4 trtol=1 pivrel=1e-2\ntran 2u {qs_time(v_end):.6g} 0 {tmax:g}"


def qs_supply(v_end=V_TOP):
    return f"VDD vdd 0 PWL(0 0 {qs_time(v_end):.6g} {v_end:g})"


def _span(r):
    """(lo, hi) of v(vdd) over one V_CE session (MEAS vce_vlo / vce_vhi), None when it read
    nothing usable: no span, or an HBT unread (session_vce NaN)."""
    lo, hi = r.get("vce_vlo"), r.get("vce_vhi")
    if lo is None or hi is None or lo < -COVER_TOL or hi < lo or math.isnan(session_vce(r)):
        return None
    return lo, hi


def covers(sessions, v_top=V_TOP, tol=COVER_TOL):
    """True when the VDD spans of the V_CE sessions, each of which read every HBT, together cover
    0 .. v_top with no gap wider than tol (the ramp's first step is at most tmax x 1.8 V/ms =
    3.6 mV; the sweep's last point, VB = 0, read VDD below 1e-14 V). A session that read nothing
    (no span, or an HBT unread) makes the cover fail: it is never passed over."""
    spans = sorted(x for x in (_span(r) for r in sessions) if x is not None)
    if len(spans) != len(sessions) or not spans:
        return False
    reach = 0.0
    for lo, hi in spans:
        if lo > reach + tol:
            return False
        reach = max(reach, hi)
    return reach >= v_top - tol


def sweep_complete(r, v_top=V_TOP, tol=COVER_TOL):
    """One session alone covers VDD 0 .. v_top (covers)."""
    return covers([r], v_top, tol)


def _tn(t):
    """Temperature as it appears in measurement names (-40 -> m40)."""
    return str(t).replace("-", "m")


# ------------------------------------------------------------------ DAC currents at the threshold
# Every decision of the trim search (and of the enrolment's DC method, enrol.py) asks one thing: at
# a fixed VDD, does the DAC state put vs above or below the comparator's threshold? The DAC's
# channels (16 unit sinks, 6 fine bits; trimdac netlist) each pull their own current out of vs:
# a unit's drain is on vs, its gate on the shared line nref (no DC gate current, so nref does not
# depend on which units are on) and its source on its own switch. With vs held at the threshold,
# each channel's current is therefore the same whatever the others do, and a state's decision is
# the sign of (the sum of its channels' currents - the current that holds vs there). One
# operating point gives every term: VDD fixed at the decision's supply (the loop's VCVS at gain 0,
# Vb at that supply), every channel on, and a bench current servo Gs from vs to ground driven by
# o1 (the comparator's second stage: gain SERVO_G per volt of o1 above sref) holding vs at the
# threshold; the channels' currents are read from their devices (`ids`: a unit's XUk, a fine
# bit's top device XFb_0). need = the channels' sum + the servo's current. Each state then costs
# a sum, not an operating point. Measured against the decisions by closed-loop operating points
# (one per state, before; docs/benches.md, issue 55): the trim codes of the 20 Monte Carlo dies and
# of the 5 DC corners, and every pedestal and fine code of the enrolment's DC method of die 0 at
# 3.15, 3.3 and 3.6 V, all equal; moving sref (1.4 .. 1.9 V) or SERVO_G (2e-7 .. 4e-7) moved a
# decision's distance to the balance by at most 0.006 fine LSB.
SERVO_G = 2e-7
# sref of the servo: an operating point that does not converge, or whose o1 leaves its range, is
# sought again with the next (each moves the servo's current, not the balance)
SERVO_VREF = (1.65, 1.4, 1.9, 1.15, 2.15)


def servo_elements(vs, o1):
    """The current servo's bench elements, open (gain 0) until servo_lines turns it on."""
    return f"Vsref sref 0 {SERVO_VREF[0]}\nGservo {vs} 0 {o1} sref 0"


def servo_lines(vdd, o1, dac, vce_text, vb_restore, pre="sp", cells=range(16), bits=range(6)):
    """Control lines: VDD held at vdd, the DAC channels `cells` and fine `bits` on (default every
    channel; the others off), the servo on; one operating point per sref of SERVO_VREF until one
    converges with o1 inside its range (O1_MIN from either rail); then MEAS {pre}_o1, {pre}_sref,
    {pre}_u0..15 and {pre}_f0..5 (the channels' currents, A; an off channel's is its leakage) and
    the V_CE fold of that operating point (vce_text), and the loop restored (gain -1, Vb =
    vb_restore, servo open). dac: the trim DAC's instance path (xcore.xdac). A deck whose attempts
    all fail prints no {pre}_o1 (servo_currents: None)."""
    on = ([f"alter Vce{k} dc = {VL if k in cells else 0}" for k in range(16)]
          + [f"alter Vf{b} dc = {VL if b in bits else 0}" for b in range(6)])
    out = ["alter Eloop gain = 0", f"alter Vb dc = {vdd}", f"alter Gservo gain = {SERVO_G:g}", *on, "set spok = 0"]
    reads = []
    for k in range(16):
        reads += [f"let x = @n.{dac}.xu{k}.nsg13_hv_nmos[ids]", f'echo "MEAS {pre}_u{k}=$&x"']
    for b in range(6):
        reads += [f"let x = @n.{dac}.xf{b}_0.nsg13_hv_nmos[ids]", f'echo "MEAS {pre}_f{b}=$&x"']
    for vr in SERVO_VREF:
        out += ["if $spok eq 0", RESET, f"alter Vsref dc = {vr}", "op", _trips(o1), "if ok gt 0.5",
                "set spok = 1", f'echo "MEAS {pre}_o1=$&ov"', f'echo "MEAS {pre}_sref={vr}"', *reads,
                vce_text, "end", "setplot const", "destroy all", "end"]
    return "\n".join(out + ["alter Gservo gain = 0", "alter Eloop gain = -1", f"alter Vb dc = {vb_restore}"])


def servo_currents(r, pre="sp", cells=range(16), bits=range(6)):
    """(units[16], fine[6], need) in A from a session's MEAS of servo_lines (cells, bits: the
    channels it had on, whose currents make the balance with the servo's); None when no attempt
    converged (or a reading is missing)."""
    keys = [f"{pre}_u{k}" for k in range(16)] + [f"{pre}_f{b}" for b in range(6)] + [f"{pre}_o1", f"{pre}_sref"]
    if any(k not in r or not math.isfinite(r[k]) for k in keys):
        return None
    units = [r[f"{pre}_u{k}"] for k in range(16)]
    fine = [r[f"{pre}_f{b}"] for b in range(6)]
    on = sum(units[k] for k in cells) + sum(fine[b] for b in bits)
    return units, fine, on + SERVO_G * (r[f"{pre}_o1"] - r[f"{pre}_sref"])


def fine_current(fine, f):
    return sum(fine[b] for b in range(6) if f >> b & 1)


class Balance:
    """States weighed against the balance: the channels' currents at the threshold (units[16],
    fine[6], need: servo_currents) and the smallest distance to the balance of any state weighed
    so far, in fine LSB (fine[0]; `margin`, inf before the first)."""

    def __init__(self, units, fine, need):
        self.units, self.fine, self.need = units, fine, need
        self.margin = math.inf

    def below(self, cells, f):
        """Weigh the state of unit cells `cells` on and fine code f: True when its current is below
        need (it reads cmp = 1, its trip below the threshold); its distance to the balance is kept
        when it is the least so far."""
        i = sum(self.units[c] for c in cells) + fine_current(self.fine, f)
        self.margin = min(self.margin, abs(i - self.need) / self.fine[0])
        return i < self.need


def sar_code(units, fine, need):
    """The code of the controller's trim search (rtl: a 5-bit SAR for the largest cell count T <= 16
    whose state at fine 0 reads cmp = 1 at V_TARGET, then a 6-bit SAR for the largest fine code F at
    T; a state reads cmp = 1, its trip below V_TARGET, when its current is below need), and the
    smallest distance of a decision to the balance, in fine LSB (fine[0])."""
    bal = Balance(units, fine, need)
    tsel = 0
    for bit in (16, 8, 4, 2, 1):
        if tsel + bit <= 16 and bal.below(range(tsel + bit), 0):
            tsel += bit
    fsel = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if bal.below(range(tsel), fsel + bit):
            fsel += bit
    return 64 * tsel + fsel, bal.margin


def measure_split(corner, temps, workdir, name, files, hbts, light=False, reach_trim=False):
    """First ngspice run (27 C): SAR trim, untrimmed trip at CODE_MID, trim span (not light).
    Second run: falling and rising trip at the trimmed code, `dc temp` from 27 C to
    each other temperature; a temperature the sweep did not reach is retried with a
    closed-loop op started at that temperature; the enrolment's reach states (ENROL_STATES)
    likewise, or (light and reach_trim) by a closed-loop op at 27 C alone (the states near each
    end's extreme; the others estimated from the DAC channels' currents: REACH_V). Not light:
    V_CE over an open-loop sweep 3.6 -> 0 V at each temperature. light: Monte Carlo dies and
    faults."""
    lets, _ = hier.vce_lets(hier.vce_unique(hbts))   # every HBT's V_CE, once per (collector, emitter)
    vl = "\n".join(lets)
    n = len(lets)
    m = {}
    k = [0]
    reads, missing = [], []          # V_CE of every session that counts, and where it is missing

    def fold(r, tag):
        x = session_vce(r)
        reads.append(x)
        if math.isnan(x):
            missing.append(f"{tag}: {r.get('_sim_error') or 'no V_CE of every npn13G2 (vcemax/vcebad)'}")

    def run(lines, temp, loop=True, supply=None, final=True, itl2=None):
        """One session; a simulator error gives {"_sim_error": reason} (every reading missing).
        final: its V_CE counts in vce_max (False: an attempt that may be retried, whose V_CE
        counts only when read)."""
        k[0] += 1
        tag = f"{name}_{k[0]:02d}"
        text = ngspice.render(_sub_deck(hbts, lines, temp, loop=loop, supply=supply, itl2=itl2), corner, temp=temp,
                              includes=files)
        try:
            r = ngspice.run(text, workdir, tag)
        except ngspice.SimError as e:
            # a V_CE session (final=False) that stopped part-way keeps what it read: its span and
            # readings say how far it got (covers); a session whose result counts as it is does not
            r = {} if final else dict(e.meas)
            r["_sim_error"] = f"simulator error: {str(e).splitlines()[0][-200:]}"
        r["_tag"] = tag
        if final:
            fold(r, tag)
        elif not math.isnan(session_vce(r)):
            reads.append(session_vce(r))
        return r

    def code_lines(code, hy):
        return f"let c = {code}\n{set_code('c')}\nalter Vhy dc = {hy}"

    def trip(r, key):
        x = r.get(key, 0.0)
        return x if x > 0.5 else -1.0

    spans = [] if light else [("c0_fall", 0), ("cmax_fall", CODE_MAX)]
    # Vhy and Vcal are VL in the deck: the trim search's conditions (hyst_dis = 1, trim scale)
    lines = [servo_lines(V_TARGET, O1, "xcore.xdac", f"{vl}\n{vce_update(n)}", VB_OP)]
    estimate = light and reach_trim             # the Monte Carlo dies' reach: estimates first
    if estimate:
        lines.append(reach_servo_lines(O1, "xcore.xdac", f"{vl}\n{vce_update(n)}", VB_OP))
    for nm, code in [("mid_fall", CODE_MID)] + spans:
        lines += [code_lines(code, VL), loop_op(nm, vl, n)]
    r = run("\n".join(lines), T_TRIM)
    cur = servo_currents(r)
    if cur is None:
        raise ngspice.SimError(f"{name}: the trim search's operating point did not converge at any servo "
                               f"reference (log in {workdir})")
    v, margin = sar_code(*cur)
    m["code_trim"] = float(v)
    m["sar_margin_lsb"] = margin
    # the trim search is one operating point that converged (else the SimError above); rows() keeps
    # the count for results whose search took an operating point per decision
    m["sar_op_failed"] = 0.0
    est = reach_estimates(r) if estimate else None
    for nm, _ in [("mid_fall", CODE_MID)] + spans:
        m[nm] = trip(r, nm)

    others = [t for t in temps if t != T_TRIM]
    lines = []
    for hy, kind in ((VL, "fall"), (0, "rise")):
        lines.append(code_lines(v, hy))
        lines += [temp_sweep(f"{kind}_to{_tn(t)}", t, vl, n) for t in others]
        if not others:
            lines.append(loop_op(f"{kind}_T{T_TRIM}", vl, n))
    reach = list(ENROL_STATES) if not light or reach_trim else []
    if not light and corner.get("role") != "montecarlo":
        reach = [st for st in reach if int(st[1:st.index("_")]) in REACH_GROUPS_CORNER]
    if est is not None:
        reach = reach_candidates(est)
    r_others = [] if light else others
    for st in reach:
        lines.append(state_lines(*ENROL_STATES[st], VL, cal=0))
        lines += [temp_sweep(f"{st}_to{_tn(t)}", t, vl, n, vb=VB_REACH) for t in r_others]
        if not r_others:
            lines.append(loop_op(f"{st}_T{T_TRIM}", vl, n, vb=VB_REACH))
    if reach:
        lines.append(f"alter Vcal dc = {VL}")
    r = run("\n".join(lines), T_TRIM)
    kinds = [(kind, code_lines(v, hy), others) for hy, kind in ((VL, "fall"), (0, "rise"))]
    kinds += [(st, state_lines(*ENROL_STATES[st], VL, cal=0), r_others) for st in reach]
    for kind, setup, oth in kinds:
        if not oth:
            m[f"{kind}_T{T_TRIM}"] = trip(r, f"{kind}_T{T_TRIM}")
        else:           # every sweep starts at T_TRIM: the trip there from their first points
            m[f"{kind}_T{T_TRIM}"] = first_point([trip(r, f"{kind}_to{_tn(t)}_0") for t in oth])
        for t in oth:
            pre, pts = f"{kind}_to{_tn(t)}", temp_points(t)
            for i, tp in enumerate(pts):
                x = trip(r, f"{pre}_{i}")
                if x > 0 and kind in ("fall", "rise"):
                    m[f"{kind}_curve_{tp:g}"] = x
            if f"{pre}_{len(pts) - 1}" in r:
                m[f"{kind}_T{_tn(t)}"] = trip(r, f"{pre}_{len(pts) - 1}")
            else:                          # sweep stopped short: a fresh op at that temperature
                vb = VB_REACH if kind in ENROL_STATES else VB_OP
                m[f"{kind}_T{_tn(t)}"] = trip(run(setup + "\n" + loop_op("x", vl, n, vb=vb), t), "x")
    if est is not None:
        for st in reach:
            m[f"{st}_est_T{T_TRIM}"] = est[st]
        off = [st for st in reach if m[f"{st}_T{T_TRIM}"] > 0 and
               abs(m[f"{st}_T{T_TRIM}"] - est[st]) > REACH_WINDOW[st[-2:]] / 2]
        rest = [st for st in ENROL_STATES if st not in reach]
        if off:         # an estimate further off than the window allows: every state by its op
            m["reach_fallback"] = "; ".join(f"{st} {m[f'{st}_T{T_TRIM}']:.5f} V against the estimate "
                                            f"{est[st]:.5f} V" for st in off)
            lines = [f"{state_lines(*ENROL_STATES[st], VL, cal=0)}\n{loop_op(f'{st}_T{T_TRIM}', vl, n, vb=VB_REACH)}"
                     for st in rest]
            r = run("\n".join(lines + [f"alter Vcal dc = {VL}"]), T_TRIM) if rest else {}
            for st in rest:
                m[f"{st}_T{T_TRIM}"] = trip(r, f"{st}_T{T_TRIM}")
        else:
            for st in rest:
                m[f"{st}_T{T_TRIM}"] = est[st]
            m["reach_estimated"] = " ".join(rest)
    if not light:
        for t in temps:
            tn, read = _tn(t), f"\n{vl}\n{vce_update(n)}\n{SWEEP_SPAN}"
            sw = run(code_lines(v, VL) + "\n" + VCE_SWEEP + read, t, loop=False, supply=VCE_SUPPLY,
                     itl2=ITL2_LOOP, final=False)
            parts = [sw]
            if _span(sw):
                m[f"vce_dc_lo_T{tn}"], m[f"vce_dc_hi_T{tn}"] = _span(sw)
            if not covers(parts):       # the continuation stopped: the rest by the quasi-static ramp
                top = _span(sw) is not None and _span(sw)[1] >= V_TOP - COVER_TOL
                v_end = min(V_TOP, round(_span(sw)[0] + QS_OVERLAP, 3)) if top else V_TOP
                parts = [sw] if top else []
                for tmax in QS_TMAX:
                    r = run(code_lines(v, VL) + "\n" + qs_ramp(tmax, v_end) + read, t, supply=qs_supply(v_end),
                            final=False)
                    m[f"vce_qs_T{tn}"], m[f"vce_qs_to_T{tn}"] = tmax, v_end
                    if covers(parts + [r]):     # a ramp that stopped part-way may still close the gap
                        break
                parts.append(r)
            ok = covers(parts)
            x = max(session_vce(p) for p in parts) if ok else float("nan")
            m[f"vce_sweep_T{tn}"] = x
            if math.isnan(x):           # the sessions did not cover 0 .. V_TOP: the row fails
                reads.append(x)
                missing.append(f"{parts[-1]['_tag']}: the V_CE sweep at {t} C did not cover VDD 0..{V_TOP} V "
                               f"({parts[-1].get('_sim_error') or 'stopped part-way or an HBT unread'})")
    m["vce_max"] = fold_vce(reads)
    if missing:
        m["vce_missing"] = "; ".join(missing)
    return m


def core_hbts(files):
    """(path, collector, emitter) of every npn13G2 in the core as the bench instantiates it."""
    return hier.hbts(hier.parse_subckts([open(p).read() for p in files]), BLOCK + "_core", "xcore", PORTS)


def measure_mid(corner, workdir, name, netdir=NETDIR):
    """Only the untrimmed falling trip at CODE_MID, 27 C: one closed-loop op (no trim
    search). What a fault of the design's centring needs (purse.faults)."""
    files = netlists(netdir)
    hbts = core_hbts(files)
    lets, _ = hier.vce_lets(hier.vce_unique(hbts))
    lines = f"let c = {CODE_MID}\n{set_code('c')}\n" + loop_op("mid_fall", "\n".join(lets), len(lets))
    text = ngspice.render(_sub_deck(hbts, lines, T_TRIM), corner, temp=T_TRIM, includes=files)
    r = ngspice.run(text, workdir, name + "_mid")
    return {"mid_fall": r.get("mid_fall", 0.0), "vce_max": session_vce(r)}


def mid_rows(corner_name, m, bench="dc_trip"):
    """trip_fall_untrimmed (and, at a process corner, _process) from m["mid_fall"]."""
    x = m["mid_fall"] if m["mid_fall"] > 0.5 else float("nan")
    rows_ = ["trip_fall_untrimmed"] + ([] if corner_name == "mc_die" else ["trip_fall_untrimmed_process"])
    return [{"row": row, "corner": corner_name, "value": x, "unit": "V", "bench": bench,
             "conditions": f"code {CODE_MID} (T, F = {decode(CODE_MID)}), {T_TRIM} C"} for row in rows_]


def core_netlists(override=None, netdir=NETDIR):
    """The schematic netlist files, with the core's file replaced by `override`
    (e.g. the extracted build/pex/purse_sup3v3_core_pex.spice) when given."""
    files = netlists(netdir)
    if override:
        if not os.path.isfile(override):
            raise ValueError(f"netlist override not found: {override}")
        core = os.path.join(netdir, BLOCK + "_core.spice")
        files = [os.path.abspath(override) if f == core else f for f in files]
    return files


def measure(corner, temps, workdir, name, noise=False, netlist_override=None, netdir=NETDIR,
            light=False, reach_trim=False):
    """netdir: the folder of the block's netlists (a faulted copy in build/
    for the fault campaign); netlist_override: a replacement core file."""
    files = core_netlists(netlist_override, netdir)
    hbts = core_hbts(files)
    m = measure_split(corner, temps, workdir, name, files, hbts, light, reach_trim)
    if noise and m.get("fall_T27", -1) > 0.5:
        text = ngspice.render(noise_deck(int(m["code_trim"]), m["fall_T27"]), corner,
                              temp=T_TRIM, includes=files)
        m.update(ngspice.run(text, workdir, name + "_noise"))
        m.update(noise_figures(workdir))
    return m


def _wrdata(path):
    """(x, y) of a one-vector wrdata file (real: 2 columns; complex: 3)."""
    import numpy as np
    d = np.loadtxt(path, ndmin=2)
    return d[:, 0], d[:, 1]


def noise_figures(workdir, f_low=1.0):
    """Comparator bandwidth and VDD-referred rms noise integrated from f_low
    (1 Hz: repeat reads about a second apart see the 1/f noise above it) to
    the noise bandwidth f3dB * pi/2 (single pole), from the files of
    noise_deck(). This rms is to size the trnoise on VDD of the repeat-read bench
    (not built yet: unmet list)."""
    import math
    import numpy as np
    f, g = _wrdata(os.path.join(workdir, "noise_ac.dat"))
    fn, vin = _wrdata(os.path.join(workdir, "noise_spec.dat"))
    g0 = g[0]
    below = np.nonzero(g < g0 / math.sqrt(2))[0]
    f3 = float(f[-1])
    if len(below) and below[0] > 0:
        i = below[0]          # log-log interpolation of the -3 dB point
        x0, x1, y0, y1 = map(math.log, (f[i - 1], f[i], g[i - 1], g[i]))
        f3 = math.exp(x0 + (math.log(g0 / math.sqrt(2)) - y0) * (x1 - x0) / (y1 - y0))
    fbw = f3 * math.pi / 2
    sel = (fn >= f_low) & (fn <= fbw)
    lg = lambda fq: float(np.exp(np.interp(math.log(fq), np.log(fn), np.log(vin ** 2))))
    ff = np.concatenate([[f_low], fn[sel], [fbw]])
    pp = np.concatenate([[lg(f_low)], vin[sel] ** 2, [lg(fbw)]])
    rms = math.sqrt(float(np.trapezoid(pp, ff)))
    at = lambda fq: float(np.exp(np.interp(math.log(fq), np.log(fn), np.log(vin))))
    return {"noise_gain_dc": float(g0), "noise_f3db_Hz": f3, "noise_bw_Hz": fbw, "noise_f_low_Hz": f_low,
            "noise_vin_10Hz": at(10.0), "noise_vin_1kHz": at(1e3), "noise_vin_rms": rms}


def enrol_reach(trips, groups=range(ENROL_GROUPS)):
    """(low, high) end of the supply range over which every group's pedestal search brackets the
    balance with one unit of margin, from the trips of the states of `groups` (ENROL_STATES): the
    largest j = 1 trip and the smallest full-pedestal trip over the groups; NaN for both when any
    state has no trip."""
    want = {f"g{g}_{e}" for g in groups for e in ("lo", "hi")}
    if not want or set(trips) != want or not want <= set(ENROL_STATES):
        raise ValueError(f"enrolment states {sorted(trips)}, expected {sorted(want)}")
    if any(math.isnan(x) for x in trips.values()):
        return float("nan"), float("nan")
    return (max(v for k, v in trips.items() if k.endswith("_lo")),
            min(v for k, v in trips.items() if k.endswith("_hi")))


def vce_method(m, t):
    """How the V_CE of one temperature was read (measure_split), for the record's conditions."""
    tn = _tn(t)
    dc = (f"DC sweep of VDD {m[f'vce_dc_hi_T{tn}']:.3f}..{m[f'vce_dc_lo_T{tn}']:.3f} V (bench servo VDD = VB - "
          f"{K_VCE:g} v(o1), VB {VB_VCE:g} -> 0 V)" if f"vce_dc_lo_T{tn}" in m else "the DC sweep read nothing")
    if f"vce_qs_T{tn}" not in m:
        return dc
    v_end = m[f"vce_qs_to_T{tn}"]
    return (f"{dc}; below it a quasi-static ramp VDD 0..{v_end:g} V at {QS_SLOPE / 1e3:g} V/ms from the "
            f"operating point at 0 V, tmax {m[f'vce_qs_T{tn}']:g} s (the DC continuation stopped)")


def rows(corner_name, m, temps, bench="dc_trip"):
    """Spec measurements from the named results of one run (a missing trip,
    -1, is reported as NaN and fails the check)."""
    def val(k):          # no crossing in the sweep (or a failed sweep) -> NaN
        x = m[k]
        return float("nan") if x < 0.5 else x

    def rec(row, value, unit, cond):
        return {"row": row, "corner": corner_name, "value": value, "unit": unit,
                "bench": bench, "conditions": cond}
    code = int(m["code_trim"])
    # a trim-search op that did not converge was decided as 'no trip': the code is not the
    # controller's, so the trimmed rows fail with the count (absent in results made before it: 0)
    sar_bad = m.get("sar_op_failed", 0.0)
    sar_note = "" if sar_bad == 0 else (f"; NOT measured: {sar_bad:g} op(s) of the trim search had no converged "
                                        f"attempt (decided as 'no trip'), the trim code is not the controller's")
    out = mid_rows(corner_name, m, bench)    # _process: corner models only, the design's centring (H4)
    if "c0_fall" in m:
        out.append(rec("trim_span", 100 * (val("cmax_fall") - val("c0_fall")) / V_TARGET, "%",
                       f"code {CODE_MAX} vs 0, {T_TRIM} C"))
    for t in temps:
        tn = _tn(t)
        f, r = val(f"fall_T{tn}"), val(f"rise_T{tn}")
        if sar_note:
            f = r = float("nan")
        cond = (f"trim code {code} (SAR at {V_TARGET} V, {T_TRIM} C), {t} C, closed-loop op (VDD servoed to the "
                f"threshold)" + sar_note)
        out += [rec("trip_fall", f, "V", cond), rec("trip_rise", r, "V", cond),
                rec("trip_accuracy", 100 * (f - V_TARGET) / V_TARGET, "%", cond),
                rec("hysteresis", 1000 * (r - f), "mV", cond)]
        if f"vce_sweep_T{tn}" in m:
            out.append(rec("vce_max", m[f"vce_sweep_T{tn}"], "V", vce_method(m, t) + f", {t} C, every npn13G2"))
    for t in temps:
        tn = _tn(t)
        if f"g0_lo_T{tn}" not in m:
            continue
        groups = [g for g in range(ENROL_GROUPS) if f"g{g}_lo_T{tn}" in m or f"g{g}_hi_T{tn}" in m]
        lo, hi = enrol_reach({f"g{g}_{e}": val(f"g{g}_{e}_T{tn}") for g in groups for e in ("lo", "hi")}, groups)
        cond = (f"{t} C, closed-loop op; enrolment states as the rtl applies them (cal_n = 0, hysteresis "
                f"switch in its rail-good state): pedestal of j of the other {ENROL_PED} cells at fine "
                f"{ENROL_FINE}; one unit of margin at each end of the search is 1 <= j <= {ENROL_PED - 1}")
        if len(groups) < ENROL_GROUPS:
            cond += (f"; group{'s' if len(groups) > 1 else ''} {', '.join(map(str, groups))} alone: at a process "
                     f"corner (no mismatch) the groups' states are the same devices (bench_dc.REACH_GROUPS_CORNER)")
        est = set(m.get("reach_estimated", "").split()) if tn == _tn(T_TRIM) else set()
        each = lambda e: " / ".join(("~" if f"g{g}_{e}" in est else "") + f"{val(f'g{g}_{e}_T{tn}'):.4f}"
                                    for g in groups)
        if est:
            cond += ("; ~: a state estimated from the DAC channels' currents at the threshold, further from "
                     "the extreme than the estimate's error (bench_dc.REACH_WINDOW), not an op")
        out += [rec("enrol_vdd_range_lo", lo, "V", cond + f"; value = falling trip of j = 1, the largest of the "
                    f"{len(groups)} group(s) ({each('lo')} V)"),
                rec("enrol_vdd_range_hi", hi, "V", cond + f"; value = falling trip of j = {ENROL_PED}, the "
                    f"smallest of the {len(groups)} group(s) ({each('hi')} V)")]
    out.append(rec("vce_max", m["vce_max"], "V", "every DC sweep of this bench, every npn13G2"
                   + (f"; NOT measured in: {m['vce_missing']}" if m.get("vce_missing") else "")))
    return out


def temps_for(corner, full):
    t = corner["temp_C"]
    return (-40, 27, 125) if full else tuple(sorted({T_TRIM, t}))


def run_corner(corner_name, full=False, out_dir=BENCHES, corner=None, tag=None,
               netlist_override=None):
    """Run the bench at a spec corner (or a given corner dict, e.g. a die) and
    write <out_dir>/dc_<tag>.json. Returns the path."""
    spec = specmod.load(SPEC)
    if corner is None:
        if corner_name not in spec["corners"] or corner_name == "mc_die":
            raise ValueError(f"unknown corner {corner_name!r} (one of: "
                             f"{', '.join(c for c in spec['corners'] if c != 'mc_die')})")
        corner = spec["corners"][corner_name]
    tag = tag or corner_name + ("_pex" if netlist_override else "")
    temps = (-40, 27, 125) if (full or corner_name == "mc_die") else temps_for(corner, False)
    work = os.path.join(ROOT, "build", BLOCK, "work", "dc_" + tag)
    m = measure(corner, temps, work, "dc_" + tag, noise=True, netlist_override=netlist_override)
    os.makedirs(out_dir, exist_ok=True)
    res = {"block": BLOCK, "measurements": rows(corner_name, m, temps), "raw": m}
    path = os.path.join(out_dir, f"dc_{tag}.json")
    with open(path, "w") as f:
        json.dump(res, f, indent=1)
    return path


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", required=True, help="spec corner, e.g. mos_tt")
    p.add_argument("--full", action="store_true", help="all three temperatures (-40, 27, 125 C)")
    p.add_argument("--out", default=BENCHES)
    p.add_argument("--netlist-override", metavar="SPICE",
                   help="core subckt file replacing the schematic one (e.g. build/pex/purse_sup3v3_core_pex.spice)")
    a = p.parse_args(argv)
    try:
        path = run_corner(a.corner, a.full, a.out, netlist_override=a.netlist_override)
    except ValueError as e:
        print(f"bench_dc: {e}", file=sys.stderr)
        return 2
    except ngspice.SimError as e:
        print(f"bench_dc: {e}", file=sys.stderr)
        return 1
    m = json.load(open(path))["raw"]
    print(f"{path}: " + ", ".join(f"{k}={v:.5g}" if isinstance(v, float) else f"{k}={v}" for k, v in m.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
