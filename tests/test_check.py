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
            m["value"] = 3.0                     # fails 1.5 uA, passes mos_ff's 4.0 uA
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
