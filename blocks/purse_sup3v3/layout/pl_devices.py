"""Device wrappers: one kit PCell (library SG13_dev) + contacts/taps, with all
terminals brought to Metal2 "pins" that can be reached by a straight vertical
Metal2 stub going UP (nothing else on Metal2 above a pin inside the wrapper).

wrap(ly, inst) -> (cell, pins) with pins = [(terminal_net, x_um, y_um)] in the
wrapper's coordinates (origin = PCell origin).  Runs inside KLayout.
"""
import pya

from pl_geom import L, box, pad, via1, via_stack

_CACHE = {}


def _pcell(ly, name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in _CACHE:
        c = ly.create_cell(name, "SG13_dev", params)
        if c is None:
            raise RuntimeError(f"kit PCell {name} not found (is KLAYOUT_PATH the kit's klayout dir?)")
        _CACHE[key] = c
    return _CACHE[key]


def _um(x):
    return f"{round(x * 1e6, 4):g}u"


def _new(ly, base, inst_sig):
    name = f"W_{base}_{inst_sig}".replace(".", "p")
    c = ly.cell(name)
    return (c, True) if c is not None else (ly.create_cell(name), False)


def wrap(ly, inst, subcells=None):
    k = inst.kind
    if k == "sub":
        return sub(inst, subcells or {})
    if k == "mos":
        return mos(ly, inst)
    if k == "npn":
        return npn(ly, inst)
    if k == "res":
        return res(ly, inst)
    if k == "cap":
        return cap(ly, inst)
    raise RuntimeError(f"X{inst.name}: no layout for model {inst.model}")


def sub(inst, subcells):
    """A generated child cell: its port spines end at its top edge."""
    from purse.cdl import variant_name
    key = variant_name(inst.model, inst.params)
    if key not in subcells:
        raise RuntimeError(f"X{inst.name}: child cell {key} not built")
    cell, pin_order, ports = subcells[key]
    if len(pin_order) != len(inst.nets):
        raise RuntimeError(f"X{inst.name}: {len(inst.nets)} nets for {len(pin_order)} pins of {key}")
    pins = [(net, *ports[p]) for net, p in zip(inst.nets, pin_order) if p in ports]
    return cell, pins


def mos(ly, inst):
    """S strip left, D strip right, gate contact above the channel, body tap left.
    pins: b at x=-1.05, s at 0.15, d at right strip, g at d+0.65."""
    p = inst.params
    if int(p.get("ng", 1)) != 1:
        raise RuntimeError(f"X{inst.name}: ng>1 not supported by the layout generator")
    hv = "_hv_" in inst.model
    pmos = "pmos" in inst.model
    pc = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV",
          "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[inst.model]
    w, l = p["w"] * 1e6, p["l"] * 1e6
    d, g, s, b = inst.nets
    sig = f"{pc}_{w:g}_{l:g}"
    cell, done = _new(ly, "mos", sig)
    xg0, xg1 = 0.34, 0.34 + l
    xd = round(xg1 + 0.19, 4)   # centre of the drain contact strip
    pins = [(b, -1.35, min(w, 1.0) / 2), (s, 0.15, w - 0.145), (d, xd, w - 0.145),
            (g, xd + 0.65, w + 0.48)]
    if done:
        return cell, pins
    dev = _pcell(ly, pc, {"w": _um(w * 1e-6), "l": _um(l * 1e-6), "ng": 1})
    cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    bb = dev.dbbox()
    # S/D via pads at the top of the strips
    for x in (0.15, xd):
        via1(cell, x, w - 0.145)
        box(cell, L.m1, x - 0.145, w - 0.29, x + 0.145, w + 0.07)   # M1 min area
    # gate: poly pad + contact above the channel, M1 strap to the gate pin
    xc = (xg0 + xg1) / 2
    yc = w + 0.48
    box(cell, L.poly, min(xg0, xc - 0.15), w + 0.18, max(xg1, xc + 0.15), yc + 0.15)
    box(cell, L.cont, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box(cell, L.m1, xc - 0.15, yc - 0.15, xd + 0.65 + 0.15, yc + 0.15)
    via1(cell, xd + 0.65, yc)
    # body tap: L-shaped tie, left of the source and along the bottom (latch-up)
    th = min(w, 1.0)
    x0, x1, yb0, yb1 = -1.6, -1.1, -1.39, -0.89
    xr = bb.right - 0.3
    box(cell, L.activ, x0, yb0, x1, th)
    box(cell, L.activ, x0, yb0, xr, yb1)
    pad(cell, L.cont, -1.35, th / 2, 0.16)
    box(cell, L.m1, -1.55, th / 2 - 0.145, -1.15, th / 2 + 0.145)
    via1(cell, -1.35, th / 2)
    box(cell, L.m1, x0 + 0.05, yb0 + 0.09, xr - 0.05, yb1 - 0.09)
    box(cell, L.m1, -1.55, yb0 + 0.09, -1.15, th / 2)
    n = int((xr - x0 - 0.5) // 2.0) + 1
    for k in range(n):
        pad(cell, L.cont, x0 + 0.25 + k * 2.0, (yb0 + yb1) / 2, 0.16)
    if pmos:
        box(cell, L.nwell, x0 - 0.31, yb0 - 0.31, bb.right, max(bb.top, w + 0.62))
    else:
        box(cell, L.psd, x0 - 0.1, yb0 - 0.1, x1 + 0.1, th + 0.1)
        box(cell, L.psd, x0 - 0.1, yb0 - 0.1, xr + 0.1, yb1 + 0.1)
    return cell, pins


def npn(ly, inst):
    """npn13G2 Nx=1: C strip top (-> right pin), B strip bottom (-> left pin), E on Metal2."""
    p = inst.params
    nx = int(p.get("nx", 1))
    if nx != 1:
        raise RuntimeError(f"X{inst.name}: only Nx=1 HBTs supported")
    c, b, e = inst.nets[:3]
    pins = [(b, -1.6, -1.14), (e, 0.0, 0.5), (c, 1.6, 1.13)]
    cell, done = _new(ly, "npn", "1")
    if done:
        return cell, pins
    dev = _pcell(ly, "npn13G2", {"Nx": 1})
    cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    box(cell, L.m1, 0.5, 1.01, 1.75, 1.25)          # collector strip -> right
    box(cell, L.m1, 1.455, 0.98, 1.745, 1.28)
    via1(cell, 1.6, 1.13)
    box(cell, L.m1, -1.75, -1.26, -0.5, -1.02)       # base strip -> left
    box(cell, L.m1, -1.745, -1.285, -1.455, -0.995)
    via1(cell, -1.6, -1.14)
    return cell, pins


def res(ly, inst):
    """Vertical poly resistor: top contact -> pin above it, bottom contact -> M1 jog
    left and a pin at x=-0.65 (its stub runs up beside the body)."""
    p = inst.params
    w, l = p["w"] * 1e6, p["l"] * 1e6
    a, m = inst.nets[:2]
    top = l + 0.28
    pins = [(m, w / 2, top + 0.06), (a, -0.65, -0.28)]
    cell, done = _new(ly, inst.model, f"{w:g}_{l:g}")
    if done:
        return cell, pins
    dev = _pcell(ly, inst.model, {"w": _um(w * 1e-6), "l": _um(l * 1e-6), "b": 0})
    cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    box(cell, L.m1, w / 2 - 0.15, l + 0.15, w / 2 + 0.15, top + 0.24)
    via1(cell, w / 2, top + 0.06)
    box(cell, L.m1, -0.8, -0.41, w / 2, -0.15)
    box(cell, L.m1, -0.8, -0.43, -0.5, -0.13)
    via1(cell, -0.65, -0.28)
    return cell, pins


def cap(ly, inst):
    """cmim: bottom plate (Metal5) -> left stack to Metal2; top plate (TopMetal1)
    -> right tab, TopVia1 onto a Metal5 island, stack to Metal2."""
    p = inst.params
    w, l = p["w"] * 1e6, p["l"] * 1e6
    a, m = inst.nets[:2]
    dev = _pcell(ly, "cmim", {"w": _um(w * 1e-6), "l": _um(l * 1e-6)})
    t = dev.dbbox_per_layer(L.tm1)          # top plate (its inset varies with size)
    yv = t.bottom + 1.0
    pins = [(m, -1.4, 0.5), (a, w + 2.2, yv)]
    cell, done = _new(ly, "cmim", f"{w:g}_{l:g}")
    if done:
        return cell, pins
    cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    box(cell, L.m5, -2.0, 0.0, -0.6, 1.0)
    via_stack(cell, -1.4, 0.5, 2, 5)
    box(cell, L.tm1, t.right - 0.5, t.bottom, w + 3.2, t.bottom + 2.0)
    box(cell, L.m5, w + 1.6, yv - 0.6, w + 2.8, yv + 0.6)
    box(cell, L.topvia1, w + 2.2 - 0.21, yv - 0.21, w + 2.2 + 0.21, yv + 0.21)
    via_stack(cell, w + 2.2, yv, 2, 5)
    return cell, pins
