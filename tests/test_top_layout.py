"""Top cell purse_sup3v3 = purse_sup3v3_ana + the ORFS-hardened controller.

LVS (kit deck, ~1 min each) of the generated top against the composed reference
(ana CDL + controller gate-level CDL + kit std-cell CDL) must pass, and must fail
when one controller connection is left open.  The full-deck DRC of the top
(~7 min) is `make top-drc`, which `make test` runs beside the benches; its result
is held here.
Needs klayout, the IHP kit and build/ctrl_flow/out (`make ctrl-flow`; `make test`
builds it first): without them the tests fail, naming what is missing.
"""
import json
import os
from pathlib import Path

import pytest

from purse import faults, layout_checks as lc

TOP = "purse_sup3v3"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def top():
    """The unfaulted top cell (GDS, CDL, folder with its facts): the one generation that its
    LVS and the planted fault are held against too (purse.faults.clean_cell)."""
    gds = faults.clean_cell(TOP)
    return gds, gds.with_suffix(".cdl"), gds.parent


def test_top_facts(top):
    f = json.loads((top[2] / f"{TOP}_facts.json").read_text())
    assert {p["name"] for p in f["pins"]} == {"vdd", "vss", "rst_n", "tm_trim", "scs_n",
                                              "sclk", "sdi", "sdo", "id_valid"}
    assert abs(f["width_um"] * f["height_um"] * 1e-6 - f["area_mm2"]) < 1e-3
    # the reference references the kit std cells, it does not copy them
    assert '.INCLUDE "' in top[1].read_text() and "sg13g2_stdcell.cdl" in top[1].read_text()


def test_top_lvs_clean():
    """The unfaulted top cell against its composed reference (run once; the planted fault
    below is held against the same result, purse.faults.clean_check)."""
    r = faults.clean_check(TOP, "lvs")
    assert r.ran and r.ok, r.summary()


def test_top_lvs_catches_open_controller_pin(tmp_path, monkeypatch):
    """tests/faults/lay_top_open.patch (a deliberate test bug) on a copy of the generators
    leaves the controller's clk connection out: the kit LVS of the top cell must name the
    pin CLK, while the unfaulted top cell matches (purse.faults.run_layout)."""
    monkeypatch.setattr(faults, "OUT", str(tmp_path))
    caught, text = faults.run("lay_top_open")
    assert caught, text


def test_top_drc_clean():
    """The kit DRC (full deck, no density) of build/layout/purse_sup3v3.gds, run by `make
    top-drc` (make test runs it beside the benches): present, newer than the GDS, clean."""
    gds = lc.ROOT / "build" / "layout" / f"{TOP}.gds"
    res = gds.with_suffix(".drc.json")
    assert gds.is_file() and res.is_file(), f"{res} not there: run `make top-drc`"
    assert res.stat().st_mtime > gds.stat().st_mtime, f"{res} older than the GDS: run `make top-drc`"
    r = json.loads(res.read_text())
    assert r["gds"] == str(gds.resolve())
    assert r["ok"] and not r["errors"], "\n".join(r["errors"][:40])
