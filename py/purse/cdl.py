"""ngspice subcircuit files -> structured instances -> CDL for the kit LVS.

The layout generators and the LVS reference netlist both read the circuit from
blocks/purse_sup3v3/netlist/*.spice through this module, so the layout follows
the netlist (sizes are read, never hard-coded).

Kit CDL forms (klayout/tech/lvs rule decks, custom_reader.lvs):
  M<name> d g s b sg13_hv_nmos W=2u L=1u ng=1 m=1
  Q<name> c b e s npn13G2 Nx=1 le=0.9u we=0.07u m=1
  R<name> p m sub rhigh w=0.5u l=46.5u b=0 m=1
  C<name> p m cap_cmim w=5u l=5u m=1
A device with m=k is written as k separate lines (the layout draws k copies).
Pure Python: runs in the venv and inside KLayout.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NPN = {"npn13G2"}
RES = {"rhigh", "rppd", "rsil"}
CAP = {"cap_cmim"}
KIT_MODELS = MOS | NPN | RES | CAP

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
           "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(ValueError):
    """Bad or unsupported netlist input."""


def spice_number(text: str) -> float:
    """'46.5u' -> 4.65e-5, '1e-6' -> 1e-6, '2meg' -> 2e6."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    val, suf = float(m.group(1)), m.group(2).lower()
    for key in ("meg", "f", "p", "n", "u", "m", "k", "g", "t"):
        if suf.startswith(key):
            return val * _SUFFIX[key]
    return val


def _eval(text: str, env: dict) -> float:
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expr = text[1:-1]
        for name in sorted(env, key=len, reverse=True):
            expr = re.sub(rf"\b{re.escape(name)}\b", repr(env[name]), expr)
        try:
            return float(eval(expr, {"__builtins__": {}}, {"sqrt": math.sqrt}))
        except Exception as exc:  # noqa: BLE001
            raise NetlistError(f"cannot evaluate {text!r}: {exc}") from None
    if text in env:
        return env[text]
    return spice_number(text)


@dataclass
class Inst:
    name: str            # instance name without its X prefix
    model: str           # kit model or subckt name
    nets: list[str]
    params: dict = field(default_factory=dict)   # numbers in SI units

    @property
    def kind(self) -> str:
        for kind, group in (("mos", MOS), ("npn", NPN), ("res", RES), ("cap", CAP)):
            if self.model in group:
                return kind
        return "sub"


@dataclass
class Subckt:
    name: str
    pins: list[str]
    params: dict
    insts: list[Inst]


def _logical_lines(text: str):
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError("continuation line without a start")
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _split_params(tokens):
    pos, kv = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            kv[k.lower()] = v
        else:
            pos.append(t)
    return pos, kv


def _normalise_eq(line: str) -> str:
    return re.sub(r"\s*=\s*", "=", line)


def parse_file(path) -> dict[str, Subckt]:
    """All .subckt blocks of one file (parameter expressions left raw)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    subs: dict[str, Subckt] = {}
    cur = None
    for line in _logical_lines(path.read_text()):
        line = _normalise_eq(line)
        toks = line.split()
        head = toks[0].lower()
        if head == ".subckt":
            pos, kv = _split_params(toks[1:])
            cur = Subckt(pos[0], pos[1:], kv, [])
        elif head == ".ends":
            subs[cur.name] = cur
            cur = None
        elif cur is not None and head.startswith("x"):
            pos, kv = _split_params(toks[1:])
            cur.insts.append(Inst(toks[0][1:], pos[-1], pos[:-1], kv))
        elif cur is not None and not head.startswith("."):
            raise NetlistError(f"{path.name}: only X instances allowed: {line[:40]}")
    return subs


def load(netlist_dir, name: str, overrides: dict | None = None) -> Subckt:
    """Subckt `name` with its parameters evaluated (defaults of the .subckt line,
    then `overrides` = raw instance parameters such as {'lr2': '30.5u'})."""
    netlist_dir = Path(netlist_dir)
    found = None
    for f in sorted(netlist_dir.glob("*.spice")):
        subs = parse_file(f)
        if name in subs:
            found = subs[name]
            break
    if found is None:
        raise NetlistError(f"subckt {name} not found in {netlist_dir}")
    env: dict = {}
    for k, v in found.params.items():
        env[k] = _eval(v, env)
    for k, v in (overrides or {}).items():
        if k not in env:
            raise NetlistError(f"{name} has no parameter {k}")
        env[k] = _eval(v, env) if isinstance(v, str) else float(v)
    insts = []
    for i in found.insts:
        if i.model in KIT_MODELS:
            params = {k: _eval(v, env) for k, v in i.params.items()}
        else:   # subckt instance: keep its parameter overrides evaluated to strings
            params = {k: f"{_eval(v, env):.6g}" for k, v in i.params.items()}
        insts.append(Inst(i.name, i.model, list(i.nets), params))
    return Subckt(found.name, found.pins, env, insts)


def expand_m(insts):
    """Devices with m=k -> k instances named NAME_1..NAME_k with m=1."""
    out = []
    for i in insts:
        m = int(round(i.params.get("m", 1)))
        if i.kind == "sub" or m == 1:
            out.append(i)
            continue
        for k in range(1, m + 1):
            p = dict(i.params, m=1)
            out.append(Inst(f"{i.name}_{k}", i.model, list(i.nets), p))
    return out


def variant_name(model: str, params: dict) -> str:
    """Cell/subckt name of a subckt instantiated with parameter overrides."""
    if not params:
        return model
    tag = "_".join(f"{k}{spice_number(v) * 1e6:g}u" if spice_number(v) < 1e-3 else f"{k}{v}"
                   for k, v in sorted(params.items()))
    return f"{model}_{tag}".replace(".", "p").replace("-", "m")


def split_ng(insts):
    """Layout view: a MOS with ng=k fingers is drawn as k devices of w/k (the
    kit LVS combines parallel fingers back into one W)."""
    out = []
    for i in insts:
        ng = int(i.params.get("ng", 1)) if i.kind == "mos" else 1
        if ng == 1:
            out.append(i)
            continue
        for k in range(1, ng + 1):
            p = dict(i.params, w=i.params["w"] / ng, ng=1)
            out.append(Inst(f"{i.name}_f{k}", i.model, list(i.nets), p))
    return out


def split_long_res(insts, lmax=100e-6):
    """Layout view: a poly resistor longer than lmax is drawn as k equal segments
    in series (internal nets NAME_s1..); the kit LVS merges series segments."""
    out = []
    for i in insts:
        if i.kind != "res" or i.params["l"] <= lmax * 1.0001:
            out.append(i)
            continue
        k = math.ceil(i.params["l"] / lmax)
        a, b, *rest = i.nets
        nodes = [a] + [f"{i.name}_s{j}" for j in range(1, k)] + [b]
        for j in range(k):
            p = dict(i.params, l=i.params["l"] / k)
            out.append(Inst(f"{i.name}_{j + 1}", i.model, [nodes[j], nodes[j + 1]] + rest, p))
    return out


def _um(x: float) -> str:
    return f"{round(x * 1e6, 4):g}u"


def cdl_line(i: Inst) -> str:
    p = i.params
    if i.kind == "mos":
        if len(i.nets) != 4:
            raise NetlistError(f"X{i.name}: MOS needs 4 nets")
        return (f"M{i.name} {' '.join(i.nets)} {i.model} W={_um(p['w'])} L={_um(p['l'])} "
                f"ng={int(p.get('ng', 1))} m=1")
    if i.kind == "npn":
        nets = i.nets if len(i.nets) == 4 else i.nets + ["vss"]
        return (f"Q{i.name} {' '.join(nets)} {i.model} Nx={int(p.get('nx', 1))} "
                f"le={_um(p.get('le', 0.9e-6))} we={_um(p.get('we', 0.07e-6))} m=1")
    if i.kind == "res":
        return (f"R{i.name} {' '.join(i.nets[:3])} {i.model} w={_um(p['w'])} l={_um(p['l'])} "
                f"b={int(p.get('b', 0))} m=1")
    if i.kind == "cap":
        return f"C{i.name} {' '.join(i.nets[:2])} {i.model} w={_um(p['w'])} l={_um(p['l'])} m=1"
    return f"X{i.name} {' '.join(i.nets)} {variant_name(i.model, i.params)}"


def write_cdl(sub: Subckt, path, extra=(), children=()) -> Path:
    """children: (Subckt with .name = variant name, extra dummies) pairs, leaf first."""
    """CDL of `sub` (m expanded) plus `extra` layout-only instances (dummies),
    preceded by the CDL of `children` subckts (hierarchical cells)."""
    path = Path(path)
    lines = ["* CDL generated by purse.cdl from blocks/purse_sup3v3/netlist (do not edit)"]
    for ch, ch_extra in children:
        lines += _sub_lines(ch, ch_extra)
    lines += _sub_lines(sub, extra)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _sub_lines(sub, extra):
    lines = [f".SUBCKT {sub.name} {' '.join(sub.pins)}"]
    lines += [cdl_line(i) for i in expand_m(sub.insts)]
    if extra:
        lines.append("* layout dummies (declared by the layout plan, all terminals tied)")
        lines += [cdl_line(i) for i in extra]
    lines.append(".ENDS")
    return lines
