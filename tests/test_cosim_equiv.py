"""The co-simulation's settings against the tight settings every earlier run used
(purse.cosim_equiv, tests/fixtures/cosim_tight).

- every tests/cases profile of the set has a tight fixture made with ramp.TIGHT of the
  current design; a profile whose tight run could not be made is a listed miss (the unmet
  list's `cases`, check tight_fixture), and so is its bench-clock comparison;
- the comparison fails just past each of its limits (an edge 1 us or 0.5 % off,
  V_CE 5 mV off, an event missing or swapped) and passes just inside;
- the short campaign's co-simulated start-up at mos_tt (ramp_fast_10us_800us.csv with
  today's ./purse ramp settings) is equivalent to its tight fixture;
- the bench clock (./purse ramp --clock bench: the oscillator disabled, a digital clock
  copying it) on every profile of the set, run by the short campaign, has the full
  block's event sequence with each edge within 1 us (no relative allowance), and that
  comparison fails just past 1 us on each side; a profile that fails it is a listed
  miss (the unmet list's `cases`), and a listed one that passes fails the test.
The other profiles with the block's own oscillator are compared by `make cosim-equiv`
(tens of CPU-minutes).
"""
import copy
import json
import os

import pytest

from purse import campaign, cosim_equiv as ce, ramp, spec as specmod, unmet

SPEC = specmod.load(os.path.join(ce.ROOT, "spec", "purse_sup3v3.yaml"))
CHECK = "bench_clock_equivalence"


def fixture(profile):
    return json.load(open(ce.fixture_path(profile)))


def fixture_problem(profile):
    """'' when the profile's tight fixture exists and is well formed, else what is wrong."""
    path = ce.fixture_path(profile)
    if not os.path.isfile(path):
        return f"no tight fixture {os.path.relpath(path, ce.ROOT)}"
    d = json.load(open(path))
    probs = []
    if d["options"] != ramp.TIGHT or d["corner"] != ce.CORNER:
        probs.append(f"made with {d['options']!r} at {d['corner']}, not ramp.TIGHT at {ce.CORNER}")
    if os.path.basename(d["profile"]) != os.path.basename(profile):
        probs.append(f"made from {d['profile']}")
    sig = {e["signal"] for e in d["events"]}
    if sig != set(ramp.EVENT_SIGNALS):
        probs.append(f"signals {sorted(sig)}")
    if not 0.3 < d["vce_max"] < 1.2:
        probs.append(f"vce_max {d['vce_max']}")
    return "; ".join(probs)


def test_fixture_for_every_profile():
    profs = ce.profiles()
    assert len(profs) >= 7 and not any("ramp_bad_" in p for p in profs)
    results = {os.path.basename(p): fixture_problem(p) for p in profs}
    print("\n".join(f"{k}: {v or 'fixture ok'}" for k, v in results.items()))
    probs = unmet.case_problems("tight_fixture", results, unmet.load_cases(SPEC))
    assert not probs, "\n".join(probs)


def test_fixture_check_fails_on_a_bad_fixture(tmp_path, monkeypatch):
    """fixture_problem finds a missing fixture, one made with other options, and one without
    an event signal (each planted on a copy)."""
    src = ce.fixture_path(os.path.join(ce.CASES, "ramp_fast_10us.csv"))
    d = json.load(open(src))
    monkeypatch.setattr(ce, "FIXTURES", str(tmp_path))
    p = os.path.join(ce.CASES, "ramp_fast_10us.csv")
    assert "no tight fixture" in fixture_problem(p)
    for bad in (dict(d, options=ramp.TIGHT + " cshunt=1e-15"),
                dict(d, events=[e for e in d["events"] if e["signal"] != "por_n"])):
        with open(ce.fixture_path(p), "w") as f:
            json.dump(bad, f)
        assert fixture_problem(p), bad.get("options")
    with open(ce.fixture_path(p), "w") as f:
        json.dump(d, f)
    assert fixture_problem(p) == ""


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
    assert len(ce.compare(ref, dict(ref, vce_max=float("nan")))) == 1     # V_CE not read: never equivalent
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
    ref = fixture(os.path.join(ce.CASES, "ramp_fast_10us_800us.csv"))
    assert os.path.basename(res["profile"]) == "ramp_fast_10us_800us.csv" and res["trim"] == ref["trim"]
    assert ce.compare(ref, res) == []
    assert res["sim_ms_per_cpu_s"] > 0 and res["cpu_s"] >= res["cpu_s_last_set"] > 0


def test_bench_clock_equivalent_to_full_block():
    """Every profile of the set co-simulated with the bench clock (the short campaign's
    equiv_<profile>_mos_tt.json) against the full block's tight fixture: the same
    rst_n / good / cmp / por_n / rst_rel / id_valid sequence, each edge within 1 us."""
    try:
        campaign.results(full=False)
    except RuntimeError as e:
        pytest.fail(str(e))
    od = campaign.out_dir(False)
    results = {}
    for p in ce.profiles():
        res = json.load(open(ce.bench_path(p, od)))
        assert res["bench_clock"]["period"] > 0 and res["options"], p
        why = fixture_problem(p)
        results[os.path.basename(p)] = why or "; ".join(ce.compare_bench(fixture(p), res))
    print("\n".join(f"{k}: {v or 'equivalent'}" for k, v in results.items()))
    probs = unmet.case_problems(CHECK, results, unmet.load_cases(SPEC))
    assert not probs, "\n".join(probs)


def test_listed_cases_are_held():
    """A profile that fails unlisted, and a listed one that passes, are each one problem."""
    cases = [{"case": f"{CHECK}/a.csv", "measured": "x", "why": "a b c"}]
    assert unmet.case_problems(CHECK, {"a.csv": "off by 2 us", "b.csv": ""}, cases) == []
    assert len(unmet.case_problems(CHECK, {"a.csv": "", "b.csv": ""}, cases)) == 1
    assert len(unmet.case_problems(CHECK, {"a.csv": "x", "b.csv": "off"}, cases)) == 1
    assert len(unmet.case_problems(CHECK, {"b.csv": ""}, cases)) == 1          # a listed input gone


def test_bench_edge_limit_just_past():
    """1 us on each side, whatever the edge's time (no 0.5 % allowance)."""
    ref = fixture(os.path.join(ce.CASES, "ramp_slow_1ms.csv"))
    i = next(k for k, e in enumerate(ref["events"]) if e["signal"] == "cmp" and e["value"] == 0 and e["t"] > 100e-6)
    t = ref["events"][i]["t"]                   # 633 us: 0.5 % would allow 3.2 us
    for sign in (1, -1):
        run = copy.deepcopy(ref)
        run["events"][i]["t"] = t + sign * (ce.BENCH_EDGE - 1e-9)
        assert ce.compare_bench(ref, run) == []
        run["events"][i]["t"] = t + sign * (ce.BENCH_EDGE + 1e-9)
        probs = ce.compare_bench(ref, run)
        assert len(probs) == 1 and "cmp" in probs[0], probs
    assert ce.compare(ref, run) == []          # inside the full ladder's 0.5 % there
