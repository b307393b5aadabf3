"""The kit facts quoted by the hand analysis are what the kit gives today:
re-measure them with ngspice (about 5 s) and compare."""
import importlib.util
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT


def load_hand_calc():
    spec = importlib.util.spec_from_file_location("hand_calc", os.path.join(ROOT, "analysis", "hand_calc.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit_facts")
    env = dict(os.environ, KIT_FACTS_OUT=str(out), PDK="ihp-sg13g2")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "kit_facts", "kit_facts.py"), "40"],
                       env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return json.load(open(out / "kit_facts.json"))


def test_quoted_kit_facts_match_measurement(measured):
    hc = load_hand_calc()
    for name, quoted in hc.KIT.items():
        assert name in measured, name
        tol = 0.05 if "sigma" in name else 0.005      # MC sigmas: 40 samples
        assert measured[name] == pytest.approx(quoted, rel=tol), name


def test_hand_calc_gives_the_spec_numbers():
    """The spec limits quoted from H3..H16 follow from the hand calculation."""
    hc = load_hand_calc()
    hc.main()
    v = hc.RESULTS
    sys.path.insert(0, os.path.join(ROOT, "py"))
    from purse import spec as specmod
    r = specmod.load(os.path.join(ROOT, "spec", "purse_sup3v3.yaml"))["rows"]
    assert v["hysteresis nominal"] == pytest.approx(r["hysteresis"]["typ"], abs=0.5)
    assert v["trim span (0..18 units)"] == pytest.approx(r["trim_span"]["typ"], abs=0.1)
    assert v["needed trim half-range 4.5 sigma + process"] < v["half-range at -4 sigma step"]
    # the milestone-1 limit; the mismatch prediction lies outside it (H6 "Open": the unmet list)
    assert r["trip_accuracy"]["max"] == pytest.approx(v["trip accuracy budget: linear sum + 0.25 % second order"],
                                                      abs=0.025)
    assert v["trip accuracy over mismatch, predicted: linear sum + 3 sigma"] > r["trip_accuracy"]["max"]
    assert v["static total"] <= r["iq_3v3"]["max"]
    assert v["stretch 8000 periods"] == pytest.approx(r["reset_stretch"]["typ"])
    assert v["period"] == pytest.approx(r["osc_period"]["typ"])
    assert v["period min (140 ms / 8000)"] == pytest.approx(r["osc_period"]["min"])
    assert v["period max (280 ms / 8000)"] == pytest.approx(r["osc_period"]["max"])
    assert v["period change over VDD 3.1 .. 3.6 V"] <= r["osc_period_vdd"]["typ"]
    assert v["time at 17 periods/decision"] <= r["enrol_time"]["max"]
    # the enrolment's reach (H14): the low limit is the lowest supply an enrolment starts at; the
    # first design's search missed the high end, the scaled four-group search reaches both
    assert r["enrol_vdd_range_lo"]["max"] == r["trip_rise"]["min"]
    assert v["first design: reach high end V(9.5 units)"] < r["enrol_vdd_range_hi"]["min"]
    for t in ("", " at 125 C"):
        assert v["enrolment reach, low end" + (t or " V(K * 2.5 units)")] <= r["enrol_vdd_range_lo"]["max"]
    for t in ("", " at -40 C"):
        assert v["enrolment reach, high end" + (t or " V(K * 13.5 units)")] >= r["enrol_vdd_range_hi"]["min"]
    assert v["scale window, high (n_lo / 2.5)"] > v["enrolment current scale K = 16/7"]
    assert r["glitch_filter_time"]["min"] < v["t = C dV / I"] < r["glitch_filter_time"]["max"]
    assert v["repeat-read HD = P/5 * bits per step"] <= r["hd_repeat"]["max"]
    assert 16 * 5 >= r["fingerprint_bits"]["min"]
