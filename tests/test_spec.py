"""The spec table is consistent with itself and with the hand analysis; planted
inconsistencies are caught."""
import copy
import os

import pytest
import yaml

from conftest import ROOT
from purse import spec as specmod

SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")
BRIEF_ROWS = {  # the six the user named, and the ones milestone 1 requires
    "trip_accuracy", "hysteresis", "iq_3v3", "ramp_rise_fast", "ramp_rise_slow",
    "glitch_filter_time", "fingerprint_bits", "trip_fall", "trip_rise", "vce_max",
    "vdd_rst_hold", "reset_stretch", "enrol_time", "hd_inter", "hd_repeat", "bit_bias"}


@pytest.fixture
def spec():
    return specmod.load(SPEC)


def test_spec_is_consistent(spec):
    assert specmod.consistency_errors(spec, ROOT) == []


def test_required_rows_present(spec):
    assert BRIEF_ROWS <= set(spec["rows"])


def test_brief_limits_held(spec):
    r = spec["rows"]
    assert r["vce_max"]["max"] <= 1.2
    assert r["vdd_rst_hold"]["max"] <= 0.8
    assert r["fingerprint_bits"]["min"] >= 80
    assert r["hd_repeat"]["max"] <= 2.0
    assert r["hd_inter"]["min"] >= 47 and r["hd_inter"]["max"] <= 53
    assert r["iq_run_3v3"]["max"] <= 2.0
    assert r["ramp_rise_fast"]["max"] == 10
    assert r["ramp_rise_slow"]["min"] == 100


MILESTONE1 = yaml.safe_load(open(os.path.join(ROOT, "tests", "cases", "spec_milestone1_limits.yaml")))["rows"]


def limit_problems(spec):
    """A row of milestone 1 keeps its limits, unless `revised:` gives the one written reason,
    and then moves by a factor of 2 at most (distance of the limit from typ); a corner
    override is at most 2x the row's limit."""
    out = []
    for name, m1 in MILESTONE1.items():
        r = spec["rows"].get(name)
        if r is None:
            out.append(f"{name}: milestone-1 row removed")
            continue
        for side in ("min", "max"):
            old, new = m1[side], r[side]
            if old == new:
                continue
            if r["revised"] is None:
                out.append(f"{name}.{side}: {old} -> {new} without a revised: reason")
            elif old is None or new is None or r["typ"] is None:
                out.append(f"{name}.{side}: {old} -> {new} adds or removes a limit")
            else:
                a, b = abs(old - r["typ"]), abs(new - r["typ"])
                if not (a > 0 and 0.5 <= b / a <= 2.0):
                    out.append(f"{name}.{side}: {old} -> {new} moves by more than a factor of 2")
    for name, r in spec["rows"].items():
        for c, o in (r.get("corner_limits") or {}).items():
            for side in ("min", "max"):
                if side in o and r[side] is not None and not (0.5 <= o[side] / r[side] <= 2.0):
                    out.append(f"{name}@{c}.{side}: {o[side]} is more than 2x the row limit {r[side]}")
    return out


def test_limits_follow_milestone1(spec):
    assert limit_problems(spec) == []
    r = spec["rows"]
    assert (r["trip_fall"]["min"], r["trip_fall"]["max"]) == (2.9775, 3.0225)
    assert (r["trip_rise"]["min"], r["trip_rise"]["max"]) == (3.0575, 3.1225)
    assert (r["trip_accuracy"]["min"], r["trip_accuracy"]["max"]) == (-0.75, 0.75)


@pytest.mark.parametrize("edit,word", [
    (lambda r: r["trip_accuracy"].update(max=0.76), "without a revised"),             # unrevised, just past
    (lambda r: r["trip_accuracy"].update(max=1.51, revised="widened for a written reason here"),
     "factor of 2"),                                                                   # revised, 2.01x
    (lambda r: r["iq_3v3"]["corner_limits"]["mos_ff"].update(max=3.01), "2x the row limit"),
    (lambda r: r["ramp_rise_slow"].update(min=99.9), "without a revised"),
])
def test_limit_change_caught(spec, edit, word):
    bad = copy.deepcopy(spec)
    edit(bad["rows"])
    assert any(word in p for p in limit_problems(bad)), limit_problems(bad)
    ok = copy.deepcopy(spec)
    ok["rows"]["trip_accuracy"].update(max=1.5, revised="widened for a written reason here")   # exactly 2x
    assert limit_problems(ok) == []


def test_trip_rows_agree_with_each_other(spec):
    r = spec["rows"]
    nominal = r["trip_fall"]["typ"]
    acc = r["trip_accuracy"]
    assert r["trip_fall"]["min"] == pytest.approx(nominal * (1 + acc["min"] / 100))
    assert r["trip_fall"]["max"] == pytest.approx(nominal * (1 + acc["max"] / 100))
    h = r["hysteresis"]
    assert r["trip_rise"]["min"] == pytest.approx(r["trip_fall"]["min"] + h["min"] / 1000)
    assert r["trip_rise"]["max"] == pytest.approx(r["trip_fall"]["max"] + h["max"] / 1000)
    assert r["trip_rise"]["typ"] == pytest.approx(nominal + h["typ"] / 1000)
    assert r["enrol_time"]["max"] < r["reset_stretch"]["min"]   # enrolment runs inside the stretch


def test_paper_figures_beside_puf_rows(spec):
    r = spec["rows"]
    assert "80" in r["fingerprint_bits"]["paper"]
    assert "1.91" in r["hd_repeat"]["paper"]
    assert "50.42" in r["hd_inter"]["paper"]


@pytest.mark.parametrize("mutate,msg", [
    (lambda s: s["rows"]["hysteresis"].update(typ=120), "min <= typ <= max"),
    (lambda s: s["rows"]["hysteresis"].update(unit="mv"), "unit 'mv'"),
    (lambda s: s["rows"]["hysteresis"].update(derivation="H99"), "H99 has no anchor"),
    (lambda s: s["rows"]["hysteresis"].update(corners=["mos_xx"]), "unknown corner mos_xx"),
    (lambda s: s["rows"]["hysteresis"].update(revised="yes"), "written reason"),
    (lambda s: s["rows"]["hysteresis"].pop("conditions"), "missing ['conditions']"),
    (lambda s: s["corners"]["mos_ss"].update(hbt="hbt_slow"), "not a kit section"),
    (lambda s: s["rows"]["iq_3v3"]["corner_limits"]["mos_ff"].pop("reason"), "without a reason"),
    (lambda s: s["corners"].pop("mos_ff") and s["rows"]["iq_3v3"].pop("corner_limits"), "two extreme corners"),
])
def test_planted_inconsistency_caught(spec, mutate, msg):
    bad = copy.deepcopy(spec)
    mutate(bad)
    errs = specmod.consistency_errors(bad, ROOT)
    assert any(msg in e for e in errs), errs


def test_bad_spec_file_reported(tmp_path):
    p = tmp_path / "s.yaml"
    p.write_text("rows: [1, 2\n")
    with pytest.raises(specmod.SpecError, match="not valid YAML"):
        specmod.load(str(p))
    with pytest.raises(specmod.SpecError, match="not found"):
        specmod.load(str(tmp_path / "none.yaml"))
