"""Supply-profile benches of purse_sup3v3: the transistor-level analog top with the
controller RTL in d_cosim (purse.ramp), clocked by the bench clock (the block's
oscillator disabled, a digital clock copying it: purse.bench_osc), at one spec corner.

Two benches in CI and a third in the full form, one result file each
(supply_<bench>_<corner>.json), so that a campaign runs them side by side:

  rise    a 10 us linear ramp 0 -> 3.3 V, judged (judge_release): rst_n <= 0.3 V until
          its release, exactly one release, VDD above trip_rise min there, and the
          release one stretch (N periods, +-1) after `good` rises; then a brown-out
          (300 us at 2.85 V, 100 ns edges) and VDD back through trip_rise -> rst_n's
          release, N periods later. Rows: ramp_rise_fast (the fastest correct ramp
          with no failing ramp slower than it: in CI the 10 us ramp; the full form
          bisects to 3, 1 or 5 us, or to 30 and 100 us when 10 us fails; a failing
          ramp between two correct ones fails it and ramp_rise_slow: ramp_verdict),
          reset_stretch (the measured stretch + the remaining 8000 - N periods of the
          oscillator bench's period; the full form's stretch bench also runs the 8000
          periods directly), enrol_time (good rising above trip_rise min -> id_valid, counted
          in periods and held against the controller's count enrol_periods(); in CI
          at DEC_CYCLES 1, composed to the 1937 periods of DEC_CYCLES 16; the full
          form measures DEC_CYCLES 16 directly).
          The rise bench also runs one linear ramp of SLOW_CI (CI, named so) or 100 ms
          (full form), judged as above: ramp_rise_slow.
  stretch (full form only) the controller as built, STRETCH_CYCLES 8000: a 10 us ramp, the
          release, the brown-out and the release 8000 periods after it: reset_stretch
          measured directly (beside the rise bench's composed record).
  glitch  rectangular dips 3.3 V -> 2.85 V (5 % below trip_fall typ), 100 ns edges, in
          two rounds: a train of GLITCH_COARSE widths, then FINE_N widths inside the
          bracket the first found. Caught = the analog `good` falls (the controller's
          rst_rel = good & ... drops with it combinationally, and rst_n follows through
          the output stage: its delay is the reset_assert_delay row's). The
          controller's `good` input is tied low at bench level, so it holds the
          stretch state: no enrolment, DAC at the trim store, hysteresis on.
          glitch_filter_time = the middle of the last bracket.

Shortened timing (RTL parameters of the controller build, stated in each row's
conditions): STRETCH_CYCLES N = 300 and DEC_CYCLES 1 (the enrolment, 242 periods,
ends inside the stretch, so the release comes one stretch after `good`).

Rows that count clock periods may use the bench clock (all of these); anything that
depends on the oscillator's own supply current or start-up may not: iq_run_3v3 and the
oscillator rows come from purse.bench_startup (the block's own oscillator) and
purse.bench_osc.

    python -m purse.bench_ramp --corner mos_tt --bench rise [--full] [--out DIR]
"""
import argparse
import json
import math
import os
import sys
import time

import numpy as np
import yaml

from . import ramp
from .characterise import write_json

ROOT = ramp.ROOT
BLOCK = ramp.BLOCK
SPEC = ramp.SPEC
VL = ramp.VL
EDGE = 0.1e-6
DIP_V = 2.85
V_HI = 3.3
STRETCH = ramp.DEFAULTS["STRETCH_CYCLES"]
N_SHORT = 300                 # STRETCH_CYCLES of the shortened runs
DEC_SHORT = 1
N_ENROL = 2000                # STRETCH_CYCLES of the 10 us run: the enrolment as built (1937 periods) fits
DEC_ENROL = ramp.DEFAULTS["DEC_CYCLES"]
SLOW_CI, SLOW_FULL = 10e-3, 100e-3
FAST_MAX = 1e-3               # the ramps ramp_rise_fast is judged over (its bisection set)
BROWNOUT_W = 300e-6           # the brown-out before the stretch measurement (caught at every corner)
SETTLE = 200e-6               # after a ramp's end before `good` is expected high
# tmax: the profile's corners are breakpoints of its PWL source (the solver lands on each and
# restarts with a small step), so 5 us bounds only the quiet spans; a run that aborts with every
# option set there is run again at 1 us (ramp.TMAX_BENCH_LADDER)
TMAX_LADDER = ramp.TMAX_BENCH_LADDER
# the run with the brown-out (a 10 us power-up, then 100 ns dip edges) starts at 2 us: at 5 us the
# first option set aborted in the dip at mos_ss (9.95 ms) and in the power-up at mos_ff (0.11 ms) in
# the campaigns of 18 Dec, and the ladder's next try, 1 us, took 47,469 / 60,109 time points; at
# 2 us the same set ran through, 37,837 / 53,691 points (one-off runs of that deck, 18 Dec)
TMAX_BROWNOUT = (2e-6, 1e-6)
# a dip train has no quiet span: 1 us from the start (at mos_ss a 5 us try ran long and aborted)
TMAX_ACTIVE = ramp.TMAX
GLITCH_COARSE = [2e-6, 5e-6, 10e-6, 20e-6, 40e-6, 80e-6]
# Where a dip train's ladder starts below its first option set, by (corner, train): at mos_ss the
# fine train's first set (reltol 3e-4) aborted at 177.237 us ("timestep too small" in xbg.xq1) in
# the CI run of 8a03047 (18 Dec) and in both clean-clone runs of 06d54e0 (21 Dec, 8 and 2 cores), and
# the train ran through at the next set (11,475 points). The set that completed runs first; the rest
# of the ladder is unchanged (fcae267's run: the same 11,475 points, no aborted try).
GLITCH_FIRST_SET = {("mos_ss", "dips2"): 1}
FINE_N = 5
GAP = 100e-6                  # VDD at 3.3 V after each dip before the next
BENCHES = ("rise", "glitch")       # the short form's; benches(full) adds the full form's stretch


def spec_rows():
    return yaml.safe_load(open(SPEC))["rows"]


def cross_times(t, v, thr, rising=True):
    """Interpolated crossing times of v through thr."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < thr) & (b >= thr) if rising else (a > thr) & (b <= thr))[0]
    return [float(t[i] + (thr - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])) for i in idx]


# ------------------------------------------------------------- profiles
def ramp_profile(trise, hold):
    return [(0.0, 0.0), (trise, V_HI), (trise + hold, V_HI)]


def with_brownout(profile, t0, width=BROWNOUT_W, hold=0.0, depth=DIP_V):
    """profile (ending at V_HI) + a rectangular dip at t0, then V_HI for `hold`; and the
    time VDD passes the dip's return-edge midpoint."""
    pts = list(profile)
    assert pts[-1][0] <= t0 and pts[-1][1] == V_HI
    if pts[-1][0] < t0:
        pts.append((t0, V_HI))
    t1 = t0 + EDGE + width
    pts += [(t0 + EDGE, depth), (t1, depth), (t1 + EDGE, V_HI), (t1 + EDGE + hold, V_HI)]
    return pts, t1 + EDGE / 2


def dip_train(widths, t_first=150e-6, gap=GAP, depth=DIP_V):
    """Profile and [(start, end, width)] of rectangular dips (width = flat bottom)."""
    pts = [(0.0, 0.0), (20e-6, V_HI)]
    t = t_first
    dips = []
    for w in widths:
        pts += [(t, V_HI), (t + EDGE, depth), (t + EDGE + w, depth), (t + 2 * EDGE + w, V_HI)]
        dips.append((t, t + 2 * EDGE + w, w))
        t += w + 2 * EDGE + gap
    pts.append((t, V_HI))
    return pts, dips


# ----------------------------------------------------------- judgements
def enrol_windows(d):
    """[(start, end)] of the controller's enrolments in a waveform: from each rise of hyst_dis to
    the next rise of id_valid (the rtl masks the stretch counter's clear by `good` over exactly
    that span: `good` follows the comparator while it measures). [] when the waveform does not
    hold both signals (a bench that does not save them)."""
    if "v(hyst_dis)" not in d or "v(id_valid_l)" not in d:
        return []
    t = d["time"]
    ivs = cross_times(t, d["v(id_valid_l)"], VL / 2)
    out = []
    for a in cross_times(t, d["v(hyst_dis)"], VL / 2):
        b = [x for x in ivs if x > a]
        out.append((a, b[0] if b else float(t[-1])))
    return out


def judge_release(d, trip_rise_min, n, period, t_from=0.0, t_to=None):
    """(correct, notes, t_release, t_good) of a power-up in the window [t_from, t_to):
    rst_n <= 0.3 V until its release, exactly one release, VDD above trip_rise min there,
    and the release (N - 1 .. N + 1) periods + 20 us after `good`'s last rise before it that
    lies outside the controller's enrolments (enrol_windows: inside them `good` follows the
    measurement and the stretch counter ignores it), that rise at VDD above trip_rise min (a
    rise below it is a false power-good: the stretch then does not count from the crossing)."""
    wins = enrol_windows(d)
    t, vdd, rn, gv = d["time"], d["v(vdd)"], d["v(rst_n)"], d["v(good)"]
    if not all(np.all(np.isfinite(x)) for x in (t, vdd, rn, gv)):
        # a garbled waveform (a NaN compares false: rst_n would read as held) is not a power-up
        return False, ["waveform not finite"], None, None
    m = (t >= t_from) & (t < (t_to if t_to is not None else np.inf))
    t, vdd, rn, good = t[m], vdd[m], rn[m], gv[m] > VL / 2
    if not len(t):
        return False, [f"no sample in the window {t_from:g} .. {t_to} s"], None, None
    st = ramp.rst_n_state(rn, vdd)
    ups = np.nonzero(st[1:] & ~st[:-1])[0] + 1
    downs = np.nonzero(~st[1:] & st[:-1])[0] + 1
    notes = []
    if st[0]:
        return False, ["rst_n high at the start of the window"], None, None
    if not len(ups):
        return False, ["rst_n never released"], None, None
    i = ups[0]
    # the release edge itself starts where rst_n last left 0.3 V before the Schmitt decision
    low = np.nonzero(rn[:i] <= 0.3)[0]
    j = int(low[-1]) + 1 if len(low) else 0
    peak = float(np.max(rn[:j])) if j else float(rn[0])
    ok = True
    if peak > 0.3:
        ok = False
        notes.append(f"rst_n reaches {peak:.3f} V before its release")
    if len(ups) > 1 or len(downs):
        ok = False
        notes.append(f"{len(ups)} releases and {len(downs)} re-assertions with no dip")
    if vdd[i] < trip_rise_min:
        ok = False
        notes.append(f"released at VDD {vdd[i]:.4f} V, below trip_rise min {trip_rise_min} V")
    g_up = [k for k in np.nonzero(good[1:] & ~good[:-1])[0] + 1
            if k < i and not any(a <= t[k] <= b for a, b in wins)]
    if not g_up:
        return False, notes + ["good never rises before the release"], float(t[i]), None
    tg = float(t[g_up[-1]])
    dt = float(t[i]) - tg
    lo, hi = (n - 1) * period, (n + 1) * period + 20e-6
    notes.append(f"released at {t[i] * 1e3:.4f} ms, VDD {vdd[i]:.4f} V, {dt / period:.2f} periods after good "
                 f"rose at {tg * 1e3:.4f} ms (VDD {vdd[g_up[-1]]:.4f} V)")
    if not lo <= dt <= hi:
        ok = False
        notes.append(f"release {dt * 1e3:.4f} ms after good, outside {lo * 1e3:.4f} .. {hi * 1e3:.4f} ms "
                     f"(N = {n} periods of {period * 1e6:.4f} us)")
    if vdd[g_up[-1]] < trip_rise_min:
        ok = False
        notes.append(f"the stretch counts from good's rise at VDD {vdd[g_up[-1]]:.4f} V, below trip_rise min "
                     f"{trip_rise_min} V (a false power-good), not from the crossing")
    return ok, notes, float(t[i]), tg


def judge_dips(d, dips):
    """[(width, caught)] from `good` falling during / right after each dip."""
    t, g = d["time"], d["v(good)"]
    if not len(t) or not np.all(np.isfinite(t)) or not np.all(np.isfinite(g)):
        raise ValueError(f"good waveform empty or not finite ({len(t)} samples): no dip can be judged")
    falls = cross_times(t, g, VL / 2, rising=False)
    out = []
    for t0, t1, w in dips:
        caught = any(t0 <= f <= t1 + 10e-6 for f in falls)
        out.append((w, caught))
    return out


def bracket(results):
    """(longest ignored, shortest caught, monotonic) of [(width, caught)]."""
    ign = [w for w, c in results if not c]
    cau = [w for w, c in results if c]
    if not ign or not cau:
        return (max(ign) if ign else None), (min(cau) if cau else None), True
    return max(ign), min(cau), max(ign) < min(cau)


def fastest_correct(tested):
    """Fastest rise time of {trise: correct} with no failing ramp slower than it (None if none)."""
    best = None
    for tr in sorted(tested, reverse=True):          # slowest first
        if not tested[tr]:
            break
        best = tr
    return best


def slowest_correct(tested):
    """Slowest rise time of {trise: correct} with no failing ramp faster than it (None if none)."""
    best = None
    for tr in sorted(tested):                        # fastest first
        if not tested[tr]:
            break
        best = tr
    return best


def ramp_verdict(tested, fastest):
    """(value, failing ramps between correct ones) of a ramp row judged over every tested ramp
    {trise: correct}. value: fastest_correct (fastest=True, ramp_rise_fast) or slowest_correct
    (ramp_rise_slow), None when a failing ramp lies between the fastest and the slowest correct
    one (then they are listed): one failing ramp among passing ones fails the row, whichever
    ramp the row's value would name."""
    ok = [tr for tr, c in tested.items() if c]
    between = sorted(tr for tr, c in tested.items() if not c and ok and min(ok) < tr < max(ok))
    if between:
        return None, between
    return (fastest_correct(tested) if fastest else slowest_correct(tested)), []


def compose_stretch(t_direct, n, period, total=STRETCH):
    """The 8000-period stretch from a run of N periods: the measured time + (8000 - N) periods."""
    return t_direct + (total - n) * period


# ----------------------------------------------------------------- runs
def co_run(tag, profile, corner, work, tmax=TMAX_LADDER, **kw):
    """ramp.simulate with the bench clock and a tmax ladder; the result, or {"_error"}."""
    t0 = time.time()
    try:
        res = ramp.simulate(profile, corner, workdir=work, name=tag, progress=False, clock="bench",
                            tmax=tmax, **kw)
    except ramp.RunError as e:
        print(f"bench_ramp: {corner} {tag}: FAILED {str(e).splitlines()[0]}", file=sys.stderr, flush=True)
        return {"_error": str(e).splitlines()[0], "wall_s": round(time.time() - t0, 1)}
    res["wall_s"] = round(time.time() - t0, 1)
    print(f"bench_ramp: {corner} {tag}: done, {res['cpu_s']} CPU-s, {res['npts']} points",
          file=sys.stderr, flush=True)
    return res


def _info(r):
    keep = ("wall_s", "cpu_s", "npts", "tmax", "windows", "options", "options_failed", "t_stop", "vce_max",
            "vce_max_device", "rst_n_max_before_release_V", "stretch_cycles", "dec_cycles", "bench_clock", "_error")
    out = {k: r.get(k) for k in keep if k in r}
    if "t_stop" in r and r.get("cpu_s"):
        out["cpu_s_per_sim_ms"] = round(r["cpu_s"] / (r["t_stop"] * 1e3), 3)
    return out


def _vce(r, base, tag, T):
    """The vce_max record of one co-simulation; NaN naming the reason when it aborted (co_run's
    _error) or a V_CE was not read (ramp.worst_hbt): never dropped."""
    if "_error" in r:
        return dict(base, row="vce_max", value=float("nan"), unit="V", bench=f"supply:{tag}",
                    conditions=f"T={T} C, co-simulation {tag}, bench clock; NOT measured: the run aborted "
                               f"({r['_error'][-200:]})")
    v = r.get("vce_max", float("nan"))
    return dict(base, row="vce_max", value=round(v, 4) if v == v else float("nan"), unit="V", bench=f"supply:{tag}",
                conditions=f"T={T} C, co-simulation {tag} ({r['t_stop'] * 1e3:.4g} ms, bench clock), every "
                           f"npn13G2 ({r['hbts']}), " + (f"worst {r['vce_max_device']}" if v == v else
                                                          f"NOT measured: {r.get('vce_max_device')}"))


def _ms(tr):
    return f"{tr * 1e6:g} us" if tr < 1e-3 else f"{tr * 1e3:g} ms"


def enrol_periods(dec):
    """Clock periods from `good` rising to id_valid, as the controller counts them (its header):
    one start period, 112 decisions of DEC_CYCLES + 1, 4 x 4 encode periods, DEC_CYCLES settle."""
    return 1 + 112 * (dec + 1) + 16 + dec


def enrol_time(d, trip_rise_min):
    """(the rise of good above trip_rise min that started the enrolment, id_valid's first rise
    after it) of a power-up: the last such rise before the first enrolment window
    (enrol_windows), or the first rise when the waveform holds no window."""
    t, vdd = d["time"], d["v(vdd)"]
    gr = [x for x in cross_times(t, d["v(good)"], VL / 2) if np.interp(x, t, vdd) >= trip_rise_min]
    wins = enrol_windows(d)
    if wins and gr:
        before = [x for x in gr if x <= wins[0][0]]
        gr = before[-1:] or gr
    iv = [x for x in cross_times(t, d["v(id_valid_l)"], VL / 2) if gr and x > gr[0]]
    return (gr[0] if gr else None), (iv[0] if iv else None)


def bench_rise(corner, clk, work, rows, full=False):
    T, per = clk["temp_C"], clk["period"]
    trmin = rows["trip_rise"]["min"]
    base = {"corner": corner}
    runs, judged, meas = {}, {}, []
    info = {"stretch": {}}

    def one(tr, n=N_SHORT, dec=DEC_SHORT, brownout=False):
        hold = SETTLE + (n + 3) * per
        prof = ramp_profile(tr, hold)
        # the clock is landed on from the start to the enrolment's end and around each release
        # (and the brown-out): the spans between are quiet (bench_clock_text)
        win = [(0.0, tr + SETTLE + (enrol_periods(dec) + 10) * per),
               (tr + (n - 20) * per, tr + hold)]
        t_back = None
        if brownout:
            prof, t_back = with_brownout(prof, prof[-1][0], hold=hold)
            win += [(t_back - BROWNOUT_W - 20e-6, t_back + SETTLE + 10 * per),
                    (t_back + (n - 20) * per, t_back + hold)]
        tag = f"rise_{tr * 1e6:g}us" if tr < 1e-3 else f"rise_{tr * 1e3:g}ms"
        r = co_run(tag, prof, corner, work, tmax=TMAX_BROWNOUT if brownout else TMAX_LADDER, stretch=n, dec=dec,
                   windows=win)
        runs[tag] = r
        if "_error" in r:
            judged[tr] = (False, [f"aborted: {r['_error'][-160:]}"])
            return r, t_back
        t_to = prof[-1][0] if not brownout else t_back - EDGE / 2 - BROWNOUT_W - EDGE     # the dip's start
        ok, notes, _, _ = judge_release(r["_wave"], trmin, n, per, t_to=t_to)
        judged[tr] = (ok, notes)
        return r, t_back

    # 10 us, then a brown-out and the stretch after it: in CI with the shortened controller (its
    # enrolment at DEC_CYCLES 1 ends inside a stretch of N_SHORT periods); in the full form with
    # the enrolment as built (DEC_CYCLES 16) inside a stretch of N_ENROL periods
    n10, dec10 = (N_ENROL, DEC_ENROL) if full else (N_SHORT, DEC_SHORT)
    r10, t_back = one(10e-6, n=n10, dec=dec10, brownout=True)
    if full:                                    # bisection towards faster ramps (make)
        order = [3e-6, 1e-6] if judged[10e-6][0] else [30e-6, 100e-6]
        for tr in order:
            one(tr)
            if judged[10e-6][0] and not judged[tr][0]:
                if tr == 3e-6:
                    one(5e-6)
                break
            if not judged[10e-6][0] and judged[tr][0]:
                break
    # the slow ramp (SLOW_CI in CI, 100 ms in the full form)
    ts = SLOW_FULL if full else SLOW_CI
    one(ts)
    # ramp_rise_fast over the fast ramps (its bisection set, below 1 ms); ramp_rise_slow over every
    # tested ramp (a correct fast ramp is the slowest correct one when the slow ramp fails)
    best, gap_fast = ramp_verdict({tr: j[0] for tr, j in judged.items() if tr < FAST_MAX}, fastest=True)
    slow, gap_slow = ramp_verdict({tr: j[0] for tr, j in judged.items()}, fastest=False)
    gap = lambda g: ("" if not g else "; NOT correct between correct ramps: " + ", ".join(_ms(tr) for tr in g)
                     + " (every tested ramp is judged: the row fails)")
    tested = "; ".join((f"{tr * 1e6:g} us: " if tr < 1e-3 else f"{tr * 1e3:g} ms: ") + ("correct" if ok else "NOT correct (" + "; ".join(
        n for n in notes if not n.startswith("released at")) + ")") for tr, (ok, notes) in sorted(judged.items()))
    cond = (f"T={T} C, trim {ramp.DEFAULTS['TRIM_INIT']}, linear 0 -> {V_HI} V; bench clock {per * 1e6:.4f} us "
            f"(purse.bench_osc); 10 us with the controller built with STRETCH_CYCLES {n10}, DEC_CYCLES {dec10} "
            f"(its enrolment ends inside the stretch), faster ones with STRETCH_CYCLES {N_SHORT}, DEC_CYCLES "
            f"{DEC_SHORT}; correct = rst_n <= 0.3 V until one release at VDD > trip_rise min {trmin} V, one "
            f"stretch (+-1 period) after good; tested {tested}"
            + ("" if full else "; CI form: the 10 us ramp only, the bisection to faster ramps runs in make"))
    meas.append(dict(base, row="ramp_rise_fast", value=best * 1e6 if best else float("nan"), unit="us",
                     bench="supply:rise", conditions=cond + gap(gap_fast)))
    meas.append(dict(base, row="ramp_rise_slow", value=slow * 1e3 if slow else float("nan"), unit="ms",
                     bench="supply:rise", conditions=cond.replace("correct = ", f"slowest ramp {ts * 1e3:g} ms"
                     + (" (CI form; the full form runs 100 ms)" if not full else "") + " with STRETCH_CYCLES "
                     f"{N_SHORT}, DEC_CYCLES {DEC_SHORT}; value = the slowest correct ramp with no failing one "
                     "faster; correct = ", 1) + gap(gap_slow)))
    # enrolment time of the 10 us run: direct at DEC_CYCLES 16 (full form); in CI the periods counted
    # at DEC_CYCLES 1, held against the controller's count for it, composed to DEC_CYCLES 16
    val, econd = float("nan"), "the 10 us run aborted"
    if "_error" not in r10:
        tg, tv = enrol_time(r10["_wave"], trmin)
        if tg is not None and tv is not None:
            n_meas = (tv - tg) / per
            n_rtl = enrol_periods(dec10)
            econd = (f"T={T} C, 10 us ramp to {V_HI} V, bench clock {per * 1e6:.4f} us: good rises above trip_rise "
                     f"min at {tg * 1e3:.4f} ms -> id_valid at {tv * 1e3:.4f} ms = {n_meas:.1f} periods at "
                     f"DEC_CYCLES {dec10} (the controller's most: {n_rtl}; a pedestal trial above the search "
                     f"limit takes one period instead of DEC_CYCLES + 1)")
            # from good's rise: the synchroniser's edge (within one period), the edge that starts the
            # enrolment (hyst_dis rises; the rtl testbench counts enrol_periods() from there to id_valid)
            if not n_rtl - 16 * dec10 - 1 <= n_meas <= n_rtl + 2:
                econd += ": NOT the controller's count"
            elif full:
                val = (tv - tg) * 1e3
            else:
                val = enrol_periods(DEC_ENROL) * per * 1e3
                econd += (f"; value for DEC_CYCLES {DEC_ENROL} (as built): the controller's most, "
                          f"{enrol_periods(DEC_ENROL)} periods x {per * 1e6:.4f} us")
        else:
            econd = f"no id_valid after good ({tg}, {tv})"
    meas.append(dict(base, row="enrol_time", value=round(val, 4) if val == val else val, unit="ms",
                     bench="supply:rise_10us", conditions=econd))
    # reset stretch after the brown-out of the 10 us run
    st_val, st_cond = float("nan"), "the 10 us run aborted"
    if "_error" not in r10:
        ok2, notes2, t_rel2, t_g2 = judge_release(r10["_wave"], trmin, n10, per, t_from=t_back)
        if t_rel2 is not None and ok2:
            direct = t_rel2 - t_back
            st_val = compose_stretch(direct, n10, per) * 1e3
            info["stretch"] = {"direct_s": direct, "good_delay_s": t_g2 - t_back, "n": n10, "period_s": per,
                               "composed_n_s": (t_g2 - t_back) + n10 * per}
            st_cond = (f"T={T} C, after a brown-out ({BROWNOUT_W * 1e6:g} us at {DIP_V} V, ID valid): VDD back "
                       f"through trip_rise -> rst_n release {direct * 1e3:.4f} ms with STRETCH_CYCLES {n10} "
                       f"(bench clock), + (8000 - {n10}) x {per * 1e6:.4f} us (the oscillator bench's period)")
        else:
            st_cond = "after the brown-out: " + "; ".join(notes2)
    meas.append(dict(base, row="reset_stretch", value=round(st_val, 4) if st_val == st_val else st_val, unit="ms",
                     bench="supply:rise_10us", conditions=st_cond))
    info["runs"] = {k: _info(v) for k, v in runs.items()}
    info["judged"] = {f"{tr * 1e6:g}us": {"correct": ok, "notes": n} for tr, (ok, n) in judged.items()}
    meas += [_vce(r, base, k, T) for k, r in runs.items()]        # an aborted run: a NaN record
    return meas, info


def bench_stretch(corner, clk, work, rows, full=False):
    """The full form's direct 8000-period stretch (make; its own bench, so that it runs beside the
    rise bench's ramps instead of after them): power-up, release, brown-out, release, the
    controller as built (STRETCH_CYCLES 8000, DEC_CYCLES 16). Row reset_stretch: the release after
    the brown-out, measured directly; a failure or an abort fails the row (a NaN record)."""
    if not full:
        raise ValueError("bench_ramp: the stretch bench is the full form's (make); CI composes the stretch "
                         "from the rise bench's shortened run")
    T, per = clk["temp_C"], clk["period"]
    trmin = rows["trip_rise"]["min"]
    hold8 = SETTLE + (STRETCH + 3) * per
    prof, tb = with_brownout(ramp_profile(10e-6, hold8), 10e-6 + hold8, hold=hold8)
    win = [(0.0, 10e-6 + SETTLE + (enrol_periods(DEC_ENROL) + 10) * per),
           (10e-6 + (STRETCH - 20) * per, 10e-6 + hold8), (tb - BROWNOUT_W - 20e-6, tb + SETTLE + 10 * per),
           (tb + (STRETCH - 20) * per, tb + hold8)]
    r8 = co_run("stretch8000", prof, corner, work, stretch=STRETCH, dec=DEC_ENROL, windows=win)
    info = {"stretch": {}}
    if "_error" not in r8:
        ok8, n8, t8, _ = judge_release(r8["_wave"], trmin, STRETCH, per, t_from=tb)
        info["stretch"] = {"direct_8000_s": (t8 - tb) if t8 is not None else None, "direct_8000_notes": n8,
                           "period_s": per}
    else:
        ok8, n8 = False, [f"the run aborted: {r8['_error'][-160:]}"]
    cond = (f"T={T} C, after a brown-out ({BROWNOUT_W * 1e6:g} us at {DIP_V} V, ID valid): VDD back through "
            f"trip_rise -> rst_n release, STRETCH_CYCLES {STRETCH}, DEC_CYCLES {DEC_ENROL} (bench clock "
            f"{per * 1e6:.4f} us), measured directly")
    val = round((t8 - tb) * 1e3, 4) if ok8 else float("nan")
    meas = [dict(corner=corner, row="reset_stretch", value=val, unit="ms", bench="supply:stretch8000",
                 conditions=cond if ok8 else cond + ": NOT correct (" + "; ".join(n8) + ")"),
            _vce(r8, {"corner": corner}, "stretch8000", T)]
    info["runs"] = {"stretch8000": _info(r8)}
    return meas, info


def bench_glitch(corner, clk, work, rows, full=False):
    T = clk["temp_C"]
    base = {"corner": corner}
    allres, runs, meas = [], {}, []

    def train(tag, widths):
        prof, dips = dip_train(widths)
        r = co_run(tag, prof, corner, work, tmax=TMAX_ACTIVE, ctrl_good="0",
                   options=ramp.OPTION_SETS_BENCH[GLITCH_FIRST_SET.get((corner, tag), 0):])
        if "_error" not in r:
            try:
                allres.extend(judge_dips(r["_wave"], dips))
            except ValueError as e:         # a garbled waveform: as an aborted train, the row fails
                r = dict(r, _error=str(e))
        runs[tag] = (r, dips)

    train("dips1", GLITCH_COARSE)
    lo, hi, mono = bracket(allres)
    if lo is not None and hi is not None and mono:
        train("dips2", [lo + (hi - lo) * (k + 1) / (FINE_N + 1) for k in range(FINE_N)])
    lo, hi, mono = bracket(allres)
    aborted = [k for k, (x, _) in runs.items() if "_error" in x]
    cond = (f"T={T} C, trim {ramp.DEFAULTS['TRIM_INIT']}, dips 3.3 -> {DIP_V} V, {EDGE * 1e9:g} ns edges, "
            f"width = flat bottom, {GAP * 1e6:g} us apart; a train of {len(GLITCH_COARSE)} widths "
            f"{GLITCH_COARSE[0] * 1e6:g} .. {GLITCH_COARSE[-1] * 1e6:g} us, then "
            f"{FINE_N} inside the bracket; caught = the analog `good` falls; controller's good input tied low "
            f"(stretch state: DAC at the trim store, hysteresis on), bench clock; ")
    if aborted:          # a train that aborted leaves its dips unjudged: the row fails (not the coarse bracket)
        val = float("nan")
        cond += ("NOT measured: dip train(s) aborted: " + "; ".join(f"{k}: {runs[k][0]['_error'][-160:]}"
                                                                   for k in aborted))
    elif lo is not None and hi is not None and mono:
        val = (lo + hi) / 2 * 1e6
        cond += f"longest ignored {lo * 1e6:.3f} us, shortest caught {hi * 1e6:.3f} us, value = midpoint"
    else:
        val = float("nan")
        cond += (f"no monotonic bracket: ignored {sorted(round(w * 1e6, 3) for w, c in allres if not c)}, caught "
                 f"{sorted(round(w * 1e6, 3) for w, c in allres if c)} us, runs aborted: "
                 f"{[k for k, (x, _) in runs.items() if '_error' in x]}")
    meas.append(dict(base, row="glitch_filter_time", value=round(val, 4) if val == val else val, unit="us",
                     bench="supply:glitch", conditions=cond))
    meas += [_vce(x, base, k, T) for k, (x, _) in runs.items()]    # an aborted run: a NaN record
    info = {"runs": {k: dict(_info(x), dips_us_caught=[(round(w * 1e6, 3), c) for w, c in
                                                       (judge_dips(x["_wave"], dp) if "_error" not in x else [])])
                     for k, (x, dp) in runs.items()}}
    return meas, info


FUNCS = {"rise": bench_rise, "glitch": bench_glitch, "stretch": bench_stretch}


def benches(full):
    """The supply-profile benches of a form: the full form adds the direct 8000-period stretch."""
    return BENCHES + (("stretch",) if full else ())


def out_path(bench, corner, out_dir):
    return os.path.join(out_dir, f"supply_{bench}_{corner}.json")


def run(bench, corner, out_dir, full=False):
    """Run one bench at one corner; write supply_<bench>_<corner>.json (complete or absent)."""
    from . import bench_osc
    if bench not in FUNCS:
        raise ValueError(f"bench_ramp: unknown bench {bench!r} (one of {', '.join(FUNCS)})")
    full_name, _ = ramp.load_corner(corner)
    clk = bench_osc.clock(full_name, out_dir=out_dir)
    work = os.path.join(ROOT, "build", BLOCK, "work", f"supply_{bench}_{full_name}")
    t0 = time.time()
    meas, info = FUNCS[bench](full_name, clk, work, spec_rows(), full=full)
    info.update(bench=bench, form="full" if full else "short", bench_clock=clk,
                total_wall_s=round(time.time() - t0, 1))
    # every record stays in measurements (a NaN one fails its row in the merged results: moved
    # aside it would be dropped there); not_measured repeats the NaN ones for the reader
    out = {"block": BLOCK, "corner": full_name, "measurements": meas,
           "not_measured": [m for m in meas if m["value"] != m["value"]], "info": info}
    return write_json(out_path(bench, full_name, out_dir), out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="mos_tt")
    ap.add_argument("--bench", choices=list(FUNCS), required=True)
    ap.add_argument("--full", action="store_true", help="the full form (100 ms ramp, direct 8000-period stretch)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", BLOCK, "short"))
    a = ap.parse_args(argv)
    try:
        path = run(a.bench, a.corner, a.out, a.full)
    except (ramp.RunError, ramp.InputError, ValueError) as e:
        print(f"bench_ramp: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 1
    out = json.load(open(path))
    for m in out["measurements"]:
        if m["value"] == m["value"]:
            print(f"{m['row']:19} {m['corner']:7} {m['value']:10.4f} {m['unit']:3} {m['bench']}")
    for m in out["not_measured"]:
        print(f"{m['row']:19} {m['corner']:7}  NOT MEASURED: {m['conditions'][-200:]}")
    print(path)
    return 1 if out["not_measured"] else 0


if __name__ == "__main__":
    sys.exit(main())
