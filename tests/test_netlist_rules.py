"""The signed-off block netlists hold kit devices and their own subcircuits only (no
B/E/F/G/H, ideal switch, ideal source, XSPICE model, model card or include); the check
is shown to catch each kind planted alone in a clean netlist, instances of subcircuits
defined nowhere, and files it cannot read."""
import glob
import os

import pytest

from conftest import ROOT
from purse.netlist_rules import block_violations, defined_subckts, violations

NETLISTS = sorted(glob.glob(os.path.join(ROOT, "blocks", "*", "netlist", "*.spice")))
CASES = os.path.join(ROOT, "tests", "cases")
CLEAN = open(os.path.join(CASES, "netlist_clean.spice")).read()


def _plant(line, inside=True):
    """CLEAN with one line added (inside: before the last .ends, else before the first
    .subckt); returns (text, 1-based line number of the planted line)."""
    rows = CLEAN.splitlines()
    if inside:
        i = max(k for k, r in enumerate(rows) if r.startswith(".ends"))
    else:
        i = min(k for k, r in enumerate(rows) if r.startswith(".subckt"))
    rows.insert(i, line)
    return "\n".join(rows) + "\n", i + 1


def test_netlists_found():
    assert NETLISTS, "no blocks/*/netlist/*.spice"


@pytest.mark.parametrize("path", NETLISTS, ids=[os.path.basename(p) for p in NETLISTS])
def test_block_netlist_has_no_ideal_element(path):
    others = [open(p).read() for p in NETLISTS if p != path]
    assert violations(open(path).read(), path, defined=defined_subckts(others)) == []


def test_block_netlists_together_clean():
    assert block_violations(NETLISTS) == []


def test_clean_twin_passes():
    assert violations(CLEAN) == []


def test_planted_ideal_elements_caught():
    path = os.path.join(CASES, "netlist_with_ideal_elements.spice")
    text = open(path).read()
    errs = violations(text, path)
    for what in ("behavioural source", "VCVS", "CCCS", "VCCS", "CCVS",
                 "ideal voltage-controlled switch", "ideal current-controlled switch",
                 "XSPICE code model", "ideal voltage source", "ideal current source",
                 "primitive R-element", "ideal switch model", "include",
                 "purse_undefined not defined"):
        assert any(what in e for e in errs), what
    # every line but the comment, .subckt/.ends and the kit device XM1 is named, once
    planted = [n for n, row in enumerate(text.splitlines(), 1)
               if row and not row.startswith(("*", ".subckt", ".ends", "XM1"))]
    assert sorted(int(e.split(":")[1]) for e in errs) == planted, errs


# (line, inside a subcircuit?, phrase the violation must carry)
SINGLE = {
    "B": ("B1 out vss V=v(in)*2", True, "behavioural source"),
    "b_lower": ("b1 out vss i=1u", True, "behavioural source"),
    "E": ("E1 out vss in vss 10", True, "VCVS"),
    "F": ("F1 out vss Vsense 2", True, "CCCS"),
    "G": ("G1 out vss in vss 1u", True, "VCCS"),
    "H": ("H1 out vss Vsense 1k", True, "CCVS"),
    "S": ("S1 out vss in vss swmod", True, "ideal voltage-controlled switch"),
    "W": ("W1 out vss Vsense cswmod", True, "ideal current-controlled switch"),
    "A": ("A1 in out dgate", True, "XSPICE code model"),
    "V": ("V1 in vss 1.2", True, "ideal voltage source"),
    "V_zero": ("Vsense in mid 0", True, "ideal voltage source"),
    "I": ("I1 vdd out 1u", True, "ideal current source"),
    "R": ("R1 out vss 1k", True, "primitive R-element"),
    "C": ("C1 out vss 1p", True, "primitive C-element"),
    "L": ("L1 out vss 1n", True, "primitive L-element"),
    "D": ("D1 out vss dmod", True, "primitive D-element"),
    "Q": ("Q1 out in vss npnmod", True, "primitive Q-element"),
    "M": ("M1 out in vss vss nmod w=1u l=1u", True, "primitive M-element"),
    "K": ("K1 L1 L2 0.9", True, "primitive K-element"),
    "T": ("T1 out vss in vss z0=50 td=1n", True, "primitive T-element"),
    "J": ("J1 out in vss jmod", True, "primitive J-element"),
    "model_sw": (".model swmod sw vt=0.5", True, "ideal switch model"),
    "model_sw_paren": (".model swmod sw(vt=0.5 ron=1)", True, "ideal switch model"),
    "model_csw": (".model cswmod csw it=1m", True, "ideal switch model"),
    "model_other": (".model dmod d is=1e-14", True, "model card"),
    "model_sw_top": (".model swmod sw vt=0.5", False, "ideal switch model"),
    "include": (".include /somewhere/models.lib", True, "include"),
    "inc": (".inc models.lib", True, "include"),
    "lib": (".lib cornerMOShv.lib mos_tt", True, "include"),
    "include_top": (".include /somewhere/models.lib", False, "include"),
    "lib_kit_top": (".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
                    False, "include"),
    "element_top": ("V1 vdd 0 3.3", False, "element outside a subcircuit"),
    "x_top": ("Xdut vdd vss in out purse_t_top", False, "element outside a subcircuit"),
    "undefined_purse": ("XU1 vdd vss in out purse_t_missing", True,
                        "purse_t_missing not defined in the block's netlists"),
    "unknown_subckt": ("XU1 vdd vss in out inv_cell", True, "unknown subcircuit inv_cell"),
    "param": (".param wn=1u", True, "unparsed statement .param"),
    "end": (".end", False, "unparsed statement .end"),
    "junk": ("@@ garbled", True, "unparsed line"),
    "x_short": ("XU1 purse_t_inv", True, "unparsed instance"),
}


@pytest.mark.parametrize("kind", sorted(SINGLE))
def test_single_forbidden_line_fails_and_names_its_line(kind):
    """One forbidden line among clean kit devices: exactly one violation, on that line."""
    line, inside, what = SINGLE[kind]
    text, n = _plant(line, inside)
    errs = violations(text, "blk.spice")
    assert len(errs) == 1 and errs[0].startswith(f"blk.spice:{n}:") and what in errs[0], errs


def test_subckt_defined_in_another_file_passes():
    """Twin of `undefined_purse`: the same instance passes once the block defines it."""
    text, _ = _plant("XU1 vdd vss in out purse_t_missing")
    assert violations(text, defined={"purse_t_missing"}) == []
    assert violations(text, defined={"PURSE_T_MISSING"}) == []
    later = text + ".subckt purse_t_missing vdd vss a y\nXM1 y a vss vss sg13_hv_nmos w=1u l=1u\n.ends\n"
    assert violations(later) == []


def test_kit_device_names_case_insensitive():
    text, _ = _plant("XQ2 vss in vss vss NPN13G2 Nx=1")
    assert violations(text) == []


def test_block_with_undefined_subckt_fails(tmp_path):
    """The block's own files, one instance renamed to a purse_* subcircuit defined nowhere."""
    copies = []
    for p in NETLISTS:
        q = tmp_path / os.path.basename(p)
        q.write_text(open(p).read())
        copies.append(str(q))
    filt = tmp_path / "purse_sup3v3_filt.spice"
    text = filt.read_text()
    assert text.count(" purse_sup3v3_lsup") == 1
    filt.write_text(text.replace(" purse_sup3v3_lsup", " purse_sup3v3_lsupx"))
    errs = block_violations(copies)
    assert len(errs) == 1 and "purse_sup3v3_lsupx not defined" in errs[0] and str(filt) in errs[0], errs


def test_block_with_subckt_defined_twice_fails(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(CLEAN)
    b.write_text(CLEAN.split(".subckt purse_t_top")[0])       # purse_t_inv again
    errs = block_violations([str(a), str(b)])
    assert len(errs) == 1 and "purse_t_inv also defined" in errs[0], errs


GARBLED = {
    "empty": "",
    "comments_only": "* nothing but a comment\n",
    "unterminated": CLEAN[:CLEAN.rindex(".ends")],
    "ends_without_subckt": CLEAN + ".ends\n",
    "nested_subckt": CLEAN.replace("XI1 ", ".subckt purse_t_inner a b\nXI1 ", 1),
    "ends_name_mismatch": CLEAN.replace(".ends purse_t_inv", ".ends purse_t_top"),
    "subckt_without_name": CLEAN.replace(".subckt purse_t_top vdd vss in out", ".subckt"),
    "leading_continuation": "+ y y sg13_hv_nmos w=1u\n" + CLEAN,
}


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_garbled_netlist_fails(kind):
    assert violations(GARBLED[kind], "blk.spice"), kind


def test_no_netlist_files_fails():
    assert block_violations([])


def test_continuation_lines_joined():
    text = ".subckt a x y\nXM1 x y\n+ y y sg13_hv_nmos w=1u l=1u\nXQ x y y y\n+ npn13G2 Nx=1\n.ends\n"
    assert violations(text) == []
