"""The one list of what is not yet met or built (spec/purse_sup3v3_unmet.yaml, purse.unmet).

The short campaign's results are held against it: every figure that misses or is
not measured is listed, every listed figure still misses and sits at its listed
best value within the row's resolution, and no listed item exists yet. Planted: a
figure that misses unlisted, a listed figure that passes, one that gets worse or
better just past its resolution (each end of a range), a listed "not measured" that
is measured, a listed value with no measurement, a listed item that is built, a
malformed list, out-of-reach entries with and without their evidence; `make release`
refuses while an entry other than an out-of-reach figure stands."""
import copy
import json
import os
import subprocess
import sys

import pytest
import yaml

from conftest import ROOT
from purse import campaign, check, spec as specmod, unmet

SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")
LIST = os.path.join(ROOT, "spec", "purse_sup3v3_unmet.yaml")
PY = [sys.executable, "-m", "purse.unmet"]
ENV = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "py"))


@pytest.fixture(scope="module")
def spec():
    return specmod.load(SPEC)


@pytest.fixture(scope="module")
def entries(spec):
    return unmet.load(spec)


def _m(row, corner, value, unit, view=None):
    m = {"row": row, "corner": corner, "value": value, "unit": unit}
    if view:
        m["view"] = view
    return m


def synthetic(spec, entries):
    """A run that agrees with the list: every (row, corner, view) held by a view gets a
    value inside its limits, except the listed ones: a value just outside (listed with a
    value) or none (listed as not measured)."""
    listed = {(e["row"], e["corner"], e["view"]): e for e in entries}
    ms = []
    for view in unmet.VIEWS:
        for name, r in spec["rows"].items():
            opt = [c for c in unmet.view_corners(spec, name, view, optional=True) if (name, c, view) in listed]
            for c in dict.fromkeys(unmet.view_corners(spec, name, view) + opt):
                lo, hi = specmod.limits(r, c)
                e = listed.get((name, c, view))
                if e and e["measured"] == unmet.NOT_MEASURED:
                    continue
                # a listed figure at its listed value (both ends of a range); any other inside
                vs = sorted(set(unmet._value(e["measured"]))) if e else \
                    [r["typ"] if r["typ"] is not None else (lo if lo is not None else hi)]
                ms += [_m(name, c, v, r["unit"], None if view == "schematic" else view) for v in vs]
    return {"block": spec["block"], "measurements": ms}


def test_list_is_well_formed(spec, entries):
    assert entries, "the list holds rows today (trip accuracy over mismatch, unmeasured rows)"
    for e in entries:
        assert e["view"] in unmet.VIEWS and e["why"].strip()
    # printed as a table with one line per entry
    assert len(unmet.table(spec, entries).splitlines()) == len(entries) + 2
    items = unmet.load_items(spec)
    assert len(unmet.items_table(items).splitlines()) == len(items) + 2
    # what the mission names and is not built yet
    assert {"purse_mon1v2", "liberty", "repeat_read_trnoise"} <= {i["item"] for i in items}


def test_no_listed_item_is_built(spec):
    """CI's gate on the items: none of them exists yet (else it must come off the list)."""
    assert unmet.item_problems(spec, unmet.load_items(spec)) == []


def test_built_item_fails(spec, tmp_path):
    """One item built among the rest (a file; a spec row): exactly that one is a problem."""
    items = unmet.load_items(spec)
    s = copy.deepcopy(spec)
    s["_path"] = str(tmp_path / "spec" / "purse_sup3v3.yaml")
    assert unmet.item_problems(s, items) == []
    lib = tmp_path / "blocks" / "purse_sup3v3" / "views" / "purse_sup3v3_typ.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text("library (purse_sup3v3) {}\n")
    probs = unmet.item_problems(s, items)
    assert len(probs) == 1 and probs[0].startswith("liberty (view)") and "purse_sup3v3_typ.lib" in probs[0], probs
    lib.unlink()
    s["rows"]["sclk_max"] = dict(s["rows"]["hysteresis"])
    probs = unmet.item_problems(s, items)
    assert len(probs) == 1 and probs[0].startswith("sclk_max (row)"), probs


def test_synthetic_run_agrees(spec, entries):
    data = synthetic(spec, entries)
    assert unmet.reconcile(unmet.records(spec, data), entries) == []


def test_unlisted_miss_fails(spec, entries):
    """A figure just past its limit that is not on the list must fail CI."""
    data = synthetic(spec, entries)
    ms = [m for m in data["measurements"] if m["row"] == "hysteresis" and m["corner"] == "mos_tt"
          and "view" not in m]
    assert ms
    ms[0]["value"] = spec["rows"]["hysteresis"]["max"] + 0.01          # 100.01 mV against 100 mV
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and probs[0].startswith("hysteresis/mos_tt/schematic: misses"), probs
    ms[0]["value"] = spec["rows"]["hysteresis"]["min"] - 0.01           # and the other side
    assert len(unmet.reconcile(unmet.records(spec, data), entries)) == 1


def test_unlisted_missing_fails(spec, entries):
    data = synthetic(spec, entries)
    data["measurements"] = [m for m in data["measurements"] if not (m["row"] == "iq_3v3" and m["corner"] == "mos_ss"
                                                                  and "view" not in m)]
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert probs == [p for p in probs if p.startswith("iq_3v3/mos_ss/schematic: not measured")] and len(probs) == 1


def test_listed_figure_that_passes_fails(spec, entries):
    """A listed figure that now passes must fail CI (take it off the list)."""
    data = synthetic(spec, entries)
    for m in data["measurements"]:
        if m["row"] == "trip_accuracy" and m["corner"] == "mc_die":
            m["value"] = spec["rows"]["trip_accuracy"]["max"] - 1e-3       # just inside
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and "passes now" in probs[0] and probs[0].startswith("trip_accuracy/mc_die"), probs


def _set(data, row, corner, lo, hi):
    """The run's samples of (row, corner, schematic): exactly lo and hi."""
    ms = [m for m in data["measurements"] if m["row"] == row and m["corner"] == corner and "view" not in m]
    assert ms
    data["measurements"] = [m for m in data["measurements"] if m not in ms] + \
        [_m(row, corner, lo, ms[0]["unit"]), _m(row, corner, hi, ms[0]["unit"])]


@pytest.mark.parametrize("end,sign,word", [
    ("hi", +1, "worse than listed: high end"), ("lo", -1, "worse than listed: low end"),
    ("hi", -1, "better than listed: high end"), ("lo", +1, "better than listed: low end"),
])
def test_listed_figure_moves_past_its_resolution(spec, entries, end, sign, word):
    """A range entry (trip_accuracy over the dies, both ends outside the limits) where only
    one end moves: just past the row's resolution fails and prints both values, just
    inside passes. Worse is a regression; better asks for the entry to be updated."""
    e = next(x for x in entries if (x["row"], x["corner"], x["view"]) == ("trip_accuracy", "mc_die", "schematic"))
    lo, hi = unmet._value(e["measured"])
    res = spec["rows"]["trip_accuracy"]["resolution"]
    for step, n in ((1.01, 1), (0.99, 0)):
        data = synthetic(spec, entries)
        d = sign * step * res
        _set(data, "trip_accuracy", "mc_die", lo + d if end == "lo" else lo, hi + d if end == "hi" else hi)
        probs = unmet.reconcile(unmet.records(spec, data), entries)
        assert len(probs) == n, (step, probs)
        if n:
            assert probs[0].startswith("trip_accuracy/mc_die/schematic: " + word), probs
            assert e["measured"] in probs[0] and check.fmt((lo + d) if end == "lo" else (hi + d)) in probs[0]


def test_one_sided_entry_judged_on_its_limited_end(spec, entries):
    """good_rise_vdd has a min only: its low end is judged, its high end may move freely."""
    e = next(x for x in entries if (x["row"], x["corner"], x["view"]) == ("good_rise_vdd", "mos_tt", "schematic"))
    lo, hi = unmet._value(e["measured"])
    res = spec["rows"]["good_rise_vdd"]["resolution"]
    data = synthetic(spec, entries)
    _set(data, "good_rise_vdd", "mos_tt", lo, hi + 1.0)
    assert unmet.reconcile(unmet.records(spec, data), entries) == []
    _set(data, "good_rise_vdd", "mos_tt", lo - 1.01 * res, hi)
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and "worse than listed: low end" in probs[0], probs


def test_listed_figure_not_a_number_fails(spec, entries):
    data = synthetic(spec, entries)
    data["measurements"].append(_m("trip_accuracy", "mc_die", float("nan"), "%"))
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and "not a number" in probs[0], probs


def test_not_measured_entry_that_is_measured_fails(spec, entries):
    data = synthetic(spec, entries)
    data["measurements"].append(_m("hd_inter", "mc_die", 60.0, "%"))                 # a miss, now measured
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and "write the value" in probs[0], probs
    data["measurements"][-1]["value"] = 50.0                                           # a pass
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and "passes now" in probs[0], probs


def test_listed_value_without_measurement_fails(spec, entries):
    data = synthetic(spec, entries)
    data["measurements"] = [m for m in data["measurements"] if not (m["row"] == "trip_accuracy" and m["corner"] == "mc_die")]
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and "no measurement" in probs[0], probs


@pytest.mark.parametrize("edit,word", [
    (lambda u: u[0].update(row="no_such_row"), "unknown row"),
    (lambda u: u[0].update(corner="mos_xx"), "not a corner"),
    (lambda u: u[0].update(view="layout"), "unknown view"),
    (lambda u: u[0].update(measured="about 3 V"), "measured must be"),
    (lambda u: u[0].update(why=""), "why"),
    (lambda u: u.append(dict(u[0])), "listed twice"),
    (lambda u: u[0].pop("why"), "keys"),
    (lambda u: u.append({"row": "fingerprint_bits", "corner": "mc_die", "view": "extracted", "form": "both",
                         "measured": "not measured", "why": "no extracted Monte Carlo"}), "not a corner"),
    (lambda u: u[0].pop("form"), "keys"),
    (lambda u: u[0].update(form="nokit"), "unknown form"),
    (lambda u: u[0].update(form="full"), "names its run"),                 # a full-form value without its run
    (lambda u: u[0].update(run="make"), "run must name"),
    # a 'both' entry and a short one of the same figure: listed twice in the short form
    (lambda u: u.append(dict(u[0], form="both", run="make at abc1234, five corners")), "listed twice"),
])
def test_malformed_list_is_an_error(spec, tmp_path, edit, word):
    _malformed(spec, tmp_path, lambda d: edit(d["unmet"]), word)


OOR = {"analysis": "H6", "attempts": [
    {"commit": "0bf26fb", "run": "make benches-short (20 dies, base seed 1)", "measured": "-0.9..1.1"},
    {"commit": "c510217", "run": "make benches-short (20 dies, base seed 1)", "measured": "-0.85..1.05"},
    {"commit": "45f430e", "run": "make benches-short (20 dies, base seed 1)", "measured": "-0.838333..1.04633"}]}


def _oor(u, measured=None, **kw):
    """Mark the trip_accuracy/mc_die entry of list u out of reach (OOR, with kw replacing
    its fields; measured replacing the entry's value)."""
    e = next(x for x in u if x["row"] == "trip_accuracy" and x["corner"] == "mc_die" and x["form"] == "short")
    e["out_of_reach"] = dict(copy.deepcopy(OOR), **kw)
    if measured is not None:
        e["measured"] = measured


@pytest.mark.parametrize("edit,word", [
    (lambda d: d["not_built"][0].update(kind="gadget"), "unknown kind"),
    (lambda d: d["not_built"][0].pop("built_when"), "keys"),
    (lambda d: d["not_built"][0].update(built_when={"file": ""}), "built_when must be"),
    (lambda d: d["not_built"][0].update(built_when={"url": "x"}), "built_when must be"),
    (lambda d: d["not_built"][0].update(why="later"), "why"),
    (lambda d: d["not_built"].append(dict(d["not_built"][0])), "listed twice"),
    (lambda d: d.update(not_built="none"), "'not_built' list"),
    (lambda d: _oor(d["unmet"], attempts=OOR["attempts"][:2]), "3 recorded attempts, has 2"),
    (lambda d: _oor(d["unmet"], analysis="H99"), "not a section"),
    (lambda d: _oor(d["unmet"], attempts=OOR["attempts"][:2] + [dict(OOR["attempts"][2], commit="HEAD")]),
     "attempt 3 needs commit"),
    (lambda d: _oor(d["unmet"], measured="-0.9..1.1"), "not the best of its attempts"),
    (lambda d: _oor(d["unmet"], measured="not measured"), "best measured value"),
    (lambda d: d["cases"][0].update(case="no_slash"), "check/input"),
    (lambda d: d["cases"][0].pop("why"), "keys"),
    (lambda d: d["cases"][0].update(measured=""), "measured"),
    (lambda d: d["cases"].append(dict(d["cases"][0])), "listed twice"),
    (lambda d: d.update(cases="none"), "'cases', a list"),
])
def test_malformed_items_and_out_of_reach(spec, tmp_path, edit, word):
    _malformed(spec, tmp_path, edit, word)


def _malformed(spec, tmp_path, edit, word):
    data = yaml.safe_load(open(LIST))
    edit(data)
    p = tmp_path / "u.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(unmet.UnmetError, match=word):
        unmet.load(spec, str(p))
    r = subprocess.run(PY + ["--list", str(p), "show"], capture_output=True, text=True, env=ENV)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_cli_reconcile_fails_on_a_planted_miss(spec, entries, tmp_path):
    data = synthetic(spec, entries)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(data))
    r = subprocess.run(PY + ["reconcile", str(good)], capture_output=True, text=True, env=ENV)
    assert r.returncode == 0, r.stdout + r.stderr
    bad = copy.deepcopy(data)
    next(m for m in bad["measurements"] if m["row"] == "vce_max")["value"] = spec["rows"]["vce_max"]["max"] + 1e-3
    (tmp_path / "bad.json").write_text(json.dumps(bad))
    r = subprocess.run(PY + ["reconcile", str(tmp_path / "bad.json")], capture_output=True, text=True, env=ENV)
    assert r.returncode == 1 and "vce_max" in r.stdout and "not on the unmet list" in r.stdout, r.stdout
    # a listed figure set far worse (trip accuracy +10 %): both values printed, exit 1
    worse = copy.deepcopy(data)
    _set(worse, "trip_accuracy", "mc_die", -1.00567, 10.0)
    (tmp_path / "worse.json").write_text(json.dumps(worse))
    r = subprocess.run(PY + ["reconcile", str(tmp_path / "worse.json")], capture_output=True, text=True, env=ENV)
    assert r.returncode == 1 and "worse than listed: high end 10 %" in r.stdout and "1.154" in r.stdout, r.stdout


def test_release_only_with_out_of_reach_figures(spec, tmp_path):
    """A list whose every entry is a figure proven out of reach (analysis, three attempts,
    the best of them listed) lets a release through; one item, or one figure without the
    evidence, refuses it."""
    data = yaml.safe_load(open(LIST))
    data["unmet"] = [e for e in data["unmet"] if e["row"] == "trip_accuracy" and e["corner"] == "mc_die"
                     and e["form"] == "short"]
    _oor(data["unmet"], measured=OOR["attempts"][-1]["measured"])
    data["not_built"] = []
    data["cases"] = []
    p = tmp_path / "oor.yaml"
    p.write_text(yaml.safe_dump(data))
    r = subprocess.run(PY + ["--list", str(p), "release-check"], capture_output=True, text=True, env=ENV)
    assert r.returncode == 0 and "release allowed" in r.stdout, r.stdout + r.stderr
    assert "out of reach (H6)" in unmet.table(spec, unmet.load(spec, str(p)))
    for edit in (lambda d: d["not_built"].append(yaml.safe_load(open(LIST))["not_built"][0]),
                 lambda d: d["cases"].append(yaml.safe_load(open(LIST))["cases"][0]),
                 lambda d: d["unmet"][0].pop("out_of_reach")):
        bad = copy.deepcopy(data)
        edit(bad)
        p.write_text(yaml.safe_dump(bad))
        r = subprocess.run(PY + ["--list", str(p), "release-check"], capture_output=True, text=True, env=ENV)
        assert r.returncode == 1 and "release refused" in r.stderr and "1 entry" in r.stderr, r.stderr


def test_release_refused_while_listed(tmp_path):
    r = subprocess.run(PY + ["release-check"], capture_output=True, text=True, env=ENV)
    assert r.returncode == 1 and "release refused" in r.stderr
    p = tmp_path / "empty.yaml"
    p.write_text("block: purse_sup3v3\nunmet: []\n")
    r = subprocess.run(PY + ["--list", str(p), "release-check"], capture_output=True, text=True, env=ENV)
    assert r.returncode == 0, r.stderr
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    r = subprocess.run(["make", "-s", "-C", ROOT, "release", "VERSION=0.0"], capture_output=True, text=True,
                       env=env)
    assert r.returncode != 0 and "release refused" in r.stderr


def test_campaign_results_agree_with_the_list(spec, entries):
    """CI's gate: the short campaign (mos_tt/ss/ff, 20 dies) held against the list."""
    try:
        data = campaign.results(full=False)
    except RuntimeError as e:
        pytest.fail(str(e))
    recs = unmet.records(spec, data)
    probs = unmet.reconcile(recs, entries)
    print(unmet.table(spec, entries, recs))
    assert not probs, "\n".join(probs)


# ---- issue 32: each term of the verdict, each side, in either order; garbled lists and results

def _entry(entries, row, corner, view="schematic"):
    return next(e for e in entries if (e["row"], e["corner"], e["view"]) == (row, corner, view))


def _with_entry(entries, row, corner, measured):
    """A copy of the list with one entry's measured value replaced."""
    out = copy.deepcopy(entries)
    _entry(out, row, corner)["measured"] = measured
    return out


@pytest.mark.parametrize("row,corner,side", [("hysteresis", "mos_tt", "max"), ("hysteresis", "mos_tt", "min"),
                                             ("vce_max", "mos_ss", "max"), ("ramp_rise_fast", "mos_ff", "max")])
def test_unlisted_miss_edge(spec, entries, row, corner, side):
    """An unlisted figure one resolution step past its limit fails; exactly at the limit passes."""
    r = spec["rows"][row]
    lim = specmod.limits(r, corner)[0 if side == "min" else 1]
    for v, n in ((lim + (-1 if side == "min" else 1) * r["resolution"], 1), (lim, 0)):
        data = synthetic(spec, entries)
        _set(data, row, corner, v, v)
        probs = unmet.reconcile(unmet.records(spec, data), entries)
        assert len(probs) == n, (v, probs)
        if n:
            assert probs[0].startswith(f"{row}/{corner}/schematic: misses") and "not on the unmet list" in probs[0]


@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("where", [0, 9, 19])
def test_unlisted_miss_one_die_among_twenty(spec, entries, side, where):
    """Twenty dies of an unlisted Monte Carlo row (trip_fall_untrimmed), one just past either
    limit in the first, a middle or the last place: that one (row, corner) is the problem;
    the same die at the limit passes."""
    r = spec["rows"]["trip_fall_untrimmed"]
    assert not [e for e in entries if (e["row"], e["corner"]) == ("trip_fall_untrimmed", "mc_die")]
    lim = r[side]
    for v, n in ((lim + (-1 if side == "min" else 1) * r["resolution"], 1), (lim, 0)):
        data = synthetic(spec, entries)
        data["measurements"] = [m for m in data["measurements"]
                                if not (m["row"] == "trip_fall_untrimmed" and m["corner"] == "mc_die")]
        data["measurements"] += [_m("trip_fall_untrimmed", "mc_die", v if k == where else r["typ"], "V")
                                 for k in range(20)]
        probs = unmet.reconcile(unmet.records(spec, data), entries)
        assert len(probs) == n and all(p.startswith("trip_fall_untrimmed/mc_die/schematic: misses") for p in probs), \
            (v, probs)


@pytest.mark.parametrize("row,corner,listed,failing,passing", [
    ("trip_accuracy", "mc_die", "-0.5..0.77", [-0.5, 0.77], [-0.5, 0.75]),         # high end, at the max
    ("good_rise_vdd", "mos_tt", "3.01..3.6", [3.01, 3.6], [3.02, 3.6]),            # low end, at the min
    ("ramp_rise_slow", "mos_tt", 99, [99], [100]),                                 # a min only
    ("glitch_filter_time", "mos_ss", 20.5, [20.5], [20]),                          # a max
])
@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_listed_figure_that_passes_edge(spec, entries, row, corner, listed, failing, passing, order):
    """A listed figure one resolution step past its limit, at its listed value, is no
    problem; moved to exactly the limit it passes, and the listed entry is the problem
    (take it off), whichever order the samples come in."""
    ents = _with_entry(entries, row, corner, listed)
    for vals, n in ((failing, 0), (passing, 1)):
        vals = vals if order == "as_given" else vals[::-1]
        data = synthetic(spec, ents)
        data["measurements"] = [m for m in data["measurements"]
                                if not (m["row"] == row and m["corner"] == corner and "view" not in m)]
        data["measurements"] += [_m(row, corner, v, spec["rows"][row]["unit"]) for v in vals]
        probs = unmet.reconcile(unmet.records(spec, data), ents)
        assert len(probs) == n, (vals, probs)
        if n:
            assert probs[0].startswith(f"{row}/{corner}/schematic: listed as unmet but passes now"), probs


@pytest.mark.parametrize("end,sign,word", [
    ("hi", +1, "worse than listed: high end"), ("lo", -1, "worse than listed: low end"),
    ("hi", -1, "better than listed: high end"), ("lo", +1, "better than listed: low end"),
])
def test_listed_figure_moves_samples_reversed(spec, entries, end, sign, word):
    """As test_listed_figure_moves_past_its_resolution, with the run's samples in the other
    order (the high one first): the low end is still judged against the min and the high
    end against the max."""
    e = _entry(entries, "trip_accuracy", "mc_die")
    lo, hi = unmet._value(e["measured"])
    res = spec["rows"]["trip_accuracy"]["resolution"]
    for step, n in ((1.01, 1), (0.99, 0)):
        data = synthetic(spec, entries)
        d = sign * step * res
        a, b = (lo + d if end == "lo" else lo), (hi + d if end == "hi" else hi)
        data["measurements"] = [m for m in data["measurements"]
                                if not (m["row"] == "trip_accuracy" and m["corner"] == "mc_die")]
        data["measurements"] += [_m("trip_accuracy", "mc_die", v, "%") for v in (b, 0.1, a)]
        probs = unmet.reconcile(unmet.records(spec, data), entries)
        assert len(probs) == n, (step, probs)
        if n:
            assert probs[0].startswith("trip_accuracy/mc_die/schematic: " + word), probs
            assert f"end {check.fmt(a if end == 'lo' else b)} %" in probs[0], probs


@pytest.mark.parametrize("where", ["first", "last"])
def test_listed_figure_nan_either_place(spec, entries, where):
    """A die that could not be measured among the listed figure's samples is a problem in
    either place; the samples without it agree with the list."""
    data = synthetic(spec, entries)
    nan = _m("trip_accuracy", "mc_die", float("nan"), "%")
    data["measurements"] = [nan] + data["measurements"] if where == "first" else data["measurements"] + [nan]
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and "not a number" in probs[0], probs


def test_listed_optional_corner_not_held(spec, entries):
    """A listed figure at an optional corner that the run does not measure is a problem (no
    run holds it); measured at its listed value, it is none."""
    ents = copy.deepcopy(entries) + [{"row": "hysteresis", "corner": "mos_sf", "view": "schematic", "form": "short",
                                      "measured": 101, "why": "a planted entry at an optional corner"}]
    data = synthetic(spec, entries)
    probs = unmet.reconcile(unmet.records(spec, data), ents)
    assert len(probs) == 1 and probs[0].startswith("hysteresis/mos_sf/schematic: listed, but no run holds it"), probs
    data["measurements"].append(_m("hysteresis", "mos_sf", 101, "mV"))
    assert unmet.reconcile(unmet.records(spec, data), ents) == []


def test_case_problems_each_term():
    """The cases of a check: an unlisted failing input, a listed input that passes, a listed
    input the check no longer has: each one problem; a listed failing and an unlisted
    passing input, none."""
    cases = [{"case": "chk/a.csv", "measured": "x", "why": "planted failing input"},
             {"case": "other/a.csv", "measured": "x", "why": "another check's input"}]
    assert unmet.case_problems("chk", {"a.csv": "off", "b.csv": ""}, cases) == []
    p = unmet.case_problems("chk", {"a.csv": "off", "b.csv": "off by 3 us"}, cases)
    assert len(p) == 1 and p[0].startswith("chk/b.csv: fails and is not on the unmet list"), p
    p = unmet.case_problems("chk", {"a.csv": "", "b.csv": ""}, cases)
    assert len(p) == 1 and p[0].startswith("chk/a.csv: listed as failing but passes now"), p
    p = unmet.case_problems("chk", {"b.csv": ""}, cases)
    assert len(p) == 1 and p[0].startswith("chk/a.csv: listed, but the check has no such input"), p


@pytest.mark.parametrize("order", ["best_last", "best_first"])
def test_out_of_reach_best_either_order(spec, tmp_path, order):
    """The listed value of an out-of-reach figure must be the best of its attempts wherever
    the best stands among them; the worst attempt listed fails in either order."""
    at = OOR["attempts"] if order == "best_last" else OOR["attempts"][::-1]
    for measured, ok in ((OOR["attempts"][2]["measured"], True), (OOR["attempts"][0]["measured"], False)):
        data = yaml.safe_load(open(LIST))
        _oor(data["unmet"], measured=measured, attempts=copy.deepcopy(at))
        p = tmp_path / "u.yaml"
        p.write_text(yaml.safe_dump(data))
        if ok:
            unmet.load(spec, str(p))
        else:
            with pytest.raises(unmet.UnmetError, match="not the best of its attempts"):
                unmet.load(spec, str(p))


@pytest.mark.parametrize("edit,word", [
    (lambda d: d.update(not_biult=d.pop("not_built")), "unknown section"),
    (lambda d: d.update(notes="free text"), "unknown section"),
    (lambda d: d.pop("block"), "needs 'block"),
    (lambda d: d.update(block="purse_mon1v2"), "needs 'block"),
    (lambda d: d.update(unmet={"row": "trip_fall"}), "an 'unmet' list"),
    (lambda d: d["unmet"][0].update(measured="1.1..-0.9"), "measured must be"),      # a range reversed
    (lambda d: d["unmet"][0].update(measured=True), "measured must be"),
    (lambda d: d["unmet"][0].update(extra="field"), "keys"),
    (lambda d: d["unmet"].append("trip_fall mc_die"), "not a mapping"),
])
def test_malformed_list_more(spec, tmp_path, edit, word):
    _malformed(spec, tmp_path, edit, word)


@pytest.mark.parametrize("text,word", [("", "needs 'block"), ("block: purse_sup3v3\nunmet: [{row: trip_fall, corn",
                                                              "not valid YAML")])
def test_empty_or_truncated_list(spec, tmp_path, text, word):
    p = tmp_path / "u.yaml"
    p.write_text(text)
    with pytest.raises(unmet.UnmetError, match=word):
        unmet.load(spec, str(p))
    r = subprocess.run(PY + ["--list", str(p), "show"], capture_output=True, text=True, env=ENV)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1, r.stderr
    with pytest.raises(unmet.UnmetError, match="not found"):
        unmet.load(spec, str(tmp_path / "none.yaml"))


@pytest.mark.parametrize("edit,word", [
    (lambda d: d["measurements"].append(_m("trip_falling", "mos_tt", 3.0, "V")), "unknown row 'trip_falling'"),
    (lambda d: d["measurements"].append(_m("trip_fall", "mos_tt", 3000.0, "mV")), "got unit 'mV'"),
    (lambda d: d["measurements"].append(_m("trip_fall", "tt", 3.0, "V")), "unknown corner 'tt'"),
    (lambda d: d["measurements"].append(_m("hd_inter", "mos_tt", 50.0, "%")), "not a corner of row hd_inter"),
    (lambda d: d["measurements"].append(_m("trip_fall", "mos_tt", "3.0", "V")), "is not a number"),
    (lambda d: d["measurements"].append(dict(_m("trip_fall", "mos_tt", 3.0, "V"), temp=27)), "unknown field(s) 'temp'"),
    (lambda d: d["measurements"].append(_m("trip_fall", "mos_tt", 3.0, "V", view="layout")), "unknown view 'layout'"),
    (lambda d: d["measurements"].append(_m("trip_fall", "mos_sf", 3.0, "V", view="extracted")),
     "not a corner of row trip_fall in the extracted view"),
    (lambda d: d["measurements"].append({"row": "trip_fall", "corner": "mos_tt", "unit": "V"}), "missing 'value'"),
    (lambda d: d.update(measurement=d.pop("measurements")), "needs a 'measurements' list"),
    (lambda d: d.update(extra=1), "unknown field(s) 'extra'"),
    (lambda d: d.pop("block"), "block None"),
])
def test_garbled_results_refused(spec, entries, edit, word):
    """The run held against the list is checked as ./purse check checks a file: a
    measurement of an unknown row, corner, view or field, in another unit, or not a
    number, is refused rather than passed over."""
    data = synthetic(spec, entries)
    edit(data)
    with pytest.raises(check.ResultsError, match=word.replace("(", r"\(").replace(")", r"\)")):
        unmet.records(spec, data)


@pytest.mark.parametrize("text", ["", '{"block": "purse_sup3v3", "measurements": [{"row": "trip_fa'])
def test_cli_reconcile_garbled_file(tmp_path, text):
    p = tmp_path / "r.json"
    p.write_text(text)
    r = subprocess.run(PY + ["reconcile", str(p)], capture_output=True, text=True, env=ENV)
    assert r.returncode == 2 and "not valid JSON" in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_failed_bench_is_a_problem(spec, entries, tmp_path):
    """A results file naming a bench that failed to run: a problem of the reconcile (its
    older result file may stand in for this run's), with every figure as listed."""
    data = dict(synthetic(spec, entries), failed=["full_mos_ss.json"])
    p = tmp_path / "r.json"
    p.write_text(json.dumps(data))
    r = subprocess.run(PY + ["reconcile", str(p)], capture_output=True, text=True, env=ENV)
    assert r.returncode == 1 and "unmet: bench failed to run: full_mos_ss.json" in r.stdout, r.stdout + r.stderr


def test_unlisted_nan_and_missing_row(spec, entries):
    """An unlisted figure that could not be measured (NaN) among good samples is a miss in
    either place; a row that no bench measured is a problem at each required corner."""
    for first in (True, False):
        data = synthetic(spec, entries)
        nan = _m("hysteresis", "mos_ff", float("nan"), "mV")
        data["measurements"] = [nan] + data["measurements"] if first else data["measurements"] + [nan]
        probs = unmet.reconcile(unmet.records(spec, data), entries)
        assert len(probs) == 1 and probs[0].startswith("hysteresis/mos_ff/schematic: misses"), probs
        assert "NaN" in probs[0], probs
    data = synthetic(spec, entries)
    data["measurements"] = [m for m in data["measurements"] if not (m["row"] == "osc_period" and "view" not in m)]
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert sorted(p.split(":")[0] for p in probs) == sorted(f"osc_period/{c}/schematic"
                                                            for c in spec["rows"]["osc_period"]["corners"]), probs
    assert all("not measured" in p for p in probs)


# ---- issue 48: the full form (make) on the same list

FULL_RUN = os.path.join(ROOT, "tests", "fixtures", "full_form", "results.json")


FULL_ITEM = "full_form_run"


def _full_run(spec):
    """The recorded full-form run (tests/fixtures/full_form: its results file as `make` wrote it,
    each record's conditions cut to 200 characters; README there names the run), or None while
    the list holds it as not built (item full_form_run, built when that file exists)."""
    if os.path.isfile(FULL_RUN):
        return json.load(open(FULL_RUN))
    items = {i["item"]: i for i in unmet.load_items(spec)}
    assert FULL_ITEM in items and items[FULL_ITEM]["built_when"] == \
        {"file": os.path.relpath(FULL_RUN, ROOT)}, f"{FULL_RUN} missing and not listed as not built"
    return None


def _full_form_run(spec):
    """A run of the full form to plant on: the recorded one, else one that agrees with the list's
    full-form entries (synthetic) with a passing trip_fall at mos_sf, a corner only the full form's
    transients reach."""
    data = _full_run(spec)
    if data is None:
        data = synthetic(spec, unmet.load(spec, form="full"))
        data["measurements"].append(_m("trip_fall", "mos_sf", spec["rows"]["trip_fall"]["typ"], "V"))
    return data


def test_forms_select_their_entries(spec):
    """load(form=...) gives the entries that hold that form's results: its own and the 'both'
    ones; every entry is in at least one form; an unknown form is an error."""
    alls = unmet.load(spec, form=None)
    short, full = unmet.load(spec, form="short"), unmet.load(spec, form="full")
    assert {e["form"] for e in short} <= {"short", "both"} and {e["form"] for e in full} <= {"full", "both"}
    assert len(short) + len(full) - sum(e["form"] == "both" for e in alls) == len(alls)
    if _full_run(spec) is not None:      # the full form's misses stand on the list with its recorded run
        assert any(e["form"] == "full" for e in alls), "the full form's misses stand on the list"
    assert unmet.load(spec) == short                                  # CI's form by default
    with pytest.raises(unmet.UnmetError, match="unknown form"):
        unmet.load(spec, form="nokit")
    with pytest.raises(unmet.UnmetError, match="both forms"):
        unmet.reconcile([], [dict(alls[0], form="short"), dict(alls[0], form="full")])


def test_full_form_run_agrees_with_the_list(spec):
    """The recorded full-form run held against the list's full-form entries: no problem (every miss
    of the five corners and 60 dies listed, every listed one still missing at its value)."""
    data = _full_run(spec)
    if data is None:                     # listed as not built (checked in _full_run)
        return
    recs = unmet.records(spec, data)
    probs = unmet.reconcile(recs, unmet.load(spec, form="full"))
    assert not probs, "\n".join(probs)
    assert {r["corner"] for r in recs if r["status"] != "MISSING"} >= set(campaign.FULL_CORNERS) | {"mc_die"}


def _plant(data, row, corner, value):
    """A copy of a run with the first record of (row, corner) at `value`."""
    d = copy.deepcopy(data)
    m = next(m for m in d["measurements"] if m["row"] == row and m["corner"] == corner
             and m.get("view", "schematic") == "schematic")
    m["value"] = value
    return d


def test_full_form_planted_unlisted_miss_fails(spec, tmp_path):
    """A copy of the full-form run with one passing figure of a corner only the full form's
    transients reach (mos_sf) made to miss, each side of its limit: the reconcile of the full
    form names it (and passes the run unplanted); so does `python -m purse.unmet reconcile --form
    full`, which exits 1; an entry of the full form taken off the list: its miss is unlisted."""
    data = _full_form_run(spec)
    full = unmet.load(spec, form="full")
    listed = {(e["row"], e["corner"]) for e in full}
    r = spec["rows"]["trip_fall"]
    assert ("trip_fall", "mos_sf") not in listed
    for bad in (r["min"] - 0.01, r["max"] + 0.01):
        probs = unmet.reconcile(unmet.records(spec, _plant(data, "trip_fall", "mos_sf", bad)), full)
        assert len(probs) == 1 and probs[0].startswith("trip_fall/mos_sf/schematic: misses"), probs
    p = tmp_path / "full.json"
    p.write_text(json.dumps(data))
    ok = subprocess.run(PY + ["reconcile", "--form", "full", str(p)], capture_output=True, text=True, env=ENV)
    assert ok.returncode == 0, ok.stdout[-2000:] + ok.stderr
    p.write_text(json.dumps(_plant(data, "trip_fall", "mos_sf", r["max"] + 0.01)))
    bad = subprocess.run(PY + ["reconcile", "--form", "full", str(p)], capture_output=True, text=True, env=ENV)
    assert bad.returncode == 1 and "trip_fall/mos_sf/schematic: misses" in bad.stdout, bad.stdout[-2000:]
    only_full = [e for e in full if e["form"] == "full"]
    if _full_run(spec) is not None:
        assert only_full
    for e in only_full[:1]:
        # the same run held as the short form: the full form's entries are not there, so its misses
        # are unlisted; and an entry of the full form taken off the list: its miss is unlisted
        p.write_text(json.dumps(data))
        short = subprocess.run(PY + ["reconcile", str(p)], capture_output=True, text=True, env=ENV)
        assert short.returncode == 1 and "not on the unmet list" in short.stdout
        probs = unmet.reconcile(unmet.records(spec, data), [x for x in full if x is not e])
        assert any(pr.startswith(f"{e['row']}/{e['corner']}/{e['view']}:") and "not on the unmet list" in pr
                   for pr in probs), probs


def test_full_form_garbled_run_fails(spec, tmp_path):
    """The full-form reconcile of a run with its measurements cut, or a record garbled, fails
    (exit 1 or 2), never passes."""
    data = _full_form_run(spec)
    cut = copy.deepcopy(data)
    cut["measurements"] = cut["measurements"][: len(cut["measurements"]) // 2]
    garbled = copy.deepcopy(data)
    garbled["measurements"][0]["value"] = "3 V"
    for d in (cut, garbled):
        p = tmp_path / "g.json"
        p.write_text(json.dumps(d))
        r = subprocess.run(PY + ["reconcile", "--form", "full", str(p)], capture_output=True, text=True, env=ENV)
        assert r.returncode != 0, r.stdout[-1500:]
