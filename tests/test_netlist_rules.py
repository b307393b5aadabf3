"""The signed-off block netlists hold no ideal element (B/E/F/G/H, ideal
switches, ideal sources, .model sw); the check is shown to catch each."""
import glob
import os

import pytest

from conftest import ROOT
from purse.netlist_rules import violations

NETLISTS = sorted(glob.glob(os.path.join(ROOT, "blocks", "*", "netlist", "*.spice")))


@pytest.mark.parametrize("path", NETLISTS, ids=[os.path.basename(p) for p in NETLISTS])
def test_block_netlist_has_no_ideal_element(path):
    assert violations(open(path).read(), path) == []


def test_planted_ideal_elements_caught():
    path = os.path.join(ROOT, "tests", "cases", "netlist_with_ideal_elements.spice")
    errs = violations(open(path).read(), path)
    for what in ("behavioural source", "VCVS", "VCCS", "ideal voltage-controlled switch",
                 "ideal voltage source", "primitive R-element", "ideal switch model"):
        assert any(what in e for e in errs), what
    assert not any("XM1" in e for e in errs)      # kit device accepted


def test_continuation_lines_joined():
    text = ".subckt a x y\nXM1 x y\n+ y y sg13_hv_nmos w=1u l=1u\nXQ x y y y\n+ npn13G2 Nx=1\n.ends\n"
    assert violations(text) == []
