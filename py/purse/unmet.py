"""The one list of what is not yet met or built (spec/<block>_unmet.yaml), held against a run.

Two kinds of entry. A figure entry is a (row, corner, view, form) that a run leaves
failing or unmeasured, where form names the campaign that holds it: `short` (CI's, `make
test`: the transients at mos_tt/ss/ff, 20 dies), `full` (`make`: five MOS corners at -40,
27 and 125 C, 60 dies) or `both` (the same entry in each; e.g. a figure no bench of
either measures). An entry of the full form that lists a value names the run that
measured it (`run`: the command, the commit and what it covered), since CI does not
run that form. Each form's results are held against the entries of that form: a figure that misses unlisted fails, and so does a listed figure that
now passes (take it off). An entry that says `not measured` must have no measurement
in the run (the day its bench lands, the entry must change); an entry with a measured
value must be measured by the run, and that value is the best figure reached: a run
whose figure is worse by more than the row's `resolution` fails with both values, and
one that is better by more than that fails too, asking for the entry to be updated (so
the listed best can never drift back). Views: `schematic` (the block's netlists, every
row at its required corners and any optional corner measured) and `extracted` (the
extracted netlist, at the rows' required corners among the spec's `views.extracted`).

An item entry is a block, cell, view, bench, fault or row of the mission not yet
built, with the file (or spec row) whose existence means it is built: CI fails while
a listed item's file exists (take it off the list).

A figure entry may be marked `out_of_reach` only with its analysis (a hand-analysis
section) and three recorded attempts (each naming the commit and the run that
measured it); its `measured` must be the best of them. `make release` refuses while
any entry stands other than an out-of-reach figure.

    python -m purse.unmet show [--list FILE]          print the list
    python -m purse.unmet reconcile [--form F] RESULTS.json...
                                                      hold a run of form F (short, the default,
                                                      or full) against it (exit 1 on a problem)
    python -m purse.unmet release-check               exit 1 while an entry blocks a release
"""
import argparse
import copy
import glob
import json
import math
import os
import re
import sys

import yaml

from . import check, spec as specmod

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")
VIEWS = check.VIEWS
TOP_KEYS = {"block", "unmet", "not_built", "cases"}
NOT_MEASURED = "not measured"
ENTRY_KEYS = {"row", "corner", "view", "form", "measured", "why"}
FORMS = ("short", "full")            # the campaigns whose results are held against the list
FORM_VALUES = FORMS + ("both",)
ITEM_KEYS = {"item", "kind", "why", "built_when"}
ITEM_KINDS = ("block", "cell", "view", "bench", "fault", "row")
CASE_KEYS = {"case", "measured", "why"}
ATTEMPTS = 3


class UnmetError(ValueError):
    """A malformed unmet list."""


def default_path(spec):
    return os.path.join(os.path.dirname(os.path.abspath(spec["_path"])), f"{spec['block']}_unmet.yaml")


def spec_root(spec):
    """The repository the spec belongs to (spec/ sits at its top)."""
    return os.path.dirname(os.path.dirname(os.path.abspath(spec["_path"])))


def load(spec, path=None, form="short"):
    """Figure entries [{row, corner, view, form, measured, why[, run][, out_of_reach]}] that hold
    the results of one form ('short': CI's campaign, the default; 'full': `make`'s), checked
    against the spec. form=None: every entry."""
    if form is not None and form not in FORMS:
        raise UnmetError(f"unknown form {form!r} (forms: {', '.join(FORMS)})")
    return [e for e in read(spec, path)[0] if form is None or e["form"] in (form, "both")]


def load_items(spec, path=None):
    """Item entries [{item, kind, why, built_when}] (things of the mission not yet built)."""
    return read(spec, path)[1]


def read(spec, path=None):
    """(figure entries, item entries, case entries) of the list, each checked; UnmetError on anything
    malformed."""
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
        raise UnmetError(f"{path}: not valid YAML: {' '.join(str(e).split())}") from None
    if not isinstance(data, dict) or data.get("block") != spec["block"] or not isinstance(data.get("unmet"), list) \
            or not isinstance(data.get("not_built", []), list) or not isinstance(data.get("cases", []), list):
        raise UnmetError(f"{path}: needs 'block: {spec['block']}', an 'unmet' list and a 'not_built' list "
                         f"(and 'cases', a list, where any)")
    extra = sorted(set(data) - TOP_KEYS)
    if extra:   # a misspelt section would drop its entries without a word
        raise UnmetError(f"{path}: unknown section(s) {extra} (sections: {sorted(TOP_KEYS)})")
    out, seen = [], set()
    for i, e in enumerate(data["unmet"]):
        where = f"{path}: unmet entry {i + 1}"
        if not isinstance(e, dict):
            raise UnmetError(f"{where}: not a mapping")
        e = dict(e)
        e.setdefault("view", "schematic")
        if set(e) - {"out_of_reach", "run"} != ENTRY_KEYS:
            raise UnmetError(f"{where}: keys {sorted(e)}, expected {sorted(ENTRY_KEYS)} (and run, out_of_reach)")
        if e["form"] not in FORM_VALUES:
            raise UnmetError(f"{where}: unknown form {e['form']!r} (forms: {', '.join(FORM_VALUES)})")
        row = spec["rows"].get(e["row"])
        if row is None:
            raise UnmetError(f"{where}: unknown row {e['row']!r}")
        if e["view"] not in VIEWS:
            raise UnmetError(f"{where}: unknown view {e['view']!r} (views: {', '.join(VIEWS)})")
        if e["corner"] not in view_corners(spec, e["row"], e["view"], optional=True):
            raise UnmetError(f"{where}: corner {e['corner']!r} is not a corner of row {e['row']} "
                             f"in the {e['view']} view")
        m = e["measured"]
        if not (m == NOT_MEASURED or _value(m) is not None):
            raise UnmetError(f"{where}: measured must be a number, 'lo..hi' or '{NOT_MEASURED}', got {m!r}")
        if not isinstance(e["why"], str) or len(e["why"].split()) < 3:
            raise UnmetError(f"{where}: 'why' must say the issue or the reason")
        if "run" in e and not (isinstance(e["run"], str) and len(e["run"].split()) >= 3):
            raise UnmetError(f"{where}: run must name the command, the commit and what it covered")
        if e["form"] != "short" and m != NOT_MEASURED and "run" not in e:
            # CI re-measures the short form on every run; a full-form value is of one recorded run
            raise UnmetError(f"{where}: a {e['form']}-form entry with a measured value names its run "
                             f"(run: the command, the commit and what it covered)")
        if "out_of_reach" in e:
            _check_out_of_reach(spec, e, where)
        for f in (FORMS if e["form"] == "both" else (e["form"],)):
            key = (e["row"], e["corner"], e["view"], f)
            if key in seen:
                raise UnmetError(f"{where}: {'/'.join(key)} listed twice")
            seen.add(key)
        out.append(e)
    items, names = [], set()
    for i, it in enumerate(data.get("not_built", [])):
        where = f"{path}: not_built entry {i + 1}"
        if not isinstance(it, dict) or set(it) != ITEM_KEYS:
            raise UnmetError(f"{where}: keys {sorted(it) if isinstance(it, dict) else it!r}, "
                             f"expected {sorted(ITEM_KEYS)}")
        if it["kind"] not in ITEM_KINDS:
            raise UnmetError(f"{where}: unknown kind {it['kind']!r} (kinds: {', '.join(ITEM_KINDS)})")
        if not isinstance(it["item"], str) or not it["item"].strip():
            raise UnmetError(f"{where}: 'item' must name it")
        if not isinstance(it["why"], str) or len(it["why"].split()) < 3:
            raise UnmetError(f"{where}: 'why' must say the issue or the reason")
        bw = it["built_when"]
        if not (isinstance(bw, dict) and len(bw) == 1 and set(bw) <= {"file", "row"}
                and isinstance(next(iter(bw.values())), str) and next(iter(bw.values())).strip()):
            raise UnmetError(f"{where}: built_when must be {{file: GLOB}} (relative to the repository) "
                             f"or {{row: NAME}} (a spec row), got {bw!r}")
        if it["item"] in names:
            raise UnmetError(f"{where}: {it['item']} listed twice")
        names.add(it["item"])
        items.append(dict(it))
    cases, cnames = [], set()
    for i, c in enumerate(data.get("cases", [])):
        where = f"{path}: cases entry {i + 1}"
        if not isinstance(c, dict) or set(c) != CASE_KEYS:
            raise UnmetError(f"{where}: keys {sorted(c) if isinstance(c, dict) else c!r}, expected {sorted(CASE_KEYS)}")
        if not (isinstance(c["case"], str) and re.fullmatch(r"[\w.-]+/[\w.-]+", c["case"])):
            raise UnmetError(f"{where}: case must be 'check/input', got {c['case']!r}")
        if not isinstance(c["why"], str) or len(c["why"].split()) < 3:
            raise UnmetError(f"{where}: 'why' must say the issue or the reason")
        if not isinstance(c["measured"], str) or not c["measured"].strip():
            raise UnmetError(f"{where}: 'measured' must say what the check found")
        if c["case"] in cnames:
            raise UnmetError(f"{where}: {c['case']} listed twice")
        cnames.add(c["case"])
        cases.append(dict(c))
    return out, items, cases


def load_cases(spec, path=None):
    """Case entries [{case, measured, why}]: a check's input ('check/input') that fails it today,
    as a listed miss; the check fails on an unlisted failing input and on a listed one that passes
    (case_problems)."""
    return read(spec, path)[2]


def case_problems(check_name, results, cases):
    """results: {input: problem text or ''} of one check; the problems against the listed cases."""
    listed = {c["case"].split("/", 1)[1]: c for c in cases if c["case"].split("/", 1)[0] == check_name}
    out = []
    for inp, prob in sorted(results.items()):
        if prob and inp not in listed:
            out.append(f"{check_name}/{inp}: fails and is not on the unmet list: {prob}")
        elif not prob and inp in listed:
            out.append(f"{check_name}/{inp}: listed as failing but passes now: take it off the list")
    for inp in sorted(set(listed) - set(results)):
        out.append(f"{check_name}/{inp}: listed, but the check has no such input")
    return out


def _check_out_of_reach(spec, e, where):
    """An out-of-reach figure: its analysis names a hand-analysis section that exists, it
    has three recorded attempts (commit, run, measured) and lists the best of them."""
    o = e["out_of_reach"]
    if not isinstance(o, dict) or set(o) != {"analysis", "attempts"}:
        raise UnmetError(f"{where}: out_of_reach needs 'analysis' (a hand-analysis section) and 'attempts'")
    if not isinstance(o["analysis"], str) or o["analysis"] not in (specmod.hand_anchors(spec, spec_root(spec)) or set()):
        raise UnmetError(f"{where}: out_of_reach analysis {o['analysis']!r} is not a section of "
                         f"{spec.get('hand_analysis')}")
    at = o["attempts"]
    if not isinstance(at, list) or len(at) < ATTEMPTS:
        raise UnmetError(f"{where}: out_of_reach needs {ATTEMPTS} recorded attempts, has "
                         f"{len(at) if isinstance(at, list) else 0}")
    for j, a in enumerate(at):
        if not (isinstance(a, dict) and set(a) == {"commit", "run", "measured"}
                and isinstance(a["commit"], str) and re.fullmatch(r"[0-9a-f]{7,40}", a["commit"])
                and isinstance(a["run"], str) and len(a["run"].split()) >= 2 and _value(a["measured"]) is not None):
            raise UnmetError(f"{where}: out_of_reach attempt {j + 1} needs commit (hex), run (the command) "
                             f"and measured (a number or lo..hi), got {a!r}")
    if _value(e["measured"]) is None:
        raise UnmetError(f"{where}: an out-of-reach figure lists its best measured value, not '{NOT_MEASURED}'")
    row = spec["rows"][e["row"]]
    lim = specmod.limits(row, e["corner"])
    best = min(sum(_excess(_value(a["measured"]), *lim)) for a in at)
    if sum(_excess(_value(e["measured"]), *lim)) > best + row["resolution"]:
        raise UnmetError(f"{where}: measured {e['measured']} is not the best of its attempts")


def _value(m):
    """(lo, hi) of a listed value: a number, or 'lo..hi' with lo <= hi; None if neither."""
    if isinstance(m, (int, float)) and not isinstance(m, bool):
        return float(m), float(m)
    if not isinstance(m, str) or ".." not in m:
        return None
    try:
        lo, hi = (float(x) for x in m.split(".."))
    except ValueError:
        return None
    return (lo, hi) if lo <= hi else None


def _excess(value, lo_lim, hi_lim):
    """How far each end of (lo, hi) lies outside its limit: (below min, above max), 0 inside
    or where that side has no limit."""
    lo, hi = value
    return (max(0.0, lo_lim - lo) if lo_lim is not None else 0.0,
            max(0.0, hi - hi_lim) if hi_lim is not None else 0.0)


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


def records(spec, data, where="results"):
    """check.evaluate records of every view, each with its 'view'. The results are checked
    as ./purse check checks a file (check.validate: ResultsError on an unknown row, corner,
    field or view, a wrong unit, a value not a number), since a measurement of a row the
    spec does not name, or in another unit, would otherwise be passed over or misread."""
    check.validate(data, spec, where)
    for i, m in enumerate(data["measurements"]):
        view = m.get("view", "schematic")
        if m["corner"] not in view_corners(spec, m["row"], view, optional=True):
            # (the extracted view holds a row at its required corners among views.extracted only)
            raise check.ResultsError(f"{where}: measurement {i}: corner {m['corner']} is not a corner of row "
                                     f"{m['row']} in the {view} view")
    out = []
    for view in VIEWS:
        for r in check.evaluate(_view_spec(spec, view), data, view=view):
            r["view"], r["resolution"] = view, spec["rows"][r["row"]]["resolution"]
            out.append(r)
    return out


def reconcile(recs, entries):
    """Problems (one line each) between a run's records and the unmet list's entries of that
    run's form (load(spec, form=...))."""
    if len({e["form"] for e in entries} - {"both"}) > 1:
        raise UnmetError("reconcile: entries of both forms given; hold a run against the entries of its own form")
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
        elif r["status"] == "FAIL":
            probs += [f"{name}: {p}" for p in drift(r, e)]
    for key, e in listed.items():
        if key not in held:
            probs.append(f"{'/'.join(key)}: listed, but no run holds it there (an optional corner not measured)")
    return probs


def drift(r, e):
    """A failing figure against its listed best value: each end that faces a limit is
    compared by how far it lies outside that limit. Worse by more than the row's
    resolution, or not a number, is a problem; better by more than that is one too (the
    entry must be updated to the new best)."""
    if not math.isfinite(r["margin"]):
        return [f"a sample is not a number (could not be measured): worse than the listed {e['measured']}"]
    res, unit = r["resolution"], r["unit"]
    listed = _excess(_value(e["measured"]), r["min"], r["max"])
    now = _excess((r["lo_val"], r["hi_val"]), r["min"], r["max"])
    out = []
    for side, end, lim, a, b in (("low", r["lo_val"], r["min"], listed[0], now[0]),
                                 ("high", r["hi_val"], r["max"], listed[1], now[1])):
        if b > a + res:
            out.append(f"worse than listed: {side} end {check.fmt(end)} {unit}, {check.fmt(b)} past the limit "
                       f"{check.fmt(lim)}, against the listed {e['measured']} ({check.fmt(a)} past; "
                       f"resolution {check.fmt(res)})")
        elif b < a - res:
            out.append(f"better than listed: {side} end {check.fmt(end)} {unit}, {check.fmt(b)} past the limit "
                       f"{check.fmt(lim)}, against the listed {e['measured']} ({check.fmt(a)} past): "
                       f"update the entry to measured: \"{_meas(r)}\"")
    return out


def item_problems(spec, items):
    """A listed item that is built now (its file exists, or its spec row does): take it off."""
    root, out = spec_root(spec), []
    for it in items:
        (how, what), = it["built_when"].items()
        if how == "file":
            hits = sorted(os.path.relpath(h, root) for h in glob.glob(os.path.join(root, what)))
            if hits:
                out.append(f"{it['item']} ({it['kind']}): listed as not built, but {', '.join(hits[:3])} "
                           f"exists: take it off the list")
        elif what in spec["rows"]:
            out.append(f"{it['item']} ({it['kind']}): listed as not built, but the spec has row {what}: "
                       f"take it off the list")
    return out


def release_blockers(entries, items, cases=()):
    """Entries that refuse a release: every item and case, every figure not proven out of reach."""
    return [e for e in entries if "out_of_reach" not in e] + list(items) + list(cases)


def _meas(r):
    return check.measured(r)


def table(spec, entries, recs=None):
    """row | corner | view | form | limit | measured (listed) | why | this run."""
    now = {(r["row"], r["corner"], r["view"]): r for r in recs or []}
    head = ["row", "corner", "view", "form", "limit", "measured", "why"] + (["this run"] if recs is not None else [])
    lines = []
    for e in entries:
        lo, hi = specmod.limits(spec["rows"][e["row"]], e["corner"])
        unit = spec["rows"][e["row"]]["unit"]
        why = (("out of reach (" + e["out_of_reach"]["analysis"] + "): " if "out_of_reach" in e else "") + e["why"]
               + (f" [run: {e['run']}]" if "run" in e else ""))
        line = [e["row"], e["corner"], e["view"], e["form"], f"[{check.fmt(lo)}, {check.fmt(hi)}] {unit}",
                str(e["measured"]), why]
        if recs is not None:
            r = now.get((e["row"], e["corner"], e["view"]))
            line.append("-" if r is None else f"{r['status']} {_meas(r)}")
        lines.append(line)
    return _grid(head, lines, 6)


def _grid(head, lines, free):
    """A plain-text table; column `free` (a long reason) is padded only up to 70 characters
    and left unbroken beyond that."""
    w = [max(len(x[i]) for x in [head] + lines) for i in range(len(head))]
    w[free] = min(w[free], 70)
    fmtl = lambda cols: " | ".join(c if i == free and len(c) > w[i] else c.ljust(w[i]) for i, c in enumerate(cols))
    return "\n".join([fmtl(head), "-+-".join("-" * n for n in w)] + [fmtl(l) for l in lines])


def items_table(items):
    """item | kind | built when | why."""
    head = ["item", "kind", "built when", "why"]
    lines = [[it["item"], it["kind"], " ".join(f"{k} {v}" for k, v in it["built_when"].items()), it["why"]]
             for it in items]
    return _grid(head, lines, 3)


def summary(spec, path, entries, items, recs=None, cases=()):
    """The list as CI prints it: the figures (with a run's records beside them, if given),
    then the items not yet built, then the check inputs that fail."""
    out = [f"unmet list ({path}): {len(entries)} figure(s) not yet met, {len(items)} item(s) not yet built, "
           f"{len(cases)} check input(s) failing"]
    if entries:
        out.append(table(spec, entries, recs))
    if items:
        out += ["", "not yet built:", items_table(items)]
    if cases:
        out += ["", "check inputs that fail:",
                _grid(["case", "measured", "why"], [[c["case"], c["measured"], c["why"]] for c in cases], 2)]
    return "\n".join(out)


def merged(paths, spec):
    """One results dict from several results files (each checked by check.load_results),
    with the benches that failed to run in any of them."""
    ms, failed = [], []
    for p in paths:
        d = check.load_results(p, spec)
        ms += d["measurements"]
        failed += [f"{b} ({p})" for b in d.get("failed", [])]
    return {"block": spec["block"], "measurements": ms, "failed": failed}


def main(argv=None):
    p = argparse.ArgumentParser(prog="purse.unmet", description=__doc__.splitlines()[0])
    p.add_argument("--spec", default=SPEC)
    p.add_argument("--list", help="unmet list (default spec/<block>_unmet.yaml)")
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("show")
    r = sub.add_parser("reconcile")
    r.add_argument("--form", choices=FORMS, default="short",
                   help="the campaign that wrote the results: short (CI's, the default) or full (make's)")
    r.add_argument("results", nargs="+")
    sub.add_parser("release-check")
    a = p.parse_args(argv)
    try:
        spec = specmod.load(a.spec)
        entries, items, cases = read(spec, a.list)
        path = a.list or os.path.relpath(default_path(spec), ROOT)
        if a.cmd == "show":
            print(summary(spec, path, entries, items, cases=cases))
            return 0
        if a.cmd == "release-check":
            block = release_blockers(entries, items, cases)
            if block:
                print(f"release refused: the unmet list holds {len(block)} entr{'y' if len(block) == 1 else 'ies'} "
                      f"not proven out of reach (python -m purse.unmet show)", file=sys.stderr)
                return 1
            print(f"unmet list: {len(entries)} figure(s), all out of reach with their analysis and attempts: "
                  f"release allowed" if entries else "unmet list empty: release allowed")
            return 0
        data = merged(a.results, spec)
        recs = records(spec, data)
        held = [e for e in entries if e["form"] in (a.form, "both")]
        # a bench that failed may have left an older result behind: its figures are not this run's
        probs = [f"bench failed to run: {b}" for b in data["failed"]] + reconcile(recs, held) \
            + item_problems(spec, items)
        print(summary(spec, path, held, items, recs, cases))
        for pr in probs:
            print(f"unmet: {pr}")
        print(f"unmet: the {a.form} form: {len(held)} figure(s) of {len(entries)} and {len(items)} item(s) listed, "
              f"{len(probs)} problem(s)")
        return 1 if probs else 0
    except (specmod.SpecError, check.ResultsError, UnmetError) as e:
        print(f"purse.unmet: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
