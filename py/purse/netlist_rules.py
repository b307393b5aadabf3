"""Netlist rules for signed-off blocks: no ideal element inside a subcircuit.

Forbidden inside .subckt ... .ends: B (behavioural source), E/F/G/H (controlled
sources), S/W (ideal switches), V/I (ideal sources), A (XSPICE code models),
`.model ... sw|csw`, and model or library includes (benches add those).
"""
import re

FORBIDDEN = {"B": "behavioural source", "E": "VCVS", "F": "CCCS", "G": "VCCS", "H": "CCVS",
             "S": "ideal voltage-controlled switch", "W": "ideal current-controlled switch",
             "V": "ideal voltage source", "I": "ideal current source", "A": "XSPICE code model"}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13G2",
               "rhigh", "rppd", "rsil", "cap_cmim", "ptap1", "ntap1"}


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


def violations(text, fname="netlist"):
    """List of 'file:line: problem' strings; empty when the netlist is clean."""
    errs, depth, subckts = [], 0, set()
    lines = logical_lines(text)
    for n, line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            depth += 1
            subckts.add(line.split()[1].lower())
            continue
        if low.startswith(".ends"):
            depth -= 1
            continue
        if low.startswith(".model") and re.search(r"\b(sw|csw)\b", low):
            errs.append(f"{fname}:{n}: ideal switch model: {line}")
        if depth == 0:
            continue
        if low.startswith((".lib", ".include", ".inc ")):
            errs.append(f"{fname}:{n}: model/library include inside a subcircuit: {line}")
        c = line[0].upper()
        if c in FORBIDDEN:
            errs.append(f"{fname}:{n}: {FORBIDDEN[c]} inside a subcircuit: {line}")
        elif c in "RCLDQM":
            errs.append(f"{fname}:{n}: primitive {c}-element (not a kit device) inside a subcircuit: {line}")
        elif c == "X":
            toks = [t for t in line.split() if "=" not in t]
            model = toks[-1]
            if model not in KIT_DEVICES and model.lower() not in subckts and not model.startswith("purse_"):
                errs.append(f"{fname}:{n}: unknown subcircuit {model}: {line}")
    return errs
