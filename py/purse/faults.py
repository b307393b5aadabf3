"""Planted-fault campaign: every fault is a small, named change applied to a
COPY of the design under build/faults/ (never to the sources), and the
campaign fails unless the named check catches it -- and also if the unfaulted
design fails the same check (a broken design must not pass by making every
fault "caught").

Circuit faults run the DC trip bench (bench_dc) at mos_tt, 27 C, and
hold its rows against the spec; layout faults run the kit LVS / DRC on a
faulted copy of a generated cell (py/purse/layout_checks.py).

    python -m purse.faults [--only NAME,...] [--list]
"""
import argparse
import json
import os
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor

from . import bench_dc, check, ngspice, spec as specmod

ROOT = bench_dc.ROOT
OUT = os.path.join(ROOT, "build", "faults")
# 27 C only: every circuit fault here fails its rows at 27 C, and the clean design is held
# against the same rows at the same temperature (the temperature rows are the campaign's)
TEMPS = (27,)
TRIP_ROWS = ["trip_fall", "trip_rise", "trip_accuracy", "hysteresis", "trip_fall_untrimmed",
             "trip_fall_untrimmed_process"]


class FaultSetupError(ValueError):
    """The fault could not be planted (the netlist no longer has what it edits)."""


def _edit(text, pattern, repl, count=1, name=""):
    new, n = re.subn(pattern, repl, text, count=count, flags=re.M)
    if n != count:
        raise FaultSetupError(f"fault {name}: pattern {pattern!r} matched {n} times, expected {count}")
    return new


def bg_ratio(text):
    """Bandgap ratio device mis-sized: the 8x HBT Q2 drawn as 6x (two units removed)."""
    return _edit(text, r"^XQ2[gh] .*\n", "", count=2, name="bg_ratio")


def dac_short_cell(text):
    """Trim-DAC unit cell 0 shorted drain to source (sink XU0 bypassed: vs straight onto its switch)."""
    text = _edit(text, r"^(XU0 vs \S+ )s0 ", r"\1vs ", name="dac_short_cell")
    return _edit(text, r"^(X[SP]0 )s0 ", r"\1vs ", count=2, name="dac_short_cell")   # merge s0 into vs


CIRCUIT = {
    # name: (file edited, edit, rows that must fail, bench: "mid" = the mid-code trip only,
    # "trim" = trim search + trips)
    # the trim corrects a wrong bandgap ratio on every die (PTAT error: trip rows pass after trim);
    # the design-centring row (untrimmed trip at the process corner) catches it. Its trim search
    # is not run: with the ratio wrong, ops at some codes fail every convergence aid (each
    # ~2 min, the search some 15 min), and the row needs one op.
    "bg_ratio": ("purse_sup3v3_bgcomp.spice", bg_ratio, ["trip_fall_untrimmed_process"], "mid"),
    "dac_short_cell": ("purse_sup3v3_trimdac.spice", dac_short_cell, ["trip_fall", "trip_accuracy"], "trim"),
}
LAYOUT = {
    # name: (cell, what tests/faults/<name>.patch plants in a copy of the layout generators, check)
    "lay_size": ("purse_sup3v3_bgcomp", "MC1 drawn 1.5 x wider", "lvs"),
    "lay_open": ("purse_sup3v3_bgcomp", "pin 1 of Q1 left open", "lvs"),
    "lay_short": ("purse_sup3v3_bgcomp", "vdd bridged to vss", "lvs"),
    "lay_spacing": ("purse_sup3v3_lsdn", "Metal2 0.20 um from the vss spine", "drc"),
}
PATCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                       "tests", "faults")


def faulted_netdir(name):
    fname, edit = CIRCUIT[name][:2]
    d = os.path.join(OUT, name, "netlist")
    if os.path.isdir(d):
        shutil.rmtree(d)
    shutil.copytree(bench_dc.NETDIR, d)
    p = os.path.join(d, fname)
    with open(p) as f:
        text = f.read()
    with open(p, "w") as f:
        f.write(edit(text))
    return d


def dc_rows(netdir, tag, scope="trim"):
    """The trip rows of one circuit (clean or faulted) at mos_tt (scope "mid": the mid-code
    trip rows only); a result newer than every input is reused (the short campaign runs the
    faults beside its benches)."""
    spec = specmod.load(bench_dc.SPEC)
    path = os.path.join(OUT, tag, "results.json")
    from .campaign import fresh          # campaign imports this module lazily
    if fresh(path):
        data = json.load(open(path))
    else:
        corner = spec["corners"]["mos_tt"]
        work = os.path.join(OUT, tag, "work")
        if scope == "mid":
            m = bench_dc.measure_mid(corner, work, "dc", netdir=netdir)
            data = {"block": bench_dc.BLOCK, "measurements": bench_dc.mid_rows("mos_tt", m, bench=tag)}
        else:
            m = bench_dc.measure(corner, TEMPS, work, "dc", netdir=netdir, light=True)
            data = {"block": bench_dc.BLOCK, "measurements": bench_dc.rows("mos_tt", m, TEMPS, bench=tag)}
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path + ".tmp", "w") as f:
            json.dump(data, f, indent=1)
        os.replace(path + ".tmp", path)         # complete or absent
    recs = check.evaluate(spec, data, TRIP_ROWS)
    return {r["row"]: r for r in recs if r["corner"] == "mos_tt"}


def run_circuit(name):
    """(caught, text) for one circuit fault; the clean design's result is
    computed once (tag 'clean')."""
    _, _, must, scope = CIRCUIT[name]
    recs = dc_rows(faulted_netdir(name), name, scope)
    failing = [r for r in must if recs[r]["status"] != "PASS"]
    detail = ", ".join(f"{r} {recs[r]['status']} (worst margin {recs[r]['margin']:.4g} {recs[r]['unit']},"
                       f" {recs[r]['lo_val']:.5g}..{recs[r]['hi_val']:.5g})" for r in must)
    return bool(failing), f"DC trip bench at mos_tt 27 C: {detail}"


def run_clean():
    recs = dc_rows(bench_dc.NETDIR, "clean")
    bad = [r for r in TRIP_ROWS if recs[r]["status"] != "PASS"]
    return not bad, "clean design: " + (f"rows fail: {bad}" if bad else "every trip row passes")


def run_layout(name):
    from . import layout_checks as lc
    cell, kind, chk = LAYOUT[name]
    from pathlib import Path
    base = Path(OUT) / name
    if base.is_dir():
        shutil.rmtree(base)
    gen = lc.patched_generators(Path(PATCHES) / f"{name}.patch", base / "layout")
    gds = lc.generate(cell, base / "faulted", gen_dir=gen)
    if chk == "drc":
        r = lc.run_drc(gds, cell)        # small cell: one process (see layout_checks.run_drc)
    else:
        ref = lc.generate(cell, Path(OUT) / name / "clean")
        r = lc.run_lvs(gds, cell, ref.with_suffix(".cdl"))
    return (not r.ok), f"kit {chk.upper()} on {cell} ({kind}): " + (
        r.errors[0] if r.errors else "no error reported")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--only", help="comma-separated fault names")
    p.add_argument("--list", action="store_true")
    a = p.parse_args(argv)
    names = list(CIRCUIT) + list(LAYOUT)
    if a.list:
        for n in CIRCUIT:
            print(f"{n:16} {CIRCUIT[n][1].__doc__.strip()}")
        for n, (c, k, chk) in LAYOUT.items():
            print(f"{n:16} layout {c}: {k} (caught by {chk})")
        return 0
    sel = a.only.split(",") if a.only else names
    unknown = [n for n in sel if n not in names]
    if unknown:
        print(f"faults: unknown fault(s) {unknown}; --list shows them", file=sys.stderr)
        return 2
    os.makedirs(OUT, exist_ok=True)
    jobs = [("clean", run_clean, ())] if any(n in CIRCUIT for n in sel) else []
    jobs += [(n, run_circuit if n in CIRCUIT else run_layout, (n,)) for n in sel]
    ok = True
    with ProcessPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 2)) as ex:
        futs = [(n, ex.submit(fn, *args)) for n, fn, args in jobs]
        for n, f in futs:
            try:
                good, text = f.result()
            except (FaultSetupError, ngspice.SimError, RuntimeError) as e:
                good, text = False, f"could not run: {str(e).splitlines()[0]}"
            word = ("PASS" if good else "FAIL") if n == "clean" else ("CAUGHT" if good else "MISSED")
            print(f"{n:16} {word:6}  {text}", flush=True)
            ok &= good
    print("faults: every fault caught, clean design passes" if ok else "faults: FAILED")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
