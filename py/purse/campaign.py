"""Run the benches of purse_sup3v3 in one process pool and merge their results.

Short form (CI, `make test`): the DC trip and noise bench at all five MOS corners
and -40, 27 and 125 C (DC_CORNERS, as in the full form); the full-block transient
bench, the co-simulated start-up with the controller (purse.bench_startup), the
oscillator bench (purse.bench_osc) and the supply-profile benches on its bench
clock (purse.bench_ramp: rise, glitch) at mos_tt, mos_ss, mos_ff (each at its spec
temperature and 27 C); a 20-die fixed-seed Monte Carlo of the trip; die 0's enrolment
at transistor level and by the DC method (ENROL_SHORT), and the circuit faults' DC
runs (purse.faults; tests/test_faults.py reuses them). Full form (`make`): every bench
at all five MOS corners (the transients at each corner's temperature), the direct
8000-period stretch as a bench of its own, 60 dies, die 1 enrolled both ways too, and
die 0 also enrolled through the controller at 3.15 and 3.6 V (ENROL_FULL).

A bench whose result file is newer than every input it depends on (netlists,
Python modules) and whose corners are the spec's present corners is not run
again, so reruns are incremental; every result file is complete or absent
(written by rename). A bench that fails makes the campaign exit 1 and is named
in the merged results ("failed"); nothing downstream runs it again.

    python -m purse.campaign [--full] [--jobs N]
"""
import argparse
import functools
import glob
import importlib.util
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import bench_dc, bench_full, bench_mc, bench_osc, bench_ramp, bench_startup, characterise, check, cosim
from . import cosim_equiv, ngspice, ramp, speedref
from . import spec as specmod

ROOT = bench_dc.ROOT
BLOCK = bench_dc.BLOCK
SHORT_CORNERS = ("mos_tt", "mos_ss", "mos_ff")
FULL_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
# The DC trip bench runs at every corner and temperature of the full form in both forms (-40, 27 and
# 125 C at each of the five MOS corners: some 100-230 CPU-s a corner), so that a convergence failure
# at any of them fails CI; the transients of the short form stay at SHORT_CORNERS.
DC_CORNERS = FULL_CORNERS
MC_SEED = 1
MC_DIES = {"short": 20, "full": 60}
# The enrolment of Monte Carlo dies of base seed MC_SEED at transistor level and by the DC method
# (blocks/purse_sup3v3/bench/enrol): (method, die, VDD). The short form co-simulates die 0 at 3.3 V
# and holds its DC codes at 3.15, 3.3 and 3.6 V; the full form also enrols die 1 both ways (its
# co-simulation was the short form's longest bench, 1,058-3,404 CPU-s, and its critical path) and
# die 0 through the controller at 3.15 and 3.6 V (a co-simulation is some 700-2,300 CPU-s, a DC
# run some 180-320).
ENROL = os.path.join(ROOT, "blocks", BLOCK, "bench", "enrol", "enrol.py")
ENROL_SHORT = [("cosim", 0, 3.3), ("dc", 0, 3.3), ("dc", 0, 3.15), ("dc", 0, 3.6)]
ENROL_FULL = ENROL_SHORT + [("cosim", 1, 3.3), ("dc", 1, 3.3), ("cosim", 0, 3.15), ("cosim", 0, 3.6)]


def enrol_runs(full):
    return ENROL_FULL if full else ENROL_SHORT


def out_dir(full):
    return os.path.join(ROOT, "build", BLOCK, "benches" if full else "short")


COMMON = ["ngspice.py", "hier.py", "die.py", "spec.py"]
DEPS = {"dc": ["bench_dc.py"], "full": ["bench_full.py", "stdcell_leak.py"],
        "leak": ["bench_full.py", "stdcell_leak.py"], "die": ["bench_dc.py", "bench_mc.py"],
        "mc": ["bench_dc.py", "bench_mc.py"], "fault": ["bench_dc.py", "faults.py"],
        "startup": ["bench_startup.py", "bench_ramp.py", "ramp.py", "cosim.py", "bench_full.py", "stdcell_leak.py"],
        "osc": ["bench_osc.py"],
        "supply": ["bench_ramp.py", "ramp.py", "cosim.py", "bench_osc.py"],
        "equiv": ["cosim_equiv.py", "ramp.py", "cosim.py", "bench_osc.py"],
        "enrol": ["ramp.py", "cosim.py", "bench_osc.py", "bench_dc.py", "bench_ramp.py", "characterise.py"],
        # the co-simulated enrolment runs the supply-profile bench's deck (ramp.simulate), not the DC
        # method's operating points: the supply benches' inputs, with the enrolment's folder and the RTL
        "enrol_cosim": ["ramp.py", "cosim.py", "bench_osc.py", "bench_ramp.py", "characterise.py"]}


def inputs_mtime(kind):
    files = (glob.glob(os.path.join(bench_dc.NETDIR, "*.spice"))
             + [os.path.join(ROOT, "py", "purse", f) for f in COMMON + DEPS[kind]])
    if kind == "full":
        files += glob.glob(os.path.join(ROOT, "blocks", BLOCK, "bench", "full", "*"))
    if kind in ("full", "startup", "leak"):                  # the controller's census (its load on vddl)
        files.append(bench_full.CENSUS)
    if kind in ("enrol", "enrol_cosim"):
        files += glob.glob(os.path.join(os.path.dirname(ENROL), "*")) + [os.path.join(ROOT, "blocks", BLOCK, "rtl",
                                                                                      "mgray_table.json")]
    if kind in ("osc", "supply", "equiv", "enrol", "enrol_cosim"):   # the bench clock copies the oscillator bench
        files += glob.glob(os.path.join(ROOT, "blocks", BLOCK, "bench", "osc", "*"))
    if kind == "equiv":
        files += glob.glob(os.path.join(ROOT, "tests", "cases", "*.csv"))
    if kind in ("startup", "supply", "equiv", "enrol", "enrol_cosim"):
        files += glob.glob(os.path.join(ROOT, "blocks", BLOCK, "rtl", "*.v*"))
    if kind == "startup":
        files.append(bench_startup.CASE)
    if kind == "fault":                                       # the planted faults' patches
        files += glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")) + [os.path.join(ROOT, "py", "purse", "patches.py")]
    return max(os.path.getmtime(f) for f in files)


CORNERS_STAMP = os.path.join(ROOT, "build", BLOCK, "corners.json")


def corners_current():
    """The spec's corners (sections, temperatures) are what the cached results were made
    with: the stamp is rewritten when they change, which makes every result stale. (Limit
    edits in the spec do not make a result stale.)"""
    now = json.dumps(specmod.load(bench_dc.SPEC)["corners"], sort_keys=True)
    old = open(CORNERS_STAMP).read() if os.path.isfile(CORNERS_STAMP) else None
    if old != now:
        os.makedirs(os.path.dirname(CORNERS_STAMP), exist_ok=True)
        with open(CORNERS_STAMP, "w") as f:
            f.write(now)
        if old is None:                    # first record: nothing cached was made otherwise
            os.utime(CORNERS_STAMP, (0, 0))
    return os.path.getmtime(CORNERS_STAMP)


def fresh(path):
    """A result newer than every input of its bench (kind from its file name)."""
    b = os.path.basename(path)
    kind = ("fault" if b == "results.json"          # a circuit fault's (faults.dc_rows)
            else "die" if b.startswith("die") else "mc" if b.startswith("mc")
            else "enrol_cosim" if b.startswith("enrol_cosim") else b.split("_")[0])
    return (os.path.isfile(path) and os.path.getmtime(path) > inputs_mtime(kind)
            and os.path.getmtime(path) > corners_current())


def _dc(corner, full, od):
    return bench_dc.run_corner(corner, full, od)


def _tran(corner, od):
    return bench_full.measure(corner, od, short=True, workers=2)[0]


def _leak(corner):
    """The hardened controller's leakage table at one corner, into bench_full.LEAK_CACHE, read by
    the full-block and start-up benches of that corner (which run after it)."""
    return bench_full.ctrl_load(corner, specmod.load(bench_dc.SPEC)["corners"][corner])


def _startup(corner, od):
    return bench_startup.run(corner, od)


def _osc(corner, od):
    return bench_osc.run(corner, od)


def _supply(bench, corner, od, full):
    return bench_ramp.run(bench, corner, od, full)


def _equiv(profile, od):
    return cosim_equiv.run_bench(profile, od)


@functools.lru_cache(maxsize=None)
def enrol_module():
    """The enrolment bench (a file of the block's, not a module of this package), loaded once a
    process."""
    spec = importlib.util.spec_from_file_location("purse_sup3v3_enrol", ENROL)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def enrol_path(od, method, k, vdd):
    return os.path.join(od, f"enrol_{method}_s{MC_SEED}_d{k:03d}_{vdd:g}V".replace(".", "v") + ".json")


def _enrol(method, k, vdd, od):
    mod = enrol_module()
    return mod.cosim(MC_SEED, k, vdd, od) if method == "cosim" else mod.dc(MC_SEED, k, vdd, od)


def _enrol_same(od):
    return enrol_module().same_die(MC_SEED, 0, od)


def enrol_report(full, log=print):
    """enrol_report.json: the enrolment rows and the code-by-code comparison, from the bench results."""
    od = out_dir(full)
    res = {(m, k, v): json.load(open(enrol_path(od, m, k, v))) for m, k, v in enrol_runs(full)}
    meas, text = enrol_module().report(res)
    for line in text:
        log("enrol: " + line)
    return characterise.write_json(os.path.join(od, "enrol_report.json"), {"measurements": meas, "table": text})


def _die(k):
    return bench_mc.run_die(MC_SEED, k)


def _fault(name):
    from . import faults
    return faults.run_clean() if name == "clean" else faults.run_circuit(name)


def tasks(full):
    od = out_dir(full)
    corners = FULL_CORNERS if full else SHORT_CORNERS
    t = []
    if not full:                 # the circuit faults' DC runs share the pool (tests/test_faults.py reuses them)
        from . import faults
        for n in ["clean"] + list(faults.CIRCUIT):
            t.append((os.path.join(faults.OUT, n, "results.json"), _fault, (n,)))
    for c in DC_CORNERS:
        t.append((os.path.join(od, f"dc_{c}.json"), _dc, (c, True, od)))
    for c in corners:
        t.append((bench_full.leak_path(c), _leak, (c,)))
        t.append((os.path.join(od, f"full_{c}.json"), _tran, (c, od)))
        t.append((os.path.join(od, f"startup_{c}.json"), _startup, (c, od)))
        t.append((bench_osc.out_path(c, od), _osc, (c, od)))
        for b in bench_ramp.benches(full):
            t.append((bench_ramp.out_path(b, c, od), _supply, (b, c, od, full)))
    for m, k, v in enrol_runs(full):
        t.append((enrol_path(od, m, k, v), _enrol, (m, k, v, od)))
    t.append((os.path.join(od, f"enrol_same_s{MC_SEED}_d000.json"), _enrol_same, (od,)))
    if not full:                 # the bench clock held against the full block (tests/test_cosim_equiv.py)
        for prof in cosim_equiv.profiles():
            t.append((cosim_equiv.bench_path(prof, od), _equiv, (prof, od)))
    mc = os.path.join(od, "mc_trip.json")
    if not fresh(mc):
        dd = bench_mc.die_dir(MC_SEED)
        for k in range(MC_DIES["full" if full else "short"]):
            p = os.path.join(dd, f"die{k:03d}.json")
            if os.path.isfile(p) and not fresh(p):
                os.remove(p)               # simulated with older inputs
            t.append((p, _die, (k,)))
    return t


# Longest first, so that the pool's tail is short: each bench's CPU-s in the clean-clone CI run of
# aeea38b (20 Dec, 6 bench jobs, speed reference 113.3 CPU-s), by the longest start of its label
# that the table names (a bench of no kind here runs last). In that run the rise bench of mos_ff
# (1,280 CPU-s, ranked with the DC benches) started 14th and ended the campaign at 2,093 s, 490 s
# after the longest bench. The full form's rise benches (the bisection and the 100 ms ramp:
# 2,769-3,328 CPU-s a corner in the fast state with the stretch, which is now its own bench) and
# its stretch benches (over 40 CPU-minutes each on a slow day) are ranked by COST_FULL. The DC
# method (enrol_dc), the dies and the DC trip benches since the trim search and the DC method take
# one operating point each (bench_dc.servo_lines): their figures from the CI run of d32ed23.
COST = {"enrol_cosim": 1340, "supply_rise_mos_ff": 1280, "supply_rise_mos_tt": 780, "supply_rise": 620,
        "full_mos_ss": 550, "full": 290, "supply_glitch": 250, "startup": 230, "dc": 110,
        "osc": 100, "leak": 45, "die": 40, "equiv": 65, "fault clean": 30, "enrol_same": 9, "enrol_dc": 3, "fault": 1}
COST_FULL = dict({k: v for k, v in COST.items() if not k.startswith("supply_rise")}, supply_rise=4000,
                 supply_stretch=1500)


def _cost(path, full=False):
    """The expected CPU-s of a bench, for the order the pool starts them in (COST)."""
    label = _label(path)
    table = COST_FULL if full else COST
    keys = [k for k in table if label.startswith(k)]
    return table[max(keys, key=len)] if keys else 0


def _rank(path, full=False):
    return -_cost(path, full)


def _timed(fn, *a):
    """Run one bench in a pool worker; its CPU time (the worker and the ngspice runs it waited for)."""
    c0 = speedref.cpu_now()
    fn(*a)
    return speedref.cpu_now() - c0


CPU_FILE = "cpu.json"


def _label(path):
    b = os.path.basename(path)
    return f"fault {os.path.basename(os.path.dirname(path))}" if b == "results.json" else b


def run(full=False, jobs=None, log=print):
    """Run what is not fresh; merge into <out>/../results*.json; return its path
    and the list of benches that failed to run."""
    od = out_dir(full)
    os.makedirs(od, exist_ok=True)
    # the cores this process may run on (taskset, a CI runner's share), not the machine's
    jobs = jobs or ngspice.cores()
    log(f"campaign: results in {od}")
    todo = sorted([(p, fn, a) for p, fn, a in tasks(full) if not fresh(p)], key=lambda x: _rank(x[0], full))
    failed = []
    t0 = time.time()
    if todo:
        log(f"campaign: {len(todo)} benches to run ({'full' if full else 'short'} form, {jobs} jobs)")
        if any(fn in (_startup, _supply, _equiv) for _, fn, _ in todo):
            try:
                ramp.build()               # the controller .so, once, before the parallel runs use it
            except ramp.RunError as e:
                log(f"campaign: controller build for the start-up co-simulation FAILED: {e}")
        # the bench clock of the supply and equivalence benches copies the oscillator bench, and the
        # full-block and start-up benches load vddl with the controller's leakage table: the
        # oscillator benches and the tables run first (a minute or two), then the rest, longest first
        cpu_path = os.path.join(od, CPU_FILE)
        cpu = json.load(open(cpu_path)) if os.path.isfile(cpu_path) else {}
        first = (_osc, _leak)
        phases = [[x for x in todo if x[1] in first], [x for x in todo if x[1] not in first]]
        osc_failed = set()
        with ProcessPoolExecutor(max_workers=jobs) as ex:
            for phase in phases:
                futs = {}
                for p, fn, a in phase:
                    corner = (a[1] if fn is _supply else cosim_equiv.CORNER if fn is _equiv
                              else enrol_module().CORNER if fn is _enrol and a[0] == "cosim" else None)
                    if corner in osc_failed:
                        failed.append(_label(p))
                        log(f"campaign: {_label(p)} not run: the oscillator bench of {corner} failed")
                        continue
                    futs[ex.submit(_timed, fn, *a)] = (p, fn, a)
                for f in as_completed(futs):
                    p, fn, a = futs[f]
                    try:
                        c = f.result()
                        cpu[_label(p)] = round(c, 1)
                        with open(cpu_path, "w") as fc:
                            json.dump(cpu, fc, indent=1, sort_keys=True)
                        log(f"campaign: {_label(p)} done at {time.time() - t0:.0f} s, {c:.0f} CPU-s")
                    except (ngspice.SimError, ValueError, OSError, RuntimeError, ramp.RunError,
                            cosim.CosimError) as e:
                        failed.append(_label(p))
                        if fn is _osc:
                            osc_failed.add(a[0])
                        log(f"campaign: {_label(p)} FAILED: {str(e).splitlines()[0]}")
            log(f"campaign: {len(todo) - len(failed)} of {len(todo)} benches done, {len(failed)} failed")
    mc = os.path.join(od, "mc_trip.json")
    if not fresh(mc):            # every die is done (or failed): collect them
        _, _, err = bench_mc.run(MC_DIES["full" if full else "short"], MC_SEED, 1, od, log=lambda s: None)
        failed += [f"die {k}" for k in err]
    if all(os.path.isfile(enrol_path(od, m, k, v)) for m, k, v in enrol_runs(full)):
        try:
            enrol_report(full, log)
        except (ValueError, KeyError) as e:
            failed.append("enrol report")
            log(f"campaign: enrol report FAILED: {e}")
    spec = specmod.load(bench_dc.SPEC)
    res = characterise.merge(spec, od)
    res["failed"] = failed
    path = os.path.join(os.path.dirname(od), "results_short.json" if not full else "results.json")
    with open(path, "w") as f:
        json.dump(res, f, indent=1)
    return path, failed


def results(full=False):
    """The merged results of the last campaign, for the tests: an error (one line) when
    it is absent, when a bench failed in it, or when a bench's result is stale (an input
    changed after it ran). Nothing is run again here."""
    od = out_dir(full)
    path = os.path.join(os.path.dirname(od), "results.json" if full else "results_short.json")
    form = "make" if full else "make benches-short"
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} not found: run `{form}` first")
    data = json.load(open(path))
    if data.get("failed"):
        raise RuntimeError(f"benches failed in the campaign: {', '.join(data['failed'])}")
    corners = FULL_CORNERS if full else SHORT_CORNERS
    files = ([os.path.join(od, f"dc_{c}.json") for c in DC_CORNERS]
             + [os.path.join(od, f"{k}_{c}.json") for c in corners for k in ("full", "startup", "osc")]
             + [bench_ramp.out_path(b, c, od) for c in corners for b in bench_ramp.benches(full)]
             + ([cosim_equiv.bench_path(p, od) for p in cosim_equiv.profiles()] if not full else [])
             + [os.path.join(od, "mc_trip.json"), os.path.join(od, "enrol_report.json"),
                os.path.join(od, f"enrol_same_s{MC_SEED}_d000.json")]
             + [enrol_path(od, m, k, v) for m, k, v in enrol_runs(full)])
    if not full:
        from . import faults
        files += [os.path.join(faults.OUT, n, "results.json") for n in ["clean"] + list(faults.CIRCUIT)]
    stale = [_label(p) for p in files if not fresh(p)]
    if stale:
        raise RuntimeError(f"campaign results absent or stale ({', '.join(stale)}): run `{form}` again")
    return data


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--full", action="store_true")
    p.add_argument("--jobs", type=int, default=None)
    a = p.parse_args(argv)
    path, failed = run(a.full, a.jobs)
    print(f"campaign: wrote {path}" + (f"; benches that failed to run: {failed}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
