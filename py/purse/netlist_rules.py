"""Netlist rules for signed-off blocks: kit devices and the block's own subcircuits only.

A block netlist file holds `.subckt ... .ends` definitions and nothing else (a bench
includes the file, so anything outside a definition would land in the bench).  Inside a
definition only X-instances of kit devices or of subcircuits defined in the block's own
netlist files are allowed.  Forbidden: B (behavioural source), E/F/G/H (controlled
sources), S/W (ideal switches), V/I (ideal sources), A (XSPICE code models), every
other primitive element (the kit's devices are subcircuits, so R/C/L/D/Q/M/... is not a
kit device), `.model` cards (`sw`/`csw` named as ideal switches) and `.lib`/`.include`
anywhere in the file (the bench adds the corner's model lines).  A line the rules do not
understand, an empty file and an unbalanced `.subckt`/`.ends` are violations too: a file
the check cannot read never passes.
"""
import re

FORBIDDEN = {"B": "behavioural source", "E": "VCVS", "F": "CCCS", "G": "VCCS", "H": "CCVS",
             "S": "ideal voltage-controlled switch", "W": "ideal current-controlled switch",
             "V": "ideal voltage source", "I": "ideal current source", "A": "XSPICE code model"}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13G2",
               "rhigh", "rppd", "rsil", "cap_cmim", "ptap1", "ntap1"}
_KIT = {d.lower() for d in KIT_DEVICES}          # SPICE names are case-insensitive
_INCLUDES = (".lib", ".include", ".inc")
_SWITCH_MODELS = {"sw", "csw"}


def logical_lines(text):
    """Join '+' continuations; drop comments; keep (line number, text)."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((n, line.strip()))
    return out


def _dot(low):
    """The dot-statement keyword of a line ('.subckt', ...), or None."""
    return low.split()[0] if low.startswith(".") else None


def defined_subckts(texts):
    """Lower-case names of the subcircuits defined in the netlist texts."""
    names = set()
    for text in texts:
        for _, line in logical_lines(text):
            toks = line.split()
            if toks[0].lower() == ".subckt" and len(toks) > 1:
                names.add(toks[1].lower())
    return names


def violations(text, fname="netlist", defined=()):
    """List of 'file:line: problem' strings; empty when the netlist is clean.

    `defined`: subcircuit names defined in the block's other netlist files (an instance
    of a subcircuit defined nowhere, `purse_*` or not, is a violation)."""
    errs, open_sub = [], None
    known = defined_subckts([text]) | {d.lower() for d in defined}
    lines = logical_lines(text)
    if not any(_dot(l.lower()) == ".subckt" for _, l in lines):
        errs.append(f"{fname}: no .subckt definition (empty or not a block netlist)")
    for n, line in lines:
        low = line.lower()
        where = f"{fname}:{n}"
        kw = _dot(low)
        if kw == ".subckt":
            toks = line.split()
            if open_sub is not None:
                errs.append(f"{where}: .subckt inside .subckt {open_sub} (nested definition): {line}")
            if len(toks) < 2 or "=" in toks[1]:
                errs.append(f"{where}: .subckt without a name: {line}")
                open_sub = "?"
            else:
                open_sub = toks[1].lower()
            continue
        if kw == ".ends":
            toks = low.split()
            if open_sub is None:
                errs.append(f"{where}: .ends without an open .subckt: {line}")
            elif len(toks) > 1 and open_sub != "?" and toks[1] != open_sub:
                errs.append(f"{where}: .ends {toks[1]} closes .subckt {open_sub}: {line}")
            open_sub = None
            continue
        if kw in _INCLUDES:
            errs.append(f"{where}: model/library include in a block netlist (the bench adds the "
                        f"kit's models): {line}")
            continue
        if kw == ".model":
            toks = re.split(r"[\s(]+", low)
            kind = toks[2] if len(toks) > 2 else ""
            if kind in _SWITCH_MODELS:
                errs.append(f"{where}: ideal switch model: {line}")
            else:
                errs.append(f"{where}: model card in a block netlist (kit devices bring "
                            f"their own models): {line}")
            continue
        if kw is not None:
            errs.append(f"{where}: unparsed statement {kw} in a block netlist: {line}")
            continue
        c = line[0].upper()
        if not c.isalpha():
            errs.append(f"{where}: unparsed line: {line}")
        elif open_sub is None:
            errs.append(f"{where}: element outside a subcircuit: {line}")
        elif c in FORBIDDEN:
            errs.append(f"{where}: {FORBIDDEN[c]} inside a subcircuit: {line}")
        elif c == "X":
            # parameters may be written 'w = 1u'; the model is the last token before them
            toks = [t for t in re.sub(r"\s*=\s*", "=", line).split() if "=" not in t]
            if len(toks) < 3:
                errs.append(f"{where}: unparsed instance (needs a node and a subcircuit): {line}")
                continue
            model = toks[-1].lower()
            if model in _KIT or model in known:
                continue
            if model.startswith("purse_"):
                errs.append(f"{where}: subcircuit {toks[-1]} not defined in the block's "
                            f"netlists: {line}")
            else:
                errs.append(f"{where}: unknown subcircuit {toks[-1]}: {line}")
        else:
            errs.append(f"{where}: primitive {c}-element (not a kit device) inside a subcircuit: {line}")
    if open_sub is not None:
        errs.append(f"{fname}: .subckt {open_sub} not closed by .ends (truncated file?)")
    return errs


def block_violations(paths):
    """Violations of a block's netlist files taken together (instances may use the
    subcircuits of the other files); a subcircuit defined twice is a violation."""
    texts = {p: open(p).read() for p in paths}
    if not texts:
        return ["no netlist files"]
    errs, seen = [], {}
    for p, t in texts.items():
        for name in defined_subckts([t]):
            if name in seen:
                errs.append(f"{p}: subcircuit {name} also defined in {seen[name]}")
            seen.setdefault(name, p)
    for p, t in texts.items():
        errs += violations(t, p, defined=set(seen))
    return errs
