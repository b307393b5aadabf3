"""Row placement + channel routing for the Purse analog cells.

Devices sit in rows (bottom-aligned).  Every pin goes up on a Metal2 stub into
the routing channel above its row; each net owns a Metal3 track segment there
(left-edge interval packing, so non-overlapping nets share a track).  Nets that
appear in more than one channel also get a Metal2 spine on the left of the
array, tied by Via2 to each of their tracks.  A p+ substrate guard ring (tied to
vss through the vss spine) surrounds the whole array.  Port nets get a Metal3
label on one of their tracks.
"""
import pya

import pl_devices
from pl_geom import L, box, via, hwire, vwire, label, pad, WIRE

PITCH = 0.7          # track pitch in a channel (um)
MARGIN = 1.4         # channel margin above a row and below the next row
SPINE_PITCH = 0.7
RING = 2.0           # guard ring clearance (um)


def _gap(a, b):
    if a is None or b is None:
        return 1.2
    if "pmos" in a.model and "pmos" in b.model:
        return 2.6
    if a.kind != b.kind:
        return 2.0
    return 1.0 if a.kind in ("res", "npn") else 1.4


class Placed:
    def __init__(self, inst, cell, pins, x, y):
        self.inst, self.cell, self.x, self.y = inst, cell, x, y
        self.pins = [(n, x + px, y + py) for n, px, py in pins]


def build(ly, top, insts, rows, ports, vss="vss", subcells=None):
    """Place `rows` (lists of instance names) of `insts` into `top` and route them.
    Returns a dict of facts (size, tracks) for the report."""
    by_name = {i.name: i for i in insts}
    used = [n for r in rows for n in r if n]
    missing = set(by_name) - set(used)
    if missing:
        raise RuntimeError(f"plan leaves instances unplaced: {sorted(missing)[:8]}")
    dup = {n for n in used if used.count(n) > 1}
    if dup:
        raise RuntimeError(f"plan places instances twice: {sorted(dup)[:8]}")

    # ---- place rows bottom-up (y decided after channel sizes are known) ----
    placed_rows = []
    for row in rows:
        x, prev, items = 0.0, None, []
        for name in row:
            inst = by_name[name]
            cell, pins = pl_devices.wrap(ly, inst, subcells)
            bb = cell.dbbox()
            x += _gap(prev, inst)
            items.append((inst, cell, pins, x - bb.left, bb))
            x += bb.width()
            prev = inst
        placed_rows.append(items)

    nets_in_chan = []
    for items in placed_rows:
        s = set()
        for inst, cell, pins, x, bb in items:
            s.update(n for n, _, _ in pins)
        nets_in_chan.append(s)
    count = {}
    for s in nets_in_chan:
        for n in s:
            count[n] = count.get(n, 0) + 1
    multi = sorted(n for n, c in count.items() if c > 1 or n == vss or n in ports)
    xmin = min(x + bb.left for items in placed_rows for _, _, _, x, bb in items)
    xmax = max(x + bb.right for items in placed_rows for _, _, _, x, bb in items)
    spine_x = {n: xmin - 1.5 - k * SPINE_PITCH for k, n in enumerate(multi)}

    # ---- channel track assignment (left-edge) ----
    chans = []
    for items in placed_rows:
        iv = {}
        for inst, cell, pins, x, bb in items:
            for n, px, _ in pins:
                lo, hi = iv.get(n, (x + px, x + px))
                iv[n] = (min(lo, x + px), max(hi, x + px))
        for n in iv:
            if n in spine_x:
                iv[n] = (min(iv[n][0], spine_x[n]), max(iv[n][1], spine_x[n]))
        tracks, assign = [], {}
        for n in sorted(iv, key=lambda k: (iv[k][0], k)):
            lo, hi = iv[n]
            for t, end in enumerate(tracks):
                if end + WIRE + 0.5 < lo:
                    tracks[t] = hi
                    assign[n] = t
                    break
            else:
                tracks.append(hi)
                assign[n] = len(tracks) - 1
        chans.append((iv, assign, len(tracks)))

    # ---- vertical positions, instances, stubs, tracks ----
    y = 0.0
    track_y = {}                     # net -> list of track y
    labelled = {}
    for r, items in enumerate(placed_rows):
        rb = min(bb.bottom for *_, bb in items)
        rt = max(bb.top for *_, bb in items)
        rowh = rt - rb
        iv, assign, ntr = chans[r]
        base = y + rowh + MARGIN
        for inst, cell, pins, x, bb in items:
            dy = y - bb.bottom
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, dy))))
            for k, (n, px, py) in enumerate(pins):
                ty = base + assign[n] * PITCH
                vwire(top, L.m2, x + px, dy + py, ty)
                via(top, 2, x + px, ty)
        for n, (lo, hi) in iv.items():
            ty = base + assign[n] * PITCH
            hwire(top, L.m3, lo, hi, ty)
            track_y.setdefault(n, []).append(ty)
            if n in ports and n not in labelled:
                labelled[n] = ((lo + hi) / 2, ty)
        y = base + max(ntr - 1, 0) * PITCH + MARGIN

    ytop = y + RING - MARGIN + 1.0          # port spines end above the guard ring
    port_pins = {}
    for n, sx in spine_x.items():
        ys = track_y[n]
        lo, hi = min(ys), max(ys)
        if n == vss:
            lo = -RING + 0.25
        if n in ports:
            hi = ytop
            port_pins[n] = (sx, ytop)
        vwire(top, L.m2, sx, lo, hi)
        for ty in ys:
            via(top, 2, sx, ty)
    x0 = min(spine_x.values()) - RING
    _ring(top, x0, -RING, xmax + RING, y + RING - MARGIN)
    via(top, 1, spine_x[vss], -RING + 0.25)
    for n, (lx, ly_) in labelled.items():
        label(top, L.m3_txt, n, lx, ly_)

    return {"width": xmax + RING - x0, "height": y + 2 * RING - MARGIN,
            "tracks": sum(c[2] for c in chans), "missing_labels": sorted(set(ports) - set(labelled)), "ports": port_pins}


def _ring(cell, x0, y0, x1, y1, w=0.5):
    """p+ substrate tap ring with contacts and Metal1."""
    for (a, b, c, d) in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                         (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        box(cell, L.activ, a, b, c, d)
        box(cell, L.psd, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        box(cell, L.m1, a + 0.05, b + 0.05, c - 0.05, d - 0.05)
    h = w / 2
    for yy in (y0 + h, y1 - h):
        n = int((x1 - x0 - 2 * w) // 0.5)
        for k in range(n):
            xx = x0 + w + 0.25 + k * 0.5
            pad(cell, L.cont, xx, yy, 0.16)
    for xx in (x0 + h, x1 - h):
        n = int((y1 - y0 - 2 * w) // 0.5)
        for k in range(n):
            pad(cell, L.cont, xx, y0 + w + 0.25 + k * 0.5, 0.16)
