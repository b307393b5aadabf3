"""Floorplans: which instances go in which row, and the layout-only dummies.

plan(cell, insts) -> (rows, dummies).  `insts` are the m-expanded instances of
the netlist; rows are lists of instance names, bottom row first.  Dummies are
extra cdl.Inst objects (all terminals on vss) that the LVS reference lists too.
"""
from purse.cdl import Inst

MAX_ROW = 160.0      # um, soft limit for the default row packing (devices)
MAX_SUB_ROW = 700.0  # um, soft limit for rows of child cells
WIDTHS = {}          # instance name -> width (um) of child cells, set by the generator
HEIGHTS = {}         # instance name -> height (um) of child cells


def _width(i):
    p = i.params
    if i.kind == "mos":
        return p["l"] * 1e6 + 3.5
    if i.kind == "res":
        return p["w"] * 1e6 + 2.5
    if i.kind == "npn":
        return 8.0
    if i.kind == "sub":
        return WIDTHS.get(i.name, MAX_SUB_ROW) + 3.0
    return p["w"] * 1e6 + 6.0


def _pack(insts, limit=MAX_ROW):
    rows, cur, wsum = [], [], 0.0
    for i in insts:
        w = _width(i)
        if cur and wsum + w > limit:
            rows.append(cur)
            cur, wsum = [], 0.0
        cur.append(i.name)
        wsum += w
    if cur:
        rows.append(cur)
    return rows


def _group(insts):
    order = [("npn", None), ("res", None), ("mos", "nmos"), ("mos", "pmos"), ("cap", None)]
    out = []
    for kind, sub in order:
        g = [i for i in insts if i.kind == kind and (sub is None or sub in i.model)]
        if g:
            out.append(g)
    return out


def default(insts):
    subs = sorted((i for i in insts if i.kind == "sub"),
                  key=lambda i: (-HEIGHTS.get(i.name, 0.0), -_width(i)))
    rows = _pack(subs, MAX_SUB_ROW)
    for g in _group(insts):
        rows += _pack(g)
    return rows


def _dummy(name, model, params):
    nets = {"npn13G2": ["vss"] * 4, "rhigh": ["vss"] * 3}[model]
    return Inst(name, model, nets, dict(params))


def bgcomp(insts):
    """5x5 HBT array: Q1 in the centre, the 8 Q2 around it, 16 outside: the off
    leakage-matching HBTs QL* (collector on Q1's, sides first) and dummies;
    R1/R2 segments interleaved in one row (R1 centroid = R2 centroid), one dummy
    segment at each end; then NMOS, PMOS and cap rows (default packing)."""
    by = {i.name: i for i in insts}
    q2 = [f"Q2{c}" for c in "abcdefgh"]
    # the off leakage-matching HBTs on Q1's collector (QL*) take ring slots, sides first
    ql = sorted(i.name for i in insts if i.kind == "npn" and i.name.startswith("QL"))
    dq = [_dummy(f"DQ{k}", "npn13G2", {"nx": 1}) for k in range(1, 17 - len(ql))]
    core = [q2[0:3], [q2[3], "Q1", q2[4]], q2[5:8]]
    hbt = [[None] * 5] + [[None] + r + [None] for r in core] + [[None] * 5]
    ring = ([(r, c) for r in (1, 2, 3) for c in (0, 4)] + [(0, 2), (4, 2), (0, 1), (4, 3), (0, 3), (4, 1)]
            + [(0, 0), (4, 4), (0, 4), (4, 0)])
    for (r, c), name in zip(ring, ql + [d.name for d in dq]):
        hbt[r][c] = name
    r1 = [f"R1{c}" for c in "abcd"]
    r2 = [f"R2{c}" for c in "abcdefghijklmnop"]
    seq, i1, i2 = [], iter(r1), iter(r2)
    for k in range(20):
        seq.append(next(i1) if k in (2, 7, 12, 17) else next(i2))
    rdum = [_dummy(f"DR{k}", "rhigh", by["R2a"].params) for k in (1, 2)]
    res_row = [rdum[0].name] + seq + [rdum[1].name]
    rest = [i for i in insts if i.kind not in ("npn", "res")]
    rows = hbt + [res_row] + default(rest)
    return rows, dq + rdum


def _centroid_order(n):
    """Positions of an n x n array, in pairs point-symmetric about the centre,
    nearest to the centre first."""
    c = (n - 1) / 2
    pos = sorted(((r, k) for r in range(n) for k in range(n)),
                 key=lambda p: ((p[0] - c) ** 2 + (p[1] - c) ** 2, p))
    out, seen = [], set()
    for p in pos:
        if p in seen:
            continue
        q = (n - 1 - p[0], n - 1 - p[1])
        out += [p, q]
        seen.update((p, q))
    return out


def trimdac(insts):
    """Unit sinks XU0..15 in a 4x4 array: cell k and cell 15-k sit point-symmetric
    about the array centre (thermometer pairs share the centroid); a ring of 20
    dummy sinks around it (the netlist's 4 dummies at the corners + 16 layout
    dummies).  Switches, pull-ups, references and the fine DAC follow (default)."""
    by = {i.name: i for i in insts}
    unit = by["U0"]
    grid = {}
    order = _centroid_order(4)
    for k in range(8):
        grid[order[2 * k]] = f"U{k}"
        grid[order[2 * k + 1]] = f"U{15 - k}"
    dums = [_dummy_mos(f"DU{k}", unit) for k in range(1, 17)]
    dn = iter(d.name for d in dums)
    corners = iter(f"UD{k}" for k in range(4))
    rows = []
    for r in range(6):
        row = []
        for c in range(6):
            if r in (0, 5) and c in (0, 5):
                row.append(next(corners))
            elif r in (0, 5) or c in (0, 5):
                row.append(next(dn))
            else:
                row.append(grid[(r - 1, c - 1)])
        rows.append(row)
    placed = {n for r in rows for n in r}
    rest = [i for i in insts if i.name not in placed]
    return rows + default(rest), dums


def _dummy_mos(name, like):
    return Inst(name, like.model, ["vss"] * 4, dict(like.params))


PLANS = {"purse_sup3v3_bgcomp": bgcomp, "purse_sup3v3_trimdac": trimdac}


def plan(cell, insts):
    if cell in PLANS:
        return PLANS[cell](insts)
    return default(insts), []
