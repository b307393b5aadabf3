"""The one list of figures not yet met (spec/<block>_unmet.yaml), held against a run.

Every (row, corner, view) that a run leaves failing or unmeasured must be on the
list, and every listed one must still be failing or unmeasured: a figure that
misses unlisted fails, and so does a listed figure that now passes (take it off).
An entry that says `not measured` must have no measurement in the run (the day
its bench lands, the entry must change); an entry with a measured value must be
measured by the run. Views: `schematic` (the block's netlists, every row at its
required corners and any optional corner measured) and `extracted` (the extracted
netlist, at the rows' required corners among the spec's `views.extracted`).

    python -m purse.unmet show [--list FILE]          print the list
    python -m purse.unmet reconcile RESULTS.json...   hold a run against it (exit 1 on a problem)
    python -m purse.unmet release-check               exit 1 while the list holds a row
"""
import argparse
import copy
import json
import os
import sys

import yaml

from . import check, spec as specmod

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")
VIEWS = ("schematic", "extracted")
NOT_MEASURED = "not measured"
ENTRY_KEYS = {"row", "corner", "view", "measured", "why"}


class UnmetError(ValueError):
    """A malformed unmet list."""


def default_path(spec):
    return os.path.join(os.path.dirname(os.path.abspath(spec["_path"])), f"{spec['block']}_unmet.yaml")


def load(spec, path=None):
    """Entries [{row, corner, view, measured, why}], checked against the spec."""
    path = path or default_path(spec)
    ext = (spec.get("views") or {}).get("extracted") or []
    bad = [c for c in ext if c not in spec["corners"]]
    if bad or not ext:
        raise UnmetError(f"{spec['_path']}: views.extracted must list spec corners (unknown: {bad})")
    if not os.path.isfile(path):
        raise UnmetError(f"unmet list not found: {path}")
    try:
        data = yaml.safe_load(open(path))
    except yaml.YAMLError as e:
        raise UnmetError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(data, dict) or data.get("block") != spec["block"] or not isinstance(data.get("unmet"), list):
        raise UnmetError(f"{path}: needs 'block: {spec['block']}' and an 'unmet' list")
    out, seen = [], set()
    for i, e in enumerate(data["unmet"]):
        where = f"{path}: entry {i + 1}"
        if not isinstance(e, dict):
            raise UnmetError(f"{where}: not a mapping")
        e = dict(e)
        e.setdefault("view", "schematic")
        if set(e) != ENTRY_KEYS:
            raise UnmetError(f"{where}: keys {sorted(e)}, expected {sorted(ENTRY_KEYS)}")
        row = spec["rows"].get(e["row"])
        if row is None:
            raise UnmetError(f"{where}: unknown row {e['row']!r}")
        if e["view"] not in VIEWS:
            raise UnmetError(f"{where}: unknown view {e['view']!r} (views: {', '.join(VIEWS)})")
        if e["corner"] not in view_corners(spec, e["row"], e["view"], optional=True):
            raise UnmetError(f"{where}: corner {e['corner']!r} is not a corner of row {e['row']} "
                             f"in the {e['view']} view")
        m = e["measured"]
        if not (m == NOT_MEASURED or isinstance(m, (int, float)) or _is_range(m)):
            raise UnmetError(f"{where}: measured must be a number, 'lo..hi' or '{NOT_MEASURED}', got {m!r}")
        if not isinstance(e["why"], str) or len(e["why"].split()) < 3:
            raise UnmetError(f"{where}: 'why' must say the issue or the reason")
        key = (e["row"], e["corner"], e["view"])
        if key in seen:
            raise UnmetError(f"{where}: {'/'.join(key)} listed twice")
        seen.add(key)
        out.append(e)
    return out


def _is_range(m):
    if not isinstance(m, str) or ".." not in m:
        return False
    try:
        lo, hi = (float(x) for x in m.split(".."))
    except ValueError:
        return False
    return lo <= hi


def view_corners(spec, row, view, optional=False):
    """Corners at which a row is held in a view (required; with optional=True also the
    optional ones, which are held when measured)."""
    r = spec["rows"][row]
    cs = list(r["corners"]) + (list(r["optional_corners"] or []) if optional else [])
    if view == "extracted":
        ext = (spec.get("views") or {}).get("extracted") or []
        cs = [c for c in r["corners"] if c in ext]
    return cs


def _view_spec(spec, view):
    """A copy of the spec whose rows carry the corners of one view."""
    if view == "schematic":
        return spec
    s = copy.deepcopy(spec)
    for name in list(s["rows"]):
        cs = view_corners(spec, name, view)
        if cs:
            s["rows"][name]["corners"], s["rows"][name]["optional_corners"] = cs, []
        else:
            del s["rows"][name]
    return s


def records(spec, data):
    """check.evaluate records of every view, each with its 'view'."""
    out = []
    for view in VIEWS:
        ms = [m for m in data["measurements"] if m.get("view", "schematic") == view]
        for r in check.evaluate(_view_spec(spec, view), {"measurements": ms}):
            r["view"] = view
            out.append(r)
    return out


def reconcile(recs, entries):
    """Problems (one line each) between a run's records and the unmet list."""
    listed = {(e["row"], e["corner"], e["view"]): e for e in entries}
    probs, held = [], set()
    for r in recs:
        key = (r["row"], r["corner"], r["view"])
        held.add(key)
        e = listed.get(key)
        name = "/".join(key)
        if r["status"] == "PASS":
            if e:
                probs.append(f"{name}: listed as unmet but passes now "
                             f"({_meas(r)} {r['unit']}, margin {check.fmt(r['margin'])}): take it off the list")
        elif e is None:
            what = "not measured" if r["status"] == "MISSING" else f"misses: {_meas(r)} {r['unit']}"
            probs.append(f"{name}: {what} against [{check.fmt(r['min'])}, {check.fmt(r['max'])}], "
                         f"and not on the unmet list")
        elif r["status"] == "MISSING" and e["measured"] != NOT_MEASURED:
            probs.append(f"{name}: listed as measured ({e['measured']}) but this run has no measurement")
        elif r["status"] == "FAIL" and e["measured"] == NOT_MEASURED:
            probs.append(f"{name}: listed as '{NOT_MEASURED}' but this run measures {_meas(r)} {r['unit']}: "
                         f"write the value")
    for key, e in listed.items():
        if key not in held:
            probs.append(f"{'/'.join(key)}: listed, but no run holds it there (an optional corner not measured)")
    return probs


def _meas(r):
    if r["lo_val"] is None:
        return "-"
    if r["lo_val"] == r["hi_val"]:
        return check.fmt(r["lo_val"])
    return f"{check.fmt(r['lo_val'])}..{check.fmt(r['hi_val'])}"


def table(spec, entries, recs=None):
    """row | corner | view | limit | measured (listed) | this run | why."""
    now = {(r["row"], r["corner"], r["view"]): r for r in recs or []}
    head = ["row", "corner", "view", "limit", "measured", "why"] + (["this run"] if recs is not None else [])
    lines = []
    for e in entries:
        lo, hi = specmod.limits(spec["rows"][e["row"]], e["corner"])
        unit = spec["rows"][e["row"]]["unit"]
        line = [e["row"], e["corner"], e["view"], f"[{check.fmt(lo)}, {check.fmt(hi)}] {unit}",
                str(e["measured"]), e["why"]]
        if recs is not None:
            r = now.get((e["row"], e["corner"], e["view"]))
            line.append("-" if r is None else f"{r['status']} {_meas(r)}")
        lines.append(line)
    w = [max(len(x[i]) for x in [head] + lines) for i in range(len(head))]
    w[5] = min(w[5], 70)
    fmtl = lambda cols: " | ".join(c if i == 5 and len(c) > w[i] else c.ljust(w[i]) for i, c in enumerate(cols))
    return "\n".join([fmtl(head), "-+-".join("-" * n for n in w)] + [fmtl(l) for l in lines])


def merged(paths, spec):
    """One results dict from several results files (each checked by check.load_results)."""
    ms = []
    for p in paths:
        ms += check.load_results(p, spec)["measurements"]
    return {"block": spec["block"], "measurements": ms}


def main(argv=None):
    p = argparse.ArgumentParser(prog="purse.unmet", description=__doc__.splitlines()[0])
    p.add_argument("--spec", default=SPEC)
    p.add_argument("--list", help="unmet list (default spec/<block>_unmet.yaml)")
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("show")
    r = sub.add_parser("reconcile")
    r.add_argument("results", nargs="+")
    sub.add_parser("release-check")
    a = p.parse_args(argv)
    try:
        spec = specmod.load(a.spec)
        entries = load(spec, a.list)
        if a.cmd == "show":
            print(f"unmet list ({a.list or os.path.relpath(default_path(spec), ROOT)}): {len(entries)} "
                  f"figure(s) not yet met")
            if entries:
                print(table(spec, entries))
            return 0
        if a.cmd == "release-check":
            if entries:
                print(f"release refused: the unmet list holds {len(entries)} row(s) "
                      f"(python -m purse.unmet show)", file=sys.stderr)
                return 1
            print("unmet list empty: release allowed")
            return 0
        recs = records(spec, merged(a.results, spec))
        probs = reconcile(recs, entries)
        print(table(spec, entries, recs))
        for pr in probs:
            print(f"unmet: {pr}")
        print(f"unmet: {len(entries)} listed, {len(probs)} problem(s)")
        return 1 if probs else 0
    except (specmod.SpecError, check.ResultsError, UnmetError) as e:
        print(f"purse.unmet: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
