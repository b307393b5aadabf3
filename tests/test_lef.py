"""LEF view of the hard block (blocks/purse_sup3v3/views/purse_sup3v3.lef).

OpenROAD reads the committed LEF with the kit's tech LEF; macro size, pins
(layer, rectangle, USE) and obstruction layers must match the GDS of the top
cell, regenerated here from the netlists + the hardened controller (~5 s).
Planted wrong LEFs (missing pin, wrong size, wrong USE) must fail.
Needs klayout, openroad, the IHP kit and build/ctrl_flow/out (`make ctrl-flow`; `make
test` builds it first): without them the tests fail, naming what is missing.
"""
import re
import shutil
from pathlib import Path

import pytest

from purse import layout_checks as lc, lef_view as lv

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "blocks" / "purse_sup3v3" / "views" / "purse_sup3v3.lef"
TOP = "purse_sup3v3"



@pytest.fixture(scope="module")
def top_gds(tmp_path_factory):
    return lc.generate_top(tmp_path_factory.mktemp("top"))


def test_committed_lef_matches_gds(top_gds):
    errs = lv.check(top_gds, TOP, LEF)
    assert not errs, "\n".join(errs)
    lf = lv.lef_facts(LEF, TOP)
    assert lf["pins"]["vdd"][0]["use"] == "POWER" and lf["pins"]["vss"][0]["use"] == "GROUND"
    assert set(lf["pins"]) == set(lv.PIN_DIR)


def _planted(tmp_path, edit):
    p = tmp_path / "bad.lef"
    p.write_text(edit(LEF.read_text()))
    return p


@pytest.mark.parametrize("kind", ["missing_pin", "size", "use"])
def test_wrong_lef_fails(kind, top_gds, tmp_path):
    if kind == "missing_pin":
        bad = _planted(tmp_path, lambda t: re.sub(r"  PIN sdo\n.*?  END sdo\n", "", t, flags=re.S))
        want = "pin sdo"
    elif kind == "size":
        bad = _planted(tmp_path, lambda t: re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {float(m.group(1)) + 2:g} BY", t))
        want = "size"
    else:
        bad = _planted(tmp_path, lambda t: t.replace("USE POWER", "USE SIGNAL"))
        want = "pin vdd: USE"
    errs = lv.check(top_gds, TOP, bad)
    assert any(e.startswith(want) for e in errs), errs


def test_lef_written_from_gds_round_trips(top_gds, tmp_path):
    """The writer itself: a fresh LEF from the GDS passes the check."""
    import subprocess, os
    out = tmp_path / "fresh.lef"
    p = subprocess.run([lv.KPY, "-m", "purse.lef_view", "write", str(top_gds), TOP, str(out)],
                       capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "py")))
    assert p.returncode == 0, p.stderr
    assert not lv.check(top_gds, TOP, out)
