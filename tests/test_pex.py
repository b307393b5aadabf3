"""Parasitic extraction (purse.pex, docs/pex.md).

Fast tests (no tools): CDL flattening, kpex-netlist conversion and the device
comparison, which must fail on a planted size or count mismatch.
Tool test (needs build/venv312/bin/kpex, klayout and the kit; `make test` builds
the venv): the full flow on the small level-shifter cell purse_sup3v3_lsdn (~1 min),
which must give the kit devices of its CDL, named schematic pins and nonzero caps.
The core itself (`make pex`, which `make test` runs before the tests) is checked
against its CDL by `purse.pex extract`, and its device set is compared here again.
Figures measured on the extracted netlist are not in CI yet: they are on the unmet
list as `not measured` (view extracted).
"""
from pathlib import Path

import pytest

from purse import pex

ROOT = Path(__file__).resolve().parents[1]

CDL = """* test
.SUBCKT leaf a b vss
MMN1 a b vss vss sg13_hv_nmos W=2u L=1u ng=1 m=1
QQ1 a a vss vss npn13G2 Nx=1 le=0.9u we=0.07u m=1
RR1 a n1 vss rhigh w=0.5u l=46.5u b=0 m=1
.ENDS
.SUBCKT top p q vss
Xl p mid vss leaf
CC1 mid vss cap_cmim w=5u l=5u m=1
MMD vss vss vss vss sg13_hv_pmos W=1u L=1u ng=1 m=1
.ENDS
"""

KPEX_RAW = """* kpex
.SUBCKT top q vss p xl.n1 mid VSUBS
X$1 p mid vss vss sg13_hv_nmos w=2e-06 l=1e-06 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$2 p p vss vss npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$3 p xl.n1 vss rhigh w=5e-07 l=4.65e-05 ps=0 b=0 m=1
X$4 mid vss cap_cmim w=5e-06 l=5e-06 m=1
X$5 vss vss vss vss sg13_hv_pmos w=1e-06 l=1e-06 as=1e-13 ad=1e-13 ps=1e-6 pd=1e-6
Cext_1 p mid 1.5f
Cext_2 \\$7 q 0.25f
C3 VSUBS p 3.0f
.ENDS top
"""


def test_flatten_cdl_names_and_dummies():
    flat = pex.flatten_cdl(CDL, "top")
    assert "MxlMN1 p xl.mid vss vss" not in flat          # port mapping, not prefixing
    assert "Mxl_MN1 p mid vss vss sg13_hv_nmos" in flat
    assert "Rxl_R1 p xl.n1 vss rhigh" in flat
    assert "MMD vss vss vss vss" in flat
    assert "MMD" not in pex.flatten_cdl(CDL, "top", drop_shorted=True)


def test_convert_kit_instances_and_pins():
    text, st = pex.convert(KPEX_RAW, "top", ["p", "q", "vss"])
    lines = text.splitlines()
    assert ".subckt top p q vss" in lines
    assert st["devices"] == 4 and st["dummies_dropped"] == 1 and st["caps"] == 3
    assert abs(st["cap_total_fF"] - 4.75) < 1e-6
    assert any(l.startswith("XM1 p mid vss vss sg13_hv_nmos w=2e-06 l=1e-06 ng=1 m=1") for l in lines)
    assert "XQ2 p p vss vss npn13G2 Nx=1 le=9e-07 we=7e-08 m=1" in lines
    assert "XR3 p xl.n1 vss rhigh w=5e-07 l=4.65e-05 m=1 b=0" in lines      # no ps= (not a kit param)
    assert "XC4 mid vss cap_cmim w=5e-06 l=5e-06 m=1" in lines
    assert "sg13_hv_pmos" not in text                       # the all-vss dummy is left out
    assert "Cp2 n7_ q 2.5e-16" in lines                     # unnamed layout net
    assert "Cp3 vss p 3e-15" in lines                       # VSUBS is the substrate = vss


def test_convert_npn_extras():
    text, _ = pex.convert(KPEX_RAW, "top", ["p", "q", "vss"], {"selft": "0"})
    assert "XQ2 p p vss vss npn13G2 Nx=1 le=9e-07 we=7e-08 m=1 selft=0" in text.splitlines()
    assert pex.schematic_npn_extras().get("selft") == "0"     # the schematic HBTs' setting


def test_convert_pins():
    _, st = pex.convert(KPEX_RAW, "top", ["p", "q", "vss", "nope"])
    assert st["pins_unconnected"] == ["nope"]          # kept as a dangling port
    bad = KPEX_RAW.replace(".SUBCKT top q vss p", ".SUBCKT top vss p")   # q used inside, not a port
    with pytest.raises(pex.PexError, match="not among the extracted ports"):
        pex.convert(bad, "top", ["p", "q", "vss"])


def test_device_compare_passes_and_catches_plants():
    ref = pex.flatten_cdl(CDL, "top", drop_shorted=True)
    text, _ = pex.convert(KPEX_RAW, "top", ["p", "q", "vss"])
    assert pex.compare_devices(text, ref, "top") == []
    size = text.replace("rhigh w=5e-07 l=4.65e-05", "rhigh w=5e-07 l=4.6e-05")
    assert any("rhigh" in p for p in pex.compare_devices(size, ref, "top"))
    count = "\n".join(l for l in text.splitlines() if not l.startswith("XQ2"))
    assert any("npn13g2" in p for p in pex.compare_devices(count, ref, "top"))
    nx = text.replace("npn13G2 Nx=1", "npn13G2 Nx=2")
    assert pex.compare_devices(nx, ref, "top")


def test_core_pex_netlist():
    net = ROOT / "build" / "pex" / "purse_sup3v3_core_pex.spice"
    ref = ROOT / "build" / "pex" / "purse_sup3v3_core" / "flat_lvs.cdl"
    assert net.is_file() and ref.is_file(), "build/pex/purse_sup3v3_core_pex.spice not built: run `make pex`"
    text = net.read_text()
    assert pex.compare_devices(text, ref.read_text(), "purse_sup3v3_core") == []
    pins = pex.schematic_pins("purse_sup3v3_core")
    assert f".subckt purse_sup3v3_core {' '.join(pins)}" in text
    assert sum(1 for l in text.splitlines() if l.startswith("Cp")) > 1000
    for node in ("xbg.n1", "xbg.c1", "xbg.e", "vs"):     # the nodes the DC bench probes
        assert f" {node} " in text


def test_extract_small_cell(tmp_path):
    assert pex.tools_present(), "kpex (build/venv312: make venv312), klayout or the IHP kit absent"
    cell = "purse_sup3v3_lsdn"
    from purse import faults
    gds = faults.clean_cell(cell)       # the unfaulted cell, generated once a process
    cdl = gds.with_suffix(".cdl")
    assert cdl.is_file(), f"{cell} layout generator wrote no CDL"
    out = pex.extract(cell, tmp_path / "pex", gds, cdl, log=lambda *a: None)
    text = out.read_text()
    assert f".subckt {cell} {' '.join(pex.schematic_pins(cell))}" in text
    sig = pex.device_signatures(text, cell)
    assert sum(sig.values()) == 4 and any(k[0] == "sg13_lv_pmos" for k in sig)
    caps = [l for l in text.splitlines() if l.startswith("Cp")]
    assert caps and all(pex.num(l.split()[3]) > 0 for l in caps)


def test_device_compare_fingers():
    cdl = ".SUBCKT t a vss\nMM1 a a vss vss sg13_hv_nmos W=40u L=0.5u ng=4 m=1\n.ENDS\n"
    ext = "\n".join(f"XM{i} a a vss vss sg13_hv_nmos w=1e-05 l=5e-07 ng=1 m=1" for i in range(4))
    assert pex.compare_devices(ext, cdl, None) == []
    assert pex.compare_devices(ext.replace("w=1e-05", "w=1.2e-05", 1), cdl, None)


def test_extracted_figures_listed_not_measured():
    """No bench runs on the extracted netlist in CI yet: every row at each of its required
    corners of the extracted view is on the unmet list as `not measured`."""
    from purse import spec as specmod, unmet
    spec = specmod.load(str(ROOT / "spec" / "purse_sup3v3.yaml"))
    listed = {(e["row"], e["corner"]): e["measured"] for e in unmet.load(spec) if e["view"] == "extracted"}
    want = [(r, c) for r in spec["rows"] for c in unmet.view_corners(spec, r, "extracted")]
    assert want and all(listed.get(k) == unmet.NOT_MEASURED for k in want), \
        [k for k in want if listed.get(k) != unmet.NOT_MEASURED]
