"""./purse ramp (py/purse/ramp.py) and the co-simulation ramp bench
(py/purse/bench_ramp.py).

Bad input: one-line error on stderr, exit 2, no traceback (no simulation).
One real short co-simulation (purse_sup3v3_ana + controller .so) of
tests/cases/ramp_fast_10us.csv at mos_tt: rst_n held low through the ramp,
por_n / good rise above the right VDD, vce_max below BV_CEO.
The supply-profile rows (purse.bench_ramp) are held by tests/test_supply.py.
Run: build/venv/bin/python -m pytest tests/test_ramp.py
"""
import json
import os
import shutil
import subprocess
import sys

import pytest
import yaml

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "py"))
from purse import ramp, bench_ramp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PURSE = os.path.join(ROOT, "purse")
SPEC = yaml.safe_load(open(os.path.join(ROOT, "spec", "purse_sup3v3.yaml")))
TOOLS = all(shutil.which(t) for t in ("ngspice", "verilator", "g++"))


def purse(*args, env=None):
    return subprocess.run([PURSE, *args], capture_output=True, text=True,
                          env=env or os.environ.copy())


def one_line_error(p, code=2):
    assert p.returncode == code, (p.returncode, p.stderr)
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1, p.stderr
    assert "Traceback" not in p.stderr and lines[0].startswith("purse ramp: error:")
    return lines[0]


@pytest.mark.parametrize("case,word", [
    ("ramp_bad_text.csv", "not a number"),
    ("ramp_bad_cols.csv", "expected 2"),
    ("ramp_bad_nonmono.csv", "increase"),
    ("ramp_bad_negative.csv", "outside"),
    ("ramp_bad_over5v.csv", "outside"),
    ("ramp_bad_empty.csv", "at least 2"),
    ("ramp_bad_start.csv", "must start at 0 V"),
])
def test_bad_profiles(case, word, tmp_path):
    p = purse("ramp", "--pwl", os.path.join(CASES, case), "--json", str(tmp_path / "o.json"))
    assert word in one_line_error(p)
    assert not (tmp_path / "o.json").exists()


@pytest.mark.parametrize("extra,word", [
    (["--corner", "xx"], "unknown corner"),
    (["--corner", "mc_die"], "unknown corner"),
    (["--trim", "1088"], "out of range"),
    (["--trim", "-1"], "out of range"),
    (["--trim", "abc"], "invalid int"),
    (["--stretch-cycles", "1"], "out of range"),
    (["--dec-cycles", "0"], "out of range"),
    (["--temp", "500"], "out of range"),
    (["--bogus"], "unrecognized"),
])
def test_bad_options(extra, word, tmp_path):
    p = purse("ramp", "--pwl", os.path.join(CASES, "ramp_fast_10us.csv"), "--json", str(tmp_path / "o.json"),
              *extra)
    assert word in one_line_error(p)


def test_missing_file_and_json(tmp_path):
    assert "no such file" in one_line_error(purse("ramp", "--pwl", str(tmp_path / "nope.csv"),
                                                  "--json", str(tmp_path / "o.json")))
    assert "--json" in one_line_error(purse("ramp", "--pwl", os.path.join(CASES, "ramp_fast_10us.csv")))
    assert "folder" in one_line_error(purse("ramp", "--pwl", os.path.join(CASES, "ramp_fast_10us.csv"),
                                            "--json", str(tmp_path / "no" / "o.json")))


def test_missing_tools(tmp_path):
    # a PATH holding only python: no ngspice / verilator
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    py = os.path.join(ROOT, "build", "venv", "bin", "python")
    os.symlink(py, bin_ / "python3")
    env = dict(os.environ, PATH=str(bin_))
    assert shutil.which("ngspice", path=env["PATH"]) is None
    p = subprocess.run([py, "-m", "purse.cli", "ramp", "--pwl", os.path.join(CASES, "ramp_fast_10us.csv"),
                        "--json", str(tmp_path / "o.json")], capture_output=True, text=True,
                       env=dict(env, PYTHONPATH=os.path.join(ROOT, "py")))
    assert "not found" in one_line_error(p, code=1)


def test_profile_reader_accepts_header_comments(tmp_path):
    f = tmp_path / "p.csv"
    f.write_text("# c\ntime_s, vdd_v\n\n0, 0\n1e-6, 3.3  # up\n")
    assert ramp.read_profile(str(f)) == [(0.0, 0.0), (1e-6, 3.3)]
    f.write_text("0,0\n1e-6,3.3\ntime_s,vdd_v\n")       # header only allowed first
    with pytest.raises(ramp.InputError):
        ramp.read_profile(str(f))


def test_corner_aliases_and_trim_decode():
    assert ramp.load_corner("ss")[0] == "mos_ss" and ramp.load_corner("mos_fs")[0] == "mos_fs"
    assert ramp.trim_decode(544) == (8, 32) and ramp.trim_decode(1087) == (16, 63) and ramp.trim_decode(575) == (8, 63)
    assert ramp.trim_decode(65) == (1, 1) and ramp.trim_decode(33) == (0, 33)


def test_rst_n_schmitt_and_dip_judge():
    import numpy as np
    vdd = np.full(6, 3.3)
    rn = np.array([0.0, 0.2, 2.5, 1.5, 0.2, 3.0])
    assert list(ramp.rst_n_state(rn, vdd)) == [False, False, True, True, False, True]
    t = np.arange(10) * 1e-6
    g = np.array([1.2, 1.2, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    res = bench_ramp.judge_dips({"time": t, "v(good)": g}, [(0.5e-6, 3e-6, 2e-6), (6e-6, 7e-6, 1e-6)])
    assert res == [(2e-6, True), (1e-6, False)]


# ------------------------------------------------------------ simulation
FAST_SPAN = 120e-6          # s: the fast ramp's run, cut (fast_run)


@pytest.fixture(scope="module")
def fast_run(tmp_path_factory):
    """./purse ramp on the block's own oscillator at mos_tt: tests/cases/ramp_fast_10us.csv cut at
    FAST_SPAN (written here), which holds every event of the whole 300 us profile (15, the last
    good's fall at 87 us: one-off runs, 21 Dec) in 70 CPU-s against 154 side by side."""
    assert TOOLS, "ngspice, verilator and g++ must be on PATH (make tools)"
    d = tmp_path_factory.mktemp("ramp")
    prof = [(t, v) for t, v in ramp.read_profile(os.path.join(CASES, "ramp_fast_10us.csv")) if t < FAST_SPAN]
    cut = d / "ramp_fast_10us_cut.csv"
    cut.write_text("time_s,vdd_v\n" + "".join(f"{t:.9g},{v:.6g}\n" for t, v in prof + [(FAST_SPAN, prof[-1][1])]))
    out = d / "fast.json"
    png = d / "fast.png"
    p = purse("ramp", "--pwl", str(cut), "--corner", "tt",
              "--json", str(out), "--plot", str(png), "--stretch-cycles", "20")
    assert p.returncode == 0, p.stderr[-2000:]
    return json.load(open(out)), png, p.stderr


def test_fast_ramp_events(fast_run):
    res, png, err = fast_run
    assert png.exists() and png.stat().st_size > 10000
    assert res["corner"] == "mos_tt" and res["temp"] == 27 and res["stretch_cycles"] == 20
    ev = res["events"]
    by = lambda s: [e for e in ev if e["signal"] == s]
    # rst_n starts low and is never released: the ID is not valid within the run (120 us)
    rn = by("rst_n")
    assert rn[0]["value"] == 0 and all(e["value"] == 0 for e in rn)
    assert res["rst_n_max_before_release_V"] <= 0.3
    # por_n rises once, during/after the ramp; good rises only above trip_rise min
    pr = [e for e in by("por_n") if e["value"] == 1]
    assert len(pr) >= 1 and pr[0]["t"] > 0
    gr = [e for e in by("good") if e["value"] == 1]
    assert gr, "good never rises"
    assert gr[0]["vdd"] >= SPEC["rows"]["trip_rise"]["min"]
    assert all(e["value"] == 0 for e in by("rst_rel"))
    assert 0.3 < res["vce_max"] <= SPEC["rows"]["vce_max"]["max"]
    assert res["hbts"] >= 10
