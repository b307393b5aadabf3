"""Planted-fault campaign (purse.faults): the fixed list of faults, each a deliberate test
bug under tests/faults/ applied to a copy of the product, and the verdict that counts a
fault as caught only when its check ran to its end and named what was planted.

The circuit faults (bandgap ratio device mis-sized, shorted trim-DAC unit cell) must fail
the trip rows of the DC bench while the clean design passes them; their DC runs are the
short campaign's (make benches-short), held here, never run again. The plain-binary
encoder is caught by the encoder testbench on the patched RTL (seconds). The layout and
LVS faults run in tests/test_layout.py and tests/test_top_layout.py on the same functions."""
import math
import os
import re

import pytest

from purse import campaign, faults, patches


def test_circuit_and_rtl_faults_caught(capsys):
    try:
        campaign.results(full=False)       # the fault runs are there, fresh, none failed
    except RuntimeError as e:
        pytest.fail(str(e))
    names = list(faults.CIRCUIT) + ["plain_binary"]
    rc = faults.main(["--only", ",".join(names)])
    out = capsys.readouterr().out
    print(out)
    assert f"{'clean':22} PASS" in out
    for n in names:
        assert f"{n:22} CAUGHT" in out, out
    assert rc == 0


def test_every_fault_file_is_on_the_fixed_list():
    """Each patch under tests/faults/ is a fault of the fixed list, a tool crash or a named
    regression; each fault of the list has its patch; each says first that it is a
    deliberate test bug."""
    files = {p.stem for p in patches.FAULTS.glob("*")}
    listed = set(faults.FAULTS) | set(faults.TOOL_FAULTS) | set(faults.REGRESSIONS)
    assert files == listed, (sorted(files - listed), sorted(listed - files))
    assert {p.suffix for p in patches.FAULTS.glob("*")} == {".patch"}
    for p in patches.FAULTS.glob("*.patch"):
        assert p.read_text().startswith(patches.MARK), p
    # the mission's faults, each caught by the check named for it
    want = {"bg_ratio": "dc", "dac_short_cell": "dc", "plain_binary": "rtl", "lay_size": "lvs",
            "lay_short": "lvs", "lay_open": "lvs", "lay_spacing": "drc", "lvs_wl_past_tolerance": "lvs",
            "lvs_ports_swapped": "lvs"}
    assert {n: faults.FAULTS[n].check for n in want} == want
    assert faults.FAULTS["lvs_wl_past_tolerance"].lvs_only and faults.FAULTS["lvs_ports_swapped"].lvs_only


def test_fault_is_planted_in_a_copy_only():
    before = open(f"{faults.bench_dc.NETDIR}/purse_sup3v3_bgcomp.spice").read()
    d = faults.faulted_netdir("bg_ratio")
    assert d.startswith(faults.OUT)
    after = open(f"{d}/purse_sup3v3_bgcomp.spice").read()
    assert after.count("npn13G2") == before.count("npn13G2") - 2
    assert "DELIBERATE TEST BUG" in after and "DELIBERATE TEST BUG" not in before
    assert open(f"{faults.bench_dc.NETDIR}/purse_sup3v3_bgcomp.spice").read() == before
    d = faults.faulted_netdir("dac_short_cell")
    text = open(f"{d}/purse_sup3v3_trimdac.spice").read()
    elements = [ln for ln in text.splitlines() if not ln.startswith("*")]
    assert "XU0 vs nref vs vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1" in elements
    assert not [ln for ln in elements if " s0 " in ln]


def test_unplantable_fault_is_an_error(tmp_path, monkeypatch):
    """A patch that no longer applies (its context garbled), a missing patch and an unmarked
    one each raise FaultSetupError: the fault check fails, it never passes."""
    good = patches.FAULTS / "bg_ratio.patch"
    bad = tmp_path / "faults"
    bad.mkdir()
    (bad / "bg_ratio.patch").write_text(good.read_text().replace(" XQL7 c1 e e vss", " XQL7 c1 e e vdd"))
    (bad / "dac_short_cell.patch").write_text(
        (patches.FAULTS / "dac_short_cell.patch").read_text().replace(patches.MARK, "A TEST BUG"))
    monkeypatch.setattr(patches, "FAULTS", bad)
    monkeypatch.setattr(faults, "OUT", str(tmp_path / "out"))
    for name, what in (("bg_ratio", "does not apply"), ("dac_short_cell", "does not start with"),
                       ("lay_size", "not found")):
        with pytest.raises(faults.FaultSetupError, match=what):
            faults.faulted_netdir(name)


def test_unknown_fault_name_exits_2():
    assert faults.main(["--only", "no_such_fault"]) == 2


# ---- the verdict: caught only when the check ran and named the planted fault ----

def rec(row, status, margin, lo=1.0, hi=1.0, n=1, n_nan=0):
    return {"row": row, "status": status, "margin": margin, "unit": "V", "lo_val": lo, "hi_val": hi,
            "n": n, "n_nan": n_nan}


def test_dc_verdict_needs_every_named_row_measured_and_failing():
    f = faults.FAULTS["dac_short_cell"]            # rows trip_fall_untrimmed and _process
    a, b = f.names
    both = {a: rec(a, "FAIL", -0.17), b: rec(b, "FAIL", -0.47)}
    assert faults.dc_verdict(f, both)[0]
    # one named row passing, in either position: not caught
    for r in f.names:
        recs = dict(both, **{r: rec(r, "PASS", 0.01)})
        assert not faults.dc_verdict(f, recs)[0], r
    # a row that failed because a sample could not be measured (NaN): not a catch
    for r in f.names:
        recs = dict(both, **{r: rec(r, "FAIL", float("-inf"), lo=math.nan, hi=math.nan, n_nan=1)})
        assert not faults.dc_verdict(f, recs)[0], r
        recs = dict(both, **{r: rec(r, "FAIL", float("-inf"), n=3, n_nan=1)})     # one die of three
        assert not faults.dc_verdict(f, recs)[0], r
    # a row missing from the report, or with no sample
    for r in f.names:
        assert not faults.dc_verdict(f, {k: v for k, v in both.items() if k != r})[0], r
        recs = dict(both, **{r: dict(rec(r, "MISSING", None, n=0), lo_val=None, hi_val=None)})
        assert not faults.dc_verdict(f, recs)[0], r


def test_report_verdict_needs_the_planted_name():
    f = faults.FAULTS["lvs_ports_swapped"]                 # two nets must be named
    hit = ["LVS: netlists don't match", "LVS net $4 vs CMPH: Mismatch", "LVS net cmp vs CMP: Mismatch"]
    assert faults.report_verdict(f, hit)[0]
    assert faults.report_verdict(f, list(reversed(hit)))[0]
    for drop in hit[1:]:                                   # one of the two named nets missing
        assert not faults.report_verdict(f, [h for h in hit if h != drop])[0], drop
    # a failure that names something else, or a run that did not end: not a catch
    assert not faults.report_verdict(f, ["LVS: netlists don't match", "LVS net vdd vs VDD: Mismatch"])[0]
    assert not faults.report_verdict(f, hit, ran_to_end=False)[0]
    assert not faults.report_verdict(f, [])[0]
    g = faults.FAULTS["lay_size"]
    assert faults.report_verdict(g, ["LVS device $20 vs MC1: MatchWithWarning"])[0]
    assert not faults.report_verdict(g, ["LVS device $20 vs MC10: MatchWithWarning"])[0]
    assert not faults.report_verdict(g, ["LVS device $20 vs MC2: MatchWithWarning"])[0]
    d = faults.FAULTS["lay_spacing"]
    assert faults.report_verdict(d, ["DRC M2.b at (1, 2) in c"])[0]
    assert not faults.report_verdict(d, ["DRC M2.a at (1, 2) in c", "DRC run: runner error: x"])[0]


def test_crash_in_a_fault_run_is_a_miss(monkeypatch, capsys):
    """A fault whose check crashes (any exception) is MISSED and fails the campaign."""
    def boom(name):
        raise OSError("the tool died")
    monkeypatch.setitem(faults.RUN, "rtl", boom)
    assert faults.main(["--only", "plain_binary"]) == 1
    out = capsys.readouterr().out
    assert f"{'plain_binary':22} MISSED  could not run: OSError: the tool died" in out


def test_rtl_fault_with_a_broken_testbench_is_a_miss(tmp_path, monkeypatch):
    """plain_binary through an encoder testbench that stops before its verdict: not caught."""
    class R:
        stdout, stderr, returncode = "FAIL encoder MGRAY: 31 mismatches\n", "ERROR: vvp crashed\n", 1
    monkeypatch.setattr(faults, "OUT", str(tmp_path))
    monkeypatch.setattr(faults, "iverilog_tb", lambda *a, **k: R)
    assert not faults.run_rtl("plain_binary")[0]
    R.stderr = ""
    assert faults.run_rtl("plain_binary")[0]


def test_one_fault_escaping_among_several_fails(monkeypatch, capsys):
    """Three faults, one of which its check misses (planted in the runner's result, in each
    position): the campaign fails and names that one, the others stay CAUGHT."""
    names = ["lay_size", "lay_open", "lay_spacing"]
    for missed in names:
        def fake(name, missed=missed):
            return name != missed, f"planted verdict for {name}"
        monkeypatch.setitem(faults.RUN, "lvs", fake)
        monkeypatch.setitem(faults.RUN, "drc", fake)
        assert faults.main(["--only", ",".join(names)]) == 1
        out = capsys.readouterr().out
        for n in names:
            assert f"{n:22} {'MISSED' if n == missed else 'CAUGHT'}" in out, out
        assert out.rstrip().endswith("faults: FAILED")


def test_product_holds_no_fault_switch():
    """No file of a block carries a fault switch: no ENCODING parameter in the RTL, no
    `fault=` option of the layout generators (their `default=` arguments aside)."""
    hits = []
    for p in sorted(patches.ROOT.glob("blocks/**/*")):
        if p.is_file() and p.suffix in (".v", ".sv", ".vh", ".py", ".spice", ".tcl", ".mk", ".sdc", ".sh"):
            for n, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
                if "ENCODING" in line or re.search(r"\bfault\s*=", line):
                    hits.append(f"{p.relative_to(patches.ROOT)}:{n}: {line.strip()}")
    assert not hits, "\n".join(hits)
