"""The one list of unmet figures (spec/purse_sup3v3_unmet.yaml, purse.unmet).

The short campaign's results are held against it: every figure that misses or is
not measured is listed, and every listed figure still misses. Planted: a figure
that misses unlisted, a listed figure that passes, a listed "not measured" that
is measured, a listed value with no measurement, a malformed list; `make release`
refuses while the list holds a row."""
import copy
import json
import os
import subprocess
import sys

import pytest
import yaml

from conftest import ROOT
from purse import campaign, spec as specmod, unmet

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
                if e:
                    v = hi + 1e-3 if hi is not None else lo - 1e-3
                else:
                    v = r["typ"] if r["typ"] is not None else (lo if lo is not None else hi)
                ms.append(_m(name, c, v, r["unit"], None if view == "schematic" else view))
    return {"block": spec["block"], "measurements": ms}


def test_list_is_well_formed(spec, entries):
    assert entries, "the list holds rows today (trip accuracy over mismatch, unmeasured rows)"
    for e in entries:
        assert e["view"] in unmet.VIEWS and e["why"].strip()
    # printed as a table with one line per entry
    assert len(unmet.table(spec, entries).splitlines()) == len(entries) + 2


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


def test_not_measured_entry_that_is_measured_fails(spec, entries):
    data = synthetic(spec, entries)
    data["measurements"].append(_m("glitch_filter_time", "mos_tt", 25.0, "us"))      # a miss, now measured
    probs = unmet.reconcile(unmet.records(spec, data), entries)
    assert len(probs) == 1 and "write the value" in probs[0], probs
    data["measurements"][-1]["value"] = 8.0                                            # a pass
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
    data = yaml.safe_load(open(LIST))
    edit(data["unmet"])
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
