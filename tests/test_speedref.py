"""The CPU account of a run (purse.speedref): the reference deck, the step records, the report."""
import json
import os

import pytest

from purse import speedref


def write(d, name, data):
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, name), "w") as f:
        f.write(data if isinstance(data, str) else json.dumps(data))


def records(tmp_path, steps=None, tests=None, benches=None, ref=50.0, suite=None, ref_end=None):
    cpu = tmp_path / "cpu"
    write(cpu, "reference.json", {"cpu_s": ref})
    write(cpu, "reference_end.json", {"cpu_s": ref if ref_end is None else ref_end})
    for n, c in (steps or {}).items():
        write(cpu, f"step_{n}.json", {"cpu_s": c})
    if suite is not None:
        write(cpu, "step_suite.json", {"cpu_s": suite})
    if tests:
        write(cpu, "pytest_rest.json", tests)
    camp = tmp_path / "camp"
    write(camp, "cpu.json", benches or {})
    return str(cpu), str(camp)


def test_account_reads_every_kind_and_the_suite(tmp_path):
    cpu, camp = records(tmp_path, steps={"ctrl_flow": 900.0}, tests={"tests/test_a.py::t": 12.5},
                        benches={"dc_mos_tt.json": 150.0}, suite=5000.0)
    acc = speedref.account(cpu, camp)
    assert acc["reference"] == 50.0 and acc["suite"] == 5000.0
    assert sorted(acc["steps"]) == sorted([("build", "ctrl_flow", 900.0), ("test", "rest: tests/test_a.py::t", 12.5),
                                           ("bench", "dc_mos_tt.json", 150.0)])
    text = "\n".join(speedref.report_lines(acc))
    assert "the whole suite 5000 CPU-s = 100.0 units" in text and "OVER BUDGET" not in text
    assert "largest step 18.00 units (ctrl_flow)" in text and "OVER the" not in text


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_step_is_the_largest_in_either_order(order):
    a, b = ("bench", "a", 10.0), ("bench", "b", 30.0)
    steps = [a, b] if order == (1, 2) else [b, a]
    assert speedref.largest(steps) == b
    assert speedref.largest([]) is None


def test_budget_just_past_each_limit_is_reported(tmp_path):
    # one step just past 20 units among steps inside it; the suite just past 100 units
    cpu, camp = records(tmp_path, benches={"a.json": 20.0 * 50 + 1, "b.json": 20.0 * 50, "c.json": 5.0},
                        suite=100 * 50 + 1)
    lines = speedref.report_lines(speedref.account(cpu, camp))
    over = [l for l in lines if "OVER the 20-unit step budget" in l]
    assert len(over) == 1 and "a.json" in over[0]
    assert lines[-1].endswith("OVER BUDGET")
    cpu, camp = records(tmp_path, benches={"a.json": 20.0 * 50}, suite=100 * 50)
    lines = speedref.report_lines(speedref.account(cpu, camp))
    assert not any("OVER" in l for l in lines)


@pytest.mark.parametrize("order", [(40.0, 60.0), (60.0, 40.0)])
def test_unit_is_the_mean_of_both_readings_range_either_order(tmp_path, order):
    """The unit is the mean of the readings before and after the suite; the range of the suite's
    units takes its least with the larger reading and its greatest with the smaller, whichever
    reading came first."""
    cpu, camp = records(tmp_path, benches={"b.json": 100.0}, suite=4800.0, ref=order[0], ref_end=order[1])
    acc = speedref.account(cpu, camp)
    assert acc["reference"] == 50.0 and acc["readings"] == list(order)
    assert speedref.suite_range(4800.0, acc["readings"]) == (80.0, 120.0)
    text = "\n".join(speedref.report_lines(acc))
    assert f"the mean of {order[0]:.1f} before the suite and {order[1]:.1f} after it" in text
    assert "the whole suite 4800 CPU-s = 96.0 units (80.0 .. 120.0 with either reading alone)" in text
    assert "OVER BUDGET" not in text


@pytest.mark.parametrize("reading", ["reference.json", "reference_end.json"])
@pytest.mark.parametrize("damage", ["missing", "garbled", "zero"])
def test_a_missing_or_garbled_reading_fails(tmp_path, reading, damage):
    """Each reading of the reference, before and after the suite: missing, garbled or 0 CPU-s fails."""
    cpu, camp = records(tmp_path, benches={"b.json": 1.0})
    if damage == "missing":
        os.remove(os.path.join(cpu, reading))
    else:
        write(cpu, reading, "{not json" if damage == "garbled" else {"cpu_s": 0})
    with pytest.raises(speedref.ReportError):
        speedref.account(cpu, camp)
    assert speedref.main(["report", "--cpu-dir", cpu, "--campaign", camp]) == 1


@pytest.mark.parametrize("damage", ["garbled step", "negative test", "no campaign record", "text figure"])
def test_a_missing_or_garbled_record_fails(tmp_path, damage):
    cpu, camp = records(tmp_path, steps={"x": 1.0}, tests={"t": 1.0}, benches={"b.json": 1.0})
    if damage == "garbled step":
        write(cpu, "step_x.json", "[1, 2")
    elif damage == "negative test":
        write(cpu, "pytest_rest.json", {"t": -1.0})
    elif damage == "no campaign record":
        os.remove(os.path.join(camp, "cpu.json"))
    elif damage == "text figure":
        write(camp, "cpu.json", {"b.json": "12"})
    with pytest.raises(speedref.ReportError):
        speedref.account(cpu, camp)
    assert speedref.main(["report", "--cpu-dir", cpu, "--campaign", camp]) == 1


def test_step_records_the_command_and_its_children(tmp_path):
    cpu = str(tmp_path / "cpu")
    rc = speedref.step("spin", ["python3", "-c", "import subprocess, sys; sys.exit(subprocess.call(["
                                "'python3', '-c', 'sum(range(3000000)); raise SystemExit(3)']))"], cpu)
    rec = json.load(open(os.path.join(cpu, "step_spin.json")))
    assert rc == 3 and rec["exit"] == 3 and rec["cpu_s"] > 0


@pytest.mark.parametrize("at", ["start", "end"])
def test_a_reference_deck_that_does_not_complete_fails(tmp_path, monkeypatch, at):
    bad = tmp_path / "bad.cir"
    bad.write_text("* a reference deck garbled: no circuit, no period\n.control\necho \"MEAS npts=5\"\n.endc\n.end\n")
    monkeypatch.setattr(speedref, "DECK", str(bad))
    with pytest.raises(speedref.ReportError, match="did not complete"):
        speedref.measure(str(tmp_path / "cpu"), at)
    assert not os.listdir(tmp_path / "cpu") or not any(f.endswith(".json") for f in os.listdir(tmp_path / "cpu"))


def test_the_reference_deck_is_the_committed_fixed_deck():
    text = open(speedref.DECK).read()
    assert text.startswith("* speed reference") and "never to be edited" in text
    assert "{OSDI_DIR}" in text and "{MODELS_DIR}" in text and ".include" not in text
    assert "tran 0.05u 4m 0 0.2u uic" in text
