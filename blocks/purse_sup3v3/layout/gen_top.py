"""Top cell purse_sup3v3 = purse_sup3v3_ana + the hardened controller (ORFS).

Run inside KLayout (kit PCells need the kit's KLayout path):
  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
  klayout -zz -r blocks/purse_sup3v3/layout/gen_top.py \\
      -rd out=build/layout -rd ctrl=build/ctrl_flow/out [-rd root=REPO]
Inputs: the netlists (ana is regenerated in-process, so its port positions are
known) and ctrl/purse_sup3v3_ctrl.{gds,cdl,pins.json} from ctrl_flow/run_flow.sh.
Writes OUT/purse_sup3v3.gds, OUT/purse_sup3v3.cdl (LVS reference: kit std-cell
CDL by .INCLUDE, the ana CDL, the controller's gate-level CDL and the top
subckt) and OUT/purse_sup3v3_facts.json (size, aspect, pin positions).

Floorplan: ana at the origin; its ports are Metal2 spines ending on its top edge
(left side).  Above it a routing channel, one Metal3 track per controller net;
the controller (pins on its south edge, Metal2) sits above the channel, right
aligned.  vddl/vss reach the controller's Metal4 core ring by Metal4 drops.
The block pins (pad side) are the ana spines extended on Metal2 to the block's
top edge, with pin shapes (10/2) and labels (10/25).
root: the repository (default: three folders up); a patched copy of this folder
(a planted layout fault of tests/faults) passes it.
"""
import json
import os
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = Path(globals().get("root") or HERE.parents[2])
sys.path[:0] = [str(HERE), str(ROOT / "py")]

import pya  # noqa: E402

from purse import cdl, kit  # noqa: E402
import pl_geom  # noqa: E402
import pl_plans  # noqa: E402
import pl_route  # noqa: E402
from pl_geom import L, box, via, via_stack, hwire, vwire, WIRE  # noqa: E402

TOP = "purse_sup3v3"
ANA = "purse_sup3v3_ana"
CTRL = "purse_sup3v3_ctrl"
PAD_PINS = ["vdd", "vss", "rst_n", "tm_trim", "scs_n", "sclk", "sdi", "sdo", "id_valid"]
PITCH = 0.7           # channel track pitch (um)
CTRL_TO_ANA = {"tm_trim": "tm_trim_l", "scs_n": "scs_n_l", "sclk": "sclk_l", "sdi": "sdi_l",
               "sdo": "sdo_l", "id_valid": "id_valid_l", "VDD": "vddl", "VSS": "vss"}


def _arg(name, default=None):
    v = globals().get(name)
    return v if v is not None else default


def ana_net(ctrl_pin):
    m = re.fullmatch(r"(\w+)\[(\d+)\]", ctrl_pin)
    if m:
        return f"{m.group(1)}{m.group(2)}"
    return CTRL_TO_ANA.get(ctrl_pin, ctrl_pin)


def build_cell(ly, netdir, model, overrides, memo, order):
    """Same as gen_layout.build_cell (kept separate: gen_layout runs on import)."""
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
    return memo[name]


def load_ctrl(ly, ctrl_dir):
    gds = ctrl_dir / f"{CTRL}.gds"
    for f in (gds, ctrl_dir / f"{CTRL}.pins.json", ctrl_dir / f"{CTRL}.cdl"):
        if not f.is_file():
            raise SystemExit(f"error: {f} missing (run blocks/purse_sup3v3/ctrl_flow/run_flow.sh)")
    src = pya.Layout()
    src.read(str(gds))
    cell = ly.create_cell(CTRL)
    cell.copy_tree(src.cell(CTRL))
    return cell, json.loads((ctrl_dir / f"{CTRL}.pins.json").read_text())


def ctrl_ports(cdl_path):
    text = cdl_path.read_text().replace("\n+", " ")
    m = re.search(rf"^\.SUBCKT\s+{CTRL}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SystemExit(f"error: no .SUBCKT {CTRL} in {cdl_path}")
    return m.group(1).split()


def main():
    out = Path(_arg("out", str(ROOT / "build" / "layout")))
    ctrl_dir = Path(_arg("ctrl", str(ROOT / "build" / "ctrl_flow" / "out")))
    netdir = Path(_arg("netdir", str(ROOT / "blocks" / "purse_sup3v3" / "netlist")))
    t0 = time.time()
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    pl_geom.L.bind(ly)
    pin_l, pin_txt = ly.layer(10, 2), ly.layer(10, 25)

    memo, order = {}, []
    ana, ana_pins, ports = build_cell(ly, netdir, ANA, {}, memo, order)
    missing = [p for p in ana_pins if p not in ports]
    if missing:
        raise SystemExit(f"error: ana ports without a spine: {missing}")
    ctrl, cj = load_ctrl(ly, ctrl_dir)
    cw, chh = cj["die"][2] - cj["die"][0], cj["die"][3] - cj["die"][1]

    top = ly.create_cell(TOP)
    top.insert(pya.DCellInstArray(ana.cell_index(), pya.DTrans()))
    abb = ana.dbbox()
    ytop = max(y for _, y in ports.values())
    xspine = max(x for x, _ in ports.values())

    # controller-side nets: one channel track each (power first)
    sig = {}
    for p in cj["pins"]:
        if p["use"] == "SIGNAL":
            sig.setdefault(p["name"], p["box"])
    nets = ["vss", "vddl"] + sorted(sig, key=lambda n: sig[n][0])
    for n in nets[2:]:
        if ana_net(n) not in ports:
            raise SystemExit(f"error: controller pin {n} has no ana port {ana_net(n)}")
    y0 = ytop + 1.5
    track = {n: y0 + k * PITCH for k, n in enumerate(nets)}
    cy = y0 + len(nets) * PITCH + 2.0
    cx = abb.right - cw
    if cx + min(b[0] for b in sig.values()) < xspine + 5:
        raise SystemExit("error: controller pins overlap the ana port spines")
    top.insert(pya.DCellInstArray(ctrl.cell_index(), pya.DTrans(pya.DVector(cx, cy))))
    ytop_blk = cy + chh

    def ring_x(name):   # left Metal4 ring segment of VDD/VSS (controller coordinates)
        segs = [p["box"] for p in cj["pins"] if p["name"] == name and p["layer"] == "Metal4"]
        return min(segs, key=lambda b: b[0])

    for n in nets:
        a = n if n in ("vss", "vddl") else ana_net(n)
        sx, ty = ports[a][0], track[n]
        if a != "vss":                                  # vss: its spine goes to the top anyway
            vwire(top, L.m2, sx, ytop, ty)
        via(top, 2, sx, ty)
        if n in ("vss", "vddl"):
            b = ring_x("VSS" if n == "vss" else "VDD")
            xm = cx + (b[0] + b[2]) / 2
            hwire(top, L.m3, sx, xm, ty)
            for dx in (-0.5, 0.0, 0.5):
                via_stack(top, xm + dx, ty, 3, 4)
            box(top, L.m3, xm - 0.71, ty - 0.21, xm + 0.71, ty + 0.21)   # no notches between pads
            box(top, L.m4, cx + b[0], ty - 0.5, cx + b[2], cy + b[1] + 1.0)
        else:
            b = sig[n]
            px = cx + (b[0] + b[2]) / 2
            hwire(top, L.m3, sx, px, ty)
            via(top, 2, px, ty)
            vwire(top, L.m2, px, ty, cy - WIRE / 2)
            box(top, L.m2, cx + b[0], cy - WIRE / 2, cx + b[2], cy + b[3])
    # block pins: pad-side ana spines extended to the top edge
    pins = []
    for n in PAD_PINS:
        sx = ports[n][0]
        vwire(top, L.m2, sx, ytop, ytop_blk - WIRE / 2)
        pb = pya.DBox(sx - WIRE / 2, ytop_blk - 1.0, sx + WIRE / 2, ytop_blk)
        top.shapes(pin_l).insert(pb)
        top.shapes(pin_txt).insert(pya.DText(n, pya.DTrans(pya.DVector(sx, ytop_blk - 0.5))))
        pins.append({"name": n, "layer": "Metal2", "x": round(sx, 3), "y": round(ytop_blk, 3),
                     "box": [round(v, 3) for v in (pb.left, pb.bottom, pb.right, pb.top)]})

    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{TOP}.gds"
    opts = pya.SaveLayoutOptions()
    opts.write_context_info = False
    ly.write(str(gds), opts)

    # LVS reference
    try:
        kit_cdl = kit.path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
    except kit.KitError as e:
        raise SystemExit(f"error: {e}") from None
    sub_ana, extra = order[-1]
    ana_cdl = out / f"{TOP}.ana.cdl"
    cdl.write_cdl(sub_ana, ana_cdl, extra=extra, children=order[:-1])
    cports = ctrl_ports(ctrl_dir / f"{CTRL}.cdl")
    conn = [ana_net(p) for p in cports]
    lines = [f"* LVS reference of {TOP}, generated by gen_top.py (do not edit)",
             f'.INCLUDE "{kit_cdl}"',
             ana_cdl.read_text(),
             (ctrl_dir / f"{CTRL}.cdl").read_text(),
             f".SUBCKT {TOP} {' '.join(PAD_PINS)}",
             f"Xana {' '.join(ana_pins)} {ANA}",
             f"Xctrl {' '.join(conn)} {CTRL}",
             ".ENDS"]
    (out / f"{TOP}.cdl").write_text("\n".join(lines) + "\n")

    bb = top.dbbox()
    for p in pins:      # also relative to the block's lower-left corner (= LEF coordinates)
        p["box_rel"] = [round(v - o, 3) for v, o in zip(p["box"], (bb.left, bb.bottom) * 2)]
    facts = {"cell": TOP, "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
             "area_mm2": round(bb.width() * bb.height() * 1e-6, 4),
             "aspect_w_over_h": round(bb.width() / bb.height(), 3),
             "origin": [round(bb.left, 3), round(bb.bottom, 3)],
             "ana": {"width_um": round(abb.width(), 3), "height_um": round(abb.height(), 3),
                     "origin": [0.0, 0.0]},
             "ctrl": {"width_um": round(cw, 3), "height_um": round(chh, 3),
                      "origin": [round(cx, 3), round(cy, 3)], "instances_incl_fill": cj.get("cells")},
             "pins": pins,
             "seconds": round(time.time() - t0, 2)}
    (out / f"{TOP}_facts.json").write_text(json.dumps(facts, indent=1))
    print(json.dumps({k: facts[k] for k in ("width_um", "height_um", "area_mm2", "seconds")}))


try:
    main()
except SystemExit as e:
    if e.code not in (None, 0):
        print(e.code if isinstance(e.code, str) else f"error: exit {e.code}", file=sys.stderr)
        os._exit(1)
except Exception as e:  # noqa: BLE001
    print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
    os._exit(1)
