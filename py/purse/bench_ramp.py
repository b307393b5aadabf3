"""Co-simulation ramp bench of purse_sup3v3 (purse_sup3v3_ana at transistor level +
the controller RTL in XSPICE d_cosim, py/purse/ramp.py) at one spec corner.

Rows written to build/purse_sup3v3/benches/ramp_<corner>.json:
  ramp_rise_fast (us), ramp_rise_slow (ms), glitch_filter_time (us),
  reset_stretch (ms), vce_max (V, one record per run), and an "info" record.

Cost: 250-770 CPU-seconds per simulated ms at the settings that complete
(docs/benches.md, "Co-simulation: speed and robustness, measured"): the
8000-period stretch (200 ms) and the 45 ms enrolment cannot be simulated in CI.
The two forms:

  --short (CI): a 300 us run of the 10 us ramp and a 1.3 ms run of a 1 ms
    ramp with the real controller (timing as built: the ID is not valid
    before ~45 ms, so rst_n is not released in these runs: "correct" here =
    rst_n <= 0.3 V all the way, por_n and `good` rise; `good` high below
    trip_rise min is reported as a WARNING in the conditions); three dip
    trains in parallel (widths 2..170 us, 3.3 -> 2.85 V, 100 ns edges) with
    the controller's `good` input tied low at bench level so that the
    controller stays out of its enrolment and the DAC / hysteresis are in
    their normal (trim-store) state; reset_stretch composed from measured
    parts: dip end (VDD back at 3.3 V) -> `good` rise delay + the
    STRETCH_CYCLES-th clock edge with the clock period measured in the same
    runs (cnt_done rises on the N-th clk edge after good: N - 1 .. N
    periods), value = delay + (N - 0.5) T +- T/2.
  full (make): in addition the 3 us ramp, the 100 ms ramp (many hours), a
    bisection run of the dip width, and a power-up + brown-out run with the
    controller built with DEC_CYCLES = 1 and STRETCH_CYCLES = 300 that
    releases rst_n, is pulled down by a 40 us dip and released again: its
    measured dip-end -> release time is extrapolated to 8000 periods with the
    measured clock period (replaces the composed short-form value).

    python -m purse.bench_ramp --corner mos_tt [--short] [--workers N] [--out DIR]
    python -m purse.bench_ramp --ci            # short form at mos_tt, mos_ss, mos_ff in parallel
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import yaml

from . import ramp

ROOT = ramp.ROOT
BLOCK = ramp.BLOCK
SPEC = ramp.SPEC
VL = ramp.VL
EDGE = 0.1e-6
DIP_V = 2.85
V_HI = 3.3
STRETCH = ramp.DEFAULTS["STRETCH_CYCLES"]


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


def dip_train(widths, t_first=150e-6, gap=50e-6, depth=DIP_V):
    """Profile and [(start, end of the flat bottom, width)] of rectangular dips."""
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
def judge_ramp(res, d, trip_rise_min, need_release):
    """(correct, notes) of a power-up run."""
    t, vdd, rn = d["time"], d["v(vdd)"], d["v(rst_n)"]
    st = ramp.rst_n_state(rn, vdd)
    rel = np.nonzero(st)[0]
    notes = []
    ok = True
    upto = rel[0] if len(rel) else len(t)
    peak = float(np.max(rn[:max(upto, 1)]))
    if peak > 0.3:
        ok = False
        notes.append(f"rst_n glitch {peak:.3f} V before release")
    # `good` is not the spec criterion (rst_n is), but a `good` pulse below the
    # trip would start the stretch count: reported as a warning
    good = d["v(good)"] > VL / 2
    ed = np.nonzero(good[1:] != good[:-1])[0] + 1
    if not good.any():
        ok = False
        notes.append("good never rises")
    for i in ed:
        if good[i] and vdd[i] < trip_rise_min:
            j = next((k for k in ed if k > i), None)
            notes.append(f"WARNING: good high at VDD {vdd[i]:.3f} V (below trip_rise min {trip_rise_min} V, "
                         f"vddl {d['v(vddl)'][i]:.3f} V) for "
                         + (f"{(t[j] - t[i]) * 1e6:.2f} us, until VDD {vdd[j]:.3f} V" if j else "the rest of the run"))
    if good.any():
        last_rise = max([i for i in ed if good[i]] or [0])
        notes.append(f"good finally rises at {t[last_rise] * 1e6:.2f} us, VDD {vdd[last_rise]:.4f} V")
    if not np.any(d["v(por_n)"] > VL / 2):
        ok = False
        notes.append("por_n never rises")
    if len(rel):
        vr = float(vdd[rel[0]])
        notes.append(f"rst_n released at {t[rel[0]] * 1e3:.4f} ms, VDD {vr:.4f} V")
        if vr < trip_rise_min:
            ok = False
            notes.append("released below trip_rise min")
        if np.any(~st[rel[0]:]):
            ok = False
            notes.append("rst_n falls again after release with no dip")
    elif need_release:
        ok = False
        notes.append("rst_n never released")
    else:
        notes.append("no release in the run (ID not valid yet: release not judged)")
    return ok, notes


def judge_dips(d, dips):
    """[(width, caught)] from `good` falling during / right after each dip."""
    t, g = d["time"], d["v(good)"]
    falls = cross_times(t, g, VL / 2, rising=False)
    out = []
    for t0, t1, w in dips:
        caught = any(t0 <= f <= t1 + 10e-6 for f in falls)
        out.append((w, caught))
    return out


def clock_period(d, t_from):
    ed = [x for x in cross_times(d["time"], d["v(clk)"], VL / 2) if x >= t_from]
    if len(ed) < 3:
        return float("nan"), len(ed)
    return float(np.mean(np.diff(ed))), len(ed)


def stretch_delay(d, dips, res_dips):
    """Times from the end of a caught dip (VDD back at 3.3 V) to `good` rising."""
    rises = cross_times(d["time"], d["v(good)"], VL / 2)
    out = []
    for (t0, t1, w), (_, caught) in zip(dips, res_dips):
        if caught:
            r = [x for x in rises if x > t1 - EDGE]
            if r:
                out.append(r[0] - (t1 - EDGE / 2))
    return out


# ----------------------------------------------------------------- runs
def run_one(tag, profile, corner, work, **kw):
    name = f"{tag}"
    t0 = time.time()
    try:
        res = ramp.simulate(profile, corner, workdir=work, name=name, progress=False, **kw)
        res["wall_s"] = round(time.time() - t0, 1)
        print(f"bench_ramp: {corner} {tag}: done in {res['wall_s']} s ({res['npts']} points)",
              file=sys.stderr, flush=True)
        return res
    except (ramp.RunError, ramp.InputError) as e:
        print(f"bench_ramp: {corner} {tag}: FAILED {str(e).splitlines()[0]}", file=sys.stderr, flush=True)
        return {"_error": str(e).splitlines()[0], "wall_s": round(time.time() - t0, 1)}


# dip widths (flat bottom) in 3 parallel runs.  The bandgap comparator takes
# ~60 us (tt) to fall after a 3.3 -> 2.85 V step, so the caught widths lie far
# above the filter's own ~8 us: the widths reach 170 us.
DIP_GROUPS = [[2e-6, 20e-6, 50e-6, 80e-6, 170e-6], [5e-6, 30e-6, 60e-6, 100e-6],
              [10e-6, 40e-6, 70e-6, 130e-6]]


def glitch_search(corner, work, ex, groups, fine_n):
    """Dip trains (one run per width group, in parallel), then, in the full form
    (fine_n > 0), one bisection run inside the bracket found."""
    futs = []
    for k, ws in enumerate(groups):
        prof, dips = dip_train(ws)
        futs.append((ex.submit(run_one, f"dips{k + 1}", prof, corner, work, ctrl_good="0"), dips))
    runs = []
    for f, dips in futs:
        r = f.result()
        runs.append((r, dips, None if "_error" in r else judge_dips(r["_wave"], dips)))
    allres = [x for _, _, rd in runs if rd for x in rd]
    ign = [w for w, c in allres if not c]
    cau = [w for w, c in allres if c]
    if fine_n and ign and cau and max(ign) < min(cau):
        lo, hi = max(ign), min(cau)
        fine = [lo + (hi - lo) * (k + 1) / (fine_n + 1) for k in range(fine_n)]
        prof2, dips2 = dip_train(fine)
        r2 = run_one(f"dips{len(groups) + 1}", prof2, corner, work, ctrl_good="0")
        runs.append((r2, dips2, None if "_error" in r2 else judge_dips(r2["_wave"], dips2)))
    return runs, True


def measure(corner, short=True, workers=4, out_dir=None):
    rows = spec_rows()
    trip_rise_min = rows["trip_rise"]["min"]
    full, cdict = ramp.load_corner(corner)
    T = cdict["temp_C"]
    work = os.path.join(ROOT, "build", BLOCK, "benches", f"ramp_{full}_work")
    out_dir = out_dir or os.path.join(ROOT, "build", BLOCK, "benches")
    t_start = time.time()
    ramp.build()                     # build once before the parallel runs
    fast_set = [10e-6] if short else [3e-6, 10e-6]
    slow_set = [1e-3] if short else [1e-3, 100e-3]
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as ex, ThreadPoolExecutor(max_workers=workers) as exg:
        for tr in fast_set:
            jobs[f"rise_{tr * 1e6:g}us"] = ex.submit(run_one, f"rise_{tr * 1e6:g}us",
                                                    ramp_profile(tr, 300e-6 - tr), full, work)
        for tr in slow_set:
            jobs[f"rise_{tr * 1e3:g}ms"] = ex.submit(run_one, f"rise_{tr * 1e3:g}ms",
                                                    ramp_profile(tr, 0.1e-3 + 0.1 * tr), full, work)
        fg = ex.submit(glitch_search, full, work, exg, DIP_GROUPS, 0 if short else 3)
        if not short:
            ramp.build(stretch=300, dec=1)
            prof = [(0, 0), (20e-6, V_HI), (9e-3, V_HI), (9e-3 + EDGE, DIP_V), (9.04e-3, DIP_V),
                    (9.04e-3 + EDGE, V_HI), (17.5e-3, V_HI)]
            jobs["stretch300"] = ex.submit(run_one, "stretch300", prof, full, work, stretch=300, dec=1)
        res = {k: f.result() for k, f in jobs.items()}
        gl_runs, _ = fg.result()
    meas = []
    info = {"runs": {}, "form": "short (CI)" if short else "full"}
    base = {"corner": full}

    def runinfo(k, r):
        info["runs"][k] = {x: r.get(x) for x in ("wall_s", "npts", "runtime_s", "vce_max", "vce_max_device",
                                                 "rst_n_max_before_release_V", "_error")
                           if x in r}

    # ---- ramps
    judged = {}
    for k, r in res.items():
        runinfo(k, r)
        if "_error" in r or k == "stretch300":
            continue
        ok, notes = judge_ramp(r, r["_wave"], trip_rise_min, need_release=False)
        judged[k] = (ok, notes)
        info["runs"][k]["correct"] = ok
        info["runs"][k]["notes"] = notes
    cond_ramp = (f"T={T} C, trim {ramp.DEFAULTS['TRIM_INIT']}, linear 0 -> 3.3 V, real controller (STRETCH_CYCLES 8000, DEC_CYCLES 16), "
                 f"rst_n 1 pF; correct = rst_n <= 0.3 V until release (no release below trip_rise min "
                 f"{trip_rise_min} V), por_n and good rise (good high below trip_rise min: a WARNING); release not reached in {'300 us' if short else 'these'} runs "
                 "(ID valid only after ~45 ms of enrolment)")
    def tested(keys):
        out = []
        for label, k in keys:
            if k not in judged:
                out.append(f"{label}: aborted ({info['runs'].get(k, {}).get('_error', '?')[-120:]})")
                continue
            ok, notes = judged[k]
            warn = [n for n in notes if n.startswith("WARNING")]
            out.append(f"{label}: " + ("correct" if ok else "NOT correct: " + "; ".join(
                n for n in notes if not n.startswith("good finally"))) + ("; " + "; ".join(warn) if ok and warn else ""))
        return ", ".join(out)

    fk = [(f"{tr * 1e6:g} us", f"rise_{tr * 1e6:g}us") for tr in fast_set]
    ok_fast = [tr for tr, (_, k) in zip(fast_set, fk) if judged.get(k, (False,))[0]]
    meas.append(dict(base, row="ramp_rise_fast", value=(min(ok_fast) * 1e6 if ok_fast else float("nan")),
                     unit="us", bench="ramp:rise_*us", conditions=cond_ramp + f"; tested {tested(fk)}"))
    sk = [(f"{tr * 1e3:g} ms", f"rise_{tr * 1e3:g}ms") for tr in slow_set]
    ok_slow = [tr for tr, (_, k) in zip(slow_set, sk) if judged.get(k, (False,))[0]]
    meas.append(dict(base, row="ramp_rise_slow", value=(max(ok_slow) * 1e3 if ok_slow else float("nan")),
                     unit="ms", bench="ramp:rise_*ms",
                     conditions=cond_ramp + f"; tested {tested(sk)}"
                     + ("; SHORT FORM: the 100 ms ramp is run by the full form only" if short else "")))

    # ---- glitch filter
    allres, tclk, delays = [], [], []
    for k, (r, dips, rd) in enumerate(gl_runs):
        tag = f"dips{k + 1}"
        runinfo(tag, r)
        if "_error" in r or rd is None:
            continue
        allres += rd
        info["runs"][tag]["dips_us_caught"] = [(round(w * 1e6, 3), c) for w, c in rd]
        tp, n = clock_period(r["_wave"], 100e-6)
        if n >= 3:
            tclk.append(tp)
        delays += stretch_delay(r["_wave"], dips, rd)
    ign = sorted(w for w, c in allres if not c)
    cau = sorted(w for w, c in allres if c)
    gl_cond = (f"T={T} C, trim {ramp.DEFAULTS['TRIM_INIT']}, dips 3.3 -> {DIP_V} V with {EDGE * 1e9:g} ns edges (width = flat bottom), "
               f"50 us apart; caught = analog `good` falls (rst_rel = good & ... drops combinationally); the "
               f"controller's good input tied low at bench level (no enrolment: DAC at the trim store, "
               f"hysteresis on); widths 2..170 us in 3 parallel runs"
               + ("; " if short else " then a bisection round; "))
    if ign and cau:
        lo, hi = max(ign), min(cau)
        mono = lo < hi
        val = (lo + hi) / 2 * 1e6 if mono else float("nan")
        gl_cond += (f"longest ignored {lo * 1e6:.3f} us, shortest caught {hi * 1e6:.3f} us, value = midpoint"
                    + ("" if mono else " (NOT monotonic: a shorter dip is caught than a longer ignored one)"))
    else:
        val = float("nan")
        gl_cond += f"no bracket: ignored {[round(w * 1e6, 2) for w in ign]}, caught {[round(w * 1e6, 2) for w in cau]} us"
    meas.append(dict(base, row="glitch_filter_time", value=round(val, 4) if val == val else val, unit="us",
                     bench="ramp:dips", conditions=gl_cond))

    # ---- reset stretch
    st_val = float("nan")
    st_cond = ""
    if tclk and delays:
        tp = float(np.mean(tclk))
        dl = float(np.mean(delays))
        st_val = (dl + (STRETCH - 0.5) * tp) * 1e3
        st_cond = (f"T={T} C, after a brown-out (dip to {DIP_V} V); composed from measured parts: dip end -> "
                   f"good rise {dl * 1e6:.3f} us (mean of {len(delays)}), clock period {tp * 1e6:.4f} us "
                   f"(steady 3.3 V, controller clock running), cnt_done on the {STRETCH}-th clk edge after good: "
                   f"value = delay + ({STRETCH} - 0.5) T +- T/2; the rst_rel -> rst_n level-shifter delay "
                   "(< 1 us) is not included")
        info["clock_period_us"] = tp * 1e6
        info["good_rise_delay_us"] = [x * 1e6 for x in delays]
    r = res.get("stretch300")
    if r is not None and "_error" not in r:
        d = r["_wave"]
        st = ramp.rst_n_state(d["v(rst_n)"], d["v(vdd)"])
        t = d["time"]
        ups = np.nonzero(st[1:] & ~st[:-1])[0] + 1
        t_end_dip = 9.04e-3 + EDGE / 2
        rel2 = [t[i] for i in ups if t[i] > t_end_dip]
        tp2, n2 = clock_period(d, 9.1e-3)
        if rel2 and n2 >= 3:
            meas_300 = rel2[0] - t_end_dip
            st_val = (meas_300 + (STRETCH - 300) * tp2) * 1e3
            st_cond = (f"T={T} C, after a brown-out (40 us dip to {DIP_V} V) with the ID valid; controller built "
                       f"with STRETCH_CYCLES 300, DEC_CYCLES 1; measured dip end -> rst_n release "
                       f"{meas_300 * 1e3:.4f} ms, extrapolated by (8000 - 300) x measured clock period "
                       f"{tp2 * 1e6:.4f} us")
        info["stretch300"] = {"releases_ms": [t[i] * 1e3 for i in ups], "clock_period_us": tp2 * 1e6}
    meas.append(dict(base, row="reset_stretch", value=round(st_val, 4) if st_val == st_val else st_val,
                     unit="ms", bench="ramp:dips" if short else "ramp:stretch300", conditions=st_cond or
                     "not measured (runs aborted)"))

    # ---- vce_max per run
    allruns = dict(res)
    for i, (r, _, _) in enumerate(gl_runs):
        allruns[f"dips{i + 1}"] = r
    for k, r in allruns.items():
        if "_error" in r:
            continue
        meas.append(dict(base, row="vce_max", value=round(r["vce_max"], 4), unit="V", bench=f"ramp:{k}",
                         conditions=f"T={T} C, co-sim run {k} ({r['t_stop'] * 1e3:.4g} ms), every npn13G2 "
                                    f"({r['hbts']}), worst {r['vce_max_device']}"))
    info["total_wall_s"] = round(time.time() - t_start, 1)
    info["aborted"] = {k: r["_error"] for k, r in allruns.items() if "_error" in r}
    out = {"block": BLOCK, "measurements": [m for m in meas if m["value"] == m["value"]], "info": info,
           "not_measured": [m for m in meas if m["value"] != m["value"]]}
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"ramp_{full}.json")
    with open(path, "w") as f:
        json.dump(out, f, indent=1)
    return path, out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="mos_tt")
    ap.add_argument("--short", action="store_true", help="CI form (no 100 ms ramp, composed stretch)")
    ap.add_argument("--ci", action="store_true", help="short form at mos_tt, mos_ss, mos_ff in parallel")
    ap.add_argument("--workers", type=int, default=4, help="parallel ngspice runs per corner")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    corners = ["mos_tt", "mos_ss", "mos_ff"] if a.ci else [a.corner]
    t0 = time.time()
    ramp.build()
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        outs = list(ex.map(lambda c: measure(c, a.short or a.ci, a.workers, a.out), corners))
    bad = 0
    for path, out in outs:
        for m in out["measurements"]:
            print(f"{m['row']:19} {m['corner']:7} {m['value']:10.4f} {m['unit']:3} {m['bench']}")
        for m in out["not_measured"]:
            bad += 1
            print(f"{m['row']:19} {m['corner']:7}  NOT MEASURED: {m['conditions'][-160:]}")
        print("wrote", path, f"({out['info']['total_wall_s']} s)")
    print(f"bench_ramp: total {time.time() - t0:.0f} s", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
