"""The spec table is consistent with itself and with the hand analysis; planted
inconsistencies are caught."""
import copy
import os

import pytest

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
    assert r["ramp_rise_fast"]["max"] >= 10 or r["ramp_rise_fast"]["max"] == 10
    assert r["ramp_rise_slow"]["min"] >= 100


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
