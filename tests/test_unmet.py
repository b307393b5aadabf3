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
    assert {"purse_mon1v2", "liberty", "repeat_read_trnoise", "plain_binary"} <= {i["item"] for i in items}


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
    (lambda u: u.append({"row": "fingerprint_bits", "corner": "mc_die", "view": "extracted",
                         "measured": "not measured", "why": "no extracted Monte Carlo"}), "not a corner"),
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
    e = next(x for x in u if x["row"] == "trip_accuracy" and x["corner"] == "mc_die")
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
    data["unmet"] = [e for e in data["unmet"] if e["row"] == "trip_accuracy" and e["corner"] == "mc_die"]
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
