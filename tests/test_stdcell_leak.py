"""purse.stdcell_leak without a simulation: the census of a CDL, the states of a cell, the sums
over a table (least, mean, greatest over states, in both orders), the curve a bench loads vddl
with, and the inputs that must fail (a missing or garbled census, CDL or measurement)."""
import json
import os

import pytest

from purse import stdcell_leak as sl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CDL = os.path.join(ROOT, "tests", "cases", "ctrl_cells_small.cdl")


def test_census_of_a_cdl():
    """Continuation lines joined, every instance counted by its cell type (fill cells too)."""
    assert sl.census(CDL) == {"sg13g2_decap_8": 2, "sg13g2_dfrbpq_1": 2, "sg13g2_fill_1": 1,
                              "sg13g2_nand2_1": 1, "sg13g2_inv_1": 1}


@pytest.mark.parametrize("bad, match", [
    ("Xu1 a b VDD VSS sg13g2_nokit_1\n", "not a cell of the kit"),
    ("Xu1 a VDD VSS sg13g2_nand2_1\n", "has 3 nets, the cell 5 pins"),
    ("", "no instance"),
])
def test_census_refuses_a_bad_cdl(tmp_path, bad, match):
    """An unknown cell, a wrong pin count, an empty subcircuit: an error naming it, never a count."""
    p = tmp_path / "bad.cdl"
    p.write_text(f".SUBCKT top a b VDD VSS\n{bad}.ENDS\n")
    with pytest.raises(sl.LeakError, match=match):
        sl.census(str(p))


def test_read_census_refuses_garbled_views(tmp_path):
    p = tmp_path / "c.json"
    with pytest.raises(sl.LeakError, match="not found"):
        sl.read_census(str(p))
    for text, match in [("{", "not a census"), ('{"cells": {}}', "positive counts"),
                        ('{"cells": {"sg13g2_inv_1": 0}}', "positive counts"),
                        ('{"cells": {"sg13g2_inv_1": true}}', "positive counts"),
                        ('{"cells": {"sg13g2_inv_1": 1.5}}', "positive counts"), ('{"cell": {}}', "not a census")]:
        p.write_text(text)
        with pytest.raises(sl.LeakError, match=match):
            sl.read_census(str(p))
    p.write_text(json.dumps({"source": "x", "cells": {"sg13g2_inv_1": 3}}))
    assert sl.read_census(str(p)) == {"sg13g2_inv_1": 3}


def test_states_of_cells():
    """A gate: every input combination. A flip-flop: both stored values, except with RESET_B = 0
    (cleared); an open latch holds D."""
    lib = sl.cells()
    assert len(sl.states(lib["sg13g2_nand2_1"][0])) == 4
    ff = sl.states(lib["sg13g2_dfrbpq_1"][0])
    assert len(ff) == 4 * 1 + 4 * 2
    assert all(q == 0 for st, q in ff if st["RESET_B"] == 0)
    assert {q for st, q in ff if st["RESET_B"] == 1} == {0, 1}
    latch = sl.states(lib["sg13g2_dlhq_1"][0])
    assert all(q == st["D"] for st, q in latch if st["GATE"] == 1)
    assert sl.states(lib["sg13g2_decap_8"][0]) == [({}, None)]


def _table(a, b):
    """A table of two cell types, the nand2's states in the order given: at each supply the
    first and the second state's currents."""
    return {"sg13g2_nand2_1:00:": a, "sg13g2_nand2_1:11:": b,
            "sg13g2_inv_1:0:": [1e-9] * len(sl.V_STEPS), "sg13g2_inv_1:1:": [3e-9] * len(sl.V_STEPS)}


@pytest.mark.parametrize("swap", [False, True])
def test_totals_take_least_and_greatest_over_states_in_either_order(swap):
    """Per cell type the least, mean and greatest current over its states, times its count: the
    same sums whichever state comes first; a fill cell adds nothing; max is never the least."""
    lo, hi = [2e-9] * len(sl.V_STEPS), [7e-9] * len(sl.V_STEPS)
    tab = _table(hi, lo) if swap else _table(lo, hi)
    tot = sl.totals({"sg13g2_nand2_1": 10, "sg13g2_inv_1": 3, "sg13g2_fill_1": 99}, tab)
    j = sl.V_STEPS.index(sl.VL)
    assert tot["min"][j] == pytest.approx(10 * 2e-9 + 3 * 1e-9)
    assert tot["max"][j] == pytest.approx(10 * 7e-9 + 3 * 3e-9)
    assert tot["mean"][j] == pytest.approx(10 * 4.5e-9 + 3 * 2e-9)
    assert tot["min"][j] < tot["mean"][j] < tot["max"][j]


def test_totals_refuse_a_cell_missing_from_the_table():
    with pytest.raises(sl.LeakError, match="not in the table"):
        sl.totals({"sg13g2_nand2_1": 1, "sg13g2_nor2_1": 1}, _table([1e-9] * 9, [1e-9] * 9))
    with pytest.raises(sl.LeakError, match="not a cell"):
        sl.totals({"sg13g2_nokit_1": 1}, _table([1e-9] * 9, [1e-9] * 9))


def test_curve_and_load_lines():
    """The curve runs from 0 V (no current) up the supply steps in order, whatever order the table
    holds them in; at() interpolates and holds past its ends; the load sits on the net given and
    its current is read through V<name>_m."""
    n = len(sl.V_STEPS)
    tot = {"max": [v * 1e-6 for v in sl.V_STEPS], "min": [0.0] * n, "mean": [0.0] * n}
    cur = sl.curve(tot)
    assert cur[0] == (0.0, 0.0) and [v for v, _ in cur] == sorted(v for v, _ in cur)
    assert sl.at(cur, 1.15) == pytest.approx(1.15e-6)
    assert sl.at(cur, 2.0) == pytest.approx(max(sl.V_STEPS) * 1e-6)
    assert sl.at(cur, -1.0) == 0.0
    lines = sl.load_lines(cur, "vddl")
    assert lines[0].split() == ["Vctrl_m", "vddl", "ctrl_ld", "0"]
    assert lines[1].startswith("Bctrl ctrl_ld 0 I=pwl(v(ctrl_ld), 0, 0")


def test_read_meas_refuses_missing_and_garbled(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("i0_0_0              =  -1.5e-10\nq0 = failed\n")
    assert sl.read_meas(str(log), ["i0_0_0"]) == {"i0_0_0": -1.5e-10}
    with pytest.raises(sl.LeakError, match="missing"):
        sl.read_meas(str(log), ["i0_0_0", "i0_0_1"])
    with pytest.raises(sl.LeakError, match="no value"):
        sl.read_meas(str(log), ["q0"])
