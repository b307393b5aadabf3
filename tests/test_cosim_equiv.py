"""The co-simulation's settings against the tight settings every earlier run used
(purse.cosim_equiv, tests/fixtures/cosim_tight).

- every tests/cases profile of the set has a tight fixture made with ramp.TIGHT;
- the comparison fails just past each of its limits (an edge 1 us or 0.5 % off,
  V_CE 5 mV off, an event missing or swapped) and passes just inside;
- the short campaign's co-simulated start-up at mos_tt (ramp_fast_10us.csv with
  today's ./purse ramp settings) is equivalent to its tight fixture.
The other profiles are compared by `make cosim-equiv` (tens of CPU-minutes).
"""
import copy
import json
import os

import pytest

from purse import campaign, cosim_equiv as ce, ramp


def fixture(profile):
    return json.load(open(ce.fixture_path(profile)))


def test_fixture_for_every_profile():
    profs = ce.profiles()
    assert len(profs) >= 7 and not any("ramp_bad_" in p for p in profs)
    for p in profs:
        path = ce.fixture_path(p)
        assert os.path.isfile(path), f"{path} missing: python -m purse.cosim_equiv --reference"
        d = json.load(open(path))
        assert d["options"] == ramp.TIGHT and d["corner"] == ce.CORNER, path
        assert os.path.basename(d["profile"]) == os.path.basename(p)
        sig = {e["signal"] for e in d["events"]}
        assert sig == set(ramp.EVENT_SIGNALS), (path, sig)
        assert 0.3 < d["vce_max"] < 1.2, path


def _edge(d, signal, value):
    return next(i for i, e in enumerate(d["events"]) if e["signal"] == signal and e["value"] == value
                and e["t"] > 0)


@pytest.mark.parametrize("profile,signal,value", [
    ("ramp_fast_10us.csv", "good", 1),     # 13 us: the 1 us floor
    ("ramp_slow_1ms.csv", "cmp", 0),       # 633 us: 0.5 % = 3.2 us
])
def test_edge_limit_just_past(profile, signal, value):
    ref = fixture(os.path.join(ce.CASES, profile))
    i = _edge(ref, signal, value)
    t = ref["events"][i]["t"]
    tol = max(ce.EDGE_ABS, ce.EDGE_REL * t)
    for sign in (1, -1):
        run = copy.deepcopy(ref)
        run["events"][i]["t"] = t + sign * (tol - 1e-9)
        assert ce.compare(ref, run) == []
        run["events"][i]["t"] = t + sign * (tol + 1e-9)
        probs = ce.compare(ref, run)
        assert len(probs) == 1 and signal in probs[0], probs


def test_vce_and_sequence_limits():
    ref = fixture(os.path.join(ce.CASES, "dips_2v85.csv"))
    for dv, n in ((ce.VCE_TOL - 1e-5, 0), (ce.VCE_TOL + 1e-5, 1), (-ce.VCE_TOL - 1e-5, 1)):
        run = dict(ref, vce_max=ref["vce_max"] + dv)
        assert len(ce.compare(ref, run)) == n, dv
    run = copy.deepcopy(ref)
    run["events"].pop(_edge(ref, "good", 0))               # a dip not caught
    assert "sequence" in ce.compare(ref, run)[0]
    run = copy.deepcopy(ref)
    i = _edge(ref, "cmp", 0)
    run["events"][i]["value"] = 1                           # a swapped edge
    assert "sequence" in ce.compare(ref, run)[0]


def test_startup_equivalent_to_tight():
    """The short campaign's start-up at mos_tt is ./purse ramp on ramp_fast_10us.csv
    with today's settings (uic, tmax rule, ladder): equivalent to the tight fixture."""
    try:
        campaign.results(full=False)
    except RuntimeError as e:
        pytest.fail(str(e))
    res = json.load(open(os.path.join(campaign.out_dir(False), "startup_mos_tt.json")))
    ref = fixture(os.path.join(ce.CASES, "ramp_fast_10us.csv"))
    assert os.path.basename(res["profile"]) == "ramp_fast_10us.csv" and res["trim"] == ref["trim"]
    assert ce.compare(ref, res) == []
    assert res["sim_ms_per_cpu_s"] > 0 and res["cpu_s"] >= res["cpu_s_last_set"] > 0
