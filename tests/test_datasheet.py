"""The datasheet writer: names the results file it was generated from, marks a
row PASS / FAIL / MISSING from the same checker as ./purse check, and reads the
bench folder beside that file (benches/ for the full campaign, short/ for CI's)."""
import json
import os

import pytest

from conftest import ROOT
from purse import check, datasheet, spec as specmod
from test_check import inside

SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")


def write_results(tmp_path, name, fail_row=None, skip_row=None):
    spec = specmod.load(SPEC)
    meas = []
    for n, r in spec["rows"].items():
        for c in r["corners"]:
            if n == skip_row:
                continue
            v = inside(r, c) if n != fail_row else (r["max"] + 1.0)
            meas.append({"row": n, "corner": c, "value": v, "unit": r["unit"]})
    d = tmp_path / "build" / "purse_sup3v3"
    (d / ("short" if name == "results_short.json" else "benches")).mkdir(parents=True)
    (d / name).write_text(json.dumps({"block": "purse_sup3v3", "measurements": meas}))
    return str(d / name)


def row_line(text, row):
    return next(line for line in text.splitlines() if f"(`{row}`)" in line)


def test_names_its_results_and_marks_rows(tmp_path):
    res = write_results(tmp_path, "results_short.json", fail_row="trip_accuracy", skip_row="hd_inter")
    out = tmp_path / "ds.md"
    assert datasheet.main(["--spec", SPEC, "--results", res, "--out", str(out)]) == 0
    text = out.read_text()
    assert "`build/purse_sup3v3/results_short.json`" in text
    assert "| FAIL |" in row_line(text, "trip_accuracy")
    assert "| MISSING |" in row_line(text, "hd_inter")
    assert "| PASS |" in row_line(text, "hysteresis")
    assert "Not generated in this build" in text        # no layout facts beside this build
    assert "## Not yet met or built" in text and "| `trip_accuracy` | mc_die | schematic |" in text
    assert "| `purse_mon1v2` | block |" in text and "| `liberty` | view |" in text


def test_no_release_stamp_while_unmet(tmp_path):
    res = write_results(tmp_path, "results.json")
    assert datasheet.main(["--spec", SPEC, "--results", res, "--out", str(tmp_path / "ds.md"),
                           "--release", "1.0"]) == 1
    assert not (tmp_path / "ds.md").exists()


def test_full_results_name(tmp_path):
    res = write_results(tmp_path, "results.json")
    out = tmp_path / "ds.md"
    datasheet.main(["--spec", SPEC, "--results", res, "--out", str(out)])
    assert "`build/purse_sup3v3/results.json`" in out.read_text()


def test_cosim_speed_section(tmp_path):
    """The co-simulation speed table: one line per start-up JSON, simulated time per
    CPU-second from the ngspice process's own CPU time."""
    d = {"profile": "/x/ramp_fast_10us.csv", "corner": "mos_ss", "t_start": 0.0, "t_stop": 3e-4, "npts": 7000,
         "cpu_s": 260.0, "cpu_s_last_set": 150.0, "sim_ms_per_cpu_s": 0.002, "options": ".option reltol=1e-4"}
    (tmp_path / "startup_mos_ss.json").write_text(json.dumps(d))
    text = "\n".join(datasheet.cosim_speed(str(tmp_path)))
    line = next(l for l in text.splitlines() if l.startswith("| startup"))
    cells = [c.strip() for c in line.split("|")]
    assert cells[2] == "mos_ss" and cells[3] == "0.3" and cells[5] == "150" and cells[6] == "260"
    assert cells[7] == "0.002" and cells[8] == "500"
    assert datasheet.cosim_speed(str(tmp_path / "none")) == []


def test_limits_show_corner_overrides_and_campaign(tmp_path):
    """The min/max columns show a row's corner overrides beside its limit (the check holds
    mos_ff Iq to its override), and the header names the campaign that wrote the results."""
    res = write_results(tmp_path, "results_short.json")
    out = tmp_path / "ds.md"
    datasheet.main(["--spec", SPEC, "--results", res, "--out", str(out)])
    text = out.read_text()
    cells = [c.strip() for c in row_line(text, "iq_3v3").split("|")]
    assert cells[5] == "1.5<br>mos_ff: 3", cells
    assert "the short campaign (`make benches-short`" in text
    res = write_results(tmp_path / "full", "results.json")
    datasheet.main(["--spec", SPEC, "--results", res, "--out", str(out)])
    assert "the full campaign (`make`" in out.read_text()


# ---- issue 32: the row's result over its corners, the measured range and the Monte Carlo
# extremes, in either order

def _recs(samples):
    """check.evaluate records of hysteresis from {corner: [samples in order]}."""
    spec = specmod.load(SPEC)
    ms = [{"row": "hysteresis", "corner": c, "value": v, "unit": "mV"}
          for c, vs in samples.items() for v in vs]
    return spec, check.evaluate(spec, {"measurements": ms}, ["hysteresis"])


@pytest.mark.parametrize("order", ["fail_first", "fail_last"])
def test_row_result_is_the_worst_of_its_corners(order):
    """A row failing at one corner and not measured at another is FAIL whichever comes
    first; a row passing at one corner and not measured at another is MISSING."""
    for corners, want in (({"mos_tt": [101.0], "mos_ss": [90.0]}, "FAIL"),
                          ({"mos_tt": [90.0], "mos_ss": [90.0]}, "MISSING")):
        spec, recs = _recs(corners)                                # mos_ff not measured: MISSING
        recs = recs if order == "fail_first" else recs[::-1]
        assert "| " + want + " |" in row_line(datasheet.spec_table(spec, recs), "hysteresis"), (corners, order)
    spec, recs = _recs({"mos_tt": [90.0], "mos_ss": [90.0], "mos_ff": [90.0]})
    assert "| PASS |" in row_line(datasheet.spec_table(spec, recs), "hysteresis")


@pytest.mark.parametrize("vals", [[85.0, 99.0, 90.0], [99.0, 90.0, 85.0]])
def test_measured_range_either_order(vals):
    """The measured cell shows least…greatest and the worst margin, whatever the order of
    the samples; a sample that could not be measured is shown, not dropped."""
    spec, recs = _recs({"mos_tt": vals, "mos_ss": vals + [float("nan")], "mos_ff": [90.0]})
    line = row_line(datasheet.spec_table(spec, recs), "hysteresis")
    assert "mos_tt: 85…99 (1)" in line and "mos_ss: 85…99 and NaN x1 (-inf)" in line and "| FAIL |" in line


def _mc(tmp_path, acc, un=(2.95, 3.05, 3.0)):
    d = tmp_path / "mc"
    d.mkdir(exist_ok=True)
    ms = [{"row": "trip_fall_untrimmed", "corner": "mc_die", "value": v, "unit": "V"} for v in un]
    ms += [{"row": "trip_accuracy", "corner": "mc_die", "value": v, "unit": "%"} for v in acc]
    (d / "mc_trip.json").write_text(json.dumps({"dies": 3, "base_seed": 1, "measurements": ms}))
    return datasheet.bench_sections(str(d))


@pytest.mark.parametrize("acc", [[-0.5, 0.2, 0.6], [0.6, 0.2, -0.5], [0.2, 0.6, -0.5]])
def test_monte_carlo_extremes_either_order(tmp_path, acc):
    text = _mc(tmp_path, acc)
    assert "trip accuracy over −40/27/125 °C: -0.500 … +0.600 % (every die, every temperature; none dropped)" in text


@pytest.mark.parametrize("acc", [[float("nan"), -0.5, 0.6], [-0.5, 0.6, float("nan")]])
def test_monte_carlo_nan_counted_either_place(tmp_path, acc):
    """A die that could not be measured: the extremes are those of the others in either
    place of the NaN, and the count of samples not measured is printed (not 'none dropped')."""
    text = _mc(tmp_path, acc, un=(2.95, float("nan"), 3.05))
    assert "-0.500 … +0.600 % over the 2 samples measured; 1 of 3 could not be measured (NaN)" in text
    assert "none dropped" not in text and "mean 3.0000 V" in text and "(2 dies; 1 could not be measured)" in text
