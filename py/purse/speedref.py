"""The speed reference and the CPU account of a run, in units of that reference.

The machine's speed per core moves by up to about 3.3 times from one day to the next (the same
deck, the same time points), so CPU seconds of two runs compare only through a yardstick run the
same day: the fixed deck speedref.cir (one ngspice thread), whose CPU time is one unit.

    python -m purse.speedref measure [--at end]   # run the deck alone; build/cpu/reference[_end].json
    python -m purse.speedref step NAME -- CMD...  # run CMD, record its CPU as step NAME
    python -m purse.speedref report [--campaign DIR]   # every step in CPU-s and units, the total

`measure` is run by `make test` before anything else and again after the suite (`--at end`), each
time with nothing beside it; the unit is the mean of the two readings (one reading alone moved by up
to a third within a day: 78.1 and 115.2 CPU-s on 20 Dec, an hour apart). `step` records
the CPU time (user + system) of CMD and of every process it waited for (GNU time's figure) in
build/cpu/step_NAME.json and exits with CMD's status. The tests record theirs, one test a line,
through tests/conftest.py (build/cpu/pytest_<group>.json); the campaign its benches in its
cpu.json. `report` prints each step's CPU-s and units, largest first, the critical figures (the
total of the suite step and the largest single step) against the budget (BUDGET_TOTAL and
BUDGET_STEP units), and the suite's total with either reading alone; it is a benchmark, not a
gate: over the budget it says so and exits 0. It exits 1 when a reading of the reference or a
record it needs is missing or unreadable (a report that cannot be made is not a pass).
"""
import argparse
import glob
import json
import math
import os
import platform
import resource
import subprocess
import sys
import time

from .characterise import write_json

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "speedref.cir")
CPU_DIR = os.path.join(ROOT, "build", "cpu")
REF = "reference.json"                 # the reading before the suite
REF_END = "reference_end.json"         # the reading after it
READINGS = {"start": REF, "end": REF_END}
BUDGET_TOTAL = 100          # units: the whole of `make test`
BUDGET_STEP = 20            # units: one bench, one build step, one test
# the reading a complete run of the deck prints (its clock period, about 25.6 us at mos_tt)
PERIOD_RANGE = (10e-6, 60e-6)


class ReportError(Exception):
    """A record the account needs is missing or unreadable."""


def _run_timed(cmd, cwd=None, env=None, stdout=None):
    """(exit status, CPU seconds of cmd and its waited-for descendants, wall seconds)."""
    t0 = time.time()
    p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=stdout, stderr=subprocess.STDOUT if stdout else None)
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime, time.time() - t0


def cpu_now():
    """CPU seconds (user + system) of this process and of the processes it waited for: the clock of
    a bench in the campaign's pool (purse.campaign) and of a test (tests/conftest.py)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def deck_text():
    from . import ngspice as ng
    kit = ng.kit_dir()
    return (open(DECK).read().replace("{OSDI_DIR}", os.path.join(kit, "osdi"))
            .replace("{MODELS_DIR}", os.path.join(kit, "models")))


def measure(cpu_dir=CPU_DIR, at="start"):
    """Run the reference deck once; its CPU seconds (written to cpu_dir/READINGS[at])."""
    from . import ngspice as ng
    ng.require_tools()
    work = os.path.join(cpu_dir, f"reference_run_{at}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "reference.cir"), "w") as f:
        f.write(deck_text())
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(os.path.join(work, "reference.log"), "w") as log:
        rc, cpu, wall = _run_timed(["ngspice", "-b", "reference.cir"], cwd=work, env=env, stdout=log)
    out = open(os.path.join(work, "reference.log")).read()
    meas = ng.parse(out)
    per = meas.get("period", float("nan"))
    if rc != 0 or not (PERIOD_RANGE[0] <= per <= PERIOD_RANGE[1]) or meas.get("npts", 0) <= 0:
        raise ReportError(f"speed reference: the deck did not complete (exit {rc}, period {per!r}); log "
                          f"{os.path.join(work, 'reference.log')}")
    rec = {"cpu_s": round(cpu, 2), "wall_s": round(wall, 2), "npts": int(meas["npts"]), "period_s": per,
           "host": platform.node(), "nproc": ng.cores(), "date": time.strftime("%Y-%m-%d %H:%M:%S")}
    write_json(os.path.join(cpu_dir, READINGS[at]), rec)
    return rec


def step(name, cmd, cpu_dir=CPU_DIR):
    rc, cpu, wall = _run_timed(cmd)
    write_json(os.path.join(cpu_dir, f"step_{name}.json"), {"cpu_s": round(cpu, 1), "wall_s": round(wall, 1),
                                                         "exit": rc, "cmd": " ".join(cmd)})
    return rc


def _load(path):
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise ReportError(f"{path}: unreadable ({e.__class__.__name__})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a JSON object")
    return data


def _cpu_of(path, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
        raise ReportError(f"{path}: CPU figure {value!r} is not a non-negative number")
    return float(value)


def account(cpu_dir=CPU_DIR, campaign=None, suite="suite"):
    """{"reference": s (the mean of the readings), "readings": [s before, s after], "suite": s or
    None, "steps": [(kind, name, cpu_s)]} from the records."""
    readings = []
    for at, name in READINGS.items():
        ref_path = os.path.join(cpu_dir, name)
        if not os.path.isfile(ref_path):
            raise ReportError(f"{ref_path} not found: run `python -m purse.speedref measure --at {at}`")
        r = _cpu_of(ref_path, _load(ref_path).get("cpu_s"))
        if r <= 0:
            raise ReportError(f"{ref_path}: a reference of 0 CPU-s measures nothing")
        readings.append(r)
    ref = sum(readings) / len(readings)
    steps, total = [], None
    for p in sorted(glob.glob(os.path.join(cpu_dir, "step_*.json"))):
        name = os.path.basename(p)[5:-5]
        c = _cpu_of(p, _load(p).get("cpu_s"))
        if name == suite:
            total = c
        else:
            steps.append(("build", name, c))
    for p in sorted(glob.glob(os.path.join(cpu_dir, "pytest_*.json"))):
        group = os.path.basename(p)[7:-5]
        for test, c in _load(p).items():
            steps.append(("test", f"{group}: {test}", _cpu_of(p, c)))
    if campaign is not None:
        p = os.path.join(campaign, "cpu.json")
        if not os.path.isfile(p):
            raise ReportError(f"{p} not found: the campaign recorded no bench")
        for bench, c in _load(p).items():
            steps.append(("bench", bench, _cpu_of(p, c)))
    return {"reference": ref, "readings": readings, "suite": total, "steps": steps}


def largest(steps):
    """The step of most CPU, (kind, name, cpu_s); None when there is none."""
    return max(steps, key=lambda s: s[2]) if steps else None


def suite_range(total, readings):
    """(least, greatest) units of a CPU total with either reading of the reference alone: the
    greatest with the smaller reading."""
    return total / max(readings), total / min(readings)


def report_lines(acc, top=15):
    """The account as text lines: the reference, the CPU by kind, the `top` largest steps (0: every
    step), the largest step and the suite's total against the budget."""
    ref = acc["reference"]
    u = lambda s: s / ref
    steps = sorted(acc["steps"], key=lambda s: -s[2])
    a, b = acc["readings"]
    out = [f"cpu: speed reference {ref:.1f} CPU-s = 1 unit: the mean of {a:.1f} before the suite and {b:.1f} "
           f"after it (py/purse/speedref.cir, alone, one thread)"]
    by_kind = {}
    for kind, _, c in steps:
        by_kind[kind] = by_kind.get(kind, 0.0) + c
    out.append("cpu: by kind: " + ", ".join(f"{k} {c:.0f} CPU-s = {u(c):.1f} units" for k, c in sorted(by_kind.items())))
    shown = steps[:top] if top else steps
    out.append(f"cpu: the {len(shown)} largest of {len(steps)} steps:")
    for kind, name, c in shown:
        flag = f"  OVER the {BUDGET_STEP}-unit step budget" if u(c) > BUDGET_STEP else ""
        out.append(f"cpu:   {u(c):6.2f} units {c:8.1f} CPU-s  {kind:5} {name}{flag}")
    big = largest(steps)
    if big:
        out.append(f"cpu: largest step {u(big[2]):.2f} units ({big[1]}); budget {BUDGET_STEP}")
    if acc["suite"] is not None:
        t = acc["suite"]
        lo, hi = suite_range(t, acc["readings"])
        out.append(f"cpu: the whole suite {t:.0f} CPU-s = {u(t):.1f} units ({lo:.1f} .. {hi:.1f} with either "
                   f"reading alone); budget {BUDGET_TOTAL}" + ("  OVER BUDGET" if u(t) > BUDGET_TOTAL else ""))
    return out


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["step"]:
        if len(argv) < 4 or argv[2] != "--":
            print("usage: python -m purse.speedref step NAME -- CMD...", file=sys.stderr)
            return 2
        return step(argv[1], argv[3:])
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["measure", "report"])
    ap.add_argument("--campaign", default=None, help="a campaign's bench folder (its cpu.json)")
    ap.add_argument("--cpu-dir", default=CPU_DIR)
    ap.add_argument("--top", type=int, default=15, help="how many of the largest steps to list (0: all)")
    ap.add_argument("--at", choices=sorted(READINGS), default="start", help="measure: the reading before or after the suite")
    a = ap.parse_args(argv)
    try:
        if a.what == "measure":
            r = measure(a.cpu_dir, a.at)
            print(f"speed reference ({'before' if a.at == 'start' else 'after'} the suite): {r['cpu_s']:.1f} CPU-s "
                  f"({r['npts']} time points, {r['wall_s']:.1f} s wall); the run's unit is the mean of both readings")
        else:
            for line in report_lines(account(a.cpu_dir, a.campaign), a.top):
                print(line)
    except ReportError as e:
        print(f"speedref: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
