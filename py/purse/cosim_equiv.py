"""Equivalence of ./purse ramp's settings with the tight settings earlier runs used.

./purse ramp (purse.ramp) starts from the unpowered block (uic), bounds the time
step by ramp.TMAX and tries ramp.OPTION_SETS in turn, ramp.TIGHT first. Each
tests/cases profile was run once with ramp.TIGHT alone, uic and the earlier
tmax rule (min(1 us, shortest profile segment / 4, span / 200)); its events and V_CE max are kept in
tests/fixtures/cosim_tight/<profile>_<corner>.json. A run is equivalent when it
has the same rst_n / good / cmp / por_n / rst_rel / id_valid event sequence,
each edge within 1 us or 0.5 % of its time (the larger), and V_CE max within 5 mV.

    python -m purse.cosim_equiv --reference [--jobs N] [PROFILE.csv ...]   # rewrite the fixtures
    python -m purse.cosim_equiv [--jobs N] [PROFILE.csv ...]               # today's settings vs fixtures

The 100 ms slow ramp and the 45 ms hold are not in the set: at the tight settings
each would take hours of one core (docs/benches.md). The short campaign runs every
profile of the set with the bench clock (run_bench; ./purse ramp --clock bench), held
against the same fixtures with each edge within 1 us (compare_bench).
"""
import argparse
import glob
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import ngspice as ng, ramp
from .characterise import write_json

ROOT = ramp.ROOT
CASES = os.path.join(ROOT, "tests", "cases")
FIXTURES = os.path.join(ROOT, "tests", "fixtures", "cosim_tight")
CORNER = "mos_tt"
EDGE_ABS = 1e-6      # s
EDGE_REL = 0.005
VCE_TOL = 5e-3       # V
LONG = {"ramp_slow_100ms.csv", "ramp_fast_10us_45ms.csv"}


def profiles():
    """The valid tests/cases profiles of the equivalence set (bad-input cases excluded)."""
    out = []
    for p in sorted(glob.glob(os.path.join(CASES, "*.csv"))):
        b = os.path.basename(p)
        if b.startswith("ramp_bad_") or b in LONG:
            continue
        out.append(p)
    return out


def fixture_path(profile, corner=CORNER):
    return os.path.join(FIXTURES, f"{os.path.splitext(os.path.basename(profile))[0]}_{corner}.json")


def summary(res):
    keep = ("events", "vce_max", "vce_max_device", "corner", "temp", "trim", "options", "options_failed", "tmax",
            "npts", "cpu_s_last_set", "cpu_s", "sim_ms_per_cpu_s", "t_start", "t_stop", "bench_clock")
    return {k: res[k] for k in keep if k in res}


def compare(ref, res, edge_abs=EDGE_ABS, edge_rel=EDGE_REL):
    """Problems (strings) of res against ref; empty when equivalent."""
    a = [(e["signal"], e["value"]) for e in ref["events"]]
    b = [(e["signal"], e["value"]) for e in res["events"]]
    out = []
    if a != b:
        return [f"event sequence differs: tight {len(a)} events, run {len(b)}; first difference at "
                f"#{next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))}"]
    for e, f in zip(ref["events"], res["events"]):
        tol = max(edge_abs, edge_rel * abs(e["t"]))
        if abs(f["t"] - e["t"]) > tol:
            out.append(f"{e['signal']} -> {e['value']}: {f['t'] * 1e6:.3f} us vs tight {e['t'] * 1e6:.3f} us "
                       f"(tolerance {tol * 1e6:.3f} us)")
    if not abs(res["vce_max"] - ref["vce_max"]) <= VCE_TOL:      # NaN (V_CE not read) fails too
        out.append(f"vce_max {res['vce_max']:.4f} V vs tight {ref['vce_max']:.4f} V (tolerance {VCE_TOL * 1e3:g} mV)")
    return out


def run(profile, options, tag, corner=CORNER, tmax=None, clock="osc"):
    name = f"{tag}_{os.path.splitext(os.path.basename(profile))[0]}"
    res = ramp.simulate(ramp.read_profile(profile), corner, progress=False, name=name, options=options, tmax=tmax,
                        clock=clock, workdir=os.path.join(ROOT, "build", ramp.BLOCK, "work", "cosim_equiv", f"{name}_{corner}"))
    return summary(res)


BENCH_EDGE = 1e-6    # s: every edge of a bench-clock run within this of the full block's


def compare_bench(ref, res):
    """Problems of a bench-clock run against the full block's fixture: the same event
    sequence, each edge within BENCH_EDGE (no relative allowance), V_CE max within VCE_TOL."""
    return compare(ref, res, BENCH_EDGE, 0.0)


def bench_path(profile, out_dir, corner=CORNER):
    return os.path.join(out_dir, f"equiv_{os.path.splitext(os.path.basename(profile))[0]}_{corner}.json")


# Where the ladder of the bench clock's option sets starts later, by profile: the first set aborted
# ("timestep too small" in xbias.xq1 at 32.556 us) on ramp_nonmono in each of the six clean-clone CI
# runs of 06d54e0 to f9ce357 (20-21 Dec, 10.4-14.2 CPU-s each) and the second completed. The set
# that completed runs first; the rest of the ladder is unchanged.
BENCH_FIRST_SET = {"ramp_nonmono": 1}


def run_bench(profile, out_dir, corner=CORNER):
    """One tests/cases profile with the bench clock (the campaign's bench-clock equivalence):
    writes equiv_<profile>_<corner>.json (./purse ramp's summary; complete or absent)."""
    first = BENCH_FIRST_SET.get(os.path.splitext(os.path.basename(profile))[0], 0)
    res = run(profile, ramp.OPTION_SETS_BENCH[first:], "bench", corner=corner, tmax=ramp.TMAX, clock="bench")
    res.update(profile=os.path.relpath(profile, ROOT), clock="bench")
    # the run's V_CE of every npn13G2 is a figure of the vce_max row like any bench's (NaN, failing
    # the row, when the run read none)
    x = res.get("vce_max", float("nan"))
    x = float("nan") if x is None else float(x)
    temp = res.get("temp")
    res["measurements"] = [{"row": "vce_max", "corner": corner, "value": x, "unit": "V",
                            "bench": f"equiv:{os.path.basename(profile)}",
                            "conditions": f"{temp} C, profile {res['profile']} co-simulated on the bench clock, "
                                          f"every npn13G2 of the analog top, worst {res.get('vce_max_device')}"}]
    return write_json(bench_path(profile, out_dir, corner), res)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("profiles", nargs="*")
    ap.add_argument("--reference", action="store_true", help="run the tight settings and rewrite the fixtures")
    ap.add_argument("--jobs", type=int, default=max(1, ng.cores() - 1))
    ap.add_argument("--tmax", type=float, help="maximum time step in s (default: ramp.TMAX rule)")
    ap.add_argument("--tag", default=None, help="work-folder tag")
    ap.add_argument("--clock", default="osc", choices=ramp.CLOCKS,
                    help="the controller's clock: the block's oscillator, or the bench clock (purse.bench_osc)")
    a = ap.parse_args(argv)
    profs = [os.path.abspath(p) for p in a.profiles] or profiles()
    ramp.build()
    opts, tag = (ramp.TIGHT, "tight") if a.reference else (None, "ladder")
    tag = a.tag or (tag + ("_bench" if a.clock == "bench" else ""))

    def one(p):
        try:
            return p, run(p, opts, tag, tmax=a.tmax, clock=a.clock), None
        except (ramp.RunError, ramp.InputError) as e:
            return p, None, str(e).splitlines()[0]
    bad = 0
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        for p, res, err in ex.map(one, profs):
            b = os.path.basename(p)
            if err:
                bad += 1
                print(f"{b}: FAILED {err}")
                continue
            rate = f"{res['sim_ms_per_cpu_s']:.4g} ms per CPU-s"
            if a.reference:
                os.makedirs(FIXTURES, exist_ok=True)
                with open(fixture_path(p), "w") as f:
                    json.dump(dict(res, profile=os.path.relpath(p, ROOT)), f, indent=1)
                print(f"{b}: {len(res['events'])} events, vce_max {res['vce_max']:.4f} V, {rate} -> {fixture_path(p)}")
                continue
            fx = fixture_path(p)
            if not os.path.isfile(fx):
                bad += 1
                print(f"{b}: no tight fixture {fx}")
                continue
            probs = compare(json.load(open(fx)), res)
            bad += bool(probs)
            print(f"{b}: {'equivalent' if not probs else 'NOT equivalent'} ({res['options']}; {rate})"
                  + "".join(f"\n  {x}" for x in probs))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
