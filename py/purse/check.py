"""Hold measured results against a block's specification table.

Results JSON: {"block": NAME, "measurements": [{"row", "corner", "value", "unit",
"bench"?, "conditions"?}, ...]}.  Every measurement is held against the limit;
several measurements of one row at one corner (temperatures, dies) are all held.
"""
import json
import math
import os

from . import spec as specmod


class ResultsError(Exception):
    """Results that cannot be checked: unknown row, unit or corner, bad JSON."""


def load_results(path, spec):
    if not os.path.isfile(path):
        raise ResultsError(f"results file not found: {path}")
    try:
        data = json.load(open(path))
    except json.JSONDecodeError as e:
        raise ResultsError(f"{path}: not valid JSON: {e}") from None
    if not isinstance(data, dict) or not isinstance(data.get("measurements"), list):
        raise ResultsError(f"{path}: needs a 'measurements' list")
    if data.get("block") != spec["block"]:
        raise ResultsError(f"{path}: block {data.get('block')!r} but spec is {spec['block']!r}")
    rows = spec["rows"]
    for i, m in enumerate(data["measurements"]):
        where = f"{path}: measurement {i}"
        for k in ("row", "corner", "value", "unit"):
            if k not in m:
                raise ResultsError(f"{where}: missing '{k}'")
        r = rows.get(m["row"])
        if r is None:
            raise ResultsError(f"{where}: unknown row {m['row']!r} (spec rows: {', '.join(rows)})")
        if m["corner"] not in spec["corners"]:
            raise ResultsError(f"{where}: unknown corner {m['corner']!r} (spec corners: {', '.join(spec['corners'])})")
        if m["corner"] not in r["corners"] + list(r["optional_corners"] or []):
            raise ResultsError(f"{where}: corner {m['corner']} is not a corner of row {m['row']}")
        if m["unit"] != r["unit"]:
            raise ResultsError(f"{where}: row {m['row']} is in {r['unit']!r}, got unit {m['unit']!r}")
        v = m["value"]
        # NaN is allowed: a measurement that could not be made (evaluate() fails its row)
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ResultsError(f"{where}: value {v!r} is not a number")
    return data


def margin(v, lo, hi):
    """Distance to the nearest limit; negative when outside (-inf for NaN: a
    measurement that could not be made fails)."""
    if v is None or math.isnan(v):
        return float("-inf")
    ms = [v - lo] if lo is not None else []
    ms += [hi - v] if hi is not None else []
    return min(ms)


def evaluate(spec, data, only=None):
    """One record per (row, corner): values, limits, worst margin, status."""
    out = []
    for name, r in spec["rows"].items():
        if only and name not in only:
            continue
        present = sorted({m["corner"] for m in data["measurements"] if m["row"] == name})
        corners = list(r["corners"]) + [c for c in present if c not in r["corners"]]
        for c in corners:
            vals = [m["value"] for m in data["measurements"] if m["row"] == name and m["corner"] == c]
            lo, hi = specmod.limits(r, c)
            rec = {"row": name, "corner": c, "unit": r["unit"], "min": lo, "max": hi,
                   "target": r.get("target") or r.get("paper") or "", "n": len(vals)}
            if not vals:
                rec.update(status="MISSING", margin=None, lo_val=None, hi_val=None)
            else:
                worst = min(margin(v, lo, hi) for v in vals)
                rec.update(status="PASS" if worst >= 0 else "FAIL", margin=worst,
                           lo_val=min(vals), hi_val=max(vals))
            out.append(rec)
    return out


def fmt(x):
    return "-" if x is None else f"{x:.6g}"


def table(records):
    head = ["row", "target/paper", "limit", "corner", "n", "measured", "margin", "result"]
    lines = []
    for r in records:
        lim = f"[{fmt(r['min'])}, {fmt(r['max'])}] {r['unit']}"
        if r["lo_val"] is None:
            meas = "-"
        elif r["lo_val"] == r["hi_val"]:
            meas = fmt(r["lo_val"])
        else:
            meas = f"{fmt(r['lo_val'])}..{fmt(r['hi_val'])}"
        lines.append([r["row"], str(r["target"])[:34], lim, r["corner"], str(r["n"]), meas,
                      fmt(r["margin"]), r["status"]])
    w = [max(len(x[i]) for x in [head] + lines) for i in range(len(head))]
    fmtl = lambda cols: " | ".join(c.ljust(w[i]) for i, c in enumerate(cols))
    return "\n".join([fmtl(head), "-+-".join("-" * n for n in w)] + [fmtl(l) for l in lines])


def run(spec_path, results_path, only=None):
    """Print the table; return exit status (0 all pass, 1 any fail or missing)."""
    spec = specmod.load(spec_path)
    data = load_results(results_path, spec)
    if only:
        unknown = [o for o in only if o not in spec["rows"]]
        if unknown:
            raise ResultsError(f"unknown row(s) requested: {', '.join(unknown)}")
    recs = evaluate(spec, data, only)
    print(table(recs))
    bad = [r for r in recs if r["status"] != "PASS"]
    print(f"\n{len(recs) - len(bad)} passed, {len(bad)} failed"
          + (f" ({sum(r['status'] == 'MISSING' for r in bad)} missing)" if bad else ""))
    return 1 if bad else 0
