"""Layout generators, kit DRC and LVS (issue 7).

Clean cells must pass DRC and LVS; each planted layout fault must be caught by
the check named for it.  Needs klayout, /usr/bin/python3 with the klayout
module and the IHP kit (a missing one fails the test).  Runtime ~3 min (DRC dominates).
"""
from pathlib import Path

import pytest

from purse import cdl, layout_checks as lc

ROOT = Path(__file__).resolve().parents[1]
NETDIR = ROOT / "blocks" / "purse_sup3v3" / "netlist"
BG = "purse_sup3v3_bgcomp"



def test_cdl_follows_netlist():
    sub = cdl.load(NETDIR, BG)
    lines = [cdl.cdl_line(i) for i in cdl.expand_m(sub.insts)]
    assert sum(ln.startswith("Q") for ln in lines) == 16      # Q1, 8 x Q2, 7 leakage-matching QL
    assert any(ln.startswith("MMC1 ") and "W=2u L=1u" in ln for ln in lines)
    r2 = [ln for ln in lines if ln.startswith("RR2")]
    assert len(r2) == 16 and all(f"l={sub.params['lr2'] * 1e6:g}u" in ln for ln in r2)
    # instance overrides (core uses bgcomp with lr2=29.1u; 30.5u here) change the sizes
    sub2 = cdl.load(NETDIR, BG, {"lr2": "30.5u"})
    assert any("l=30.5u" in cdl.cdl_line(i) for i in sub2.insts)
    assert cdl.variant_name(BG, {"lr2": "3.05e-05"}) == "purse_sup3v3_bgcomp_lr230p5u"


def test_cdl_splits_fingers_for_layout_only():
    sub = cdl.load(NETDIR, "purse_sup3v3_out")
    mh = [i for i in sub.insts if i.name == "MH"][0]
    parts = [i for i in cdl.split_ng([mh])]
    assert len(parts) == int(mh.params["ng"])
    assert abs(sum(p.params["w"] for p in parts) - mh.params["w"]) < 1e-12


def test_bad_input_is_one_line_error(tmp_path):
    with pytest.raises(cdl.NetlistError, match="not found"):
        cdl.load(tmp_path, BG)


@pytest.fixture(scope="module")
def bg_clean(tmp_path_factory):
    out = tmp_path_factory.mktemp("lay")
    gds = lc.generate(BG, out)
    return gds, out / f"{BG}.cdl"


def test_bgcomp_drc_clean(bg_clean):
    r = lc.run_drc(bg_clean[0], BG)
    assert r.ok, r.summary()


def test_bgcomp_lvs_clean(bg_clean):
    r = lc.run_lvs(bg_clean[0], BG, bg_clean[1])
    assert r.ok, r.summary()


@pytest.mark.parametrize("kind", ["size:MC1", "open:Q1:1", "short:vdd:vss"])
def test_lvs_catches_fault(kind, bg_clean, tmp_path):
    gds = lc.make_fault(BG, kind, base=tmp_path)
    r = lc.run_lvs(gds, BG, bg_clean[1])        # reference = the true netlist
    assert not r.ok
    if kind.startswith("size"):
        assert any(e.startswith("LVS device") and "MC1" in e for e in r.errors), r.summary()


def test_drc_catches_spacing_fault(tmp_path):
    cell = "purse_sup3v3_lsdn"                  # small cell: keeps the DRC run short
    gds = lc.make_fault(cell, "spacing", base=tmp_path)
    r = lc.run_drc(gds, cell)
    assert not r.ok
    assert any(e.startswith("DRC M2.b") for e in r.errors), r.summary()
