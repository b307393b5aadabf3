"""Leakage of a hardened standard-cell netlist, summed cell by cell from the kit's SPICE.

A census (how many instances of each cell type a netlist holds; `census`) and a table (the
supply current of every cell type in every state of its inputs, and for a flip-flop both
stored values its inputs allow, at each supply of V_STEPS; `table`) give the netlist's
leakage: for each cell type the least, the mean and the greatest current over its states,
times its count, summed (`totals`). A row with a maximum takes the greatest: every cell in
its worst state at once, which no one state of the logic reaches, so it bounds the true
figure from above.

The table is one transient per corner of the kit's standard-cell SPICE
(libs.ref/sg13g2_stdcell/spice) with each instance on its own supply: a flip-flop's stored
value is loaded by one clock edge, then every input is held at its state while the supply
steps through V_STEPS, each held HOLD seconds (method gear, steps as long as TMAX): the
internal nodes of stacked off devices settle through leakage alone, in microseconds at
mos_ff 125 C and up to milliseconds at mos_ss -40 C, so a window of nanoseconds reads
another current (1.43 times the settled one at mos_tt 27 C over 150-200 ns).

`slice_check` holds the sum against a whole-netlist run of a connected slice of a hardened
netlist (its cells on one supply, the nets between them solved, the nets from outside held
at fixed levels): the state of each cell read from that run, looked up in the table.

    python -m purse.stdcell_leak census CDL [--out JSON]
    python -m purse.stdcell_leak table --corner mos_tt --census JSON [--out JSON]
    python -m purse.stdcell_leak slice --corner mos_tt --cdl CDL --census JSON [--cells 60]
"""
import argparse
import collections
import hashlib
import inspect
import itertools
import json
import os
import random
import re
import shutil
import sys
import tempfile

from . import kit
from . import ngspice as ng

OUTPUTS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
SUPPLIES = ("VDD", "VSS")
# pins that load or guard a stored value: driven by a waveform in a sequential cell
SEQ_PINS = ("CLK", "D", "RESET_B", "GATE", "GATE_N")
VL = 1.2
# the supply of every cell in the table: 1.2 V first (the stored values are loaded there), then
# the rest of the range a vddl under load may sit at, and the fast library's 1.32 V
V_STEPS = (1.2, 1.32, 1.1, 1.0, 0.9, 0.8, 0.6, 0.4, 0.2)
RISE = 1e-9            # s, the supplies' and inputs' rise from 0 V at the start
T_LOAD = 50e-9         # the stored value is loaded by then (clock edge at 10 ns, inputs final at 31-41 ns)
HOLD = 1.0             # s at each supply step
TMAX = 0.1             # s, the longest step
EDGE = 1e-6            # s, the supply's step from one value to the next
READ_BEFORE = 0.01     # s: a step's current is read this long before its hold ends (the run's end
                       # is not a point ngspice's measurements can find)
# the sweep of the cells without a stored value: from, to, step (V); V_STEPS lie on it
DC_SWEEP = (0.2, 1.32, 0.02)
DC_DAT = "leak_dc.dat"
LOGIC = 0.5            # a net above LOGIC x supply reads 1


class LeakError(RuntimeError):
    """A census, table or run that cannot give a leakage figure (one line, the reason)."""


def stdcell_spice():
    return str(kit.path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"))


def cells(spice=None):
    """{cell type: (pins in order, device count)} of the kit's standard-cell SPICE."""
    out, cur = {}, None
    for line in open(spice or stdcell_spice()):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            out[cur] = [t[2:], 0]
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0] in "xXmM":
            out[cur][1] += 1
    return {k: (tuple(p), n) for k, (p, n) in out.items()}


def instances(cdl):
    """[(instance, nets, cell type)] of the first .SUBCKT of a CDL (continuation lines joined)."""
    text = open(cdl).read().replace("\n+", " ")
    out, inside = [], False
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            if inside:
                break
            inside = True
        elif t[0].upper() == ".ENDS":
            break
        elif inside and t[0][0] in "xX":
            if len(t) < 3:
                raise LeakError(f"{cdl}: instance line without nets: {line.strip()[:80]}")
            out.append((t[0], t[1:-1], t[-1]))
    if not out:
        raise LeakError(f"{cdl}: no instance in its first subcircuit")
    return out


def census(cdl, spice=None):
    """{cell type: count} of a CDL, every type checked against the kit's cells and its pin count."""
    lib = cells(spice)
    c = collections.Counter()
    for name, nets, cell in instances(cdl):
        if cell not in lib:
            raise LeakError(f"{cdl}: {name} is a {cell}, not a cell of the kit's standard-cell SPICE")
        if len(nets) != len(lib[cell][0]):
            raise LeakError(f"{cdl}: {name} ({cell}) has {len(nets)} nets, the cell {len(lib[cell][0])} pins")
        c[cell] += 1
    return dict(sorted(c.items()))


def read_census(path):
    """The census view: {"source": ..., "cells": {type: count}}, checked."""
    if not os.path.isfile(path):
        raise LeakError(f"census {path} not found")
    try:
        d = json.load(open(path))
        c = d["cells"]
    except (ValueError, KeyError, TypeError) as e:
        raise LeakError(f"census {path}: not a census ({e})") from None
    if not c or not all(isinstance(k, str) and isinstance(v, int) and not isinstance(v, bool) and v > 0
                        for k, v in c.items()):
        raise LeakError(f"census {path}: cells must map cell types to positive counts")
    return dict(sorted(c.items()))


def inputs(pins):
    return [p for p in pins if p not in OUTPUTS and p not in SUPPLIES]


def states(pins):
    """[(input levels {pin: 0/1}, stored value 0/1 or None)] of a cell: every combination of its
    inputs; a cell with a Q output (flip-flop or latch) also both stored values, except where its
    inputs fix it: RESET_B = 0 clears it, an open latch (GATE = 1, GATE_N = 0) holds D."""
    ins = inputs(pins)
    out = []
    for combo in itertools.product((0, 1), repeat=len(ins)):
        st = dict(zip(ins, combo))
        if "Q" not in pins:
            out.append((st, None))
            continue
        qs = (0, 1)
        if st.get("RESET_B") == 0:
            qs = (0,)
        elif st.get("GATE") == 1 or st.get("GATE_N") == 0:
            qs = (st["D"],)
        out += [(st, q) for q in qs]
    return out


def key(cell, st, q):
    """A table key: cell, input levels in pin order, stored value ('' for none)."""
    return f"{cell}:{''.join(str(v) for v in st.values())}:{'' if q is None else q}"


def supply_points():
    """(PWL points of the supply [(t, v)], the time each step's current is read). The run starts
    from every node at 0 V (uic: no operating point, whose gmin stepping took 365 Newton
    iterations of the 910 of a table at mos_tt) and the supply rises in RISE."""
    pts, reads = [(0.0, 0.0), (RISE, V_STEPS[0])], []
    t = T_LOAD + HOLD
    pts.append((t, V_STEPS[0]))
    reads.append(t - READ_BEFORE)
    for v in V_STEPS[1:]:
        t += EDGE
        pts.append((t, v))
        t += HOLD
        pts.append((t, v))
        reads.append(t - READ_BEFORE)
    return pts, reads


def _pwl(pts):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"


def _seq_wave(pin, level, q, sup):
    """The waveform of a sequential cell's pin: load q (D = q, one clock edge at 10 ns, reset
    released, latch open then closed), then the pin's own level times the supply."""
    vl = sup[1][1]
    if pin == "CLK":
        head = [(0, 0), (9e-9, 0), (10e-9, vl), (19e-9, vl), (20e-9, vl * level)]
    elif pin == "D":
        head = [(0, 0), (RISE, vl * q), (30e-9, vl * q), (31e-9, vl * level)]
    elif pin == "RESET_B":
        head = [(0, 0), (RISE, vl), (40e-9, vl), (41e-9, vl * level)]
    elif pin == "GATE":
        head = [(0, 0), (RISE, vl), (20e-9, vl), (21e-9, vl * level)]
    else:                                                    # GATE_N
        head = [(0, 0), (20e-9, 0), (21e-9, vl * level)]
    return head + [(t, v * level) for t, v in sup if t > head[-1][0]]


def table_deck(cell_types, spice=None, dc=False):
    """(deck text with {MODELS}/{TEMP} left for ngspice.render, [(k, cell, st, q, counted sources)],
    read points). A cell's current is its supply's plus that of each of its inputs held at 1: the
    gate current a driver's supply gives it (an input at 0 returns its gate current through the
    driver's ground, which the cell's own supply already counts).

    dc=False: the transient above (cells that store a value). dc=True: cells without a stored
    value, every supply and input at 1 fed through its own 0 V source from one supply swept over
    DC_SWEEP (an operating point a step, each from the last: 57 steps in about a twentieth of the
    transient's Newton iterations)."""
    lib = cells(spice)
    sup, reads = supply_points()
    if dc:
        reads = list(V_STEPS)
    lines = ["* purse.stdcell_leak: every state of every cell type on its own supply", "{MODELS}",
             f".include {spice or stdcell_spice()}", ".temp {TEMP}", "Vlo lo 0 0"]
    if dc:
        lines.append(f"Vsup vsup 0 {VL}")
    src_of = (lambda n: f"{n} vsup 0") if dc else (lambda n: f"{n} 0 {_pwl(sup)}")
    idx, meas = [], []
    for cell in cell_types:
        if cell not in lib:
            raise LeakError(f"{cell}: not a cell of the kit's standard-cell SPICE")
        pins, ndev = lib[cell]
        if ndev == 0:                     # fill cells: no device, no current
            continue
        if dc and "Q" in pins:
            raise LeakError(f"{cell}: stores a value; its states need the transient")
        for st, q in states(pins):
            k = len(idx)
            nets, src, counted = [], [f"Vd{k} {src_of(f'vd{k}')}"], [f"Vd{k}"]
            for p in pins:
                if p == "VDD":
                    nets.append(f"vd{k}")
                elif p == "VSS":
                    nets.append("0")
                elif p in OUTPUTS:
                    nets.append(f"o{k}_{p}")
                elif q is not None and p in SEQ_PINS:
                    nets.append(f"i{k}_{p}")
                    src.append(f"Vi{k}_{p} i{k}_{p} 0 {_pwl(_seq_wave(p, st[p], q, sup))}")
                    if st[p]:
                        counted.append(f"Vi{k}_{p}")
                elif st[p]:
                    nets.append(f"h{k}")
                    if f"Vh{k}" not in counted:
                        src.append(f"Vh{k} {src_of(f'h{k}')}")
                        counted.append(f"Vh{k}")
                else:
                    nets.append("lo")
            lines += src
            lines.append(f"X{k} {' '.join(nets)} {cell}")
            for c, v in enumerate(counted):
                if dc:                    # written whole (wrdata), read at V_STEPS by dc_points
                    meas.append(f"i({v})")
                    continue
                for j, t in enumerate(reads):
                    meas.append(f".meas tran i{k}_{c}_{j} find i({v}) at={t:.9g}")
            if q is not None:
                meas.append(f".meas tran q{k} find v(o{k}_Q) at={reads[0]:.9g}")
            idx.append((k, cell, st, q, len(counted)))
    if dc:                                # 2,600 .meas lines took longer than the sweep itself
        lines += [".control", f"dc Vsup {DC_SWEEP[0]:g} {DC_SWEEP[1]:g} {DC_SWEEP[2]:g}",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  f"wrdata {DC_DAT} " + " ".join(meas), 'echo "MEAS dc_done=1"', ".endc", ".end"]
    else:
        lines += [".option method=gear", f".tran 1n {sup[-1][0]:.9g} 0 {TMAX:g} uic"] + meas + [".end"]
    return "\n".join(lines), idx, reads


_MEAS = re.compile(r"^([iqv]\w*)\s*=\s*(\S+)")


def read_meas(log, names):
    """{name: value} of a deck's .meas lines; every name must be there with a number."""
    got = {}
    for line in open(log):
        m = _MEAS.match(line.strip())
        if m and m.group(1) in names:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                raise LeakError(f"{log}: measurement {m.group(1)} has no value ({m.group(2)!r})") from None
    missing = sorted(set(names) - set(got))
    if missing:
        raise LeakError(f"{log}: {len(missing)} measurements missing (first {missing[0]}): the run failed")
    return got


def _run(text, corner, workdir, name):
    os.makedirs(workdir, exist_ok=True)
    try:
        ng.run(ng.render(text, corner), workdir, name)
    except ng.SimError as e:             # .meas lines are read from the log below; an exit != 0 fails
        if "ngspice exit 0," not in str(e):
            raise LeakError(str(e).splitlines()[0]) from None
    return os.path.join(workdir, name + ".log")


def dc_points(dat, idx):
    """{i<k>_<c>_<j>: A} from the DC sweep's waveform file: the current of each counted source of
    each instance at each of V_STEPS (a sweep point within 1 uV of it); a missing file, column or
    point, or a value that is not a number, fails."""
    if not os.path.isfile(dat):
        raise LeakError(f"{dat} not written: the sweep failed")
    with open(dat) as f:
        head = f.readline().split()
        try:
            rows = [[float(x) for x in line.split()] for line in f if line.strip()]
        except ValueError as e:
            raise LeakError(f"{dat}: {e}") from None
    if not rows or any(len(r) != len(head) for r in rows):
        raise LeakError(f"{dat}: no rows, or rows of another length than its {len(head)} columns")
    col = {h.lower(): i for i, h in enumerate(head)}
    at = {}
    for j, v in enumerate(V_STEPS):
        hit = [r for r in rows if abs(r[0] - v) < 1e-6]
        if not hit:
            raise LeakError(f"{dat}: no sweep point at {v} V")
        at[j] = hit[0]
    out = {}
    for k, _, _, _, nc in idx:
        names = [f"vd{k}"] + ([f"vh{k}"] if nc > 1 else [])
        for c, n in enumerate(names):
            i = col.get(f"i({n})")
            if i is None:
                raise LeakError(f"{dat}: no column i({n})")
            for j in range(len(V_STEPS)):
                out[f"i{k}_{c}_{j}"] = at[j][i]
    return out


def table(corner, cell_types, workdir, spice=None):
    """The table at one corner (a spec corner dict): {key: [A at each V_STEPS]} (current into the
    cell's supply and its inputs at 1), the cells without a stored value from the DC sweep, the
    others from the transient, with the stored value read back: a flip-flop not holding the
    value it was loaded with fails."""
    lib = cells(spice)
    unknown = sorted(c for c in cell_types if c not in lib)
    if unknown:
        raise LeakError(f"{unknown[0]}: not a cell of the kit's standard-cell SPICE")
    groups = {"dc": sorted(c for c in cell_types if "Q" not in lib[c][0]),
              "tran": sorted(c for c in cell_types if "Q" in lib[c][0])}
    out = {}
    for how, types in groups.items():
        if not types:
            continue
        text, idx, reads = table_deck(types, spice, dc=how == "dc")
        if not idx:                       # fill cells only
            continue
        names = ([f"i{k}_{c}_{j}" for k, _, _, _, nc in idx for c in range(nc) for j in range(len(reads))]
                 + [f"q{k}" for k, _, _, q, _ in idx if q is not None])
        log = _run(text, corner, workdir, f"leak_{how}")
        got = dc_points(os.path.join(workdir, DC_DAT), idx) if how == "dc" else read_meas(log, names)
        for k, cell, st, q, nc in idx:
            if q is not None and abs(got[f"q{k}"] - q * V_STEPS[0]) > 0.1 * V_STEPS[0]:
                raise LeakError(f"{cell} {key(cell, st, q)}: Q reads {got[f'q{k}']:.3f} V, loaded with {q}")
            i = [-sum(got[f"i{k}_{c}_{j}"] for c in range(nc)) for j in range(len(reads))]
            if not all(x == x and abs(x) < 1 for x in i):
                raise LeakError(f"{cell} {key(cell, st, q)}: current {i} is not a leakage")
            out[key(cell, st, q)] = i
    return out


def by_cell(tab):
    """{cell: [per-state currents at each step]}"""
    out = collections.defaultdict(list)
    for k, i in tab.items():
        out[k.split(":")[0]].append(i)
    return out


def totals(cnt, tab):
    """{"min"|"mean"|"max": [A at each of V_STEPS]}: per cell type the least, mean and greatest
    current over its states at that supply, times its count, summed. A cell type of the census
    with devices but no entry in the table fails; a fill cell (no device) adds nothing."""
    lib = cells()
    per = by_cell(tab)
    out = {"min": [0.0] * len(V_STEPS), "mean": [0.0] * len(V_STEPS), "max": [0.0] * len(V_STEPS)}
    for cell, n in cnt.items():
        if cell not in lib:
            raise LeakError(f"{cell}: not a cell of the kit's standard-cell SPICE")
        if lib[cell][1] == 0:
            continue
        if cell not in per:
            raise LeakError(f"{cell}: in the census, not in the table")
        for j in range(len(V_STEPS)):
            vals = [s[j] for s in per[cell]]
            out["min"][j] += n * min(vals)
            out["mean"][j] += n * sum(vals) / len(vals)
            out["max"][j] += n * max(vals)
    return out


def curve(tot, which="max"):
    """[(V, A)] ascending in V from 0 V (no current) over V_STEPS."""
    return [(0.0, 0.0)] + sorted(zip(V_STEPS, tot[which]))


def at(cur, v):
    """A curve's current at supply v (linear between its points; held past its ends)."""
    if v <= cur[0][0]:
        return cur[0][1]
    for (v0, i0), (v1, i1) in zip(cur, cur[1:]):
        if v <= v1:
            return i0 + (i1 - i0) * (v - v0) / (v1 - v0)
    return cur[-1][1]


def load_lines(cur, node, name="ctrl"):
    """Bench lines of a load on `node` drawing the curve's current at its voltage, read through a
    0 V source V<name>_m (its current is the load's): the controller in a bench of the analog top."""
    pts = ", ".join(f"{v:g}, {i:.6e}" for v, i in cur)
    return [f"V{name}_m {node} {name}_ld 0", f"B{name} {name}_ld 0 I=pwl(v({name}_ld), {pts})"]


# ---- a cache of tables in the build folder (a bench at a corner reads it, or makes it)

def _tag(corner, cell_types, spice):
    """What a table is made of: the corner, the cell types, the steps, the kit's cells and the
    source of the functions that make it (not of the rest of this module)."""
    h = hashlib.sha256(json.dumps([corner, sorted(cell_types), V_STEPS, HOLD, TMAX, RISE, T_LOAD, EDGE, READ_BEFORE,
                                   DC_SWEEP],
                                  sort_keys=True).encode())
    h.update(open(spice or stdcell_spice(), "rb").read())
    for fn in (cells, states, key, supply_points, _seq_wave, table_deck, read_meas, table):
        h.update(inspect.getsource(fn).encode())
    return h.hexdigest()[:16]


def cache_path(cache_dir, corner_name):
    return os.path.join(cache_dir, f"leak_{corner_name}.json")


def cached_table(corner_name, corner, cell_types, cache_dir, spice=None):
    """The table of corner_name for these cell types: read from cache_dir/<corner>.json when it was
    made from the same corner, cells, steps, kit cells and this module, else run and written
    whole (by rename)."""
    tag = _tag(corner, cell_types, spice)
    path = cache_path(cache_dir, corner_name)
    if os.path.isfile(path):
        try:
            d = json.load(open(path))
            if d.get("tag") == tag:
                return d["table"]
        except ValueError:
            pass
    os.makedirs(cache_dir, exist_ok=True)
    # a folder of this run's own (two benches of one corner may make the table at once)
    work = tempfile.mkdtemp(prefix=f"leak_{corner_name}_", dir=cache_dir)
    tab = table(corner, cell_types, work, spice)
    shutil.rmtree(work)                   # kept when the table fails (its decks and logs)
    tmp = path + f".{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        json.dump({"tag": tag, "corner": corner_name, "v_steps": list(V_STEPS), "table": tab}, f, indent=0)
    os.replace(tmp, path)
    return tab


def controller_load(census_path, corner_name, corner, cache_dir):
    """A hardened netlist (its census view) as a load on its supply at one corner: the curve of
    its worst-state current over the supply ([(V, A)], for load_lines and at), the census, and
    the least / mean / greatest sums at VL."""
    cnt = read_census(census_path)
    tot = totals(cnt, cached_table(corner_name, corner, cnt, cache_dir))
    j = V_STEPS.index(VL)
    return {"curve": curve(tot, "max"), "census": census_path, "cells": sum(cnt.values()),
            "at_vl": {w: tot[w][j] for w in ("min", "mean", "max")}}


# ---- a whole-netlist run of a slice, against the table

def pick_slice(insts, n, seed):
    """n logic instances (no fill, decap, tie cell or clock buffer) connected through their nets,
    grown breadth-first from a flip-flop drawn with `seed`; nets on more than 12 pins (clock,
    reset trees) do not join cells."""
    lib = cells()
    logic = [i for i in insts if not re.search(r"fill|decap|tie|buf_16|antenna", i[2])]
    bynet = collections.defaultdict(list)
    for k, (_, nets, cell) in enumerate(logic):
        for p, net in zip(lib[cell][0], nets):
            if p not in SUPPLIES:
                bynet[net].append(k)
    ffs = [k for k, i in enumerate(logic) if "Q" in lib[i[2]][0]]
    if not ffs:
        raise LeakError("no flip-flop to grow a slice from")
    start = random.Random(seed).choice(ffs)
    seen, queue = [start], [start]
    while queue and len(seen) < n:
        _, nets, cell = logic[queue.pop(0)]
        for p, net in zip(lib[cell][0], nets):
            if p in SUPPLIES or p == "CLK" or len(bynet[net]) > 12:
                continue
            for j in bynet[net]:
                if j not in seen and len(seen) < n:
                    seen.append(j)
                    queue.append(j)
    if len(seen) < n:
        raise LeakError(f"the slice grew to {len(seen)} cells, not {n}")
    return [logic[k] for k in seen]


def slice_deck(sl, seed, spice=None):
    """(deck, {net: node}) of a slice on one supply at VL: each net from outside it held at a level
    drawn with `seed` (a clock net: one edge at 10 ns, then its level; a reset net: released)."""
    lib = cells(spice)
    rnd = random.Random(seed)
    driven = {net for _, nets, cell in sl for p, net in zip(lib[cell][0], nets) if p in OUTPUTS}
    ids = {}

    def node(net):
        return ids.setdefault(net, f"n{len(ids)}")
    sup, reads = supply_points()
    t_end = reads[0]
    lines = ["* purse.stdcell_leak: a slice of a hardened netlist on one supply", "{MODELS}",
             f".include {spice or stdcell_spice()}", ".temp {TEMP}", f"Vdd vdd 0 {VL}"]
    ext, high = {}, []
    for _, nets, cell in sl:
        for p, net in zip(lib[cell][0], nets):
            if p in SUPPLIES or net in driven or net in ext:
                continue
            lvl = 1 if p == "RESET_B" else rnd.randint(0, 1)
            if p == "CLK":
                ext[net] = f"PWL(0 0 9n 0 10n {VL} 19n {VL} 20n {VL * lvl})"
            else:
                ext[net] = f"{VL * lvl}"
            if lvl:                      # a driver's supply gives this net's gate current
                high.append(f"V{node(net)}")
    for net, w in ext.items():
        lines.append(f"V{node(net)} {node(net)} 0 {w}")
    for j, (_, nets, cell) in enumerate(sl):
        nn = ["vdd" if p == "VDD" else "0" if p == "VSS" else node(net) for p, net in zip(lib[cell][0], nets)]
        lines.append(f"Xs{j} {' '.join(nn)} {cell}")
    lines += [".option method=gear", f".tran 1n {t_end + READ_BEFORE:.9g} 0 {TMAX:g}",
              f".meas tran itot find i(Vdd) at={t_end:.9g}"]
    lines += [f".meas tran ih{j} find i({v}) at={t_end:.9g}" for j, v in enumerate(high)]
    lines += [f".meas tran v{v} find v({v}) at={t_end:.9g}" for v in sorted(set(ids.values()))]
    lines.append(".end")
    return "\n".join(lines), ids, len(high)


def slice_check(cdl, corner, tab, workdir, n=60, seed=1, spice=None):
    """(the slice's current from its own run, the table's sum over its cells in the states that
    run reads, its cell types): both in A at VL."""
    lib = cells(spice)
    sl = pick_slice(instances(cdl), n, seed)
    text, ids, nh = slice_deck(sl, seed, spice)
    names = ["itot"] + [f"ih{j}" for j in range(nh)] + [f"v{v}" for v in set(ids.values())]
    got = read_meas(_run(text, corner, workdir, "slice"), names)
    lvl = lambda net: int(got[f"v{ids[net]}"] > LOGIC * VL)
    pred = 0.0
    for name, nets, cell in sl:
        pins = lib[cell][0]
        st = {p: lvl(net) for p, net in zip(pins, nets) if p in inputs(pins)}
        q = lvl(nets[pins.index("Q")]) if "Q" in pins else None
        k = key(cell, st, q)
        if k not in tab:
            raise LeakError(f"slice: {name} in state {k}, not in the table")
        pred += tab[k][0]
    return -got["itot"] - sum(got[f"ih{j}"] for j in range(nh)), pred, dict(collections.Counter(c for _, _, c in sl))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("census")
    c.add_argument("cdl")
    c.add_argument("--out")
    c.add_argument("--source", default=None, help="what the CDL is (written into the view)")
    for name in ("table", "slice"):
        s = sub.add_parser(name)
        s.add_argument("--corner", required=True)
        s.add_argument("--census", required=True)
        s.add_argument("--spec", default=os.path.join(os.path.dirname(__file__), "..", "..", "spec", "purse_sup3v3.yaml"))
        s.add_argument("--work", default="build/stdcell_leak")
        if name == "slice":
            s.add_argument("--cdl", required=True)
            s.add_argument("--cells", type=int, default=60)
            s.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "census":
            d = {"source": a.source or os.path.basename(a.cdl), "cells": census(a.cdl)}
            text = json.dumps(d, indent=1) + "\n"
            if a.out:
                open(a.out, "w").write(text)
            else:
                sys.stdout.write(text)
            return 0
        from . import spec as specmod
        corner = specmod.load(a.spec)["corners"][a.corner]
        cnt = read_census(a.census)
        tab = cached_table(a.corner, corner, cnt, a.work)
        if a.cmd == "table":
            tot = totals(cnt, tab)
            for j, v in enumerate(V_STEPS):
                print(f"{v:5.2f} V: " + "  ".join(f"{w} {tot[w][j] * 1e6:9.4f} uA" for w in ("min", "mean", "max")))
            return 0
        sim, pred, kinds = slice_check(a.cdl, corner, tab, os.path.join(a.work, f"slice_{a.corner}"), a.cells, a.seed)
        print(f"slice of {a.cells} cells {kinds}: run {sim * 1e9:.4f} nA, table {pred * 1e9:.4f} nA, "
              f"ratio {pred / sim:.4f}")
        return 0
    except (LeakError, kit.KitError, ng.SimError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
