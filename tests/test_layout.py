"""Layout generators, kit DRC and LVS (issue 7).

Clean cells must pass DRC and LVS; each planted layout fault of the fixed list must be
caught by the check named for it (purse.faults), a crashed LVS run is a miss, LVS holds
its parameter tolerance, and DRC fails one grid step under a width, a spacing and an
enclosure rule while their twins at the rule pass.  Needs klayout, /usr/bin/python3 with the klayout
module and the IHP kit (a missing one fails the test).  Runtime ~3 min (DRC dominates).
"""
import json
import re
import subprocess
from pathlib import Path

import pytest

from purse import cdl, faults, layout_checks as lc

ROOT = Path(__file__).resolve().parents[1]
NETDIR = ROOT / "blocks" / "purse_sup3v3" / "netlist"
BG = "purse_sup3v3_bgcomp"



def test_cdl_follows_netlist():
    sub = cdl.load(NETDIR, BG)
    lines = [cdl.cdl_line(i) for i in cdl.expand_m(sub.insts)]
    assert sum(ln.startswith("Q") for ln in lines) == 16      # Q1, 8 x Q2, 7 leakage-matching QL
    assert any(ln.startswith("MMC1 ") and "W=2u L=1u" in ln for ln in lines)
    r2 = [ln for ln in lines if ln.startswith("RR2")]
    assert len(r2) == 16 and all(f"l={sub.params['lr2'] * 1e6:g}u" in ln for ln in r2)
    # instance overrides (core uses bgcomp with lr2=29.1u; 30.5u here) change the sizes
    sub2 = cdl.load(NETDIR, BG, {"lr2": "30.5u"})
    assert any("l=30.5u" in cdl.cdl_line(i) for i in sub2.insts)
    assert cdl.variant_name(BG, {"lr2": "3.05e-05"}) == "purse_sup3v3_bgcomp_lr230p5u"


def test_cdl_splits_fingers_for_layout_only():
    sub = cdl.load(NETDIR, "purse_sup3v3_out")
    mh = [i for i in sub.insts if i.name == "MH"][0]
    parts = [i for i in cdl.split_ng([mh])]
    assert len(parts) == int(mh.params["ng"])
    assert abs(sum(p.params["w"] for p in parts) - mh.params["w"]) < 1e-12


def test_bad_input_is_one_line_error(tmp_path):
    with pytest.raises(cdl.NetlistError, match="not found"):
        cdl.load(tmp_path, BG)


@pytest.fixture(scope="module")
def bg_clean():
    """The unfaulted cell's GDS and CDL: the one generation that the LVS checks and the
    layout faults on it are held against too (purse.faults.clean_cell)."""
    gds = faults.clean_cell(BG)
    return gds, gds.with_suffix(".cdl")


def test_bgcomp_drc_clean(bg_clean):
    r = lc.run_drc(bg_clean[0], BG)
    assert r.ok, r.summary()


def test_bgcomp_lvs_clean():
    """The unfaulted cell (generated and checked once: the layout faults on it are held
    against the same result, purse.faults.clean_check)."""
    r = faults.clean_check(BG, "lvs")
    assert r.ran and r.ok, r.summary()


FAULTS = ROOT / "tests" / "faults"
LAYOUT_FAULTS = [n for n, f in faults.FAULTS.items() if f.check in ("lvs", "drc") and f.cell != "purse_sup3v3"]


@pytest.mark.parametrize("name", LAYOUT_FAULTS)
def test_layout_fault_caught(name, tmp_path, monkeypatch):
    """Each layout and LVS-reference fault of the fixed list (tests/faults/<name>.patch on a
    copy) is caught by the check named for it, whose report names the planted device, net,
    pin or rule, while the unfaulted cell passes the same check; the two LVS-only faults
    also pass DRC (purse.faults.run_layout)."""
    monkeypatch.setattr(faults, "OUT", str(tmp_path))
    caught, text = faults.run(name)
    assert caught, text


def test_lvs_crash_is_a_miss(tmp_path, monkeypatch):
    """tests/faults/lvs_crash.patch on a copy of the kit's LVS folder: KLayout dies by SIGSEGV.
    The LVS result is neither clean nor a completed run, and the fault check counts the
    planted mis-size as missed: a crash is never a catch."""
    lvs = lc.patched_kit_lvs(FAULTS / "lvs_crash.patch", tmp_path / "kit")
    monkeypatch.setattr(faults, "OUT", str(tmp_path / "faults"))
    caught, text = faults.run_layout("lay_size", lvs_dir=lvs)
    assert not caught and "did not run to its end" in text, text
    assert "run_lvs.py exit" in text, text


def test_lvs_garbled_input_fails(bg_clean, tmp_path):
    """A reference CDL cut short (its cell's .ENDS and last devices gone) fails LVS; a
    truncated lvsdb is reported as unreadable, never read as a match."""
    gds, cdl_path = bg_clean
    text = cdl_path.read_text()
    cut = tmp_path / "cut.cdl"
    cut.write_text(text[:text.rindex("MMI2n")])
    r = lc.run_lvs(gds, BG, cut, run_dir=tmp_path / "lvs_cut")
    assert not r.ok, r.summary()
    good = faults.clean_check(BG, "lvs")          # the clean cell's one run (its lvsdb)
    assert good.ok and good.ran, good.summary()
    db = next(Path(good.run_dir).glob("*.lvsdb"))
    half = tmp_path / "half.lvsdb"
    half.write_text(db.read_text()[: len(db.read_text()) // 2])
    probs = lc._lvsdb_problems(half)
    assert any(p.startswith("LVS: cannot read lvsdb") for p in probs), probs


def test_lvs_tolerance_twins(bg_clean, tmp_path):
    """The kit LVS deck sets no parameter tolerance for MOS, npn, rhigh or cmim, so KLayout's
    default applies: relative 1e-6 (measured on this cell, docs/benches.md). One device's W
    in the reference scaled by (1 + 5e-7) is inside it and must match; by (1 + 2e-6), just
    past it, must fail naming the device."""
    gds, cdl_path = bg_clean
    text = cdl_path.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("MMC1 "))
    assert " W=2u " in line
    for rel, ok in ((5e-7, True), (2e-6, False)):
        ref = tmp_path / f"ref_{rel:g}.cdl"
        ref.write_text(text.replace(line, line.replace(" W=2u ", f" W={2 * (1 + rel):.10g}u ")))
        r = lc.run_lvs(gds, BG, ref, run_dir=tmp_path / f"lvs_{rel:g}")
        assert r.ran, r.summary()
        assert r.ok == ok, (rel, r.summary())
        if not ok:
            assert any(e.startswith("LVS device ") and e.split(" vs ")[1].startswith("MC1:") for e in r.errors), r.summary()


def test_drc_one_grid_step_under_each_rule_kind(tmp_path):
    """tests/cases/drc_grid_steps.py draws a width (M1.a), a spacing (M1.b) and a Via1
    enclosure (V1.c) each one 5 nm grid step under the kit's rule, and beside each its twin
    exactly at the rule. The kit DRC must report each violating structure, with its rule,
    and nothing at the twins (V1.c1, the maximal deck's endcap rule, also holds a 0.01 um
    minimum on every side, so it fires with V1.c)."""
    gds = tmp_path / "steps.gds"
    subprocess.run([lc.KPY, str(ROOT / "tests" / "cases" / "drc_grid_steps.py"), str(gds)], check=True)
    r = lc.run_drc(gds, "steps")
    assert r.ran and not r.ok, r.summary()
    found = set()
    for e in r.errors:
        m = re.fullmatch(r"DRC (\S+) at \(([-\d.]+), ([-\d.]+)\) in steps", e)
        assert m, e
        rule, x, y = m.group(1), float(m.group(2)), float(m.group(3))
        assert y < 5.0, f"an error at a twin (exactly at the rule): {e}"
        found.add((rule, int(x // 20)))
    assert found == {("M1.a", 0), ("M1.b", 1), ("V1.c", 2), ("V1.c1", 2)}, r.summary()


def test_fault_patches_are_marked_and_garbled_one_fails(tmp_path):
    """Every layout, LVS and DRC-runner fault patch says first that it is a deliberate test
    bug, and a garbled patch does not apply: a check that cannot plant its fault fails,
    never passes."""
    patches = sorted(FAULTS.glob("lay_*.patch")) + sorted(FAULTS.glob("lvs_*.patch")) + sorted(FAULTS.glob("drc_*.patch"))
    assert len(patches) >= 9
    for p in patches:
        assert p.read_text().startswith("DELIBERATE TEST BUG"), p
    bad = tmp_path / "bad.patch"
    bad.write_text((FAULTS / "lay_open.patch").read_text().replace("enumerate(pins)", "enumerate(pinz)"))
    with pytest.raises(lc.ToolError, match="does not apply"):
        lc.patched_generators(bad, tmp_path / "layout")
    bad.write_text((FAULTS / "drc_table_crash.patch").read_text().replace("check_call(run_cmd", "check_calls(run_cmd"))
    with pytest.raises(lc.ToolError, match="does not apply"):
        lc.patched_kit_drc(bad, tmp_path / "klayout")
    bad.write_text((FAULTS / "lvs_crash.patch").read_text().replace("sws_str = build_switches_string", "sws = build_switches_string"))
    with pytest.raises(lc.ToolError, match="does not apply"):
        lc.patched_kit_lvs(bad, tmp_path / "klayout_lvs")


def tiny_gds(tmp_path):
    """A cell of one 1 um Metal1 square: DRC-clean, the cheapest input for a full-deck run."""
    gds = tmp_path / "tiny.gds"
    code = ("import sys, klayout.db as db\nly = db.Layout(); ly.dbu = 0.001\n"
            "ly.create_cell('tiny').shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))\n"
            "ly.write(sys.argv[1])\n")
    subprocess.run([lc.KPY, "-c", code, str(gds)], check=True)
    return gds


RUNNER_TABLES = r"""
import json, sys
drc_dir, opts = sys.argv[1], sys.argv[2:]
sys.path.insert(0, drc_dir)
sys.argv = ["run_drc.py", "--path=tiny.gds", "--topcell=tiny", "--mp=2"] + opts
import run_drc
args = run_drc.parse_args()
print(json.dumps(run_drc.get_list_of_tables(drc_dir, run_drc.generate_klayout_switches(args, "tiny.gds"))))
"""


def test_drc_full_table_list_is_the_runners():
    """The rule tables run_drc expects to complete in a full --mp run (drc_tables) are the
    ones the kit runner itself lists with our options (its get_list_of_tables, read from
    the kit's run_drc.py), plus sg13g2_maximal: no table is run that the check does not hold
    to completion, none is expected that the runner never runs. (The planted crash below
    runs three named tables, not the full deck.)"""
    drc = lc.kit_dir() / "tech" / "drc"
    p = subprocess.run([lc.KPY, "-c", RUNNER_TABLES, str(drc), *lc.DRC_OPTIONS],
                       capture_output=True, text=True, check=True)
    runner = json.loads(p.stdout.strip().splitlines()[-1])
    ours = lc.drc_tables(drc, 2)
    assert len(runner) > 30 and len(ours) == len(set(ours)), (runner, ours)
    assert sorted(ours) == sorted(runner + ["sg13g2_maximal"]), (sorted(ours), sorted(runner))
    # a table asked for by name must be one of the deck's, or the runner would run it empty
    with pytest.raises(lc.ToolError, match="not tables of the deck"):
        lc.drc_tables(drc, 2, ["metal1", "metall1"])
    with pytest.raises(lc.ToolError, match="named twice"):
        lc.drc_tables(drc, 2, ["metal1", "activ", "metal1"])
    with pytest.raises(lc.ToolError, match="needs procs >= 2"):
        lc.drc_tables(drc, 1, ["metal1"])


# three rule tables from three folders of the deck; the patch crashes metal1's run
CRASH_TABLES = ["activ", "metal1", "pin"]


def test_drc_planted_table_crash_fails(tmp_path):
    """tests/faults/drc_table_crash.patch on a copy of the kit's DRC folder: the run of one
    rule table (metal1) raises while every other table runs. In --mp mode (`make drc` runs
    each cell's DRC with --procs 2) the kit runner logs the exception, merges what the
    other tables wrote and reports a pass; the check must fail and name the table. The run
    asks for three tables by name (the runner's --table: one KLayout run per table, as in
    a full --mp run, without sg13g2_maximal), metal1 and two that must complete; the full
    deck's table list is held against the runner's own above."""
    drc = lc.patched_kit_drc(FAULTS / "drc_table_crash.patch", tmp_path / "klayout")
    r = lc.run_drc(tiny_gds(tmp_path), "tiny", procs=2, drc_dir=drc, tables=CRASH_TABLES)
    assert not r.ok
    assert "DRC run: rule table 'metal1' did not complete (tiny_tiny_metal1.log)" in r.errors, r.summary()
    assert any(e.startswith("DRC run: runner error: metal1 generated an exception") for e in r.errors), r.summary()
    # every other table completed: the crash of one table alone fails the run
    assert [e for e in r.errors if "did not complete" in e] == [
        "DRC run: rule table 'metal1' did not complete (tiny_tiny_metal1.log)"], r.summary()
    for t in CRASH_TABLES:
        if t != "metal1":
            log = Path(r.run_dir) / f"tiny_tiny_{t}.log"
            assert f"KLayout DRC run for tables '{t}' completed" in log.read_text(), log
