"""Parasitic extraction of the Purse analog cells with klayout-pex (kpex, 2.5D
engine, capacitance only) and conversion of its netlist into a drop-in
ngspice subcircuit with the kit device instances.  See docs/pex.md.

  python -m purse.pex extract CELL [--out build/pex] [--gds G] [--cdl C]
  python -m purse.pex convert CELL [--out build/pex]      (re-convert the kept kpex netlist)
  python -m purse.pex check   CELL [--out build/pex]      (device comparison only)

Flow (all under --out/<cell>/):
  1. flat.gds   : the cell flattened (kpex attaches the parasitic caps of a
                  hierarchical layout to the top level under the subcells' net
                  ids, where they dangle), subcell labels dropped;
  2. flat.cdl   : the CDL flattened, nets named by their ngspice path (xbg.n1);
  3. kit LVS of flat.gds against flat.cdl (must match);
  4. labeled.gds: every matched net gets a text with its schematic name on a
                  metal shape of the net (from the LVS database), so the kpex
                  netlist carries the schematic names the benches probe;
  5. kpex --2.5D --mode CC --blackbox true (cmim by its model, not as wires);
  6. <cell>_pex.spice: `.subckt <cell>` with the schematic pin order and kit
                  X-instances (w l ng m / Nx le we / w l b m), plus the caps.
The kit's kpex needs Python 3.12 (build/venv312, made by `make pex`).
"""
from __future__ import annotations

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import kit, layout_checks

ROOT = Path(__file__).resolve().parents[2]
NETDIR = ROOT / "blocks" / "purse_sup3v3" / "netlist"
LAYDIR = ROOT / "build" / "layout"
PEXDIR = ROOT / "build" / "pex"
VENV312 = ROOT / "build" / "venv312"
KPEX = VENV312 / "bin" / "kpex"
KPY312 = VENV312 / "bin" / "python"

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NPN = {"npn13g2"}
RES = {"rhigh", "rppd", "rsil"}
CAP = {"cap_cmim"}


class PexError(RuntimeError):
    """A tool, input or check failed (one-line message)."""


def require_tools():
    if not KPEX.is_file():
        raise PexError(f"kpex not found at {KPEX} (run `make pex`, which creates build/venv312)")
    if not shutil.which("klayout"):
        raise PexError("klayout not on PATH (kpex runs the LVS deck with it)")
    layout_checks.kit_dir()


def tools_present() -> bool:
    try:
        require_tools()
    except (PexError, layout_checks.ToolError):
        return False
    return True


# ---------------------------------------------------------------- numbers

_SUF = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def num(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise PexError(f"not a number: {text!r}")
    return float(m.group(1)) * _SUF.get(m.group(2) or "", 1.0)


def _lines(text: str):
    """Logical lines (continuations joined, comments dropped)."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _params(tokens):
    p, rest = {}, []
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            p[k.lower()] = v
        else:
            rest.append(t)
    return rest, p


# ---------------------------------------------------------------- CDL flattening

def parse_cdl(text: str):
    """{subckt: (pins, [(name, nets, model, params)])} of a CDL text."""
    subs, cur = {}, None
    for ln in _lines(text):
        toks = ln.split()
        low = toks[0].lower()
        if low == ".subckt":
            rest, _ = _params(toks[1:])
            cur = rest[0]
            subs[cur] = (rest[1:], [])
        elif low == ".ends":
            cur = None
        elif cur is not None:
            rest, p = _params(toks)
            subs[cur][1].append((rest[0], rest[1:-1], rest[-1], p))
    return subs


def flatten_cdl(text: str, top: str, drop_shorted: bool = False) -> str:
    """One flat .SUBCKT `top`; inner nets named <xinst>.<net> (lower case, as
    ngspice names them below the top instance), devices <Letter><path>.
    drop_shorted: leave out devices with every terminal on one net (layout
    dummies): the kit LVS purges them from the flat layout netlist."""
    subs = parse_cdl(text)
    if top not in subs:
        raise PexError(f"subckt {top} not in the CDL")
    out = []

    def walk(name, conn, prefix):
        pins, insts = subs[name]
        m = dict(zip(pins, conn))
        net = lambda n: m.get(n, f"{prefix}{n}".lower())
        for iname, nets, model, p in insts:
            if iname[0] in "Xx" and model in subs:
                walk(model, [net(n) for n in nets], f"{prefix}{iname}.".lower())
            else:
                ps = " ".join(f"{k}={v}" for k, v in p.items())
                if drop_shorted and len({net(n) for n in nets}) == 1:
                    continue
                dev = iname[0] + (prefix.replace(".", "_") + iname[1:])
                out.append(f"{dev} {' '.join(net(n) for n in nets)} {model} {ps}")

    walk(top, subs[top][0], "")
    return "\n".join([f"* flat CDL of {top} (purse.pex)", f".SUBCKT {top} {' '.join(subs[top][0])}"]
                     + out + [".ENDS", ""])


# ---------------------------------------------------------------- layout steps (KLayout python)

_FLATTEN = r"""
import sys, klayout.db as db
src, cell, dst = sys.argv[1:4]
ly = db.Layout(); ly.read(src)
top = ly.cell(cell)
# subcell labels would merge nets' names (cmp|y): drop texts below the top
kids = set(top.called_cells())
for c in ly.each_cell():
    if c.cell_index() in kids:
        for li in ly.layer_indexes():
            sh = c.shapes(li)
            for s in list(sh.each(db.Shapes.STexts)):
                sh.erase(s)
top.flatten(-1, True)
for c in [c for c in ly.top_cells() if c.name != cell]:
    c.delete()
ly.write(dst)
"""

_LABEL = r"""
import sys, klayout.db as db
lvsdb, gds, cell, dst = sys.argv[1:5]
l = db.LayoutVsSchematic(); l.read(lvsdb)
x = l.xref()
names = {}
for cp in x.each_circuit_pair():
    if not cp.first() or cp.first().name != cell:
        continue
    for npair in x.each_net_pair(cp):
        a, b = npair.first(), npair.second()
        if a is None or b is None or not b.name:
            continue
        names[a.cluster_id] = (a, b.name)
# the kit deck's derived layers carry no layer info in the lvsdb: find the
# metal layers by geometry (the derived layer equal to the drawn one)
ly = db.Layout(); ly.read(gds)
top = ly.cell(cell)
idx = [l.layer_index(n) for n in l.layer_names()]
metals = []
for gl in (8, 10, 30, 50, 67, 126, 134):
    li = ly.find_layer(gl, 0)
    if li is None:
        continue
    drawn = db.Region(top.begin_shapes_rec(li))
    if drawn.is_empty():
        continue
    best = None
    for i in idx:
        r = l.layer_by_index(i)
        if r.count() == 0:
            continue
        d = (r ^ drawn).area()
        if best is None or d < best[0]:
            best = (d, i)
    if best and best[0] < 0.2 * drawn.area():
        metals.append((gl, best[1]))
top_texts = set()
for li in ly.layer_indexes():
    for s in top.shapes(li).each(db.Shapes.STexts):
        top_texts.add(s.text.string.lower())
done = missing = 0
for cid, (net, name) in sorted(names.items()):
    if name.lower() in top_texts:
        continue
    placed = False
    for gl, i in metals:
        reg = l.shapes_of_net(net, l.layer_by_index(i), True).merged()
        best = None      # a point well inside: centre of the fattest box of the decomposition
        for p in reg.decompose_trapezoids_to_region().each():
            b = p.bbox()
            if p.is_box() and (best is None or min(b.width(), b.height()) > min(best.width(), best.height())):
                best = b
        if best is None:
            continue
        top.shapes(ly.layer(gl, 25)).insert(db.Text(name, db.Trans(best.center())))
        placed = True
        break
    done += placed
    missing += not placed
ly.write(dst)
print(f"labels {done} unlabelled {missing}")
"""


def _run(cmd, what, **kw):
    p = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, **kw)
    if p.returncode != 0:
        tail = (p.stderr or p.stdout).strip().splitlines()[-3:]
        raise PexError(f"{what} failed (exit {p.returncode}): {' | '.join(tail)}")
    return p


def extract(cell: str, out: Path = PEXDIR, gds: Path | None = None, cdl: Path | None = None,
            log=print) -> Path:
    """Run steps 1-6 for `cell`; returns the converted netlist path."""
    require_tools()
    gds = Path(gds or LAYDIR / f"{cell}.gds").resolve()
    cdl = Path(cdl or LAYDIR / f"{cell}.cdl").resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise PexError(f"input not found: {f} (run `make layout`)")
    work = (Path(out) / cell).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    t0 = time.time()
    flat = work / "flat.gds"
    _run([KPY312, "-c", _FLATTEN, gds, cell, flat], "flattening")
    fcdl = work / "flat.cdl"
    fcdl.write_text(flatten_cdl(cdl.read_text(), cell))
    lcdl = work / "flat_lvs.cdl"
    lcdl.write_text(flatten_cdl(cdl.read_text(), cell, drop_shorted=True))
    r = layout_checks.run_lvs(flat, cell, lcdl, work / "lvs")
    if not r.ok:
        raise PexError(f"LVS of the flattened {cell} does not match: {r.errors[:3]}")
    lvsdb = sorted((work / "lvs").glob("*.lvsdb"))[0]
    lab = work / "labeled.gds"
    p = _run([KPY312, "-c", _LABEL, lvsdb, flat, cell, lab], "net labelling")
    r = layout_checks.run_lvs(lab, cell, lcdl, work / "lvs_labeled")     # labels on the right nets?
    if not r.ok:
        raise PexError(f"LVS of the net-labelled {cell} does not match: {r.errors[:3]}")
    log(f"{cell}: flattened, LVS match, {p.stdout.strip()} ({time.time() - t0:.0f} s)")
    env = kit.env()
    t1 = time.time()
    kout = work / "kpex"
    cmd = [KPEX, "extract", "--pdk", "ihp-sg13g2", "--gds", lab, "--schematic", fcdl,
           "--cell", cell, "--2.5D", "--mode", "CC", "--blackbox", "true",
           "--threads", "2", "--out-dir", kout]
    p = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, env=env)
    (work / "kpex.log").write_text(p.stdout + p.stderr)
    raws = sorted(kout.glob("*/*_k25d_pex_netlist.spice"))
    if p.returncode != 0 or not raws:
        raise PexError(f"kpex failed (exit {p.returncode}), log {work / 'kpex.log'}")
    log(f"{cell}: kpex 2.5D done ({time.time() - t1:.0f} s)")
    raw = work / f"{cell}_kpex_raw.spice"
    shutil.copy(raws[0], raw)
    pins = schematic_pins(cell)
    dst = Path(out).resolve() / f"{cell}_pex.spice"
    text, stats = convert(raw.read_text(), cell, pins, schematic_npn_extras())
    dst.write_text(text)
    problems = compare_devices(dst.read_text(), lcdl.read_text(), cell)
    if problems:
        raise PexError(f"{dst}: devices differ from the layout CDL: {problems[:3]}")
    if stats["pins_unconnected"]:
        log(f"{cell}: pins unconnected in the layout: {stats['pins_unconnected']}")
    log(f"{dst}: {stats['devices']} devices (+{stats['dummies_dropped']} dummies dropped), {stats['caps']} caps "
        f"({stats['cap_total_fF']:.0f} fF total), {time.time() - t0:.0f} s")
    return dst


# ---------------------------------------------------------------- conversion

def schematic_pins(cell: str):
    """Pin order of the schematic .subckt `cell` (blocks/.../netlist)."""
    for f in sorted(NETDIR.glob("*.spice")):
        for ln in _lines(f.read_text()):
            t = ln.split()
            if t[0].lower() == ".subckt" and t[1] == cell:
                return [x for x in t[2:] if "=" not in x]
    raise PexError(f"subckt {cell} not found in {NETDIR}")


def schematic_npn_extras():
    """Instance parameters (other than Nx/le/we/m) that every npn13G2 of the
    schematic netlists carries with one value, e.g. selft=0: the extracted
    HBTs get them too (kpex cannot know them)."""
    seen = []
    for f in sorted(NETDIR.glob("*.spice")):
        for ln in _lines(f.read_text()):
            t = ln.split()
            if t[0][0] in "Xx" and "npn13g2" in (x.lower() for x in t):
                _, p = _params(t)
                seen.append({k: v for k, v in p.items() if k not in ("nx", "ny", "le", "we", "m")})
    if not seen:
        return {}
    return {k: v for k, v in seen[0].items() if all(d.get(k) == v for d in seen)}


def _node(n: str) -> str:
    n = n.replace("\\", "")
    if n.startswith("$"):
        return "n" + n[1:] + "_"      # unnamed layout net
    return n.lower()


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def convert(raw: str, cell: str, pins, npn_extra=None):
    """kpex SPICE -> drop-in `.subckt cell <pins>` with kit X-instances;
    npn_extra: {param: value} added to every npn13G2 (schematic_npn_extras()).
    Returns (text, stats)."""
    xq = "".join(f" {k}={v}" for k, v in (npn_extra or {}).items())
    lines = _lines(raw)
    body, ports, inside = [], None, False
    nd = nc = dropped = 0
    ctot = 0.0
    kinds = collections.Counter()
    for ln in lines:
        t = ln.split()
        low = t[0].lower()
        if low == ".subckt":
            if t[1] == cell:
                ports, inside = [_node(x) for x in t[2:]], True
            else:
                raise PexError(f"hierarchical kpex netlist (subckt {t[1]}): extract a flattened layout")
            continue
        if low == ".ends":
            inside = False
            continue
        if not inside or low.startswith("."):
            continue
        rest, p = _params(t)
        if low[0] == "c":
            if len(rest) != 4:
                raise PexError(f"unexpected cap line: {ln}")
            a, b, v = _node(rest[1]), _node(rest[2]), num(rest[3])
            if a == b:
                continue
            nc += 1
            ctot += v
            body.append(f"Cp{nc} {a} {b} {_fmt(v)}")
            continue
        if low[0] != "x":
            raise PexError(f"unexpected kpex line: {ln}")
        model = rest[-1]
        nets = [_node(n) for n in rest[1:-1]]
        mlow = model.lower()
        if len(set(n if n != "vsubs" else "vss" for n in nets)) == 1:
            dropped += 1          # layout dummy, every terminal on one net: no
            continue              # electrical effect (its C shorted), and VBIC
        nd += 1                   # dummies made the DC sweeps singular
        if mlow in MOS:
            kinds[mlow] += 1
            extra = " ".join(f"{k}={_fmt(num(p[k]))}" for k in ("as", "ad", "ps", "pd") if k in p)
            body.append(f"XM{nd} {' '.join(nets)} {model} w={_fmt(num(p['w']))} l={_fmt(num(p['l']))} "
                        f"ng={int(num(p.get('ng', '1')))} m={int(num(p.get('m', '1')))} {extra} pre_layout=0")
        elif mlow in NPN:
            kinds[mlow] += 1
            body.append(f"XQ{nd} {' '.join(nets)} npn13G2 Nx={int(num(p.get('nx', '1')))} "
                        f"le={_fmt(num(p['le']))} we={_fmt(num(p['we']))} m={int(num(p.get('m', '1')))}{xq}")
        elif mlow in RES:
            kinds[mlow] += 1
            body.append(f"XR{nd} {' '.join(nets)} {model} w={_fmt(num(p['w']))} l={_fmt(num(p['l']))} "
                        f"m={int(num(p.get('m', '1')))} b={int(num(p.get('b', '0')))}")
        elif mlow in CAP:
            kinds[mlow] += 1
            body.append(f"XC{nd} {' '.join(nets)} {model} w={_fmt(num(p['w']))} l={_fmt(num(p['l']))} "
                        f"m={int(num(p.get('m', '1')))}")
        else:
            raise PexError(f"unknown device model {model} in: {ln}")
    if ports is None:
        raise PexError(f"subckt {cell} not in the kpex netlist")
    pins_l = [x.lower() for x in pins]
    # a schematic pin the layout leaves unconnected (e.g. lsdn's vdd) is kept as a
    # dangling port; any other name must be an extracted port
    missing = [x for x in pins_l if x not in ports and x != "vss"]
    # kpex names the substrate VSUBS: the p-substrate is tied to vss by the taps
    body = [re.sub(r"(?<=\s)vsubs(?=\s|$)", "vss", b) for b in body]
    body = [b for b in body if not re.fullmatch(r"Cp\d+ (\S+) \1 \S+", b)]
    stats = {"devices": nd, "dummies_dropped": dropped, "caps": len([b for b in body if b.startswith("Cp")]),
             "cap_total_fF": ctot * 1e15, "kinds": dict(kinds),
             "pins_unconnected": [x for x in missing if not any(f" {x} " in b + " " for b in body)]}
    bad = [x for x in missing if x not in stats["pins_unconnected"]]
    if bad:
        raise PexError(f"schematic pins not among the extracted ports: {bad}")
    head = [f"* {cell}: extracted (klayout-pex 2.5D, C only, no wire R), converted by purse.pex",
            f"* {nd} kit devices ({dropped} layout dummies with all terminals on one net left out), "
            f"{stats['caps']} parasitic capacitors; pins as the schematic",
            f".subckt {cell} {' '.join(pins)}"]
    return "\n".join(head + body + [f".ends {cell}", ""]), stats


# ---------------------------------------------------------------- device comparison

def device_signatures(text: str, cell: str | None = None):
    """Counter of (model, size tuple) over the device lines of a flat netlist
    (CDL M/Q/R/C lines or kit X-instances), per the multiplier m; resistors
    as the summed length (nm) per (model, w, b), since the layout splits long
    resistors into series segments (the kit LVS joins them again); MOS per
    finger (model, w/ng, l), since kpex writes the fingers as devices."""
    sig = collections.Counter()
    inside = cell is None
    for ln in _lines(text):
        t = ln.split()
        low = t[0].lower()
        if low == ".subckt":
            inside = cell is None or t[1] == cell
            continue
        if low == ".ends" or low.startswith(".") or not inside or (low[0] == "c" and "cap_cmim" not in ln.lower()):
            continue
        rest, p = _params(t)
        model = rest[-1].lower()
        m = int(num(p.get("m", "1")))
        r = lambda k, d=None: round(num(p[k]) * 1e9) if k in p else d      # nm
        if model in MOS:          # per finger: the extraction gives an ng-finger
            ng = int(num(p.get("ng", "1")))         # device as ng devices of w/ng
            sig[(model, round(num(p["w"]) / ng * 1e9), r("l"))] += m * ng
            continue
        elif model in NPN:
            key = (model, int(num(p.get("nx", "1"))), r("le", 900), r("we", 70))
        elif model in RES:        # summed length per width: the layout may draw a long
            key = (model, r("w"), "total l nm", int(num(p.get("b", "0"))))   # R as a series chain
            sig[key] += m * r("l")
            continue
        elif model in CAP:
            key = (model, r("w"), r("l"))
        else:
            continue
        sig[key] += m
    return sig


def compare_devices(extracted: str, reference_cdl: str, cell: str):
    """Problems (one line each) between the device multisets; [] if equal."""
    a, b = device_signatures(extracted, cell), device_signatures(reference_cdl, cell)
    out = []
    for k in sorted(set(a) | set(b), key=str):
        if a[k] != b[k]:
            out.append(f"{k}: extracted {a[k]}, layout CDL {b[k]}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="purse.pex", description=__doc__.splitlines()[0])
    sp = ap.add_subparsers(dest="cmd", required=True)
    e = sp.add_parser("extract")
    e.add_argument("cell")
    e.add_argument("--out", default=str(PEXDIR))
    e.add_argument("--gds")
    e.add_argument("--cdl")
    r = sp.add_parser("convert", help="re-convert a kept kpex netlist (no extraction)")
    r.add_argument("cell")
    r.add_argument("--out", default=str(PEXDIR))
    c = sp.add_parser("check")
    c.add_argument("cell")
    c.add_argument("--out", default=str(PEXDIR))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "extract":
            extract(a.cell, Path(a.out), a.gds, a.cdl)
        elif a.cmd == "convert":
            raw = Path(a.out) / a.cell / f"{a.cell}_kpex_raw.spice"
            text, st = convert(raw.read_text(), a.cell, schematic_pins(a.cell), schematic_npn_extras())
            dst = Path(a.out) / f"{a.cell}_pex.spice"
            dst.write_text(text)
            print(f"{dst}: {st['devices']} devices, {st['caps']} caps ({st['cap_total_fF']:.0f} fF)")
            probs = compare_devices(text, (Path(a.out) / a.cell / "flat_lvs.cdl").read_text(), a.cell)
            print("\n".join(probs) or "devices match the layout CDL")
            return 1 if probs else 0
        else:
            net = Path(a.out) / f"{a.cell}_pex.spice"
            ref = Path(a.out) / a.cell / "flat_lvs.cdl"
            probs = compare_devices(net.read_text(), ref.read_text(), a.cell)
            print("\n".join(probs) or f"{net}: devices match {ref}")
            return 1 if probs else 0
    except (PexError, layout_checks.ToolError, OSError) as ex:
        print(f"purse.pex: {ex}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
