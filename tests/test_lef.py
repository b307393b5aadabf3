"""LEF view of the hard block (blocks/purse_sup3v3/views/purse_sup3v3.lef).

OpenROAD reads the committed LEF with the kit's tech LEF; macro size, pins
(layer, rectangle, USE, DIRECTION) and obstructions must match the GDS of the top
cell, regenerated here from the netlists + the hardened controller (~5 s).
Needs klayout, openroad, the IHP kit and build/ctrl_flow/out (`make ctrl-flow`; `make
test` builds it first): without them those tests fail, naming what is missing.

The gate's limits are held on edited copies of the committed LEF against a reference
GDS drawn inline from the committed LEF's own facts (pins, outline, used metals at the
FOREIGN offset): that GDS needs klayout only, so the limits are tested without the
hardened controller.  Tolerance lv.TOL_UM = 0.0005 um, half the 1 nm database unit:
one unit (1 nm) and one manufacturing-grid step (5 nm) off fail, sub-unit noise passes.
"""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from purse import faults, lef_view as lv

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "blocks" / "purse_sup3v3" / "views" / "purse_sup3v3.lef"
TOP = "purse_sup3v3"
GRID = 0.005                 # kit MANUFACTURINGGRID
DBU = 0.001                  # kit DATABASE MICRONS 1000
INSIDE = 0.0004              # below half a database unit: OpenROAD reads it as no change
ENV = dict(os.environ, PYTHONPATH=str(ROOT / "py"))


# ----------------------------------------------------------------- against the real GDS
@pytest.fixture(scope="module")
def top_gds():
    """The unfaulted top cell, generated once a process (purse.faults.clean_cell: the same
    generation that its LVS is held against)."""
    return faults.clean_cell(TOP)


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
        bad = _planted(tmp_path, lambda t: re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {float(m.group(1)) + GRID:g} BY", t))
        want = "size"
    else:
        bad = _planted(tmp_path, lambda t: t.replace("USE POWER", "USE SIGNAL"))
        want = "pin vdd: USE"
    errs = lv.check(top_gds, TOP, bad)
    assert any(e.startswith(want) for e in errs), errs


def test_lef_written_from_gds_round_trips(top_gds, tmp_path):
    """The writer itself: a fresh LEF from the GDS passes the check."""
    out = tmp_path / "fresh.lef"
    p = subprocess.run([lv.KPY, "-m", "purse.lef_view", "write", str(top_gds), TOP, str(out)],
                       capture_output=True, text=True, env=ENV)
    assert p.returncode == 0, p.stderr
    assert not lv.check(top_gds, TOP, out)


# ----------------------------------------------------------------- reference GDS (klayout only)
_DRAW = r"""
import json, sys
import klayout.db as db
from purse.lef_view import METALS
f = json.load(open(sys.argv[1]))
gl = dict(METALS)
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell(f["cell"])
for m in f["metals"]:
    top.shapes(ly.layer(gl[m], 0)).insert(db.DBox(*f["bbox"]))
for name, shapes in f["pins"].items():
    for s in shapes:
        a, b, c, d = s["rect"]
        top.shapes(ly.layer(gl[s["layer"]], 2)).insert(db.DBox(a, b, c, d))
        if f.get("labels", True):
            top.shapes(ly.layer(gl[s["layer"]], 25)).insert(
                db.DText(name, db.DTrans(db.DVector((a + c) / 2, (b + d) / 2))))
for name, layer, x, y in f.get("stray", []):          # labels with no shape under them
    top.shapes(ly.layer(gl[layer], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
ly.write(sys.argv[2])
"""


def _draw_gds(facts, path):
    """A GDS holding exactly `facts` (outline per used metal, pin shapes, labels)."""
    js = Path(str(path) + ".json")
    js.write_text(json.dumps(facts))
    p = subprocess.run([lv.KPY, "-c", _DRAW, str(js), str(path)], capture_output=True,
                       text=True, env=ENV)
    assert p.returncode == 0, p.stderr
    return path


def _ref_facts():
    """GDS facts as the committed LEF states them: pins and outline shifted back by the
    FOREIGN offset (the writer writes FOREIGN = -lower-left corner of the GDS)."""
    lf = lv.lef_facts(LEF, TOP)
    assert not lf["errors"], lf["errors"]
    fx, fy = (float(v) for v in re.search(rf"FOREIGN {TOP} (\S+) (\S+) ;", LEF.read_text()).groups())
    w, h = lf["size"]
    sh = lambda r: [round(r[0] - fx, 4), round(r[1] - fy, 4), round(r[2] - fx, 4), round(r[3] - fy, 4)]
    return {"cell": TOP, "bbox": sh([0, 0, w, h]), "metals": sorted(lf["obs"]),
            "pins": {n: [{"layer": s["layer"], "rect": sh(s["rect"])} for s in v]
                     for n, v in lf["pins"].items()}}


@pytest.fixture(scope="module")
def ref(tmp_path_factory):
    """GDS facts read back (gds_facts, klayout) from the reference GDS."""
    gds = _draw_gds(_ref_facts(), tmp_path_factory.mktemp("ref") / "ref.gds")
    return {"gds": gds, "facts": lv.gds_facts(gds, TOP)}


def test_reference_gds_round_trips(ref):
    assert ref["facts"]["pins"] == _ref_facts()["pins"]
    assert set(ref["facts"]["pins"]) == set(lv.PIN_DIR)


def test_committed_lef_matches_reference_gds(ref):
    """The full check (klayout + OpenROAD) on the baseline every mutation starts from."""
    assert lv.check(ref["gds"], TOP, LEF) == []


def test_writer_reproduces_committed_lef(ref, tmp_path):
    """write_lef on the reference GDS's facts gives the committed LEF byte for byte."""
    out = lv.write_lef(ref["facts"], tmp_path / "again.lef")
    assert out.read_text() == LEF.read_text()


def _num(v):
    return f"{v:.4f}".rstrip("0").rstrip(".")


def _mutant(tmp_path, old, new, name="bad.lef"):
    """Copy of the committed LEF with `old` (present exactly once) replaced by `new`."""
    text = LEF.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / name
    p.write_text(text.replace(old, new))
    return p


def _errs(ref, lef):
    return lv.compare(ref["facts"], lv.lef_facts(lef, TOP), TOP)


# ---- macro size: one grid step and one database unit off, each side, fail; sub-unit passes
_SIZE = re.search(r"SIZE (\S+) BY (\S+) ;", LEF.read_text())


def _size_mutant(tmp_path, dim, delta):
    w, h = float(_SIZE.group(1)), float(_SIZE.group(2))
    w, h = (w + delta, h) if dim == "width" else (w, h + delta)
    return _mutant(tmp_path, _SIZE.group(0), f"SIZE {_num(w)} BY {_num(h)} ;")


@pytest.mark.parametrize("delta", [GRID, -GRID, DBU, -DBU], ids=["grid+", "grid-", "dbu+", "dbu-"])
@pytest.mark.parametrize("dim", ["width", "height"])
def test_size_off_fails(ref, tmp_path, dim, delta):
    errs = _errs(ref, _size_mutant(tmp_path, dim, delta))
    assert len(errs) == 1 and errs[0].startswith(f"size: LEF {dim}"), errs


@pytest.mark.parametrize("delta", [INSIDE, -INSIDE], ids=["in+", "in-"])
@pytest.mark.parametrize("dim", ["width", "height"])
def test_size_inside_tolerance_passes(ref, tmp_path, dim, delta):
    assert _errs(ref, _size_mutant(tmp_path, dim, delta)) == []


# ---- the comparison at its limit, on facts (no LEF rounding in between)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("dim", [0, 1])
def test_compare_size_at_the_limit(ref, sign, dim):
    lf = lv.lef_facts(LEF, TOP)
    for step, fails in ((lv.TOL_UM + 1e-4, True), (lv.TOL_UM - 1e-4, False)):
        size = list(lf["size"])
        size[dim] += sign * step
        errs = lv.compare(ref["facts"], dict(lf, size=tuple(size)), TOP)
        assert bool(errs) == fails, (step, errs)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("edge", range(4))
def test_compare_pin_edge_at_the_limit(ref, sign, edge):
    lf = lv.lef_facts(LEF, TOP)
    for step, fails in ((lv.TOL_UM + 1e-4, True), (lv.TOL_UM - 1e-4, False)):
        pins = json.loads(json.dumps(lf["pins"]))
        pins["sdo"][0]["rect"][edge] += sign * step
        errs = lv.compare(ref["facts"], dict(lf, pins=pins), TOP)
        assert bool(errs) == fails, (step, errs)


def test_tolerance_below_one_grid_step():
    """One grid step, and one database unit, must be past the tolerance."""
    assert lv.TOL_UM < DBU < GRID


# ---- one pin's rectangle off (the single item wrong among all correct pins)
_SDO_BLOCK = re.search(r"  PIN sdo\n.*?  END sdo\n", LEF.read_text(), re.S).group(0)
_SDO = re.search(r"RECT [^\n]*;", _SDO_BLOCK).group(0)      # its one rectangle, as committed
_SDO_Y0 = _SDO.split()[2]


def _rect_mutant(tmp_path, rect_line, deltas):
    vals = [float(v) for v in rect_line.split()[1:5]]
    new = "RECT " + " ".join(_num(v + d) for v, d in zip(vals, deltas)) + " ;"
    return _mutant(tmp_path, rect_line, new)


EDGES = {"left": 0, "bottom": 1, "right": 2, "top": 3}


@pytest.mark.parametrize("delta", [GRID, -GRID, DBU, -DBU], ids=["grid+", "grid-", "dbu+", "dbu-"])
@pytest.mark.parametrize("edge", sorted(EDGES))
def test_pin_edge_off_fails_alone(ref, tmp_path, edge, delta):
    d = [0, 0, 0, 0]
    d[EDGES[edge]] = delta
    errs = _errs(ref, _rect_mutant(tmp_path, _SDO, d))
    assert len(errs) == 1 and errs[0].startswith("pin sdo: LEF shapes"), errs


@pytest.mark.parametrize("delta", [INSIDE, -INSIDE], ids=["in+", "in-"])
@pytest.mark.parametrize("edge", sorted(EDGES))
def test_pin_edge_inside_tolerance_passes(ref, tmp_path, edge, delta):
    d = [0, 0, 0, 0]
    d[EDGES[edge]] = delta
    assert _errs(ref, _rect_mutant(tmp_path, _SDO, d)) == []


@pytest.mark.parametrize("move", [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)],
                         ids=["x+", "x-", "y+", "y-"])
@pytest.mark.parametrize("pin", ["id_valid", "sdo", "vss"])      # first, middle, last
def test_pin_shifted_one_grid_step_fails_alone(ref, tmp_path, pin, move):
    rect = re.search(rf"  PIN {pin}\n.*?(RECT [^;]*;)", LEF.read_text(), re.S).group(1)
    dx, dy = move
    errs = _errs(ref, _rect_mutant(tmp_path, rect, [dx, dy, dx, dy]))
    assert len(errs) == 1 and errs[0].startswith(f"pin {pin}: LEF shapes"), errs


@pytest.mark.parametrize("first", [GRID, 2 * GRID])
def test_pin_offset_reported_is_the_largest(ref, tmp_path, first):
    """Two edges off by unequal amounts, in both orders: the report names the larger."""
    second = 3 * GRID - first
    errs = _errs(ref, _rect_mutant(tmp_path, _SDO, [first, 0, 0, second]))
    assert len(errs) == 1 and "off by up to 0.0100 um" in errs[0], errs


@pytest.mark.parametrize("first", [GRID, 2 * GRID])
def test_size_offsets_reported_per_dimension(ref, tmp_path, first):
    """Width and height off by unequal amounts, in both orders: each reported with its own."""
    second = 3 * GRID - first
    w, h = float(_SIZE.group(1)), float(_SIZE.group(2))
    errs = _errs(ref, _mutant(tmp_path, _SIZE.group(0), f"SIZE {_num(w + first)} BY {_num(h + second)} ;"))
    assert errs == [f"size: LEF width {lv._f(w + first)} vs GDS {lv._f(w)} (off by {first:+.4f} um)",
                    f"size: LEF height {lv._f(h + second)} vs GDS {lv._f(h)} (off by {second:+.4f} um)"], errs


# ---- layer, presence, USE, DIRECTION of one pin
@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
def test_pin_on_wrong_layer_fails_alone(ref, tmp_path, layer):
    bad = _mutant(tmp_path, f"LAYER Metal2 ;\n        {_SDO}", f"LAYER {layer} ;\n        {_SDO}")
    errs = _errs(ref, bad)
    assert len(errs) == 1 and errs[0].startswith(f"pin sdo: on ['{layer}'] in the LEF"), errs


def test_pin_on_unknown_layer_fails(ref, tmp_path):
    """OpenROAD drops a shape on a layer the kit lacks with a warning only."""
    errs = _errs(ref, _mutant(tmp_path, f"LAYER Metal2 ;\n        {_SDO}", f"LAYER Metal9 ;\n        {_SDO}"))
    assert errs and any("Metal9" in e for e in errs), errs


def test_missing_pin_fails(ref, tmp_path):
    errs = _errs(ref, _mutant(tmp_path, _SDO_BLOCK, ""))
    assert errs == ["pin sdo: in the GDS, missing in the LEF"], errs


def test_extra_pin_fails(ref, tmp_path):
    extra = _SDO_BLOCK.replace("sdo", "sdo2")
    errs = _errs(ref, _mutant(tmp_path, _SDO_BLOCK, _SDO_BLOCK + extra))
    assert errs == ["pin sdo2: in the LEF, not in the GDS"], errs


def test_pin_missing_in_gds_fails(ref):
    """The other side of the same term: a LEF pin the GDS does not have."""
    g = json.loads(json.dumps(ref["facts"]))
    del g["pins"]["sdi"]
    errs = lv.compare(g, lv.lef_facts(LEF, TOP), TOP)
    assert errs == ["pin sdi: in the LEF, not in the GDS"], errs


def test_pin_without_port_fails(ref, tmp_path):
    port = re.search(r"    PORT\n.*?    END\n", _SDO_BLOCK, re.S).group(0)
    errs = _errs(ref, _mutant(tmp_path, _SDO_BLOCK, _SDO_BLOCK.replace(port, "")))
    assert errs == ["pin sdo: no PORT shape in the LEF"], errs


def test_pin_with_extra_shape_fails(ref, tmp_path):
    shape = f"      LAYER Metal2 ;\n        {_SDO}\n"
    twice = shape + shape.replace(_SDO_Y0, _num(float(_SDO_Y0) - 0.5))
    errs = _errs(ref, _mutant(tmp_path, shape, twice))
    assert len(errs) == 1 and errs[0].startswith("pin sdo: 2 shapes in the LEF, 1 in the GDS"), errs


@pytest.mark.parametrize("pin,old,new", [
    ("vdd", "USE POWER", "USE SIGNAL"), ("vss", "USE GROUND", "USE POWER"),
    ("sdo", "DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;\n        " + _SDO,
     "DIRECTION OUTPUT ;\n    USE POWER ;\n    PORT\n      LAYER Metal2 ;\n        " + _SDO)])
def test_pin_use_wrong_fails_alone(ref, tmp_path, pin, old, new):
    errs = _errs(ref, _mutant(tmp_path, old, new))
    assert len(errs) == 1 and errs[0].startswith(f"pin {pin}: USE"), errs


@pytest.mark.parametrize("pin,old,new", [("sdo", "OUTPUT", "INPUT"), ("sdi", "INPUT", "OUTPUT"),
                                         ("vdd", "INOUT", "INPUT")])
def test_pin_direction_wrong_fails_alone(ref, tmp_path, pin, old, new):
    block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", LEF.read_text(), re.S).group(0)
    errs = _errs(ref, _mutant(tmp_path, block, block.replace(f"DIRECTION {old}", f"DIRECTION {new}")))
    assert errs == [f"pin {pin}: DIRECTION {new}, expected {old}"], errs


# ---- obstructions: one layer wrong among the others
_W, _H = _SIZE.group(1), _SIZE.group(2)            # the committed macro size, as written
_OBS_M3 = f"    LAYER Metal3 ;\n      RECT 0 0 {_W} {_H} ;\n"


@pytest.mark.parametrize("new", [f"RECT 0 0 {_W} {_num(float(_H) - GRID)}", f"RECT 0 0 {_W} {_num(float(_H) + GRID)}",
                                 f"RECT {GRID} 0 {_W} {_H}", "RECT 0 0 20 20"],
                         ids=["top-", "top+", "left+", "tiny"])
def test_obs_rect_wrong_fails_alone(ref, tmp_path, new):
    errs = _errs(ref, _mutant(tmp_path, _OBS_M3, _OBS_M3.replace(f"RECT 0 0 {_W} {_H}", new)))
    assert len(errs) == 1 and errs[0].startswith("OBS Metal3:"), errs


def test_obs_rect_inside_tolerance_passes(ref, tmp_path):
    assert _errs(ref, _mutant(tmp_path, _OBS_M3, _OBS_M3.replace(f" {_H} ", f" {float(_H) + 0.0004:.4f} "))) == []


def test_obs_layer_missing_fails(ref, tmp_path):
    errs = _errs(ref, _mutant(tmp_path, _OBS_M3, ""))
    assert errs == ["OBS: no obstruction on used layer Metal3"], errs


def test_obs_over_pins_fails(ref, tmp_path):
    """Metal2 obstruction not cleared at the pin edge: the pins become unreachable."""
    old = f"    LAYER Metal2 ;\n      RECT 0 0 {_W} {_num(float(_H) - lv.PIN_CLEAR)} ;\n"
    errs = _errs(ref, _mutant(tmp_path, old, f"    LAYER Metal2 ;\n      RECT 0 0 {_W} {_H} ;\n"))
    assert len(errs) == 1 and errs[0].startswith("OBS Metal2:"), errs


def test_obs_on_unused_layer_fails(ref, tmp_path):
    extra = f"    LAYER TopMetal2 ;\n      RECT 0 0 {_W} {_H} ;\n"
    errs = _errs(ref, _mutant(tmp_path, _OBS_M3, _OBS_M3 + extra))
    assert errs == ["OBS: obstruction on TopMetal2, a layer the block does not use"], errs


# ---- garbled LEF
def _garble(kind):
    t = LEF.read_text()
    return {
        "empty": "",
        "before_end_library": t[:t.rindex("END LIBRARY")],
        "before_end_macro": t[:t.rindex(f"END {TOP}")],
        "mid_pin": t[:t.index("  END sdo")],
        "unknown_statement": t.replace("  SYMMETRY X Y ;", "  SYMMETRY X Y ;\n  FROBNICATE 1 ;"),
        "unknown_pin_statement": t.replace("    USE GROUND ;", "    USE GROUND ;\n    FROB 2 ;"),
        "garbled_number": t.replace(_SDO, _SDO.replace(_SDO_Y0, "13x" + _SDO_Y0[3:])),
        "other_macro": t.replace(f"MACRO {TOP}", "MACRO other").replace(f"END {TOP}", "END other"),
        "no_size": re.sub(r"  SIZE .*\n", "", t),
    }[kind]


@pytest.mark.parametrize("kind", ["empty", "before_end_library", "before_end_macro", "mid_pin",
                                  "unknown_statement", "unknown_pin_statement", "garbled_number",
                                  "other_macro", "no_size"])
def test_garbled_lef_fails(ref, tmp_path, kind):
    bad = tmp_path / "garbled.lef"
    bad.write_text(_garble(kind))
    assert _errs(ref, bad), kind


def test_missing_lef_fails(ref, tmp_path):
    errs = _errs(ref, tmp_path / "none.lef")
    assert errs and "not found" in errs[0], errs


# ---- garbled GDS side
def test_missing_gds_fails(tmp_path):
    with pytest.raises(lv.ToolError, match="not found"):
        lv.gds_facts(tmp_path / "none.gds", TOP)


def test_empty_gds_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(lv.ToolError):
        lv.gds_facts(tmp_path / "empty.gds", TOP)


def test_gds_without_the_cell_fails(tmp_path):
    facts = dict(_ref_facts(), cell="other")
    gds = _draw_gds(facts, tmp_path / "other.gds")
    with pytest.raises(lv.ToolError, match=f"cell {TOP} not in"):
        lv.gds_facts(gds, TOP)


def test_gds_label_without_shape_fails(tmp_path):
    facts = _ref_facts()
    x0, y0 = facts["bbox"][:2]
    facts["stray"] = [["sdo", "TopMetal2", x0 + 1, y0 + 1]]      # no TopMetal2 drawn
    with pytest.raises(lv.ToolError, match="label sdo on TopMetal2 has no shape under it"):
        lv.gds_facts(_draw_gds(facts, tmp_path / "stray.gds"), TOP)


def test_gds_without_labels_fails(ref, tmp_path):
    """No pin labels in the GDS: every LEF pin is reported, none passes unseen."""
    facts = dict(_ref_facts(), labels=False)
    g = lv.gds_facts(_draw_gds(facts, tmp_path / "nolabels.gds"), TOP)
    errs = lv.compare(g, lv.lef_facts(LEF, TOP), TOP)
    assert set(f"pin {n}: in the LEF, not in the GDS" for n in lv.PIN_DIR) <= set(errs), errs
