"""Flatten a block's SPICE hierarchy just enough to name every HBT's collector
and emitter nodes as ngspice sees them (e.g. `xdut.xcore.xbg.c1`), so benches
can measure V_CE of every npn13G2 instance."""
import re

from .netlist_rules import logical_lines


def parse_subckts(texts):
    """{name: (ports, [instance token lists])} from netlist texts."""
    subs, cur = {}, None
    for text in texts:
        for _, line in logical_lines(text):
            low = line.lower()
            if low.startswith(".subckt"):
                toks = [t for t in line.split()[1:] if "=" not in t]
                cur = toks[0].lower()
                subs[cur] = ([p.lower() for p in toks[1:]], [])
            elif low.startswith(".ends"):
                cur = None
            elif cur and line[0] in "Xx":
                subs[cur][1].append([t.lower() for t in line.split() if "=" not in t])
    return subs


def hbts(subs, top, inst, nets):
    """[(instance path, collector node, emitter node)] for every npn13G2 under
    subckt `top` instantiated as `inst` with its ports on `nets` (top-level)."""
    ports, insts = subs[top.lower()]
    conn = dict(zip(ports, [n.lower() for n in nets]))
    out = []
    for toks in insts:
        name, model, pins = toks[0], toks[-1], toks[1:-1]
        path = f"{inst}.{name}"
        mapped = [conn.get(p, f"{inst}.{p}") for p in pins]
        if model == "npn13g2":
            out.append((path, mapped[0], mapped[2]))
        elif model in subs:
            out += hbts(subs, model, path, mapped)
    return out


def vce_unique(hbt_list):
    """The HBTs with distinct (collector, emitter) nodes, the first of each in list order: HBTs on
    the same two nodes have the same V_CE (the bias's mirrors: 33 npn13G2 of the core on 5 pairs),
    so a running maximum over these is the maximum over all of them at a fraction of the control
    lines a closed-loop operating point costs."""
    seen, out = set(), []
    for h in hbt_list:
        if (h[1], h[2]) not in seen:
            seen.add((h[1], h[2]))
            out.append(h)
    return out


def vce_lets(hbt_list, prefix="vce"):
    """ngspice `let` lines for every V_CE and their maximum vector name."""
    node = lambda n: "0" if n in ("0", "vss", "gnd") else f"v({n})"
    lines = [f"let {prefix}{i} = {node(c)} - {node(e)}" for i, (_, c, e) in enumerate(hbt_list)]
    expr = " ".join(f"{prefix}{i}" for i in range(len(hbt_list)))
    return lines, expr
