"""Hold measured results against a block's specification table.

Results JSON: {"block": NAME, "measurements": [{"row", "corner", "value", "unit",
"bench"?, "conditions"?, "view"?}, ...], "benches"?, "failed"?} (the campaign's merged
file adds the benches it read and the ones that failed to run).  Every measurement is
held against the limit; several measurements of one row at one corner (temperatures,
dies) are all held.  A field the format does not name is refused: a misspelt key would
otherwise drop what it carries without a word.
"""
import json
import math
import os

from . import spec as specmod

VIEWS = ("schematic", "extracted")
TOP_KEYS = {"block", "measurements", "benches", "failed"}
MEAS_KEYS = {"row", "corner", "value", "unit"}
MEAS_OPTIONAL = {"bench", "conditions", "view", "controller"}
# an Iq record's part of the hardened controller (purse.bench_full.ctrl_record): numbers
CONTROLLER_KEYS = {"uA", "table_uA", "vddl_V"}


class ResultsError(Exception):
    """Results that cannot be checked: unknown row, unit or corner, bad JSON."""


def load_results(path, spec):
    if not os.path.isfile(path):
        raise ResultsError(f"results file not found: {path}")
    try:
        data = json.load(open(path))
    except json.JSONDecodeError as e:
        raise ResultsError(f"{path}: not valid JSON: {e}") from None
    validate(data, spec, path)
    return data


def validate(data, spec, where):
    """Raise ResultsError (naming `where`) unless data is a results dict of this spec's
    block whose every measurement names a known row, a corner of that row, the row's unit,
    a known view and a number (NaN allowed: a measurement that could not be made)."""
    if not isinstance(data, dict) or not isinstance(data.get("measurements"), list):
        raise ResultsError(f"{where}: needs a 'measurements' list")
    extra = sorted(set(data) - TOP_KEYS)
    if extra:
        raise ResultsError(f"{where}: unknown field(s) {', '.join(map(repr, extra))} "
                           f"(fields: {', '.join(sorted(TOP_KEYS))})")
    if data.get("block") != spec["block"]:
        raise ResultsError(f"{where}: block {data.get('block')!r} but spec is {spec['block']!r}")
    for k in ("benches", "failed"):
        if k in data and not (isinstance(data[k], list) and all(isinstance(x, str) for x in data[k])):
            raise ResultsError(f"{where}: '{k}' must be a list of names, got {data[k]!r}")
    rows = spec["rows"]
    for i, m in enumerate(data["measurements"]):
        at = f"{where}: measurement {i}"
        if not isinstance(m, dict):
            raise ResultsError(f"{at}: not an object: {m!r}")
        for k in sorted(MEAS_KEYS):
            if k not in m:
                raise ResultsError(f"{at}: missing '{k}'")
        extra = sorted(set(m) - MEAS_KEYS - MEAS_OPTIONAL)
        if extra:
            raise ResultsError(f"{at}: unknown field(s) {', '.join(map(repr, extra))}")
        c = m.get("controller")
        if c is not None and not (isinstance(c, dict) and set(c) == CONTROLLER_KEYS and all(
                isinstance(x, (int, float)) and not isinstance(x, bool) for x in c.values())):
            raise ResultsError(f"{at}: controller must map {', '.join(sorted(CONTROLLER_KEYS))} to numbers, got {c!r}")
        r = rows.get(m["row"])
        if r is None:
            raise ResultsError(f"{at}: unknown row {m['row']!r} (spec rows: {', '.join(rows)})")
        if m["corner"] not in spec["corners"]:
            raise ResultsError(f"{at}: unknown corner {m['corner']!r} (spec corners: {', '.join(spec['corners'])})")
        if m["corner"] not in r["corners"] + list(r["optional_corners"] or []):
            raise ResultsError(f"{at}: corner {m['corner']} is not a corner of row {m['row']}")
        if m["unit"] != r["unit"]:
            raise ResultsError(f"{at}: row {m['row']} is in {r['unit']!r}, got unit {m['unit']!r}")
        if m.get("view", "schematic") not in VIEWS:
            raise ResultsError(f"{at}: unknown view {m['view']!r} (views: {', '.join(VIEWS)})")
        v = m["value"]
        # NaN is allowed: a measurement that could not be made (evaluate() fails its row)
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ResultsError(f"{at}: value {v!r} is not a number")
    return data


def margin(v, lo, hi):
    """Distance to the nearest limit; negative when outside (-inf for NaN or an infinity:
    a measurement that could not be made fails, whichever side the row limits)."""
    if v is None or not math.isfinite(v):
        return float("-inf")
    ms = [v - lo] if lo is not None else []
    ms += [hi - v] if hi is not None else []
    return min(ms)


def evaluate(spec, data, only=None, view="schematic"):
    """One record per (row, corner) of one view: values, limits, worst margin, status.
    lo_val/hi_val are the least and greatest finite samples (NaN when none is finite),
    n_nan the samples that could not be measured."""
    out = []
    ms = [m for m in data["measurements"] if m.get("view", "schematic") == view]
    for name, r in spec["rows"].items():
        if only and name not in only:
            continue
        present = sorted({m["corner"] for m in ms if m["row"] == name})
        corners = list(r["corners"]) + [c for c in present if c not in r["corners"]]
        for c in corners:
            vals = [m["value"] for m in ms if m["row"] == name and m["corner"] == c]
            lo, hi = specmod.limits(r, c)
            rec = {"row": name, "corner": c, "unit": r["unit"], "min": lo, "max": hi,
                   "target": r.get("target") or r.get("paper") or "", "n": len(vals)}
            if not vals:
                rec.update(status="MISSING", margin=None, lo_val=None, hi_val=None, n_nan=0)
            else:
                worst = min(margin(v, lo, hi) for v in vals)
                # min()/max() over a list holding NaN depend on its order: the extremes are
                # taken over the finite samples, the others counted
                fin = [v for v in vals if v is not None and math.isfinite(v)]
                rec.update(status="PASS" if worst >= 0 else "FAIL", margin=worst,
                           lo_val=min(fin) if fin else float("nan"), hi_val=max(fin) if fin else float("nan"),
                           n_nan=len(vals) - len(fin))
            out.append(rec)
    return out


def fmt(x):
    return "-" if x is None else f"{x:.6g}"


def measured(rec, sep=".."):
    """The samples of a record as text: '-' when missing, 'v' or 'lo..hi', with the count of
    samples that could not be measured (NaN)."""
    if rec["lo_val"] is None:
        return "-"
    n_nan = rec.get("n_nan", 0)
    if n_nan == rec["n"]:
        return "NaN" if n_nan == 1 else f"NaN x{n_nan}"
    text = fmt(rec["lo_val"]) if rec["lo_val"] == rec["hi_val"] else f"{fmt(rec['lo_val'])}{sep}{fmt(rec['hi_val'])}"
    return text + (f" and NaN x{n_nan}" if n_nan else "")


def table(records):
    head = ["row", "target/paper", "limit", "corner", "n", "measured", "margin", "result"]
    lines = []
    for r in records:
        lim = f"[{fmt(r['min'])}, {fmt(r['max'])}] {r['unit']}"
        corner = r["corner"] + (f" ({r['view']})" if r.get("view", "schematic") != "schematic" else "")
        lines.append([r["row"], str(r["target"])[:34], lim, corner, str(r["n"]), measured(r),
                      fmt(r["margin"]), r["status"]])
    w = [max(len(x[i]) for x in [head] + lines) for i in range(len(head))]
    fmtl = lambda cols: " | ".join(c.ljust(w[i]) for i, c in enumerate(cols))
    return "\n".join([fmtl(head), "-+-".join("-" * n for n in w)] + [fmtl(l) for l in lines])


def run(spec_path, results_path, only=None):
    """Print the table; return exit status (0 all pass, 1 any fail or missing, or a bench
    that failed to run in the campaign that wrote the file)."""
    spec = specmod.load(spec_path)
    data = load_results(results_path, spec)
    if only:
        unknown = [o for o in only if o not in spec["rows"]]
        if unknown:
            raise ResultsError(f"unknown row(s) requested: {', '.join(unknown)}")
    recs = evaluate(spec, data, only)
    # another view's figures are held where measured (which of them must be is the unmet
    # list's business), never mixed into the schematic's
    for view in VIEWS[1:]:
        recs += [dict(r, view=view) for r in evaluate(spec, data, only, view) if r["n"]]
    print(table(recs))
    bad = [r for r in recs if r["status"] != "PASS"]
    print(f"\n{len(recs) - len(bad)} passed, {len(bad)} failed"
          + (f" ({sum(r['status'] == 'MISSING' for r in bad)} missing)" if bad else ""))
    if data.get("failed"):
        # a bench that failed may have left an older result file behind: its figures are not this run's
        print(f"benches that failed to run: {', '.join(data['failed'])}")
    return 1 if bad or data.get("failed") else 0
