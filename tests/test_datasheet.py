"""The datasheet writer: names the results file it was generated from, marks a
row PASS / FAIL / MISSING from the same checker as ./purse check, and reads the
bench folder beside that file (benches/ for the full campaign, short/ for CI's)."""
import json
import os

from conftest import ROOT
from purse import datasheet, spec as specmod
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
    assert "| `purse_mon1v2` | block |" in text and "| `plain_binary` | fault |" in text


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
