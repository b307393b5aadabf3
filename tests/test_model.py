"""Behavioural model blocks/purse_sup3v3/views/purse_sup3v3.v in Icarus
(iverilog -g2012) on the supply profiles of tests/cases/, against

  (a) the spec-derived expected edges, computed here in Python from the
      profile and the model parameters of purse_sup3v3_params.vh (regenerated
      by gen_model_params.py into a temporary folder: measured mos_tt results
      when present, the spec's typ values otherwise).  Tolerance TOL_REF_NS =
      1 us: both sides are the same idealised behaviour (comparators, a
      restarting-timer glitch filter on the fall, a fixed delay on the rise, a clock started at power-good), they
      differ only by the testbench's steps of the rail (<= 2 mV and <= 0.5 us:
      a crossing is late by < 0.5 us);
  (b) the transistor-level co-simulation (`./purse ramp`, py/purse/ramp.py)
      when its JSON for the same case exists under build/ (any
      build/**/*.json with "events" and "profile" ending in the case name),
      with the model re-run at the JSON's trim code and stretch cycles.
      Tolerance per edge: T_GLITCH + 5 % of the time since the preceding
      co-simulated edge (of rst_n or good; the profile start for the first),
      + one clock period T_CLK on an rst_n release (the stretch counts clock
      edges: +-1 period on the phase of the RC clock).  The 5 % term covers
      the clock period of the transistor-level timebase against T_CLK on a
      stretch, and the crossing time of a slow ramp against a few mV of trip
      difference between the DC bench and the transient.  The glitch term: the model's filter is a
      restarting timer of exactly T_GLITCH, the silicon's an integrator
      whose delay depends on the overdrive (H11: 4..16 us) plus ~1 us of
      comparator delay.  The 10 us ramp is the short campaign's
      co-simulated start-up (build/purse_sup3v3/short/startup_mos_tt.json);
      JSONs of other profiles are compared when present.  Circuit edges of
      `good` that miss a figure on the unmet list (a false brown-out or a
      false good) are left out of the comparison while listed.

The stretch and the enrolment are shortened for (a) (STRETCH_CYCLES = 4,
ENROL_CYCLES = 2, as `./purse ramp --stretch-cycles`), so that reset releases
inside the sub-ms profiles; everything else is the generated defaults.

The comparison can fail: a planted trip_fall 100 mV low misses the 20 us dip
to 2.97 V of dips_depths.csv (test_planted_trip_fall_caught).  Also: the
serial frame (id_valid, id_ok, trim, ID) for two seeds differs and one seed is
reproducible; a serial trim write and a trim search land in the frame / store.
Run: build/venv/bin/python -m pytest tests/test_model.py   (~5 s)
"""
import bisect
import glob
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from purse import campaign, spec as specmod, unmet

VIEWS = os.path.join(ROOT, "blocks", "purse_sup3v3", "views")
RTL = os.path.join(ROOT, "blocks", "purse_sup3v3", "rtl")
MODEL = os.path.join(VIEWS, "purse_sup3v3.v")
TB = os.path.join(VIEWS, "tb", "tb_model.sv")
GEN = os.path.join(VIEWS, "gen_model_params.py")
CASES_DIR = os.path.join(ROOT, "tests", "cases")
CASES = sorted(os.path.basename(p) for p in glob.glob(os.path.join(CASES_DIR, "*.csv"))
               if not os.path.basename(p).startswith("ramp_bad_"))
TEST_STRETCH = 4
TEST_ENROL = 2
TOL_REF_NS = 1000.0
TRIM_CLAMPED = 64 * 16 + (2000 & 63)   # write {31, 16}: T clamped to 16


def lin(v):
    """Trim store {T, F} -> DAC current in fine LSBs (the model's lin())."""
    return 32 * min(v >> 6, 16) + (v & 63)
EPS_NS = 1e-3          # 1 ps: search strictly after a crossing



# ------------------------------------------------------------------ helpers
def read_csv(path):
    """[(t_ns, v)] of a time_s,vdd_v profile (header and # comments allowed)."""
    pts = []
    for line in open(path):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        a, b = line.split(",")
        try:
            pts.append((float(a) * 1e9, float(b)))
        except ValueError:
            continue                                   # header
    return pts


def read_params(vh):
    p = {}
    for m in re.finditer(r"`define PURSE_(\w+)[ \t]+(\S+)", open(vh).read()):
        v = m.group(2)
        p[m.group(1)] = float(v) if re.search(r"[.e]", v) else int(v)
    return p


@pytest.fixture(scope="module")
def gen(tmp_path_factory):
    d = tmp_path_factory.mktemp("model")
    vh = d / "purse_sup3v3_params.vh"
    r = subprocess.run([sys.executable, GEN, "--out", str(vh)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return {"dir": d, "params": read_params(str(vh)), "cache": {}}


def compile_tb(gen, **over):
    key = tuple(sorted(over.items()))
    if key in gen["cache"]:
        return gen["cache"][key]
    exe = gen["dir"] / f"tb_{len(gen['cache'])}.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(exe), "-I", str(gen["dir"]), "-I", VIEWS, "-I", RTL, "-s", "tb_model"]
    cmd += [f"-Ptb_model.{k}={v}" for k, v in over.items()]
    r = subprocess.run(cmd + [TB, MODEL], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    gen["cache"][key] = str(exe)
    return str(exe)


def run_profile(gen, pts, **over):
    """Model events {signal: [(t_ns, value, vdd)]} on a profile [(t_ns, v)]."""
    exe = compile_tb(gen, **over)
    prof = gen["dir"] / f"prof_{abs(hash(tuple(pts)))}.txt"
    prof.write_text("".join(f"{t:.6f} {v:.6f}\n" for t, v in pts))
    r = subprocess.run(["vvp", "-n", exe, f"+profile={prof}"], capture_output=True, text=True)
    assert r.returncode == 0 and "END" in r.stdout, r.stdout + r.stderr
    ev = {"rst_n": [], "good": [], "id_valid": [], "por_n": []}
    for line in r.stdout.splitlines():
        f = line.split()
        if f and f[0] == "EV":
            ev[f[2]].append((float(f[1]), f[3], float(f[4])))
    return ev


def edges(ev, init=None):
    """[(t, 0|1)] changes of the defined value (x stretches skipped); init:
    the value before the first event (None: the first event sets it)."""
    out, cur = [], init
    for t, v, _ in ev:
        if v not in ("0", "1"):
            continue
        if cur is not None and v != cur:
            out.append((t, int(v)))
        cur = v
    return out


def compare(model, ref, tol, what):
    """Problems (empty = agree): same number and direction of edges, times within tol(t, value)."""
    probs = []
    if [v for _, v in model] != [v for _, v in ref]:
        probs.append(f"{what}: edge sequence differs: model {fmt(model)} vs expected {fmt(ref)}")
        return probs
    for (tm, v), (tr, _) in zip(model, ref):
        if abs(tm - tr) > tol(tr, v):
            probs.append(f"{what}: edge to {v} at {tm / 1e3:.3f} us, expected {tr / 1e3:.3f} us "
                         f"(tolerance {tol(tr, v) / 1e3:.3f} us)")
    return probs


def fmt(e):
    return "[" + ", ".join(f"{t / 1e3:.2f}us:{v}" for t, v in e) + "]"


# ------------------------------------------------ spec-derived expectation
class Pwl:
    def __init__(self, pts):
        self.t = [p[0] for p in pts]
        self.v = [p[1] for p in pts]

    def at(self, t):
        i = bisect.bisect_right(self.t, t) - 1
        if i < 0:
            return self.v[0]
        if i >= len(self.t) - 1:
            return self.v[-1]
        t0, t1, v0, v1 = self.t[i], self.t[i + 1], self.v[i], self.v[i + 1]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def next_time(self, t, cond_above, level):
        """First time >= t where (vdd > level) == cond_above, or None."""
        if (self.at(t) > level) == cond_above:
            return t
        i = max(bisect.bisect_right(self.t, t) - 1, 0)
        for k in range(i, len(self.t) - 1):
            t0, t1, v0, v1 = self.t[k], self.t[k + 1], self.v[k], self.v[k + 1]
            if (v1 > level) != cond_above or v1 == v0:
                continue
            tc = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            return max(tc, t)
        return None


def expected(pts, p, stretch, enrol, trim=None):
    """Expected (good edges, rst_n edges) from the spec behaviour (model header)."""
    w = Pwl(pts)
    tend = pts[-1][0]
    shift = (lin(p["TRIM_INIT"] if trim is None else trim) - lin(p["TRIM_CAL"])) * p["TRIM_LSB_V"]
    tf, tr, tg, vpor = p["TRIP_FALL_V"] + shift, p["TRIP_RISE_V"] + shift, p["T_GLITCH_NS"], p["V_POR_V"]
    tclk = p["T_CLK_NS"]
    # power-good intervals
    por_iv, t = [], pts[0][0]
    while t is not None and t < tend:
        a = w.next_time(t, True, vpor - 1e-12)
        if a is None or a >= tend:
            break
        b = w.next_time(a + EPS_NS, False, vpor - 1e-12)
        por_iv.append((a, b if b is not None else float("inf")))
        t = b
    # filtered comparator (restarting timer, hysteresis, cleared by power-good loss)
    good = []
    for a, b in por_iv:
        g, t = 0, a
        while t < min(b, tend):
            thr = tf if g else tr
            ts = w.next_time(t, not g, thr)
            if ts is None or ts >= min(b, tend):
                break
            te = w.next_time(ts + EPS_NS, bool(g), thr)
            te = float("inf") if te is None else te
            dly = tg if g else p["T_RISE_NS"]
            if ts + dly <= min(te, b):
                g = 1 - g
                good.append((ts + dly, g))
                t = ts + dly
            elif b < te:
                break
            else:
                t = te
        if g and b < tend:
            good.append((b, 0))
    good = [e for e in good if e[0] <= tend]
    good_at = lambda t: next((v for tt, v in reversed(good) if tt <= t), 0)
    # controller: clock edges within each power-good interval, RTL counter semantics
    rst, cur = [], 0
    for a, b in por_iv:
        g_s1 = cnt_done = enrolling = id_valid = 0
        scnt = ecnt = 0
        evs = [(a + tclk / 2 + k * tclk, "clk") for k in range(int((min(b, tend) - a) / tclk) + 2)]
        evs += [(t, "gfall") for t, v in good if v == 0 and a <= t < b]
        evs += [(t, "grise") for t, v in good if v == 1 and a <= t < b]
        evs.sort(key=lambda e: (e[0], e[1] != "gfall"))
        for t, kind in evs:
            if t >= min(b, tend):
                break
            gd = good_at(t)
            if kind == "clk":
                if gd or enrolling:
                    n_g_s1 = 1
                    if g_s1 and not cnt_done:
                        if scnt == stretch - 2:
                            cnt_done = 1
                        scnt += 1
                    en_old = enrolling
                    if enrolling:
                        ecnt += 1
                        if ecnt >= enrol:
                            enrolling, id_valid = 0, 1
                    elif g_s1 and not id_valid:
                        enrolling, ecnt = 1, 0
                    g_s1 = n_g_s1
                    if en_old and not enrolling and not gd:
                        g_s1 = scnt = cnt_done = 0
                else:
                    if enrolling:                       # (not reached: handled above)
                        pass
                    elif g_s1 == 0 and not id_valid:
                        pass
            elif kind == "gfall" and not enrolling:
                g_s1 = scnt = cnt_done = 0
            rel = int(gd and cnt_done and id_valid)
            if rel != cur:
                rst.append((t, rel))
                cur = rel
        if cur and b < tend:
            rst.append((b, 0))
            cur = 0
    return good, rst


# -------------------------------------------------------------------- tests
@pytest.mark.parametrize("case", CASES)
def test_model_vs_spec_expectation(gen, case):
    pts = read_csv(os.path.join(CASES_DIR, case))
    p = gen["params"]
    ev = run_profile(gen, pts, STRETCH_CYCLES=TEST_STRETCH, ENROL_CYCLES=TEST_ENROL)
    g_ref, r_ref = expected(pts, p, TEST_STRETCH, TEST_ENROL)
    tol = lambda t, v: TOL_REF_NS
    probs = compare(edges(ev["good"]), g_ref, tol, "good") + compare(edges(ev["rst_n"]), r_ref, tol, "rst_n")
    assert not probs, "\n".join(probs)
    # rst_n is x only below vdd_rst_hold (it may be high below the falling
    # trip: inside a dip shorter than the glitch filter)
    for t, v, vdd in ev["rst_n"]:
        assert not (v == "x" and vdd >= p["VDD_RST_HOLD_V"] + 1e-6), (case, t, vdd)


def test_planted_trip_fall_caught(gen):
    """trip_fall 100 mV low: the 20 us dip to 2.97 V is no longer a brown-out."""
    pts = read_csv(os.path.join(CASES_DIR, "dips_depths.csv"))
    p = gen["params"]
    ev = run_profile(gen, pts, STRETCH_CYCLES=TEST_STRETCH, ENROL_CYCLES=TEST_ENROL,
                     TRIP_FALL_V=round(p["TRIP_FALL_V"] - 0.1, 6))
    _, r_ref = expected(pts, p, TEST_STRETCH, TEST_ENROL)
    probs = compare(edges(ev["rst_n"]), r_ref, lambda t, v: TOL_REF_NS, "rst_n")
    assert probs and "sequence differs" in probs[0], probs


def test_planted_glitch_time_caught(gen):
    """Glitch filter 2x too long: the 10 us dip to 2.85 V is missed."""
    pts = read_csv(os.path.join(CASES_DIR, "dips_2v85.csv"))
    p = gen["params"]
    ev = run_profile(gen, pts, STRETCH_CYCLES=TEST_STRETCH, ENROL_CYCLES=TEST_ENROL,
                     T_GLITCH_NS=2 * p["T_GLITCH_NS"])
    _, r_ref = expected(pts, p, TEST_STRETCH, TEST_ENROL)
    assert compare(edges(ev["rst_n"]), r_ref, lambda t, v: TOL_REF_NS, "rst_n")


def cosim_jsons():
    out = []
    for path in glob.glob(os.path.join(ROOT, "build", "**", "*.json"), recursive=True):
        try:
            d = json.load(open(path))
        except (OSError, ValueError):
            continue
        if isinstance(d, dict) and isinstance(d.get("events"), list) and d.get("profile") \
                and os.path.basename(d["profile"]) in CASES and d.get("corner", "mos_tt") == "mos_tt":
            out.append((path, d))
    return out


def rtl_enrol_cycles(dec):
    """Upper bound of the RTL enrolment (ctrl header): 112 decisions x (DEC+1),
    2 x 8 encode cycles, DEC settle cycles, one start cycle."""
    return 112 * (dec + 1) + 16 + dec + 1


def enrol_windows(events, tclk):
    """[(a, b)] enrolment windows from [(t_ns, signal, value)]: from the first
    good rise that stays high >= tclk (a clock edge then certainly saw it) to
    the id_valid rise or the power-good (por_n) fall."""
    evs = sorted(events)
    out, t_next = [], -1.0
    for n, (t, sig, v) in enumerate(evs):
        if sig != "good" or v != 1 or t < t_next:
            continue
        t_fall = next((x[0] for x in evs[n + 1:] if x[1] == "good" and x[2] == 0), float("inf"))
        if t_fall - t < tclk:
            continue
        end = next((x[0] for x in evs[n + 1:] if x[1:] in (("id_valid", 1), ("por_n", 0))), float("inf"))
        out.append((t, end))
        # after a valid ID the next enrolment comes only after a power-good loss
        t_next = next((x[0] for x in evs if x[0] >= end and x[1:] == ("por_n", 0)), float("inf"))
    return out


def unmask(es, windows):
    return [(t, v) for t, v in es if not any(a < t < b for a, b in windows)]


def listed_false_edges(d):
    """Indices (into d["events"]) of the circuit's good edges that miss a figure on the unmet
    list, each with the edge that undoes it: a fall above good_fall_vdd's max (a false
    brown-out) and the rise after it, a rise below good_rise_vdd's min (a false good) and the
    fall after it. The model meets the spec, so it is not expected to follow these while
    they are listed; unlisted, they are compared (and fail)."""
    spec = specmod.load(os.path.join(ROOT, "spec", "purse_sup3v3.yaml"))
    corner = d.get("corner", "mos_tt")
    listed = {(e["row"], e["corner"]) for e in unmet.load(spec) if e["view"] == "schematic"}
    fall_max = spec["rows"]["good_fall_vdd"]["max"]
    rise_min = spec["rows"]["good_rise_vdd"]["min"]
    good = [i for i, e in enumerate(d["events"]) if e["signal"] == "good"][1:]
    out, k = set(), 0
    while k < len(good):
        e = d["events"][good[k]]
        false = ((e["value"] == 0 and e["vdd"] > fall_max and ("good_fall_vdd", corner) in listed)
                 or (e["value"] == 1 and e["vdd"] < rise_min and ("good_rise_vdd", corner) in listed))
        if false:
            out |= set(good[k:k + 2])
            k += 2
        else:
            k += 1
    return out


def check_vs_cosim(gen, path, d):
    drop = listed_false_edges(d)
    d = dict(d, events=[e for i, e in enumerate(d["events"]) if i not in drop])
    case = os.path.basename(d["profile"])
    pts = read_csv(os.path.join(CASES_DIR, case))
    p = gen["params"]
    ev = run_profile(gen, pts, STRETCH_CYCLES=int(d.get("stretch_cycles", 8000)),
                     ENROL_CYCLES=rtl_enrol_cycles(int(d.get("dec_cycles", 16))),
                     TRIM_INIT=int(d.get("trim", p["TRIM_INIT"])))
    sim = {s: [] for s in ("rst_n", "good")}
    for e in d["events"]:
        if e["signal"] in sim:
            sim[e["signal"]].append((e["t"] * 1e9, str(e["value"]), e.get("vdd", 0.0)))
    hold = p["VDD_RST_HOLD_V"]
    sim["rst_n"] = [e for e in sim["rst_n"] if e[2] >= hold]   # rst_n undefined below the hold level
    r_sim, g_sim = edges(sim["rst_n"], init="0"), edges(sim["good"])
    # during the enrolment the comparator is the controller's null detector
    # (hysteresis off, DAC stepping): `good` toggles with the measurement, not
    # with the rail.  Each side's good edges inside its own enrolment window
    # (after the enrolment-starting rise, before id_valid rises) are left out.
    sim_ev = [(e["t"] * 1e9, e["signal"], int(e["value"])) for e in d["events"]]
    mod_ev = [(t, sig, int(v)) for sig in ("good", "id_valid", "por_n") for t, v, _ in ev[sig] if v in "01"]
    g_sim = unmask(g_sim, enrol_windows(sim_ev, p["T_CLK_NS"]))
    g_mod = unmask(edges(ev["good"]), enrol_windows(mod_ev, p["T_CLK_NS"]))
    marks = sorted([pts[0][0]] + [t for t, _ in r_sim + g_sim])

    def tol(t, v, release):
        prev = max([m for m in marks if m < t] or [pts[0][0]])
        return p["T_GLITCH_NS"] + 0.05 * (t - prev) + (p["T_CLK_NS"] if release and v == 1 else 0.0)
    return compare(edges(ev["rst_n"]), r_sim, lambda t, v: tol(t, v, True), f"{case} rst_n vs {path}") + \
        compare(g_mod, g_sim, lambda t, v: tol(t, v, False), f"{case} good vs {path}")


def test_model_vs_cosim(gen):
    """Against every co-simulation of a tests/cases profile at mos_tt the short campaign made
    (make benches-short, run by make test first: the start-up with the block's own oscillator,
    ramp_fast_10us_800us.csv, and every profile of the equivalence set on the bench clock)
    and against the full block's tight fixtures (tests/fixtures/cosim_tight). A profile on
    which the model disagrees is a listed miss (the unmet list's `cases`, check
    model_vs_cosim); a listed profile that agrees now fails."""
    from purse import spec as specmod, unmet
    try:
        campaign.results(full=False)          # present, fresh, no bench failed
    except RuntimeError as e:
        pytest.fail(str(e))
    out = os.path.join(campaign.out_dir(False), "startup_mos_tt.json")
    found = [(p, d) for p, d in cosim_jsons() if os.path.dirname(p) == campaign.out_dir(False)]
    assert any(path == out for path, _ in found), found
    for p in sorted(glob.glob(os.path.join(ROOT, "tests", "fixtures", "cosim_tight", "*.json"))):
        found.append((p, json.load(open(p))))
    results = {}
    for path, d in found:
        case = os.path.basename(d["profile"])
        results[case] = "; ".join(filter(None, [results.get(case, "")] + check_vs_cosim(gen, path, d)))
    print("\n".join(f"{k}: {v or 'agrees'}" for k, v in sorted(results.items())))
    spec = specmod.load(os.path.join(ROOT, "spec", "purse_sup3v3.yaml"))
    probs = unmet.case_problems("model_vs_cosim", results, unmet.load_cases(spec))
    assert not probs, "\n".join(probs)


def test_cosim_compare_catches_disagreement(gen):
    """The co-simulation comparison itself can fail: a synthetic ./purse ramp
    JSON (the 100 ms ramp, DEC_CYCLES 1, STRETCH_CYCLES 4: release ~5.7 ms
    after `good`) agrees when its edges are the expected ones and is flagged
    when its rst_n release is 1 ms late (tolerance there ~0.3 ms)."""
    case = "ramp_slow_100ms.csv"
    pts = read_csv(os.path.join(CASES_DIR, case))
    p = gen["params"]
    good, rst = expected(pts, p, 4, rtl_enrol_cycles(1))
    assert [v for _, v in rst] == [1]
    mk = lambda sig, e, dt: [{"t": (t + dt) / 1e9, "signal": sig, "value": v, "vdd": 3.3} for t, v in e]
    base = [{"t": 0.0, "signal": "rst_n", "value": 0, "vdd": 0.0}, {"t": 0.0, "signal": "good", "value": 0, "vdd": 0.0}]
    d = {"profile": case, "stretch_cycles": 4, "dec_cycles": 1, "trim": p["TRIM_INIT"],
         "events": base + mk("good", good, 0.0) + mk("rst_n", rst, 0.0)}
    assert not check_vs_cosim(gen, "synthetic", d)
    d["events"] = base + mk("good", good, 0.0) + mk("rst_n", rst, 1e6)
    probs = check_vs_cosim(gen, "synthetic", d)
    assert len(probs) == 1 and "rst_n" in probs[0], probs


# ------------------------------------------------------------ serial port
def run_serial(gen, seed, trim=300, vsearch_mv=3000):
    exe = compile_tb(gen, SEED=seed, STRETCH_CYCLES=TEST_STRETCH, ENROL_CYCLES=TEST_ENROL)
    r = subprocess.run(["vvp", "-n", exe, "+serial", f"+trim={trim}", f"+vsearch={vsearch_mv}"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    frames = [int(l.split()[1], 16) for l in r.stdout.splitlines() if l.startswith("FRAME")]
    m = re.search(r"TRIM (\d+) RST_N (\S)", r.stdout)
    assert len(frames) == 2 and m, r.stdout
    return frames, int(m.group(1)), m.group(2)


def fields(frame):
    assert (frame >> 92) == ((frame >> 91) & 1), "id_ok differs from id_valid in the model"
    return frame >> 92, (frame >> 80) & 0x7FF, frame & ((1 << 80) - 1)


def mgray_words():
    return {int(w, 2) for w in re.findall(r"= 5'b([01]{5});", open(os.path.join(RTL, "mgray_table.vh")).read())}


def test_serial_frame_seeds(gen):
    p = gen["params"]
    (f1, f1b), trim1, rst1 = run_serial(gen, 1)
    (f1r, _), _, _ = run_serial(gen, 1)
    (f2, _), _, _ = run_serial(gen, 2)
    v1, t1, id1 = fields(f1)
    v2, t2, id2 = fields(f2)
    assert v1 == 1 and v2 == 1
    assert t1 == p["TRIM_INIT"] and t2 == p["TRIM_INIT"]
    assert f1 == f1r, "same seed must give the same frame"
    assert id1 != id2, "two seeds gave the same ID"
    hd = bin(id1 ^ id2).count("1")
    assert 15 <= hd <= 65, f"inter-seed HD {hd}/80 far from 40"
    words = mgray_words()
    for k in range(16):
        assert (id1 >> (5 * k)) & 31 in words and (id2 >> (5 * k)) & 31 in words
    # serial write lands in the frame, ID untouched
    vb, tb_, idb = fields(f1b)
    assert (vb, tb_, idb) == (1, 300, id1)
    # trim search at 3.000 V finds the calibrated code; rst_n held during it
    assert lin(trim1) == lin(p["TRIM_CAL"]) and rst1 == "0"     # same DAC current ({9, 0} = {8, 32})


def test_trim_search_and_clamp(gen):
    p = gen["params"]
    _, code, _ = run_serial(gen, 1, trim=2000, vsearch_mv=3030)
    # the search resolves one LSB: +30 mV is 30 mV / LSB fine LSBs, to within one
    assert abs(lin(code) - (lin(p["TRIM_CAL"]) + 0.030 / p["TRIM_LSB_V"])) <= 1, code
    (_, fw), _, _ = run_serial(gen, 1, trim=2000)
    assert fields(fw)[1] == TRIM_CLAMPED                   # write {31, 16} clamped to {16, 16}


# ------------------------------------------------------- parameter source
def test_params_sources(tmp_path):
    vh = tmp_path / "p.vh"
    subprocess.run([sys.executable, GEN, "--out", str(vh), "--spec-only"], check=True, capture_output=True)
    text = vh.read_text()
    assert "from the spec's typ values (no measured mos_tt results found)" in text
    assert read_params(str(vh))["TRIP_FALL_V"] == 3.0
    res = tmp_path / "res"
    res.mkdir()
    (res / "dc_mos_tt.json").write_text(json.dumps({"measurements": [
        {"row": "trip_fall", "corner": "mos_tt", "value": 3.004, "unit": "V", "conditions": "trim code 290, 27 C"},
        {"row": "trip_fall", "corner": "mos_ss", "value": 2.99, "unit": "V"},
        {"row": "hysteresis", "corner": "mos_tt", "value": 88.0, "unit": "mV"},
        {"row": "glitch_filter_time", "corner": "mos_tt", "value": 9.5, "unit": "us"}],
        "raw": {"code_trim": 290}}))
    subprocess.run([sys.executable, GEN, "--out", str(vh), "--results-dir", str(res)], check=True,
                   capture_output=True)
    q = read_params(str(vh))
    text = vh.read_text()
    assert "measured mos_tt results" in text
    assert q["TRIP_FALL_V"] == 3.004 and abs(q["TRIP_RISE_V"] - 3.092) < 1e-9
    assert q["T_GLITCH_NS"] == 9500.0 and q["TRIM_CAL"] == 290
    assert re.search(r"PURSE_T_CLK_NS .*spec typ of reset_stretch", text)


def test_listed_false_edges_only_while_listed():
    """The co-simulation's false brown-out (a good fall above good_fall_vdd's max) is left out
    of the comparison only while (good_fall_vdd, corner) is on the unmet list; an edge 1 mV
    inside the limit is compared."""
    spec = specmod.load(os.path.join(ROOT, "spec", "purse_sup3v3.yaml"))
    fmax = spec["rows"]["good_fall_vdd"]["max"]
    ev = lambda vf, corner: {"corner": corner, "events": [
        {"t": 0.0, "signal": "good", "value": 0, "vdd": 0.0}, {"t": 1e-5, "signal": "good", "value": 1, "vdd": 3.3},
        {"t": 2e-5, "signal": "good", "value": 0, "vdd": vf}, {"t": 3e-5, "signal": "good", "value": 1, "vdd": 3.3}]}
    listed = {e["corner"] for e in unmet.load(spec) if e["row"] == "good_fall_vdd" and e["view"] == "schematic"}
    assert "mos_tt" in listed
    assert listed_false_edges(ev(fmax + 0.001, "mos_tt")) == {2, 3}
    assert listed_false_edges(ev(fmax - 0.001, "mos_tt")) == set()
    assert listed_false_edges(ev(fmax + 0.001, "mos_sf")) == set()        # not listed there


# ---------------------------------------- parameter source: garbled results, order (issue 32)
def _gen(res_dir, out):
    return subprocess.run([sys.executable, GEN, "--out", str(out), "--results-dir", str(res_dir)],
                          capture_output=True, text=True)


def _dc_cond(t):
    """The condition string bench_dc writes on a trip row (py/purse/bench_dc.py rows())."""
    return f"trim code 290 (SAR at 3.0 V, 27 C), {t} C, closed-loop op (VDD servoed to the threshold)"


@pytest.mark.parametrize("temps", [(-40, 27, 125), (27, -40, 125), (125, -40, 27)])
def test_params_27c_record_in_any_order(tmp_path, temps):
    """A trip row measured at three temperatures (as the full campaign's DC bench writes
    them, every condition naming the trim's own 27 C): the model takes the 27 C record,
    whichever place it has."""
    val = {-40: 2.990, 27: 3.004, 125: 3.012}
    res = tmp_path / "res"
    res.mkdir()
    (res / "dc_mos_tt.json").write_text(json.dumps({"raw": {"code_trim": 290}, "measurements": [
        {"row": "trip_fall", "corner": "mos_tt", "value": val[t], "unit": "V", "conditions": _dc_cond(t)}
        for t in temps]}))
    vh = tmp_path / "p.vh"
    r = _gen(res, vh)
    assert r.returncode == 0, r.stderr
    assert read_params(str(vh))["TRIP_FALL_V"] == 3.004


@pytest.mark.parametrize("name,text,word", [
    ("full_mos_tt.json", "", "not readable as JSON"),                                  # empty
    ("full_mos_tt.json", '{"measurements": [{"row": "vdd_rst_hold", "corn', "not readable as JSON"),   # truncated
    ("full_mos_tt.json", "[1, 2]", "not a results object"),
    ("full_mos_tt.json", '{"measurements": {"row": "vdd_rst_hold"}}', "'measurements' is not a list"),
    ("full_mos_tt.json", '{"measurements": [{"row": "vdd_rst_hold", "corner": "mos_tt", "unit": "V"}]}',
     "needs row, corner, value and unit"),
    ("full_mos_tt.json", '{"measurements": [{"row": "vdd_rst_hold", "corner": "mos_tt", "value": 0.6}]}',
     "needs row, corner, value and unit"),
    ("full_mos_tt.json", '{"measurements": [{"row": "vdd_rst_hold", "corner": "mos_tt", "value": "0.6", "unit": "V"}]}',
     "is not a number"),
    ("full_mos_tt.json", '{"measurements": [{"row": "vdd_rst_hold", "corner": "mos_tt", "value": NaN, "unit": "V"}]}',
     "vdd_rst_hold at mos_tt could not be measured (NaN)"),
    ("dc_mos_tt.json", '{"measurements": []}', "raw.code_trim"),
    ("dc_mos_tt.json", '{"measurements": [], "raw": {"code_trim": "290"}}', "raw.code_trim"),
])
def test_params_garbled_result_fails(tmp_path, name, text, word):
    """A results file that cannot be read, or holds a record without its value or unit, a
    value not a number, a used figure that could not be measured, or a DC result without
    its trim code: the generator stops with the file's name, never writing the spec's typ
    in its place. The folder without that file generates."""
    res = tmp_path / "res"
    res.mkdir()
    (res / "cpu.json").write_text('{"dc_mos_tt.json": 600.0}')          # not a results file: no measurements
    vh = tmp_path / "p.vh"
    assert _gen(res, vh).returncode == 0
    (res / name).write_text(text)
    r = _gen(res, vh)
    assert r.returncode != 0 and name in r.stderr and word in r.stderr, r.stderr


def test_params_nan_not_used_is_no_fault(tmp_path):
    """NaN at another temperature than the one taken, or on a row the model does not use, is
    not the model's figure: it generates from the 27 C record."""
    res = tmp_path / "res"
    res.mkdir()
    (res / "dc_mos_tt.json").write_text(json.dumps({"raw": {"code_trim": 290}, "measurements": [
        {"row": "trip_fall", "corner": "mos_tt", "value": float("nan"), "unit": "V", "conditions": _dc_cond(-40)},
        {"row": "trip_fall", "corner": "mos_tt", "value": 3.004, "unit": "V", "conditions": _dc_cond(27)},
        {"row": "vce_max", "corner": "mos_tt", "value": float("nan"), "unit": "V"}]}))
    vh = tmp_path / "p.vh"
    r = _gen(res, vh)
    assert r.returncode == 0, r.stderr
    assert read_params(str(vh))["TRIP_FALL_V"] == 3.004
