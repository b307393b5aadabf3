"""Co-simulation plumbing (py/purse/cosim.py): the controller RTL is built with
ngspice's vlnggen into build/cosim/, instantiated in an ngspice transient
through XSPICE d_cosim (blocks/purse_sup3v3/bench/cosim/ctrl_smoke.py), and
checked: reset stretch 8000 periods, enrolled ID = Python reference, serial
frame; a planted fault (the controller built from a copy of the RTL with
tests/faults/plain_binary.patch) gives a different ID, the binary reference's.
Run: build/venv/bin/python -m pytest tests/test_cosim.py  (~40-60 s incl. two builds).
"""
import os
import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "blocks", "purse_sup3v3", "bench", "cosim"))
from purse import cosim  # noqa: E402
import ctrl_smoke  # noqa: E402

BUILD = os.path.join(ROOT, "build", "cosim")



@pytest.fixture(scope="session")
def so_default():
    return cosim.build_ctrl(os.path.join(BUILD, "ctrl_default"))


@pytest.fixture(scope="session")
def so_binary(tmp_path_factory):
    rtl = cosim.patched_rtl(os.path.join(ROOT, "tests", "faults", "plain_binary.patch"),
                            tmp_path_factory.mktemp("rtl") / "rtl_plain_binary")
    return cosim.build_ctrl(os.path.join(BUILD, "ctrl_binary"), rtl_dir=rtl)


@pytest.fixture(scope="session")
def smoke(so_default):
    return ctrl_smoke.run(so_default, os.path.join(BUILD, "smoke_test"))


def test_build_is_incremental(so_default):
    m = os.path.getmtime(so_default)
    assert cosim.build_ctrl(os.path.dirname(so_default)) == so_default
    assert os.path.getmtime(so_default) == m


def test_port_order_and_instance(so_default):
    ins, outs = cosim.port_bits(so_default)
    assert sorted(ins) == sorted(cosim.INPUTS)
    assert len(outs) == 6 + 16 + 6 and outs.index("cell_en15") < outs.index("cell_en0")
    nets = {p: p for p in ins}
    text = cosim.ctrl_instance(so_default, nets)
    assert "d_cosim" in text and text.count("adc_bridge") == 1 and "out_high=1.2" in text
    with pytest.raises(cosim.CosimError):
        cosim.ctrl_instance(so_default, {"clk": "clk"})        # inputs without nets


def test_stretch_8000_periods(smoke):
    assert abs(smoke["stretch_periods"] - 8000) <= 80, smoke["stretch_periods"]
    # 1937 periods (1 + 112 x 17 + 16 + 16) of 25 us
    assert 48e-3 < smoke["t_id_valid"] < 49.5e-3, smoke["t_id_valid"]


def test_id_matches_reference(smoke):
    want, margin, ok = ctrl_smoke.ref_enrol(ctrl_smoke.cell_currents(), ctrl_smoke.ISTAR)
    assert margin > 1e-4 and ok
    assert smoke["id_valid_bit"] == 1 and smoke["id_ok_bit"] == 1 and smoke["trim"] == 64 * 8 + 32
    assert smoke["id"] == want, "cosim %020x, reference %020x" % (smoke["id"], want)


def test_planted_fault_plain_binary_caught(so_binary):
    r = ctrl_smoke.run(so_binary, os.path.join(BUILD, "smoke_binary"), tstop=55e-3, stretch=False)
    want, _, _ = ctrl_smoke.ref_enrol(ctrl_smoke.cell_currents(), ctrl_smoke.ISTAR)
    assert r["id"] != want
    # and the fault is what it claims to be: the plain binary reference
    assert r["id"] == ctrl_smoke.ref_enrol(ctrl_smoke.cell_currents(), ctrl_smoke.ISTAR, "BINARY")[0]
