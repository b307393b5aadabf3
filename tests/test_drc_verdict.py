"""The DRC verdict (purse.layout_checks.drc_verdict): a kit DRC run counts only when it
finished, so a crash, a missing or empty report, a rule table that never completed or an
output line the check cannot read fails with its reason, never reads as clean.

Each case starts from a synthetic finished run (the runner's real line formats, one
KLayout log per rule table, a merged report) that must pass, then damages one thing. A
stub runner through run_drc covers the whole path without the kit. Runtime ~1 s."""
import os
from pathlib import Path

import pytest

from purse import layout_checks as lc

GDS, CELL = "blk", "blk"
TABLES = lc.drc_tables(Path("unused"), 1)          # --mp=1: main + sg13g2_maximal
LOG = "18-Dec-2026 03:43:57 | {level:<7} | {msg}"
KL = "2026-12-18 03:43:19 +0000: Memory Usage (421908K) : {msg}"


def report(items=(), cats=("M1.a", "M2.b", "NW.a")):
    """A KLayout report database with the declared rule categories and these items."""
    c = "".join(f"<category><name>{n}</name><description>{n}</description></category>" for n in cats)
    it = "".join(f"<item><category>'{cat}'</category><cell>{CELL}</cell><visited>false</visited>"
                 f"<multiplicity>1</multiplicity><values><value>edge-pair: (-1.355,2;-1.355,3)|"
                 f"(-1.155,3;-1.155,2)</value></values></item>" for cat in items)
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><description>DRC</description>"
            f"<categories>{c}</categories><cells><cell><name>{CELL}</name></cell></cells>"
            f"<items>{it}</items></report-database>\n")


def finished_run(tmp_path, violated=()):
    """(rc, output, run_dir) of a run that ended normally: a pass, or a fail on `violated`."""
    rd = tmp_path / "run"
    rd.mkdir(parents=True)
    for t in TABLES:
        done = ("KLayout DRC run for maximum ruleSet completed in 5.02 seconds" if t == "sg13g2_maximal"
                else f"KLayout DRC run for tables '{t}' completed in 4.65 seconds")
        (rd / f"{GDS}_{CELL}_{t}.log").write_text(KL.format(msg="Executing rule M1.a") + "\n"
                                                 + KL.format(msg=done) + "\n")
    (rd / f"{GDS}_{CELL}_full.lyrdb").write_text(report(violated))
    out = [LOG.format(level="INFO", msg="KLayout version detected: 0.30.8"),
           KL.format(msg="Starting IHP-SG13G2 DRC rules."),
           "Rule AFil.a: 0 error(s)", "Number of DRC errors for maximum rule set: 0"]
    if violated:
        out += [LOG.format(level="ERROR", msg="=" * 82),
                LOG.format(level="ERROR", msg="❌ --- KLayout DRC Check Failed: Violations were detected "
                                              "in the layout. --- ❌"),
                LOG.format(level="ERROR", msg="=" * 82),
                LOG.format(level="ERROR", msg=f"Violated rules are : {set(violated)!r}"), ""]
    else:
        out += [LOG.format(level="INFO", msg="=" * 85),
                LOG.format(level="INFO", msg="✅ --- KLayout DRC Check Passed: No DRC violations detected "
                                             "in the layout. --- ✅")]
    out.append(LOG.format(level="INFO", msg="Total DRC Run time: 12.75 seconds (including execution, "
                                            "analysis, and reporting)"))
    return (1 if violated else 0), "\n".join(out) + "\n", rd


def verdict(rc, out, rd):
    return lc.drc_verdict(rc, out, rd, GDS, CELL, TABLES)


def test_finished_runs_pass_and_fail_on_their_violations(tmp_path):
    assert verdict(*finished_run(tmp_path / "a")) == ([], [])
    v, problems = verdict(*finished_run(tmp_path / "b", violated=("M2.b",)))
    assert problems == [] and v == ["DRC M2.b at (-1.355, 2) in blk"]


def damage_exit_code(rc, out, rd):
    return 2, out, rd


def damage_no_end_line(rc, out, rd):
    return rc, out.replace("Total DRC Run time", "Total DRC"), rd


def damage_exception(rc, out, rd):
    return rc, out + LOG.format(level="ERROR", msg="metal1 generated an exception: boom") + "\n", rd


def damage_unparsed_line(rc, out, rd):
    return rc, out + "Segmentation fault (core dumped)\n", rd


def damage_traceback(rc, out, rd):
    return rc, "Traceback (most recent call last):\n" + out, rd


def damage_table_log_missing(rc, out, rd):
    (rd / f"{GDS}_{CELL}_main.log").unlink()
    return rc, out, rd


def damage_table_not_completed(rc, out, rd):
    log = rd / f"{GDS}_{CELL}_sg13g2_maximal.log"
    log.write_text(log.read_text().splitlines()[0] + "\n")
    return rc, out, rd


def damage_report_missing(rc, out, rd):
    (rd / f"{GDS}_{CELL}_full.lyrdb").unlink()
    return rc, out, rd


def damage_report_empty(rc, out, rd):
    (rd / f"{GDS}_{CELL}_full.lyrdb").write_text("")
    return rc, out, rd


def damage_report_truncated(rc, out, rd):
    f = rd / f"{GDS}_{CELL}_full.lyrdb"
    f.write_text(f.read_text()[:300])
    return rc, out, rd


def damage_report_no_categories(rc, out, rd):
    f = rd / f"{GDS}_{CELL}_full.lyrdb"
    f.write_text(report(cats=()))
    return rc, out, rd


def damage_partial_report_left(rc, out, rd):
    (rd / f"{GDS}_{CELL}_main.lyrdb").write_text(report())
    return rc, out, rd


def damage_pass_with_items(rc, out, rd):
    (rd / f"{GDS}_{CELL}_full.lyrdb").write_text(report(("M1.a",)))
    return rc, out, rd


def damage_pass_line_on_exit_1(rc, out, rd):
    return 1, out, rd


def damage_item_undeclared(rc, out, rd):
    (rd / f"{GDS}_{CELL}_full.lyrdb").write_text(report(("M1.a",), cats=("M2.b",)))
    return rc, out, rd


def damage_counted_not_in_report(rc, out, rd):
    return rc, out.replace("Rule AFil.a: 0 error(s)", "Rule AFil.a: 3 error(s)"), rd


DAMAGES = [f for n, f in sorted(globals().items()) if n.startswith("damage_")]
# the reason each damage must be failed for
REASON = {"counted_not_in_report": "counted in the output but not in the report",
          "exception": "runner error: metal1 generated an exception",
          "exit_code": "run_drc.py exit 2",
          "item_undeclared": "not a declared rule",
          "no_end_line": "did not reach its end",
          "partial_report_left": "expected the one merged report",
          "pass_line_on_exit_1": "exit 1 without the runner's 'KLayout DRC Check Failed",
          "pass_with_items": "exit 0 (pass) but the report holds 1 item",
          "report_empty": "is not a report database",
          "report_missing": "found none",
          "report_no_categories": "holds no rule categories",
          "report_truncated": "is not a report database",
          "table_log_missing": "rule table 'main' did not complete",
          "table_not_completed": "rule table 'sg13g2_maximal' did not complete",
          "traceback": "unparsed runner line 1: Traceback",
          "unparsed_line": "unparsed runner line 8: Segmentation fault"}


@pytest.mark.parametrize("damage", DAMAGES, ids=lambda f: f.__name__[7:])
def test_a_run_that_did_not_finish_fails(damage, tmp_path):
    violations, problems = verdict(*damage(*finished_run(tmp_path)))
    assert any(REASON[damage.__name__[7:]] in p for p in problems), problems
    assert all(p.startswith("DRC run: ") for p in problems)


def damage_named_rules_differ(rc, out, rd):
    return rc, out.replace("{'M2.b'}", "{'M2.b', 'M1.a'}"), rd


def damage_named_rules_garbled(rc, out, rd):
    return rc, out.replace("{'M2.b'}", "{'M2.b'"), rd


def damage_fail_without_rule_list(rc, out, rd):
    return rc, "\n".join(ln for ln in out.splitlines() if "Violated rules" not in ln) + "\n", rd


@pytest.mark.parametrize("damage", [damage_named_rules_differ, damage_named_rules_garbled,
                                    damage_fail_without_rule_list, damage_report_empty,
                                    damage_table_not_completed],
                         ids=lambda f: f.__name__[7:])
def test_a_failing_run_that_did_not_finish_fails_as_such(damage, tmp_path):
    """A run with violations must also have finished: damage on top of a fail is a problem,
    not just more violations."""
    violations, problems = verdict(*damage(*finished_run(tmp_path, violated=("M2.b",))))
    assert problems, violations


STUB = """import sys, pathlib
run = pathlib.Path([a for a in sys.argv if a.startswith("--run_dir=")][0].split("=", 1)[1])
(run / "blk_blk_full.lyrdb").write_text("")
print("18-Dec-2026 03:43:57 | ERROR   | Violated rules are : set()")
sys.exit(1)
"""


def test_stub_runner_that_exits_1_after_an_empty_report_fails(tmp_path):
    """The whole path of run_drc with a stub in place of the kit's runner: it writes an empty
    report database and exits 1. It once read as clean."""
    assert os.access(lc.KPY, os.X_OK), f"{lc.KPY} not found"
    stub = tmp_path / "drc"
    stub.mkdir()
    (stub / "run_drc.py").write_text(STUB)
    gds = tmp_path / "blk.gds"
    gds.write_bytes(b"\0")
    r = lc.run_drc(gds, CELL, run_dir=tmp_path / "run", procs=1, drc_dir=stub)
    assert not r.ok
    assert any("is not a report database" in e for e in r.errors), r.summary()
    assert any("did not complete" in e for e in r.errors) and any("Total DRC Run time" in e for e in r.errors)


def test_missing_runner_fails(tmp_path):
    gds = tmp_path / "blk.gds"
    gds.write_bytes(b"\0")
    with pytest.raises(lc.ToolError, match="runner not found"):
        lc.run_drc(gds, CELL, procs=1, drc_dir=tmp_path)
