"""Generate the layout (GDS) and the LVS reference (CDL) of one Purse analog cell.

Run inside KLayout (kit PCells need the kit's KLayout path):
  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
  klayout -zz -r blocks/purse_sup3v3/layout/gen_layout.py \\
      -rd cell=purse_sup3v3_bgcomp -rd out=build/layout [-rd root=REPO]
Writes OUT/CELL.gds and OUT/CELL.cdl (from blocks/purse_sup3v3/netlist).
root: the repository (default: three folders up); a copy of this folder run from
elsewhere (the planted layout faults of tests/faults, patched copies) passes it.
"""
import json
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = Path(globals().get("root") or HERE.parents[2])
sys.path[:0] = [str(HERE), str(ROOT / "py")]

import pya  # noqa: E402

from purse import cdl  # noqa: E402
import pl_geom  # noqa: E402
import pl_plans  # noqa: E402
import pl_route  # noqa: E402


def _arg(name, default=None):
    v = globals().get(name)
    return v if v is not None else default


def build_cell(ly, netdir, model, overrides, memo, order):
    """Build (once) the cell of subckt `model` with parameter `overrides`, children
    first.  memo: variant name -> (cell, pins, ports); order: [(Subckt, dummies)]."""
    name = cdl.variant_name(model, overrides)
    if name in memo:
        return memo[name]
    sub = cdl.load(netdir, model, overrides)
    sub.name = name
    lay = cdl.split_long_res(cdl.split_ng(cdl.expand_m(sub.insts)))
    for i in lay:
        if i.kind == "sub":
            build_cell(ly, netdir, i.model, i.params, memo, order)
    for i in lay:
        if i.kind == "sub":
            bb = memo[cdl.variant_name(i.model, i.params)][0].dbbox()
            pl_plans.WIDTHS[i.name], pl_plans.HEIGHTS[i.name] = bb.width(), bb.height()
    rows, dummies = pl_plans.plan(model, lay)
    top = ly.create_cell(name)
    facts = pl_route.build(ly, top, lay + dummies, rows, sub.pins, subcells=memo)
    memo[name] = (top, sub.pins, facts["ports"])
    order.append((sub, dummies))
    facts.pop("ports")
    facts.update(cell=name, devices=len(lay) + len(dummies))
    memo.setdefault("_facts", {})[name] = facts
    return memo[name]


def main():
    name = _arg("cell")
    if not name:
        raise SystemExit("error: pass -rd cell=<subckt name>")
    out = Path(_arg("out", str(ROOT / "build" / "layout")))
    netdir = Path(_arg("netdir", str(ROOT / "blocks" / "purse_sup3v3" / "netlist")))
    t0 = time.time()
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    pl_geom.L.bind(ly)
    memo, order = {}, []
    build_cell(ly, netdir, name, {}, memo, order)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{name}.gds"
    opts = pya.SaveLayoutOptions()
    opts.write_context_info = False
    ly.write(str(gds), opts)
    top, extra = order[-1]
    cdl.write_cdl(top, out / f"{name}.cdl", extra=extra, children=order[:-1])
    facts = memo["_facts"][name]
    facts.update(seconds=round(time.time() - t0, 2))
    (out / f"{name}.layout.json").write_text(json.dumps(facts, indent=1))
    print(json.dumps(facts))


try:
    main()
except SystemExit as e:
    if e.code not in (None, 0):
        print(e.code if isinstance(e.code, str) else f"error: exit {e.code}", file=sys.stderr)
        os._exit(1)
except Exception as e:  # noqa: BLE001
    print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
    os._exit(1)
