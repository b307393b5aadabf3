"""Planted-fault campaign: the fixed list of faults that every design must catch.

Each fault is a deliberate test bug under tests/faults/ (purse.patches), applied to a COPY
of the product: the circuit netlists, the RTL, the layout generators or the LVS reference
they write. A fault counts as caught only when the check named for it ran to its end and
its report names what was planted (the failing spec row, the mismatched device, net or pin,
the violated rule, the testbench check); a crash, a missing report or a failure that names
something else is a miss. The campaign also fails if the unfaulted design fails the same
check (a broken design must not pass by making every fault "caught"). The two LVS faults
must also pass DRC, and leave the schematic untouched, so that it is LVS that catches them.

Checks: "dc" the DC trip bench (bench_dc) at mos_tt, 27 C, rows held against the spec;
"lvs" / "drc" the kit decks on the faulted copy (py/purse/layout_checks.py); "rtl" an
Icarus testbench of the controller.

    python -m purse.faults [--only NAME,...] [--list]
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench_dc, check, cosim, ngspice, patches, spec as specmod

ROOT = bench_dc.ROOT
OUT = os.path.join(ROOT, "build", "faults")
# 27 C only: every circuit fault here fails its rows at 27 C, and the clean design is held
# against the same rows at the same temperature (the temperature rows are the campaign's)
TEMPS = (27,)
TRIP_ROWS = ["trip_fall", "trip_rise", "trip_accuracy", "hysteresis", "trip_fall_untrimmed",
             "trip_fall_untrimmed_process"]
BG, FILT, LSDN, TOP = "purse_sup3v3_bgcomp", "purse_sup3v3_filt", "purse_sup3v3_lsdn", "purse_sup3v3"


@dataclass(frozen=True)
class Fault:
    what: str            # what the patch breaks
    target: str          # what it is applied to: netlist | rtl | layout | cdl
    check: str           # the check that must catch it: dc | rtl | lvs | drc
    names: tuple         # dc: rows that must fail; else regexes each matching a line of the report
    cell: str = ""       # layout / cdl: the cell; rtl: the testbench
    scope: str = ""      # dc: "mid" (the mid-code trip only) or "trim" (trim search + trips)
    lvs_only: bool = False   # must pass DRC too (the layout and the netlist are otherwise clean)


FAULTS = {
    # the trim corrects a wrong bandgap ratio on every die (PTAT error: trip rows pass after trim);
    # the design-centring row (untrimmed trip at the process corner) catches it. Its trim search
    # is not run: with the ratio wrong, ops at some codes fail every convergence aid (each
    # ~2 min, the search some 15 min), and the row needs one op.
    "bg_ratio": Fault("bandgap ratio device mis-sized: Q2 of 6 units, not 8", "netlist", "dc",
                      ("trip_fall_untrimmed_process",), scope="mid"),
    # at the mid code (cell 0 on) its switch sinks straight from vs: the untrimmed trip is a
    # measured miss (3.53 V). The trim search cannot be held: with cell 0 off its pull-up ties
    # vs to vddl, and at the code it ends on (0) no trip lies in the loop's VDD window.
    "dac_short_cell": Fault("trim-DAC unit cell 0 shorted drain to source", "netlist", "dc",
                            ("trip_fall_untrimmed", "trip_fall_untrimmed_process"), scope="mid"),
    "plain_binary": Fault("plain binary instead of the modified Gray code", "rtl", "rtl",
                          (r"^FAIL encoder MGRAY",), cell="tb_enc"),
    "lay_size": Fault("key device mis-sized: MC1 drawn 1.5 x wider", "layout", "lvs",
                      (r"^LVS device \S+ vs MC1: ",), cell=BG),
    "lay_open": Fault("net opened: pin 1 of Q1 left unconnected", "layout", "lvs",
                      (r"^LVS device \S+ vs Q1: Mismatch",), cell=BG),
    "lay_short": Fault("net shorted: vdd bridged to vss", "layout", "lvs",
                       (r"^LVS Net vdd,vss is not matching",), cell=BG),
    "lay_spacing": Fault("spacing cut: Metal2 0.205 um from the vss spine (rule 0.21 um)", "layout", "drc",
                         (r"^DRC M2\.b ",), cell=LSDN),
    "lay_top_open": Fault("net opened: the controller's clk pin left unconnected in the top cell",
                          "layout", "lvs", (r"^LVS No equivalent pin CLK from reference netlist found",), cell=TOP),
    "lvs_wl_past_tolerance": Fault("MND drawn one 5 nm grid step wider, past the LVS tolerance",
                                   "layout", "lvs", (r"^LVS device \S+ vs MND: ",), cell=FILT, lvs_only=True),
    "lvs_ports_swapped": Fault("ports a and y swapped in the .SUBCKT line of purse_sup3v3_lsup (reference)",
                               "cdl", "lvs", (r"^LVS net \S+ vs CMPH: Mismatch", r"^LVS net cmp vs CMP: Mismatch"),
                               cell=FILT, lvs_only=True),
}
CIRCUIT = tuple(n for n, f in FAULTS.items() if f.check == "dc")     # run by the short campaign
# Faults of the tools themselves, planted to show that a run that cannot finish fails
# (tests/test_layout.py and tests/test_faults.py apply them); not design faults.
TOOL_FAULTS = ("drc_table_crash", "lvs_crash")
# Regressions planted back: the first design's enrolment reach (tests/test_rtl.py: tb_enrol must
# fail), and the Iq benches without the controller on vddl (tests/test_iq.py: the check that the
# controller is counted must fail, the figure drop by the controller's share).
REGRESSIONS = ("enrol_first_reach", "ctrl_supply_open")


class FaultSetupError(ValueError):
    """The fault could not be planted (its patch is missing or no longer applies)."""


def patch_file(name):
    return patches.FAULTS / f"{name}.patch"


def faulted_netdir(name):
    """A copy of the block's netlists with the fault's patch applied (build/faults/NAME/netlist)."""
    d = Path(OUT) / name / "netlist"
    if d.is_dir():
        shutil.rmtree(d)
    return str(_planted(bench_dc.NETDIR, d, name, "the netlists"))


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
    check.validate(data, spec, path)
    recs = check.evaluate(spec, data, TRIP_ROWS)
    return {r["row"]: r for r in recs if r["corner"] == "mos_tt"}


def measured_fail(rec):
    """A row that ran and missed its limit: every sample a number (no simulator error, no
    missing reading), status FAIL. A row that could not be measured is not a catch."""
    return (rec["status"] == "FAIL" and rec["n"] > 0 and rec.get("n_nan", 0) == 0
            and rec["margin"] is not None and math.isfinite(rec["margin"]))


def dc_verdict(f, recs):
    """(caught, text) of a circuit fault from its trip rows: every named row must be a
    measured miss."""
    missing = [r for r in f.names if r not in recs]
    if missing:
        return False, f"DC trip bench: row(s) {missing} not in the report"
    caught = all(measured_fail(recs[r]) for r in f.names)
    detail = ", ".join(f"{r} {recs[r]['status']} (worst margin {recs[r]['margin']:.4g} {recs[r]['unit']},"
                       f" {recs[r]['lo_val']:.5g}..{recs[r]['hi_val']:.5g}, {recs[r].get('n_nan', 0)} unmeasured)"
                       if recs[r]["margin"] is not None else f"{r} {recs[r]['status']}" for r in f.names)
    return caught, f"DC trip bench at mos_tt 27 C: {detail}"


def report_verdict(f, lines, ran_to_end=True):
    """(caught, text) of a fault from the report lines of its check: every regex of the fault
    must match a line. A check that did not run to its end catches nothing."""
    unmatched = [p for p in f.names if not any(re.search(p, ln) for ln in lines)]
    first = "; ".join(lines[:3]) or "no problem reported"
    if not ran_to_end:
        return False, f"check did not run to its end: {first}"
    if unmatched:
        return False, f"report does not name the planted fault (expected {unmatched}): {first}"
    hits = [ln for ln in lines if any(re.search(p, ln) for p in f.names)]
    return True, "; ".join(hits[:3])


def run_circuit(name):
    """(caught, text) for one circuit fault; the clean design's result is computed once
    (tag 'clean')."""
    f = FAULTS[name]
    return dc_verdict(f, dc_rows(faulted_netdir(name), name, f.scope))


def run_clean():
    recs = dc_rows(bench_dc.NETDIR, "clean")
    bad = [r for r in TRIP_ROWS if recs[r]["status"] != "PASS"]
    return not bad, "clean design: " + (f"rows fail: {bad}" if bad else "every trip row passes")


def iverilog_tb(rtl, top, work, params=()):
    """Compile and run Icarus testbench `top` (blocks/purse_sup3v3/rtl/tb) against the RTL in
    folder `rtl`; returns the CompletedProcess of vvp. A compile error raises RuntimeError."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} not on PATH")
    tb = os.path.join(cosim.RTL, "tb")
    os.makedirs(work, exist_ok=True)
    exe = os.path.join(work, top + ".vvp")
    cmd = ["iverilog", "-g2012", "-o", exe, "-I" + str(rtl), "-I" + tb, "-s", top]
    cmd += ["-P%s.%s" % (top, p) for p in params]
    cmd += [os.path.join(tb, top + ".sv")] + [os.path.join(rtl, v) for v in cosim.VERILOG]
    c = subprocess.run(cmd, capture_output=True, text=True)
    if c.returncode != 0:
        raise RuntimeError(f"iverilog {top}: {(c.stdout + c.stderr).strip()[-300:]}")
    return subprocess.run(["vvp", "-n", exe], cwd=rtl, capture_output=True, text=True)


def run_rtl(name):
    """(caught, text) for an RTL fault: its testbench on the patched copy must end (a
    $finish, not a crash) and report the named check failed."""
    f = FAULTS[name]
    base = Path(OUT) / name
    if base.is_dir():
        shutil.rmtree(base)
    rtl = _planted(cosim.RTL, base / "rtl", name, "the RTL")
    r = iverilog_tb(rtl, f.cell, base / "work")
    lines = r.stdout.splitlines()
    # ran to its verdict: a PASS/FAIL line, and vvp ended by $finish (0) or $fatal (1)
    ended = (r.returncode in (0, 1) and any(ln.startswith(("PASS", "FAIL")) for ln in lines)
             and "ERROR" not in r.stderr)
    ok, text = report_verdict(f, [ln for ln in lines if ln.startswith("FAIL")], ended)
    return ok, f"Icarus {f.cell} on the patched RTL: {text}"


def _planted(src, dst, name, what):
    try:
        return patches.patched_copy(src, dst, patch_file(name), what)
    except patches.PatchError as e:
        raise FaultSetupError(str(e)) from None


_CLEAN = {}     # (cell, what, lvs_dir) -> a clean cell's GDS or check Result, made once a process


def _make(cell, out, gen=None):
    from . import layout_checks as lc
    return lc.generate_top(out, gen_dir=gen) if cell == TOP else lc.generate(cell, out, gen_dir=gen)


def clean_cell(cell):
    """The unfaulted cell's GDS (its CDL beside it), generated once a process."""
    key = (cell, "gds", None)
    if key not in _CLEAN:
        _CLEAN[key] = _make(cell, Path(OUT) / "clean_layout" / cell)
    return _CLEAN[key]


def clean_check(cell, check, lvs_dir=None):
    """The kit DRC or LVS Result of the unfaulted cell, run once a process: every fault on a
    cell is held against the same twin, which must pass."""
    from . import layout_checks as lc
    key = (cell, check, str(lvs_dir) if lvs_dir else None)
    if key not in _CLEAN:
        gds = clean_cell(cell)
        run_dir = gds.parent / f"{check}_{len(_CLEAN)}"
        _CLEAN[key] = (lc.run_drc(gds, cell, run_dir=run_dir) if check == "drc" else
                       lc.run_lvs(gds, cell, gds.with_suffix(".cdl"), run_dir=run_dir, lvs_dir=lvs_dir))
    return _CLEAN[key]


def _faulted_layout(f, name, base):
    """(gds, reference cdl) of a layout or cdl fault: the cell generated by the faulted
    generators (layout; the reference is the product's CDL), or the product's layout with
    the patch on a copy of its CDL (cdl)."""
    from . import layout_checks as lc
    clean = clean_cell(f.cell)
    if f.target == "layout":
        gen = _planted(lc.GEN.parent, base / "layout", name, "the layout generators")
        return _make(f.cell, base / "faulted", gen), clean.with_suffix(".cdl")
    ref = _planted(clean.parent, base / "reference", name, f"the LVS reference of {f.cell}")
    return clean, ref / f"{f.cell}.cdl"


def run_layout(name, lvs_dir=None):
    """(caught, text) for a layout or LVS-reference fault. lvs_dir: the kit LVS folder to
    run (default the kit's; a patched copy plants a tool crash, tests/test_layout.py)."""
    from . import layout_checks as lc
    f = FAULTS[name]
    base = Path(OUT) / name
    if base.is_dir():
        shutil.rmtree(base)
    gds, ref = _faulted_layout(f, name, base)
    if f.check == "drc":                   # small cells: one process (see layout_checks.run_drc)
        r = lc.run_drc(gds, f.cell)
    else:
        r = lc.run_lvs(gds, f.cell, ref, lvs_dir=lvs_dir)
    ok, text = report_verdict(f, r.errors, r.ran)
    text = f"kit {f.check.upper()} on {f.cell} ({f.what}): {text}"
    c = clean_check(f.cell, f.check, lvs_dir)
    if not c.ok:                           # the unfaulted twin must pass the same check
        ok = False
        text += f"; the unfaulted cell FAILS the same check too ({'; '.join(c.errors[:2])})"
    if ok and f.lvs_only:
        d = clean_check(f.cell, "drc") if gds == clean_cell(f.cell) else lc.run_drc(gds, f.cell)
        ok = d.ok
        text += "; DRC of the same layout: " + ("clean" if d.ok else f"FAILS ({'; '.join(d.errors[:2])})")
        text += "; the schematic netlists untouched (the patch edits the " + (
            "layout generators)" if f.target == "layout" else "LVS reference only)")
    return ok, text


RUN = {"dc": run_circuit, "rtl": run_rtl, "lvs": run_layout, "drc": run_layout}


def run(name):
    return RUN[FAULTS[name].check](name)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--only", help="comma-separated fault names")
    p.add_argument("--list", action="store_true")
    a = p.parse_args(argv)
    if a.list:
        for n, f in FAULTS.items():
            print(f"{n:22} {f.target:7} caught by {f.check.upper():3} {f.cell or ''}: {f.what}")
        return 0
    sel = a.only.split(",") if a.only else list(FAULTS)
    unknown = [n for n in sel if n not in FAULTS]
    if unknown:
        print(f"faults: unknown fault(s) {unknown}; --list shows them", file=sys.stderr)
        return 2
    os.makedirs(OUT, exist_ok=True)
    jobs = [("clean", run_clean, ())] if any(FAULTS[n].check == "dc" for n in sel) else []
    jobs += [(n, run, (n,)) for n in sel]
    ok = True
    with ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as ex:
        futs = [(n, ex.submit(fn, *args)) for n, fn, args in jobs]
        for n, fut in futs:
            try:
                good, text = fut.result()
            except Exception as e:      # a crash of any kind is a miss, never a catch
                good, text = False, f"could not run: {type(e).__name__}: {(str(e).splitlines() or [''])[0]}"
            word = ("PASS" if good else "FAIL") if n == "clean" else ("CAUGHT" if good else "MISSED")
            print(f"{n:22} {word:6}  {text}", flush=True)
            ok &= good
    print("faults: every fault caught, clean design passes" if ok else "faults: FAILED")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
