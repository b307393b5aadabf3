"""Geometry primitives for the Purse layout generators (SG13G2 layers, boxes, vias)."""
import pya

WIRE = 0.29          # width of every routed Metal2/Metal3 wire and via pad (um)
VIA = 0.19           # Via1..Via4 size (um)

_LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0),
    "m2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0),
    "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
    "m1_txt": (8, 25), "m2_txt": (10, 25), "m3_txt": (30, 25),
    "m3_pin": (30, 2),
}


class _Layers:
    ly = None

    def bind(self, ly):
        self.ly = ly
        for name, (l, d) in _LAYERS.items():
            setattr(self, name, ly.layer(l, d))


L = _Layers()


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pad(cell, layer, x, y, size=WIRE):
    h = size / 2
    box(cell, layer, x - h, y - h, x + h, y + h)


def via(cell, level, x, y):
    """Via of `level` (1: M1-M2, 2: M2-M3, 3: M3-M4, 4: M4-M5) with WIRE pads."""
    lo, cut, hi = [("m1", "via1", "m2"), ("m2", "via2", "m3"),
                   ("m3", "via3", "m4"), ("m4", "via4", "m5")][level - 1]
    pad(cell, getattr(L, lo), x, y)
    pad(cell, getattr(L, cut), x, y, VIA)
    pad(cell, getattr(L, hi), x, y)


def via1(cell, x, y):
    via(cell, 1, x, y)


def via_stack(cell, x, y, bottom, top):
    """Stacked vias from Metal<bottom> to Metal<top> (2..5), 0.42 um pads (min area)."""
    for lev in range(bottom, top):
        via(cell, lev, x, y)
    for m in range(bottom, top + 1):
        pad(cell, getattr(L, f"m{m}"), x, y, 0.42)


def hwire(cell, layer, x0, x1, y, w=WIRE):
    box(cell, layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)


def vwire(cell, layer, x, y0, y1, w=WIRE):
    box(cell, layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)


def label(cell, layer, text, x, y):
    cell.shapes(layer).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))
