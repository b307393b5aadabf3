"""The Iq rows count the hardened controller: every Iq record of the short campaign carries the
controller's part (its load on vddl, purse.stdcell_leak, as the run drew it), the check that it
is counted fails each of its terms just past its limit, and a planted open supply of the
controller (tests/faults/ctrl_supply_open.patch, on a copy) is caught. Needs the short
campaign's results (make benches-short, run by make test first) and ngspice with the IHP kit."""
import importlib.util
import os
import shutil

import pytest

from purse import bench_full, campaign, patches

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IQ_ROWS = ("iq_3v3", "iq_3v6", "iq_run_3v3")
FAULT = os.path.join(ROOT, "tests", "faults", "ctrl_supply_open.patch")
# the corner of the planted open supply: the iq scenario's cheapest run, and the controller's
# largest share (the figure must drop by it)
PLANT_CORNER = "mos_ff"


def test_every_iq_record_counts_the_controller(results):
    """Each Iq row at each corner of the short form has its record, and each record counts the
    controller: a part with the load's current, the table's at the run's vddl, and a figure
    above the controller's own current."""
    recs = [m for m in results["measurements"] if m["row"] in IQ_ROWS]
    assert sorted((m["row"], m["corner"]) for m in recs) == sorted(
        (r, c) for r in IQ_ROWS for c in campaign.SHORT_CORNERS)
    for m in recs:
        assert not bench_full.controller_counted(m), bench_full.controller_counted(m)
        assert "the controller on vddl" in m["conditions"]


GOOD = {"row": "iq_3v3", "corner": "mos_tt", "value": 2.7, "unit": "uA",
        "controller": {"uA": 1.4649, "table_uA": 1.4649, "vddl_V": 1.105}}


@pytest.mark.parametrize("change, match", [
    (lambda m: m.pop("controller"), "no controller part"),
    (lambda m: m["controller"].pop("uA"), "no controller part"),
    (lambda m: m["controller"].update(uA="1.46"), "no controller part"),
    (lambda m: m["controller"].update(uA=0.989 * 1.4649), "not on vddl"),   # just past 0.99 x the table
    (lambda m: m["controller"].update(uA=0.0), "not on vddl"),
    (lambda m: m["controller"].update(table_uA=0.0), "table gives"),
    (lambda m: m.update(value=1.4648), "below the controller's own"),      # just below its current
    (lambda m: m.update(value=float("nan")), "below the controller's own"),
])
def test_controller_counted_fails_each_term(change, match):
    """One term of the check broken at a time, just past its limit; the record unbroken passes,
    and so does one at the limits (load 0.99 x the table, figure equal to the load's)."""
    assert bench_full.controller_counted(GOOD) == []
    edge = dict(GOOD, value=GOOD["controller"]["uA"], controller=dict(GOOD["controller"], uA=0.99 * 1.4649))
    assert bench_full.controller_counted(edge) == []
    m = dict(GOOD, controller=dict(GOOD["controller"]))
    change(m)
    probs = bench_full.controller_counted(m)
    assert len(probs) == 1 and match in probs[0], probs


def test_planted_open_controller_supply_is_caught(results, tmp_path, monkeypatch):
    """The iq scenario at PLANT_CORNER with the controller's load on a net of its own (the
    planted patch, on a copy of purse.stdcell_leak): the check that the controller is counted
    fails on both rows, the clean records pass it, and each figure drops by at least 0.95 of the
    controller's share in the clean run (the drop is the share less what the analog top draws
    less at the lower vddl of the loaded regulator)."""
    copy = patches.patched_copy(os.path.join(ROOT, "py", "purse"), tmp_path / "purse", FAULT, "py/purse")
    spec = importlib.util.spec_from_file_location("purse.stdcell_leak_planted", copy / "stdcell_leak.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    cache = tmp_path / "leak"
    cache.mkdir()
    have = bench_full.leak_path(PLANT_CORNER)
    if os.path.isfile(have):             # the campaign's table (the same functions make it)
        shutil.copy(have, cache)
    monkeypatch.setattr(bench_full, "stdcell_leak", planted)
    monkeypatch.setattr(bench_full, "LEAK_CACHE", str(cache))
    bad = {m["row"]: m for m in bench_full.iq_only(PLANT_CORNER, str(tmp_path / "work"))}
    clean = {m["row"]: m for m in results["measurements"] if m["corner"] == PLANT_CORNER and m["row"] in bad}
    assert sorted(bad) == sorted(clean) == ["iq_3v3", "iq_3v6"]
    for row in bad:
        assert not bench_full.controller_counted(clean[row])
        probs = bench_full.controller_counted(bad[row])
        assert any("not on vddl" in p for p in probs), probs
        share = clean[row]["controller"]["uA"]
        assert clean[row]["value"] - bad[row]["value"] >= 0.95 * share, (clean[row]["value"], bad[row]["value"], share)


def test_a_missing_census_fails_the_iq_rows(monkeypatch, tmp_path):
    """Without the census the controller's load cannot be made: the iq scenario is refused with the
    reason, and its rows are NaN records naming it (aborted_rows), never figures without the
    controller."""
    from purse import spec as specmod, stdcell_leak
    corner = specmod.load(bench_full.SPEC)["corners"]["mos_tt"]
    monkeypatch.setattr(bench_full, "CENSUS", str(tmp_path / "none.json"))
    with pytest.raises(stdcell_leak.LeakError, match="not found"):
        bench_full.iq_scenario("mos_tt", corner)
    why = "not run: the controller's load on vddl failed: census none.json not found"
    rows = bench_full.aborted_rows({"corner": "mos_tt"}, "iq", {"_error": [why], "_why": why}, "T=27 C")
    iq = {m["row"]: m for m in rows if m["row"].startswith("iq")}
    assert sorted(iq) == ["iq_3v3", "iq_3v6"]
    assert all(m["value"] != m["value"] and why in m["conditions"] for m in iq.values())
