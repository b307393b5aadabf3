"""./purse check: passes a complete in-limit set, fails out-of-limit and missing
corners, rejects unknown rows, units and corners with a clear message."""
import copy
import json
import os
import subprocess

import pytest

from conftest import ROOT
from purse import check, spec as specmod

SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")
CASES = os.path.join(ROOT, "tests", "cases")


def inside(row, corner):
    """A value inside the limits of a row at a corner (test input, not a figure)."""
    lo, hi = specmod.limits(row, corner)
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    return lo + 1 if lo is not None else hi - 0.1 * abs(hi)


@pytest.fixture
def full(tmp_path):
    spec = specmod.load(SPEC)
    meas = [{"row": n, "corner": c, "value": inside(r, c), "unit": r["unit"]}
            for n, r in spec["rows"].items() for c in r["corners"]]
    return {"block": "purse_sup3v3", "measurements": meas}


def write(tmp_path, data, name="r.json"):
    p = tmp_path / name
    p.write_text(json.dumps(data))
    return str(p)


def purse(*args):
    return subprocess.run([os.path.join(ROOT, "purse"), *args], capture_output=True, text=True)


def test_complete_in_limit_set_passes(tmp_path, full):
    assert check.run(SPEC, write(tmp_path, full)) == 0


def test_cli_passes_and_prints_table(tmp_path, full):
    p = purse("check", write(tmp_path, full))
    assert p.returncode == 0, p.stderr
    assert "trip_accuracy" in p.stdout and "margin" in p.stdout
    assert "0 failed" in p.stdout


def test_out_of_limit_value_fails(tmp_path, full):
    bad = copy.deepcopy(full)
    for m in bad["measurements"]:
        if m["row"] == "trip_accuracy" and m["corner"] == "mos_ss":
            m["value"] = 0.90                    # limit is +/-0.75 %
    p = purse("check", write(tmp_path, bad))
    assert p.returncode == 1
    line = [l for l in p.stdout.splitlines() if l.startswith("trip_accuracy") and "mos_ss" in l][0]
    assert "FAIL" in line and "-0.15" in line


def test_one_bad_sample_among_many_fails(tmp_path, full):
    bad = copy.deepcopy(full)
    good = [m for m in bad["measurements"] if m["row"] == "hd_repeat"][0]
    bad["measurements"] += [dict(good, value=1.0)] * 19 + [dict(good, value=2.5)]
    assert check.run(SPEC, write(tmp_path, bad)) == 1


def test_missing_required_corner_fails(tmp_path, full):
    bad = copy.deepcopy(full)
    bad["measurements"] = [m for m in bad["measurements"]
                           if not (m["row"] == "hysteresis" and m["corner"] == "mos_ff")]
    p = purse("check", write(tmp_path, bad))
    assert p.returncode == 1
    assert any("hysteresis" in l and "mos_ff" in l and "MISSING" in l for l in p.stdout.splitlines())


def test_corner_limit_override_applies(tmp_path, full):
    data = copy.deepcopy(full)
    for m in data["measurements"]:
        if m["row"] == "iq_3v3":
            m["value"] = 3.0                     # fails 1.5 uA, passes mos_ff's 3.0 uA (at it)
    recs = {(r["row"], r["corner"]): r for r in check.evaluate(specmod.load(SPEC), data)}
    assert recs[("iq_3v3", "mos_ff")]["status"] == "PASS"
    assert recs[("iq_3v3", "mos_tt")]["status"] == "FAIL"


def test_rows_subset(tmp_path, full):
    part = {"block": "purse_sup3v3",
            "measurements": [m for m in full["measurements"] if m["row"] == "vce_max"]}
    path = write(tmp_path, part)
    assert purse("check", path, "--rows", "vce_max").returncode == 0
    assert purse("check", path).returncode == 1
    p = purse("check", path, "--rows", "vce_maximum")
    assert p.returncode == 2 and "unknown row" in p.stderr


@pytest.mark.parametrize("case,msg", [
    ("check_unknown_row.json", "unknown row 'trip_falling'"),
    ("check_wrong_unit.json", "got unit 'mV'"),
    ("check_unknown_corner.json", "unknown corner 'tt'"),
    ("check_corner_not_of_row.json", "not a corner of row hd_inter"),
    ("check_value_not_number.json", "is not a number"),
    ("check_malformed.json", "not valid JSON"),
])
def test_bad_results_rejected_clearly(case, msg):
    p = purse("check", os.path.join(CASES, case))
    assert p.returncode == 2
    assert msg in p.stderr and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1


def test_missing_file_rejected():
    p = purse("check", "/nonexistent/results.json")
    assert p.returncode == 2 and "not found" in p.stderr


def test_nan_sample_fails(full):
    """A measurement that could not be made (NaN, e.g. no trip crossing in a
    sweep) fails its row instead of passing silently."""
    spec = specmod.load(SPEC)
    data = copy.deepcopy(full)
    data["measurements"].append({"row": "trip_fall", "corner": "mos_tt",
                                 "value": float("nan"), "unit": "V"})
    recs = check.evaluate(spec, data, ["trip_fall"])
    assert [r["status"] for r in recs if r["corner"] == "mos_tt"] == ["FAIL"]
    assert all(r["status"] == "PASS" for r in check.evaluate(spec, full, ["trip_fall"]))


def test_nan_sample_in_a_file_fails_not_malformed(full, tmp_path):
    """A results file with a NaN sample (written by a bench whose analysis did not
    converge) is checked: the row fails (exit 1), the file is not rejected (exit 2)."""
    data = copy.deepcopy(full)
    data["measurements"].append({"row": "trip_fall", "corner": "mos_tt",
                                 "value": float("nan"), "unit": "V"})
    p = tmp_path / "r.json"
    p.write_text(json.dumps(data))
    r = purse("check", str(p), "--rows", "trip_fall")
    assert r.returncode == 1, r.stdout + r.stderr
    assert "FAIL" in r.stdout


# ---- issue 32: worst and extremes in either order, each limit's edge, one item failing among many

def _evaluate(row, corner, values, view=None):
    """The record of (row, corner) from a run holding exactly these samples, in this order."""
    ms = [{"row": row, "corner": corner, "value": v, "unit": specmod.load(SPEC)["rows"][row]["unit"],
           **({"view": view} if view else {})} for v in values]
    recs = check.evaluate(specmod.load(SPEC), {"block": "purse_sup3v3", "measurements": ms}, [row],
                          **({"view": view} if view else {}))
    return next(r for r in recs if r["corner"] == corner)


# (row, kind, a passing sample, a failing sample, the failing one's margin)
ONE_FAILS = [
    ("ramp_rise_slow", "min only", 150.0, 99.0, -1.0),
    ("vce_max", "max only", 1.0, 1.25, -0.05),
    ("hysteresis", "both, above max", 90.0, 101.0, -1.0),
    ("hysteresis", "both, below min", 90.0, 79.0, -1.0),
]


@pytest.mark.parametrize("row,kind,good,bad,m", ONE_FAILS, ids=[x[1] for x in ONE_FAILS])
@pytest.mark.parametrize("order", ["pass_first", "fail_first"])
def test_worst_margin_and_extremes_either_order(row, kind, good, bad, m, order):
    """Two unequal samples, one passing and one failing, in both orders: the record's margin
    is the failing one's (the worst, not the best), lo_val the least, hi_val the greatest,
    and the row fails. A min and a max changing places fails here."""
    vals = [good, bad] if order == "pass_first" else [bad, good]
    r = _evaluate(row, "mos_tt", vals)
    assert r["status"] == "FAIL" and r["margin"] == pytest.approx(m)
    assert (r["lo_val"], r["hi_val"]) == (min(good, bad), max(good, bad))
    line = check.table([r]).splitlines()[2]
    assert f"{check.fmt(min(good, bad))}..{check.fmt(max(good, bad))}" in line


# two passing samples: the nearer one to its limit sets the margin (the worst of the two)
BOTH_PASS = [("ramp_rise_slow", 150.0, 101.0, 1.0), ("vce_max", 1.0, 1.19, 0.01), ("hysteresis", 85.0, 99.0, 1.0),
             ("hysteresis", 81.0, 95.0, 1.0)]


@pytest.mark.parametrize("row,a,b,m", BOTH_PASS)
@pytest.mark.parametrize("order", ["ab", "ba"])
def test_worst_of_two_passing_samples_either_order(row, a, b, m, order):
    r = _evaluate(row, "mos_tt", [a, b] if order == "ab" else [b, a])
    assert r["status"] == "PASS" and r["margin"] == pytest.approx(m)
    assert (r["lo_val"], r["hi_val"]) == (min(a, b), max(a, b))


@pytest.mark.parametrize("order", ["nan_first", "nan_last"])
def test_nan_among_samples_either_order(order):
    """A sample that could not be measured fails the row in either position; the extremes
    are those of the measured samples (min/max over a list holding NaN depend on its
    order) and the NaN is counted in the table."""
    vals = [float("nan"), 85.0, 95.0] if order == "nan_first" else [85.0, 95.0, float("nan")]
    r = _evaluate("hysteresis", "mos_tt", vals)
    assert r["status"] == "FAIL" and r["margin"] == float("-inf")
    assert (r["lo_val"], r["hi_val"], r["n_nan"]) == (85.0, 95.0, 1)
    assert check.measured(r) == "85..95 and NaN x1"
    r = _evaluate("hysteresis", "mos_tt", [float("nan")])
    assert r["status"] == "FAIL" and check.measured(r) == "NaN"


def _with(full, row, corner, value):
    data = copy.deepcopy(full)
    ms = [m for m in data["measurements"] if m["row"] == row and m["corner"] == corner]
    assert len(ms) == 1
    ms[0]["value"] = value
    return data


# (row, corner, side): each kind of limit, a corner's own override among them
EDGES = [("hysteresis", "mos_tt", "min"), ("hysteresis", "mos_tt", "max"),
         ("ramp_rise_slow", "mos_ss", "min"), ("vce_max", "mos_ff", "max"),
         ("iq_3v3", "mos_ff", "max"), ("iq_3v3", "mos_tt", "max"), ("trip_accuracy", "mc_die", "min")]


@pytest.mark.parametrize("row,corner,side", EDGES)
def test_limit_edge_each_side(tmp_path, full, row, corner, side, capsys):
    """One resolution step past the limit fails (exit 1); exactly at it, and one step
    inside, pass (exit 0): every other figure of the set inside its limits."""
    r = specmod.load(SPEC)["rows"][row]
    lim = specmod.limits(r, corner)[0 if side == "min" else 1]
    out = -1 if side == "min" else 1
    for steps, want in ((1, 1), (0, 0), (-1, 0)):
        v = lim + out * steps * r["resolution"]
        assert check.run(SPEC, write(tmp_path, _with(full, row, corner, v))) == want, (v, want)
    capsys.readouterr()


@pytest.mark.parametrize("row,corner,value", [
    ("ramp_rise_slow", "mos_tt", float("inf")),     # a min only: +inf would clear it
    ("vce_max", "mos_tt", float("-inf")),           # a max only: -inf would clear it
    ("hysteresis", "mos_tt", float("nan")),
    ("ramp_rise_slow", "mos_tt", float("nan")),
    ("vce_max", "mos_tt", float("nan")),
])
def test_not_a_measurement_fails_each_kind_of_row(tmp_path, full, row, corner, value, capsys):
    """NaN or an infinity (no crossing found, a value of no measurement) fails whichever side
    the row limits; the same file with a finite value inside passes."""
    assert check.run(SPEC, write(tmp_path, _with(full, row, corner, value))) == 1
    assert check.run(SPEC, write(tmp_path, full)) == 0
    capsys.readouterr()


def test_missing_row_and_optional_corner(tmp_path, full, capsys):
    """A whole row missing fails at each of its required corners; an optional corner not
    measured is not required, and one measured is held like the rest."""
    spec = specmod.load(SPEC)
    data = copy.deepcopy(full)
    data["measurements"] = [m for m in data["measurements"] if m["row"] != "vce_max"]
    recs = [r for r in check.evaluate(spec, data) if r["status"] != "PASS"]
    assert [(r["row"], r["status"]) for r in recs] == [("vce_max", "MISSING")] * len(spec["rows"]["vce_max"]["corners"])
    assert check.run(SPEC, write(tmp_path, data)) == 1
    hmax = spec["rows"]["hysteresis"]["max"]
    for v, want in ((hmax + 0.5, 1), (hmax, 0)):
        data = copy.deepcopy(full)
        data["measurements"].append({"row": "hysteresis", "corner": "mos_sf", "value": v, "unit": "mV"})
        assert check.run(SPEC, write(tmp_path, data)) == want
    capsys.readouterr()


@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("where", ["first", "middle", "last"])
@pytest.mark.parametrize("item", ["corner", "temperature", "die"])
def test_one_item_fails_among_many(full, item, where, side):
    """One corner among three, one temperature among three, one die among twenty: just past
    the limit on either side, in any position, fails that (row, corner) alone; the same set
    with the item at the limit passes."""
    spec = specmod.load(SPEC)
    row, corner = {"corner": ("hysteresis", "mos_ss"), "temperature": ("trip_fall", "mos_tt"),
                   "die": ("trip_accuracy", "mc_die")}[item]
    r = spec["rows"][row]
    lo, hi = specmod.limits(r, corner)
    lim, past = (lo, lo - r["resolution"]) if side == "min" else (hi, hi + r["resolution"])
    for v, want in ((past, "FAIL"), (lim, "PASS")):
        data = copy.deepcopy(full)
        if item == "corner":
            corners = r["corners"]
            k = {"first": 0, "middle": 1, "last": 2}[where]
            data = _with(data, row, corners[k], v)
            corner = corners[k]
        else:
            n = 3 if item == "temperature" else 20
            k = {"first": 0, "middle": n // 2, "last": n - 1}[where]
            data["measurements"] = [m for m in data["measurements"] if not (m["row"] == row and m["corner"] == corner)]
            data["measurements"] += [{"row": row, "corner": corner, "value": v if i == k else inside(r, corner),
                                      "unit": r["unit"], "conditions": f"{item} {i}"} for i in range(n)]
        recs = check.evaluate(spec, data)
        bad = [(x["row"], x["corner"]) for x in recs if x["status"] != "PASS"]
        assert bad == ([(row, corner)] if want == "FAIL" else []), (v, bad)
        rec = next(x for x in recs if (x["row"], x["corner"]) == (row, corner))
        assert rec["margin"] == pytest.approx(-r["resolution"] if want == "FAIL" else 0.0, abs=1e-12)


def test_failed_benches_fail_the_check(tmp_path, full, capsys):
    """A campaign that lists a bench that failed to run fails the check (its older result
    file may have been merged), even when every figure passes; an empty list passes."""
    data = dict(copy.deepcopy(full), benches=["dc_mos_tt"], failed=["full_mos_ss.json"])
    assert check.run(SPEC, write(tmp_path, data)) == 1
    assert "benches that failed to run: full_mos_ss.json" in capsys.readouterr().out
    assert check.run(SPEC, write(tmp_path, dict(data, failed=[]))) == 0


def test_extracted_view_held_apart(tmp_path, full, capsys):
    """A measurement of the extracted view is held against the limit on its own line and
    never mixed into the schematic figure: a failing one fails the check while the
    schematic record stays as it was; one inside passes."""
    spec = specmod.load(SPEC)
    hmax = spec["rows"]["hysteresis"]["max"]
    data = copy.deepcopy(full)
    data["measurements"].append({"row": "hysteresis", "corner": "mos_tt", "value": hmax + 0.5, "unit": "mV",
                                 "view": "extracted"})
    sch = next(r for r in check.evaluate(spec, data) if (r["row"], r["corner"]) == ("hysteresis", "mos_tt"))
    assert sch["status"] == "PASS" and sch["n"] == 1
    assert _evaluate("hysteresis", "mos_tt", [hmax + 0.5], view="extracted")["status"] == "FAIL"
    assert check.run(SPEC, write(tmp_path, data)) == 1
    assert any("mos_tt (extracted)" in l and "FAIL" in l for l in capsys.readouterr().out.splitlines())
    data["measurements"][-1]["value"] = hmax
    assert check.run(SPEC, write(tmp_path, data)) == 0
    capsys.readouterr()


@pytest.mark.parametrize("case,msg", [
    ("check_empty.json", "not valid JSON"),
    ("check_truncated.json", "not valid JSON"),
    ("check_not_object.json", "needs a 'measurements' list"),
    ("check_unknown_top_field.json", "unknown field(s) 'measurement'"),
    ("check_unknown_measurement_field.json", "unknown field(s) 'temp'"),
    ("check_missing_value.json", "missing 'value'"),
    ("check_value_null.json", "is not a number"),
    ("check_value_bool.json", "is not a number"),
    ("check_wrong_block.json", "block 'purse_mon1v2'"),
    ("check_unknown_view.json", "unknown view 'layout'"),
    ("check_failed_not_list.json", "'failed' must be a list"),
    ("check_measurement_not_object.json", "not an object"),
    ("check_controller_not_numbers.json", "controller must map"),
    ("check_controller_missing_key.json", "controller must map"),
])
def test_garbled_results_rejected(case, msg):
    """Each garbled input is refused (exit 2, one line naming the fault), never checked as
    if it held fewer or other figures."""
    p = purse("check", os.path.join(CASES, case))
    assert p.returncode == 2, p.stdout + p.stderr
    assert msg in p.stderr and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
