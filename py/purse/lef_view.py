"""LEF abstract of a Purse hard block, written from its GDS, and the check that a
LEF matches the GDS (read back by OpenROAD with the kit's tech LEF).

  python -m purse.lef_view write GDS CELL LEF      (needs the klayout module:
                                                    run with /usr/bin/python3)
  python -m purse.lef_view check GDS CELL LEF      (any python; klayout + openroad)

Pins: top-cell text labels on a metal's text datatype (25), the pin shape
being the pin-datatype (2) or drawing (0) shape of that metal under the label.
USE POWER for vdd, GROUND for vss, SIGNAL otherwise; directions from PIN_DIR.
Size: the top cell's bounding box (shifted to the origin; FOREIGN carries the
offset).  OBS: one rectangle over the whole block on every metal the block
uses, except that pins stay reachable: on a pin's layer the obstruction stops
PIN_CLEAR um short of the edge that the pin touches.
The check compares, within TOL_UM: size, pins (presence, USE, DIRECTION, layer and
rectangle of each port shape) and the OBS rectangle of every used metal.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from purse import kit

ROOT = Path(__file__).resolve().parents[2]
KPY = "/usr/bin/python3"
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
POWER = {"vdd": "POWER", "vss": "GROUND"}
PIN_DIR = {"vdd": "INOUT", "vss": "INOUT", "rst_n": "OUTPUT", "sdo": "OUTPUT",
           "id_valid": "OUTPUT", "tm_trim": "INPUT", "scs_n": "INPUT", "sclk": "INPUT",
           "sdi": "INPUT"}
PIN_CLEAR = 1.5
# The LEF and the GDS both sit on a 1 nm database (DATABASE MICRONS 1000 in the kit's
# tech LEF, GDS dbu 0.001 um) and the writer copies coordinates exactly, so the only
# honest difference is float noise: half a database unit lets that pass, while one unit
# (1 nm), and with it one manufacturing-grid step (5 nm), fails.
TOL_UM = 0.0005


class ToolError(RuntimeError):
    """A tool or input is missing."""


def tech_lef() -> Path:
    try:
        return kit.path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    except kit.KitError as e:
        raise ToolError(str(e)) from None


# ----------------------------------------------------------------- GDS side (klayout)
def gds_facts_inproc(gds, cell):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ToolError(f"cell {cell} not in {gds}")
    um = ly.dbu
    bb = top.dbbox()
    used = []
    for name, gl in METALS:
        li = ly.find_layer(gl, 0)
        if li is not None and not db.Region(top.begin_shapes_rec(li)).is_empty():
            used.append(name)
    pins = {}
    for name, gl in METALS:
        ti = ly.find_layer(gl, 25)
        if ti is None:
            continue
        for s in top.shapes(ti).each():
            if not s.is_text():
                continue
            t = s.text
            p = db.Point(t.x, t.y)
            shape = None
            for dt in (2, 0):
                li = ly.find_layer(gl, dt)
                if li is None:
                    continue
                for sh in top.shapes(li).each_overlapping(db.Box(p, p)):
                    shape = sh.bbox()
                    break
                if shape:
                    break
            if shape is None:
                raise ToolError(f"label {t.string} on {name} has no shape under it")
            pins.setdefault(t.string, []).append(
                {"layer": name, "rect": [round(v * um, 4) for v in
                                         (shape.left, shape.bottom, shape.right, shape.top)]})
    return {"cell": cell, "bbox": [round(v, 4) for v in (bb.left, bb.bottom, bb.right, bb.top)],
            "metals": used, "pins": pins}


def gds_facts(gds, cell):
    """GDS facts through /usr/bin/python3 (the project venv has no klayout module)."""
    if not Path(KPY).is_file():
        raise ToolError(f"{KPY} (with the klayout module) not found")
    if not Path(gds).is_file():
        raise ToolError(f"GDS not found: {gds}")
    p = subprocess.run([KPY, "-m", "purse.lef_view", "facts", str(gds), cell],
                       capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(ROOT / "py")))
    if p.returncode != 0:
        raise ToolError(f"reading {gds} failed: {p.stderr.strip()[-300:]}")
    return json.loads(p.stdout)


def _f(v):
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def obs_rects(facts):
    """{metal: [x0, y0, x1, y1]} (macro coordinates) of the one OBS rectangle per used
    metal: the whole block, stopping PIN_CLEAR short of each edge a pin on that metal
    touches (so the router can reach the pin)."""
    x0, y0, x1, y1 = facts["bbox"]
    w, h = x1 - x0, y1 - y0
    clear = {}           # layer -> set of edges touched by pins
    for shapes in facts["pins"].values():
        for s in shapes:
            a, b, c, d = s["rect"]
            edges = clear.setdefault(s["layer"], set())
            for edge, hit in (("top", abs(d - y1) < 1e-3), ("bottom", abs(b - y0) < 1e-3),
                              ("left", abs(a - x0) < 1e-3), ("right", abs(c - x1) < 1e-3)):
                if hit:
                    edges.add(edge)
    out = {}
    for m in facts["metals"]:
        e = clear.get(m, set())
        out[m] = [0.0 + (PIN_CLEAR if "left" in e else 0), 0.0 + (PIN_CLEAR if "bottom" in e else 0),
                  w - (PIN_CLEAR if "right" in e else 0), h - (PIN_CLEAR if "top" in e else 0)]
    return out


def write_lef(facts, path) -> Path:
    cell = facts["cell"]
    x0, y0, x1, y1 = facts["bbox"]
    w, h = x1 - x0, y1 - y0
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"# {cell}: abstract written by purse.lef_view from the GDS (do not edit)", "",
           f"MACRO {cell}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {cell} {_f(-x0)} {_f(-y0)} ;", f"  SIZE {_f(w)} BY {_f(h)} ;",
           "  SYMMETRY X Y ;"]
    for name in sorted(facts["pins"]):
        shapes = facts["pins"][name]
        out += [f"  PIN {name}", f"    DIRECTION {PIN_DIR.get(name, 'INOUT')} ;",
                f"    USE {POWER.get(name, 'SIGNAL')} ;", "    PORT"]
        for s in shapes:
            a, b, c, d = s["rect"]
            out += [f"      LAYER {s['layer']} ;",
                    f"        RECT {_f(a - x0)} {_f(b - y0)} {_f(c - x0)} {_f(d - y0)} ;"]
        out += ["    END", f"  END {name}"]
    out.append("  OBS")
    for m, r in obs_rects(facts).items():
        out += [f"    LAYER {m} ;", f"      RECT {' '.join(_f(v) for v in r)} ;"]
    out += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out))
    return Path(path)


# ----------------------------------------------------------------- LEF side (OpenROAD)
_OR_TCL = r"""
read_lef $::env(TECH_LEF)
read_lef $::env(BLOCK_LEF)
set m [[ord::get_db] findMaster $::env(CELL)]
if {$m eq "NULL"} { puts "NOMASTER"; exit 1 }
set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
puts "SIZE [expr [$m getWidth]/double($dbu)] [expr [$m getHeight]/double($dbu)]"
foreach t [$m getMTerms] {
  puts "TERM [$t getName] [$t getSigType] [$t getIoType]"
  foreach p [$t getMPins] {
    foreach b [$p getGeometry] {
      puts "PIN [$t getName] [$t getSigType] [$t getIoType] [[$b getTechLayer] getName] [expr [$b xMin]/double($dbu)] [expr [$b yMin]/double($dbu)] [expr [$b xMax]/double($dbu)] [expr [$b yMax]/double($dbu)]"
    }
  }
}
foreach b [$m getObstructions] {
  puts "OBS [[$b getTechLayer] getName] [expr [$b xMin]/double($dbu)] [expr [$b yMin]/double($dbu)] [expr [$b xMax]/double($dbu)] [expr [$b yMax]/double($dbu)]"
}
puts "DONE"
"""
# field counts of the lines the script prints
_OR_FIELDS = {"SIZE": 3, "TERM": 4, "PIN": 9, "OBS": 6, "NOMASTER": 1, "DONE": 1}


def _lef_text_problems(lef, cell):
    """What OpenROAD reads without a word: a LEF cut off after `END <cell>` (a
    truncated copy) or holding no macro of that name."""
    p = Path(lef)
    if not p.is_file():
        return [f"LEF: file not found: {lef}"]
    words = p.read_text(errors="replace").split()
    errs = []
    if words[-2:] != ["END", "LIBRARY"]:
        errs.append(f"LEF: {lef} does not end with END LIBRARY (truncated?)")
    pairs = set(zip(words, words[1:]))
    if ("MACRO", cell) not in pairs or ("END", cell) not in pairs:
        errs.append(f"LEF: no complete MACRO {cell} ... END {cell} in {lef}")
    return errs


def lef_facts(lef, cell):
    """Macro size, pins (TERM: every pin; PIN: its port shapes) and obstructions as
    OpenROAD reads them; `errors` holds every reason the read cannot be trusted."""
    res = {"size": None, "terms": {}, "pins": {}, "obs": set(), "obs_rects": {},
           "errors": _lef_text_problems(lef, cell)}
    if not Path(lef).is_file():
        return res
    if not shutil.which("openroad"):
        raise ToolError("openroad not on PATH")
    import tempfile
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(_OR_TCL)
    env = dict(os.environ, TECH_LEF=str(tech_lef()), BLOCK_LEF=str(lef), CELL=cell)
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", f.name],
                       capture_output=True, text=True, env=env)
    os.unlink(f.name)
    done = False
    for line in p.stdout.splitlines():
        w = line.split()
        if not w or w[0] not in _OR_FIELDS:
            continue                          # banner and log lines
        if len(w) != _OR_FIELDS[w[0]]:
            res["errors"].append(f"LEF: unparsed OpenROAD line: {line.strip()}")
        elif w[0] == "SIZE":
            res["size"] = (float(w[1]), float(w[2]))
        elif w[0] == "TERM":
            res["terms"][w[1]] = {"use": w[2], "dir": w[3]}
        elif w[0] == "PIN":
            res["pins"].setdefault(w[1], []).append(
                {"use": w[2], "dir": w[3], "layer": w[4], "rect": [float(v) for v in w[5:9]]})
        elif w[0] == "OBS":
            res["obs"].add(w[1])
            res["obs_rects"].setdefault(w[1], []).append([float(v) for v in w[2:6]])
        elif w[0] == "NOMASTER":
            res["errors"].append(f"LEF: no macro {cell} in {lef}")
        else:
            done = True
    # the reader skips what it cannot place with only a warning (a shape on an unknown
    # layer is dropped), so a warning fails the read as an error does
    res["errors"] += [f"LEF: {ln.strip()}" for ln in (p.stdout + p.stderr).splitlines()
                      if "[ERROR" in ln or "[WARNING" in ln]
    if p.returncode != 0 and not res["errors"]:
        res["errors"].append(f"openroad exit {p.returncode}: {p.stderr.strip()[-200:]}")
    if not done and not res["errors"]:
        res["errors"].append(f"LEF: OpenROAD stopped before listing the macro: {p.stderr.strip()[-200:]}")
    return res


def _off(a, b):
    return max(abs(u - v) for u, v in zip(a, b))


def compare(g, lf, cell, tol=TOL_UM):
    """One-line problems between GDS facts `g` (gds_facts) and LEF facts `lf`
    (lef_facts); empty: the LEF matches the GDS."""
    errs = list(lf["errors"])
    if errs:
        return errs
    x0, y0, x1, y1 = g["bbox"]
    if lf["size"] is None:
        return [f"LEF: macro {cell} has no size"]
    for what, lv_, gv in (("width", lf["size"][0], x1 - x0), ("height", lf["size"][1], y1 - y0)):
        if abs(lv_ - gv) > tol:
            errs.append(f"size: LEF {what} {_f(lv_)} vs GDS {_f(gv)} (off by {lv_ - gv:+.4f} um)")
    terms = set(lf["terms"]) | set(lf["pins"])
    for n in sorted(set(g["pins"]) - terms):
        errs.append(f"pin {n}: in the GDS, missing in the LEF")
    for n in sorted(terms - set(g["pins"])):
        errs.append(f"pin {n}: in the LEF, not in the GDS")
    for n in sorted(set(g["pins"]) & terms):
        t = lf["terms"].get(n) or lf["pins"][n][0]
        want_use, want_dir = POWER.get(n, "SIGNAL"), PIN_DIR.get(n, "INOUT")
        if t["use"] != want_use:
            errs.append(f"pin {n}: USE {t['use']}, expected {want_use}")
        if t["dir"] != want_dir:
            errs.append(f"pin {n}: DIRECTION {t['dir']}, expected {want_dir}")
        gs = sorted((s["layer"], [round(v - o, 4) for v, o in zip(s["rect"], (x0, y0, x0, y0))])
                    for s in g["pins"][n])
        ls = sorted((s["layer"], [round(v, 4) for v in s["rect"]]) for s in lf["pins"].get(n, []))
        if not ls:
            errs.append(f"pin {n}: no PORT shape in the LEF")
        elif len(gs) != len(ls):
            errs.append(f"pin {n}: {len(ls)} shapes in the LEF, {len(gs)} in the GDS: {ls} vs {gs}")
        elif [a[0] for a in ls] != [b[0] for b in gs]:
            errs.append(f"pin {n}: on {[a[0] for a in ls]} in the LEF, {[b[0] for b in gs]} in the GDS")
        else:
            off = max(_off(a[1], b[1]) for a, b in zip(ls, gs))
            if off > tol:
                errs.append(f"pin {n}: LEF shapes {ls} != GDS {gs} (off by up to {off:.4f} um)")
    want_obs = obs_rects(g)
    for m in sorted(set(want_obs) - lf["obs"]):
        errs.append(f"OBS: no obstruction on used layer {m}")
    for m in sorted(lf["obs"] - set(want_obs)):
        errs.append(f"OBS: obstruction on {m}, a layer the block does not use")
    for m in sorted(set(want_obs) & lf["obs"]):
        got = lf["obs_rects"].get(m, [])
        if len(got) != 1 or _off(got[0], want_obs[m]) > tol:
            errs.append(f"OBS {m}: LEF {got} vs expected {[round(v, 4) for v in want_obs[m]]}")
    return errs


def check(gds, cell, lef, tol=TOL_UM):
    """List of one-line problems (empty: the LEF matches the GDS)."""
    return compare(gds_facts(gds, cell), lef_facts(lef, cell), cell, tol)


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 3 or argv[0] not in ("write", "check", "facts"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[0] == "facts":
            print(json.dumps(gds_facts_inproc(argv[1], argv[2])))
            return 0
        if argv[0] == "write":
            f = gds_facts_inproc(argv[1], argv[2])
            print(write_lef(f, argv[3]))
            return 0
        errs = check(argv[1], argv[2], argv[3])
    except ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("LEF matches GDS" if not errs else "\n".join(errs))
    return 0 if not errs else 1


if __name__ == "__main__":
    sys.exit(main())
