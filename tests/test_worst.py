"""Every worst / least / greatest value the benches judge or report, on planted inputs without
the simulator (issue 32): unequal inputs in both orders (a min and a max that change places
fail here), one planted item failing among passing ones at each position, and garbled input
(a missing reading, an aborted run, an empty or non-finite waveform) that must fail its row,
never read as 0, skipped or dropped. The V_CE gate (row vce_max): one hot npn13G2 among cool
ones, first, middle and last, must be the one reported and fail the row.
Run: build/venv/bin/python -m pytest tests/test_worst.py
"""
import itertools
import json
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest
import yaml

from conftest import ROOT
from purse import (bench_dc, bench_full, bench_osc, bench_ramp, characterise, check, ngspice, ramp,
                   spec as specmod)

SPEC = specmod.load(os.path.join(ROOT, "spec", "purse_sup3v3.yaml"))
VCE_LIM = SPEC["rows"]["vce_max"]["max"]
COOL, HOT = 0.62, VCE_LIM + 0.1
NAN = float("nan")
POSITIONS = ("first", "middle", "last")


def status(records, row, corner="mos_tt"):
    """check.py's verdict on the records of one row at one corner."""
    recs = [r for r in check.evaluate(SPEC, {"measurements": records}, only=[row]) if r["corner"] == corner]
    return recs[0]["status"]


def hot_at(pos, n):
    return {"first": 0, "middle": n // 2, "last": n - 1}[pos]


def is_nan(x):
    return isinstance(x, float) and math.isnan(x)


# ------------------------------------------------------------------ bench_dc
def test_dc_session_vce_missing_reading_is_nan_never_0():
    assert bench_dc.session_vce({"vcemax": 0.71, "vcebad": 0.0}) == 0.71
    for r in ({}, {"_sim_error": "simulator error: exit 1"}, {"vcebad": 0.0}, {"vcemax": 0.71},
              {"vcemax": 0.71, "vcebad": 1.0}, {"vcemax": 0.0, "vcebad": 0.0}, {"vcemax": NAN, "vcebad": 0.0}):
        assert is_nan(bench_dc.session_vce(r)), r


def test_dc_fold_vce_both_orders_and_missing_at_each_position():
    vals = [0.61, 0.93, 0.70]
    for perm in itertools.permutations(vals):
        assert bench_dc.fold_vce(list(perm)) == 0.93, perm
    for pos in POSITIONS:
        xs = [0.6] * 5
        xs[hot_at(pos, 5)] = NAN
        assert is_nan(bench_dc.fold_vce(xs)), pos
    assert is_nan(bench_dc.fold_vce([]))


def test_dc_sweep_complete_only_over_the_whole_span():
    ok = {"vcemax": 0.7, "vcebad": 0.0, "vce_vlo": 0.0, "vce_vhi": bench_dc.V_TOP}
    assert bench_dc.sweep_complete(ok)
    for bad in ({"vce_vlo": -1.0}, {"vce_vhi": -1.0}, {"vce_vhi": 3.0}, {"vce_vlo": 1.2}, {"vcebad": 2.0},
                {"vcemax": 0.0}):
        assert not bench_dc.sweep_complete(dict(ok, **bad)), bad
    for key in ("vce_vlo", "vce_vhi", "vcemax", "vcebad"):
        assert not bench_dc.sweep_complete({k: v for k, v in ok.items() if k != key}), key


def test_dc_vce_cover_of_sweep_and_ramp_both_orders():
    """The DC sweep from the top that stopped at 1.4 V and the ramp 0..1.5 V cover the span in
    either order; a gap just wider than the tolerance between them does not (either order), nor
    a ramp that read no V_CE, nor a set with a session that read nothing, nor none."""
    def s(lo, hi, **kw):
        return dict({"vcemax": 0.7, "vcebad": 0.0, "vce_vlo": lo, "vce_vhi": hi}, **kw)
    top, tol = bench_dc.V_TOP, bench_dc.COVER_TOL
    sweep, ramp = s(1.4, 3.66), s(0.0, 1.5)
    assert bench_dc.covers([sweep, ramp]) and bench_dc.covers([ramp, sweep])
    for gap in (s(0.0, 1.4 - 1.5 * tol),):
        assert not bench_dc.covers([sweep, gap]) and not bench_dc.covers([gap, sweep])
    assert bench_dc.covers([sweep, s(0.0, 1.4 - 0.5 * tol)])          # inside the tolerance
    assert not bench_dc.covers([sweep, s(0.0, 1.5, vcebad=1.0)])
    assert not bench_dc.covers([s(0.0, 1.5), s(1.4, top - 2 * tol)])  # short of the top
    assert not bench_dc.covers([sweep, s(0.0, 1.5), {"vcemax": 0.7, "vcebad": 0.0}])
    assert not bench_dc.covers([])


def test_dc_first_point_both_orders():
    """The trip at 27 C from the first points of the sweeps: the largest reached (both orders; a
    min would fail), a sweep that missed it (-1) in either position takes the other, none -> -1,
    two readings of one op apart by more than the row's resolution -> -1 (either order)."""
    assert bench_dc.first_point([2.99990, 3.00020]) == 3.00020
    assert bench_dc.first_point([3.00020, 2.99990]) == 3.00020
    assert bench_dc.first_point([-1.0, 2.9999]) == 2.9999 == bench_dc.first_point([2.9999, -1.0])
    assert bench_dc.first_point([-1.0, -1.0]) == -1.0 and bench_dc.first_point([]) == -1.0
    assert bench_dc.first_point([2.9990, 3.0000]) == -1.0 == bench_dc.first_point([3.0000, 2.9990])


def _ngspice_vce_fold(path, vals, missing=()):
    """Run vce_update's lines in ngspice on op values vals (vce<i> = v(n<i>)); `missing`: HBT
    indices whose vector is never made (a wrong node name)."""
    lines = ["* vce_update", *(f"V{i} n{i} 0 {v}\nR{i} n{i} 0 1k" for i, v in enumerate(vals)), ".control",
             "set noaskquit", "setplot const", "let mm = 0", "let vcemax = 0", "let vcebad = 0", "op"]
    lines += [f"let vce{i} = v(n{i})" if i not in missing else f"let vce{i} = v(nowhere{i})"
              for i in range(len(vals))]
    lines += [bench_dc.vce_update(len(vals)), 'echo "MEAS vcemax=$&vcemax"', 'echo "MEAS vcebad=$&vcebad"',
              ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    return ngspice.parse(p.stdout)


def test_dc_vce_update_running_max_in_ngspice_hot_hbt_each_position(tmp_path):
    """vce_update's running max in ngspice itself: the hot HBT first, middle or last is the
    maximum (a min would give the cool value), and an HBT whose V_CE vector is missing is
    counted (vcebad), so session_vce reads the session as missing instead of skipping it."""
    assert shutil.which("ngspice"), "ngspice must be on PATH (make tools)"
    for pos in POSITIONS:
        vals = [COOL] * 5
        vals[hot_at(pos, 5)] = HOT
        r = _ngspice_vce_fold(tmp_path / 'v.cir', vals)
        assert r["vcemax"] == pytest.approx(HOT) and r["vcebad"] == 0, (pos, r)
        assert bench_dc.session_vce(r) == pytest.approx(HOT)
        # the hot HBT's vector missing: counted, and the session's V_CE is missing (NaN)
        r = _ngspice_vce_fold(tmp_path / 'v.cir', vals, missing=(hot_at(pos, 5),))
        assert r["vcebad"] == 1 and r["vcemax"] == pytest.approx(COOL), (pos, r)
        assert is_nan(bench_dc.session_vce(r))


def test_vce_unique_keeps_one_hbt_per_node_pair_in_either_order(tmp_path):
    """HBTs on the same collector and emitter share one V_CE: vce_unique keeps the first of each
    pair in list order, every pair kept (either order of the list), and ngspice's running maximum
    over the kept ones is the maximum over all, the hot pair first, middle or last."""
    from purse import hier
    hb = [("q0", "a", "0"), ("q1", "b", "e"), ("q2", "a", "0"), ("q3", "c", "0"), ("q4", "b", "e")]
    assert hier.vce_unique(hb) == [hb[0], hb[1], hb[3]]
    assert hier.vce_unique(hb[::-1]) == [hb[4], hb[3], hb[2]]
    assert {(c, e) for _, c, e in hier.vce_unique(hb)} == {(c, e) for _, c, e in hb}
    for pos in POSITIONS:
        vals = [COOL] * 3
        vals[hot_at(pos, 3)] = HOT
        r = _ngspice_vce_fold(tmp_path / "u.cir", vals)
        assert r["vcemax"] == pytest.approx(HOT), pos


HBTS = [(f"xcore.xq{i}", f"c{i}", f"e{i}") for i in range(4)]
TEMPS = (-40, 27, 125)


# the trim search's channel currents at the threshold: 8 nA units, fine LSB 0.25 nA, the balance
# 0.1 LSB above 9 units + fine 24 (bench_dc.sar_code: code 600)
SERVO_READ = dict({f"sp_u{k}": 8e-9 for k in range(16)}, **{f"sp_f{b}": 0.25e-9 * 2 ** b for b in range(6)},
                  sp_sref=1.65, sp_o1=1.65 + (9 * 8e-9 + 24.1 * 0.25e-9 - 16 * 8e-9 - 63 * 0.25e-9) / 2e-7)


def _fake_dc(monkeypatch, vce=lambda k: COOL, fail=(), incomplete=(), bad=()):
    """bench_dc.measure_split with ngspice replaced: session k (1-based, in the bench's order)
    reads V_CE vce(k); sessions in `fail` raise SimError, the sweeps in `incomplete` stop at 3.0 V
    (every quasi-static retry too), those in `bad` leave an HBT unread (vcebad 1)."""
    calls, stuck = [], [False]

    def run(text, workdir, name):
        k = len(calls) + 1
        calls.append(text)
        if k in fail:
            raise ngspice.SimError(f"{name}: ngspice exit 1, 0 measurements")
        r = {"vcemax": vce(k), "vcebad": 1.0 if k in bad else 0.0}
        if "alter Gservo gain" in text:     # the trim search's operating point: code 600 (T 9, F 24)
            r.update(SERVO_READ, mid_fall=3.01, c0_fall=2.6, cmax_fall=3.5)
            for st in bench_dc.ENROL_STATES:
                r[f"{st}_T27"] = 2.8 if st.endswith("_lo") else 4.1
        elif "dc temp" in text:
            for kind, x in (("fall", 3.0), ("rise", 3.09)):
                for t in (-40, 125):
                    for i in range(len(bench_dc.temp_points(t))):
                        r[f"{kind}_to{bench_dc._tn(t)}_{i}"] = x
            for st in bench_dc.ENROL_STATES:
                for t in (-40, 125):
                    for i in range(len(bench_dc.temp_points(t))):
                        r[f"{st}_to{bench_dc._tn(t)}_{i}"] = 2.8 if st.endswith("_lo") else 4.1
        elif bench_dc.VCE_SWEEP in text or "tran 2u" in text:
            if bench_dc.VCE_SWEEP in text:  # a new temperature's sweep; its ramps follow it
                stuck[0] = k in incomplete
            r.update(vce_vlo=0.0, vce_vhi=3.0 if stuck[0] else bench_dc.V_TOP)
        elif 'MEAS x=' in text:
            r["x"] = 3.0
        return r

    monkeypatch.setattr(bench_dc.ngspice, "run", run)
    monkeypatch.setattr(bench_dc.ngspice, "render", lambda text, *a, **k: text)
    return calls


def _dc_vce_records(m):
    return [r for r in bench_dc.rows("mos_tt", m, TEMPS) if r["row"] == "vce_max"]


def test_dc_one_hot_session_is_the_worst_at_each_position(monkeypatch, tmp_path):
    """Five sessions (trim search, trips, V_CE sweeps at -40, 27, 125 C): one hot one first,
    middle or last gives vce_max and fails the row; all cool passes."""
    calls = _fake_dc(monkeypatch)
    m = bench_dc.measure_split({}, TEMPS, str(tmp_path), "t", [], HBTS)
    assert len(calls) == 5 and m["vce_max"] == COOL and "vce_missing" not in m
    assert status(_dc_vce_records(m), "vce_max") == "PASS"
    for pos in POSITIONS:
        k_hot = {"first": 1, "middle": 3, "last": 5}[pos]
        _fake_dc(monkeypatch, vce=lambda k: HOT if k == k_hot else COOL)
        m = bench_dc.measure_split({}, TEMPS, str(tmp_path), "t", [], HBTS)
        assert m["vce_max"] == HOT, pos
        assert status(_dc_vce_records(m), "vce_max") == "FAIL", pos


def test_dc_simulator_error_or_missing_vce_fails_the_row(monkeypatch, tmp_path):
    """A session that fails (SimError: the trips), a sweep that stops part-way at every retry, or
    a session with an HBT unread: vce_max is NaN (never 0, never the other sessions' max), the
    row fails, and the conditions name the session."""
    for kw, what in (({"fail": (2,)}, "simulator error"), ({"incomplete": (4,)}, "did not cover"),
                     ({"bad": (2,)}, "no V_CE")):
        _fake_dc(monkeypatch, **kw)
        m = bench_dc.measure_split({}, TEMPS, str(tmp_path), "t", [], HBTS)
        assert is_nan(m["vce_max"]) and what in m["vce_missing"], (kw, m.get("vce_missing"))
        recs = _dc_vce_records(m)
        assert status(recs, "vce_max") == "FAIL", kw
        assert any(is_nan(r["value"]) and "NOT measured" in r["conditions"] for r in recs), kw
    # the failed trips session: its trip rows fail too (the fresh ops at -40 / 125 C stand in
    # for the sweeps' ends; 27 C had no reading)
    _fake_dc(monkeypatch, fail=(2,))
    m = bench_dc.measure_split({}, TEMPS, str(tmp_path), "t", [], HBTS)
    out = bench_dc.rows("mos_tt", m, TEMPS)
    assert is_nan(next(r for r in out if r["row"] == "trip_fall" and ", 27 C," in r["conditions"])["value"])


def test_dc_incomplete_dc_sweep_retried_by_the_ramp(monkeypatch, tmp_path):
    """The open-loop DC sweep at -40 C stops at 3.0 V: the quasi-static ramp is run and read
    (the retried attempt's failure does not fail the row when the ramp covers the span)."""
    calls = _fake_dc(monkeypatch)
    real = bench_dc.ngspice.run

    def run(text, workdir, name):
        r = real(text, workdir, name)
        if bench_dc.VCE_SWEEP in text and len(calls) == 3:
            r["vce_vhi"] = 3.0
        return r
    monkeypatch.setattr(bench_dc.ngspice, "run", run)
    m = bench_dc.measure_split({}, TEMPS, str(tmp_path), "t", [], HBTS)
    assert m["vce_qs_Tm40"] == bench_dc.QS_TMAX[0] and m["vce_max"] == COOL and "vce_missing" not in m


def test_dc_sweep_stopped_low_is_completed_by_a_short_ramp(monkeypatch, tmp_path):
    """The DC sweep at -40 C reads VDD 3.66 V down to 1.4 V: a ramp 0..1.5 V covers the rest and the
    row is measured over both (the record names both); a ramp that stops at 1.2 V at every tmax
    leaves a gap: the row is NaN, naming the session."""
    for ramp_hi, ok in ((None, True), (1.2, False)):
        calls = _fake_dc(monkeypatch)
        real = bench_dc.ngspice.run

        def run(text, workdir, name):
            r = real(text, workdir, name)
            if bench_dc.VCE_SWEEP in text and len(calls) == 3:
                r.update(vce_vlo=1.4, vce_vhi=3.66)
            elif "tran 2u" in text:
                r.update(vce_vlo=0.0, vce_vhi=ramp_hi or 1.5)
            return r
        monkeypatch.setattr(bench_dc.ngspice, "run", run)
        m = bench_dc.measure_split({}, TEMPS, str(tmp_path), "t", [], HBTS)
        if ok:
            assert m["vce_qs_to_Tm40"] == 1.5 and m["vce_qs_Tm40"] == bench_dc.QS_TMAX[0]
            assert "PWL(0 0 " in calls[3] and " 1.5)" in calls[3] and "uic" not in calls[3]
            assert m["vce_max"] == COOL and "vce_missing" not in m
            cond = next(r["conditions"] for r in _dc_vce_records(m) if "-40 C" in r["conditions"])
            assert "3.660..1.400" in cond and "quasi-static ramp VDD 0..1.5 V" in cond, cond
        else:
            assert m["vce_qs_Tm40"] == bench_dc.QS_TMAX[-1] and is_nan(m["vce_sweep_Tm40"])
            assert is_nan(m["vce_max"]) and "did not cover" in m["vce_missing"]


def test_dc_trim_search_by_the_channel_currents(monkeypatch, tmp_path):
    """The trim search's code from the channel currents at the threshold (bench_dc.sar_code, the
    controller's SAR), in the bench as in the arithmetic; the deck tries the servo references in
    order; no converged attempt is a simulator error, never a code."""
    calls = _fake_dc(monkeypatch)
    m = bench_dc.measure_split({}, TEMPS, str(tmp_path), "t", [], HBTS)
    assert m["code_trim"] == 600.0 and m["sar_op_failed"] == 0.0, m["code_trim"]
    assert 0.05 < m["sar_margin_lsb"] < 0.15, m["sar_margin_lsb"]
    text = calls[0]
    at = [text.index(f"alter Vsref dc = {v}") for v in bench_dc.SERVO_VREF]
    assert at == sorted(at) and "alter Eloop gain = 0" in text and f"alter Vb dc = {bench_dc.V_TARGET}" in text
    assert text.index("alter Eloop gain = -1") > at[-1] and "alter Gservo gain = 0" in text

    def run(text, workdir, name):
        return {"vcemax": COOL, "vcebad": 0.0}       # no attempt converged: no sp_ readings
    monkeypatch.setattr(bench_dc.ngspice, "run", run)
    with pytest.raises(bench_dc.ngspice.SimError, match="did not converge at any servo reference"):
        bench_dc.measure_split({}, TEMPS, str(tmp_path), "t", [], HBTS)


def test_dc_servo_currents_sense_and_missing_readings():
    """need = the channels' sum + the servo's sink current: o1 above sref adds, below subtracts;
    a missing or non-numeric reading gives None, never a number."""
    u, f, need = bench_dc.servo_currents(dict(SERVO_READ, sp_o1=1.65 + 0.5))
    assert need == pytest.approx(sum(u) + sum(f) + 0.5 * bench_dc.SERVO_G)
    assert bench_dc.servo_currents(dict(SERVO_READ, sp_o1=1.65 - 0.5))[2] < sum(u) + sum(f) < need
    for key in ("sp_u3", "sp_f5", "sp_o1", "sp_sref"):
        r = dict(SERVO_READ)
        del r[key]
        assert bench_dc.servo_currents(r) is None, key
        assert bench_dc.servo_currents(dict(SERVO_READ, **{key: float("nan")})) is None, key


def test_dc_sar_code_follows_the_controller_and_its_least_margin_both_orders():
    """Units of 64 fine LSB: the balance 0.1 LSB above 9 units + fine 24 gives code 600 with its
    closest decision the last fine trial (24: 0.1 LSB); 0.3 LSB above 8 units gives 512 with its
    closest the coarse trial T = 8 (0.3 LSB), early: the margin is the least distance either way.
    With channels of random positive currents (mismatched, the fine DAC not monotonic) the code
    is the largest whose state's current lies below the balance, as it must be for a SAR over
    channels that only add current."""
    units, fine = [64.0] * 16, [float(2 ** b) for b in range(6)]
    code, margin = bench_dc.sar_code(units, fine, 64 * 9 + 24.1)
    assert code == 600 and margin == pytest.approx(0.1)
    code, margin = bench_dc.sar_code(units, fine, 64 * 8 + 0.3)
    assert code == 512 and margin == pytest.approx(0.3)
    rng = np.random.default_rng(5)
    for _ in range(50):
        u = list(rng.uniform(40, 90, 16))
        f = [2 ** b * x for b, x in enumerate(rng.uniform(0.7, 1.3, 6))]
        need = rng.uniform(0, sum(u) + sum(f))
        cur = lambda c: sum(u[:min(c // 64, 16)]) + bench_dc.fine_current(f, c % 64)
        best = max([c for c in range(64 * 16 + 64) if cur(c) < need], default=0)
        assert bench_dc.sar_code(u, f, need)[0] == best


def _reach_read(units, fine, a, b):
    """reach_servo_lines' readings for channel currents `units`, `fine` (the same at every supply)
    and a balance need(V) = a + b V: each op's o1 makes the servo's share of need."""
    r = {}
    for end, vs in bench_dc.REACH_V.items():
        cells, bits = bench_dc.REACH_CHANNELS[end]
        on = sum(units[c] for c in cells) + sum(fine[x] for x in bits)
        for i, v in enumerate(vs):
            pre = f"r{end}{i}"
            r.update({f"{pre}_u{k}": units[k] for k in range(16)}, **{f"{pre}_f{x}": fine[x] for x in range(6)})
            r.update({f"{pre}_sref": 1.65, f"{pre}_o1": 1.65 + (a + b * v - on) / bench_dc.SERVO_G})
    return r


def test_dc_reach_estimates_and_missing_reading():
    """With a balance linear in VDD the estimate is each state's trip exactly: (I_state - a) / b,
    at both ends; a missing reading gives None."""
    rng = np.random.default_rng(3)
    units, fine = list(rng.uniform(6e-9, 10e-9, 16)), [0.25e-9 * 2 ** x for x in range(6)]
    a, b = -150e-9, 80e-9
    est = bench_dc.reach_estimates(_reach_read(units, fine, a, b))
    for st, (cells, f) in bench_dc.ENROL_STATES.items():
        want = (sum(units[c] for c in cells) + bench_dc.fine_current(fine, f) - a) / b
        assert est[st] == pytest.approx(want, abs=1e-9), st
    r = _reach_read(units, fine, a, b)
    del r["rhi1_u7"]
    assert bench_dc.reach_estimates(r) is None


def test_dc_reach_candidates_extremes_both_orders_and_window():
    """lo: the largest estimate and those within REACH_WINDOW below it; hi: the smallest and those
    within the window above it; either order of the groups; a state just outside the window is
    not a candidate; a non-numeric estimate makes every state one."""
    w_lo, w_hi = bench_dc.REACH_WINDOW["lo"], bench_dc.REACH_WINDOW["hi"]
    for lo, hi in (((2.80, 2.85, 2.70, 2.85 - 0.9 * w_lo), (4.30, 4.10, 4.10 + 0.9 * w_hi, 4.5)),
                   ((2.85 - 0.9 * w_lo, 2.70, 2.85, 2.80), (4.5, 4.10 + 0.9 * w_hi, 4.10, 4.30))):
        est = dict({f"g{g}_lo": x for g, x in enumerate(lo)}, **{f"g{g}_hi": x for g, x in enumerate(hi)})
        got = bench_dc.reach_candidates(est)
        want = [st for st in bench_dc.ENROL_STATES if st.endswith("_lo") and est[st] >= 2.85 - w_lo
                or st.endswith("_hi") and est[st] <= 4.10 + w_hi]
        assert got == want and len(got) == 4, got
        est2 = dict(est, **{[st for st in est if st.endswith("_lo") and est[st] == 2.80][0]: 2.85 - 1.1 * w_lo})
        assert len(bench_dc.reach_candidates(est2)) == 4
    assert bench_dc.reach_candidates(dict(est, g1_hi=float("nan"))) == list(bench_dc.ENROL_STATES)


def test_dc_die_reach_measures_the_extremes_and_falls_back(monkeypatch, tmp_path):
    """A Monte Carlo die (light, reach at 27 C): the states near each end's extreme are measured by
    closed-loop ops, the others keep their estimates (named in reach_estimated and marked '~' in the
    rows); a measured state further from its estimate than half the window makes the bench measure
    every other state by its op too."""
    est = {"g0_lo": 2.80, "g1_lo": 2.85, "g2_lo": 2.7, "g3_lo": 2.8495,
           "g0_hi": 4.3, "g1_hi": 4.1, "g2_hi": 4.105, "g3_hi": 4.5}
    for off, want_ops in ((0.0, {"g1_lo", "g3_lo", "g1_hi", "g2_hi"}), (0.6e-3, set(est))):
        calls = []
        monkeypatch.setattr(bench_dc, "reach_estimates", lambda r: dict(est))

        def run(text, workdir, name):
            calls.append(text)
            r = {"vcemax": COOL, "vcebad": 0.0}
            if "alter Gservo gain" in text:
                r.update(SERVO_READ, mid_fall=3.01)
            for st in est:
                if f'echo "MEAS {st}_T27=' in text:
                    r[f"{st}_T27"] = est[st] + (off if st == "g1_lo" else 0.0)
            if "MEAS fall_T27" in text:
                r.update(fall_T27=3.0, rise_T27=3.09)
            return r
        monkeypatch.setattr(bench_dc.ngspice, "run", run)
        monkeypatch.setattr(bench_dc.ngspice, "render", lambda text, *a, **k: text)
        m = bench_dc.measure_split({}, (27,), str(tmp_path), "t", [], HBTS, light=True, reach_trim=True)
        ops = {st for st in est if any(f'echo "MEAS {st}_T27=' in c for c in calls)}
        assert ops == want_ops, ops
        if not off:
            assert set(m["reach_estimated"].split()) == set(est) - want_ops and "reach_fallback" not in m
            rec = {r["row"]: r for r in bench_dc.rows("mc_die", m, (27,), bench="mc_trip")}
            assert rec["enrol_vdd_range_lo"]["value"] == 2.85 and rec["enrol_vdd_range_hi"]["value"] == 4.1
            assert "~2.8000" in rec["enrol_vdd_range_lo"]["conditions"]
            assert "~4.1000" not in rec["enrol_vdd_range_hi"]["conditions"]
        else:
            assert "g1_lo" in m["reach_fallback"] and "reach_estimated" not in m
            assert len(calls) == 3, len(calls)


def test_dc_reach_of_a_process_corner_is_group_0_and_of_a_die_every_group(monkeypatch, tmp_path):
    """At a process corner (no mismatch) the bench sweeps group 0's two reach states and says so in
    the rows; a corner of Monte Carlo role sweeps all eight."""
    for role, want in (("extreme", {"g0_lo", "g0_hi"}), ("montecarlo", set(bench_dc.ENROL_STATES))):
        calls = _fake_dc(monkeypatch)
        m = bench_dc.measure_split({"role": role}, TEMPS, str(tmp_path), "t", [], HBTS)
        swept = {st for st in bench_dc.ENROL_STATES if any(f"MEAS {st}_to" in c for c in calls)}
        assert swept == want, (role, swept)
        rec = [r for r in bench_dc.rows("mos_tt", m, TEMPS) if r["row"] == "enrol_vdd_range_lo"]
        assert len(rec) == 3 and all(r["value"] == 2.8 for r in rec)
        assert all(("group 0 alone" in r["conditions"]) == (role == "extreme") for r in rec)


def test_dc_trim_search_op_without_convergence_fails_the_trimmed_rows():
    m = {"code_trim": 600.0, "mid_fall": 3.0, "vce_max": 0.7, "sar_op_failed": 1.0}
    for t in (27,):
        m.update({f"fall_T{t}": 3.0, f"rise_T{t}": 3.09})
    out = bench_dc.rows("mos_tt", m, (27,))
    for row in ("trip_fall", "trip_rise", "trip_accuracy", "hysteresis"):
        rec = next(r for r in out if r["row"] == row)
        assert is_nan(rec["value"]) and "trim search" in rec["conditions"], row
    assert status(out, "trip_fall") == "FAIL"
    assert status(bench_dc.rows("mos_tt", dict(m, sar_op_failed=0.0), (27,)), "trip_fall") == "PASS"


# ------------------------------------------------------------------ bench_full
def _vce_wave(n, hot=None, t_hot=None, ns=50):
    t = np.linspace(0, 1e-3, ns)
    d = {"time": t, "v(vdd)": np.linspace(0, 3.6, ns), "_options": "opts"}
    for i in range(n):
        d[f"vce{i}"] = np.full(ns, COOL) + 0.01 * np.sin(np.arange(ns) + i)
    if hot is not None:
        d[f"vce{hot}"] = d[f"vce{hot}"].copy()
        d[f"vce{hot}"][t_hot] = HOT
    return d


def test_full_vce_gate_hot_hbt_each_position_both_orders():
    """bench_full's argmax over HBTs and samples: the hot HBT first, middle or last, early or
    late in the run, is the one reported (its instance, time and VDD) and fails the row."""
    hb = [(f"xdut.x{i}.q", "c", "e") for i in range(7)]
    base = {"corner": "mos_tt"}
    rec = bench_full.vce_record(base, _vce_wave(7), hb, "qs", "w")
    assert rec["value"] < VCE_LIM and status([rec], "vce_max") == "PASS"
    for pos in POSITIONS:
        for j in (3, 46):                      # the hot sample early, then late
            k = hot_at(pos, 7)
            d = _vce_wave(7, hot=k, t_hot=j)
            assert bench_full.worst_vce(d, 7) == (HOT, k, j), (pos, j)
            rec = bench_full.vce_record(base, d, hb, "qs", "w")
            assert rec["value"] == round(HOT, 4) and f"worst {hb[k][0]} at t={d['time'][j] * 1e6:.2f} us" \
                in rec["conditions"], (pos, rec)
            assert status([rec], "vce_max") == "FAIL"


def test_full_vce_garbled_input_fails():
    """A missing vce column, empty data, unequal lengths, a NaN sample, no HBT: ValueError in
    worst_vce, and vce_record makes a NaN record (the row fails), never 0 or a skipped HBT."""
    hb = [(f"xdut.x{i}.q", "c", "e") for i in range(3)]
    d = _vce_wave(3, hot=2, t_hot=5)
    garbled = [{k: v for k, v in d.items() if k != "vce2"},                  # the hot HBT's column missing
               dict(d, **{f"vce{i}": np.array([]) for i in range(3)}),       # empty
               dict(d, vce1=d["vce1"][:-1]),                                  # unequal length
               dict(d, vce0=np.where(np.arange(50) == 7, np.nan, d["vce0"]))]  # a NaN sample
    for g in garbled:
        with pytest.raises(ValueError):
            bench_full.worst_vce(g, 3)
        rec = bench_full.vce_record({"corner": "mos_tt"}, g, hb, "qs", "w")
        assert is_nan(rec["value"]) and "NOT measured" in rec["conditions"]
        assert status([rec], "vce_max") == "FAIL"
    with pytest.raises(ValueError):
        bench_full.worst_vce(d, 0)


def test_full_lowest_both_orders_and_dips():
    """vdd_rst_hold's 'lowest VDD above which rst_n is held': the same on a rising and a falling
    VDD (a first-good-after-last-bad rule gives 0.8 V on the falling one, where 0.9 V failed),
    and a failing sample on a dip's way down counts."""
    v = np.array([0.7, 0.8, 0.9, 3.3])
    ok = np.array([True, True, False, True])                  # not held at 0.9 V
    assert bench_full.lowest(v, ok) == 3.3
    assert bench_full.lowest(v[::-1], ok[::-1]) == 3.3
    ok = np.array([False, True, True, True])                  # not held at 0.7 V
    assert bench_full.lowest(v, ok) == 0.8 == bench_full.lowest(v[::-1], ok[::-1])
    assert bench_full.lowest(v, np.ones(4, bool)) == 0.7 == bench_full.lowest(v[::-1], np.ones(4, bool))
    # dip 3.3 -> 0 -> 3.3: rst_n up at 0.95 V on the way down, held on the way up below that
    vd = np.array([0.0, 0.5, 1.0, 3.3, 0.95, 0.5, 0.0, 0.6, 0.96, 3.3])
    okd = np.array([True, True, True, True, False, True, True, True, True, True])
    assert bench_full.lowest(vd, okd) == 0.96
    assert bench_full.lowest(vd[::-1], okd[::-1]) == 0.96
    # failing at the top VDD, or garbled input: NaN
    assert is_nan(bench_full.lowest(v, np.array([True, True, True, False])))
    for a, b in ((np.array([]), np.array([], bool)), (v, ok[:3]), (np.array([0.7, np.nan, 0.9, 3.3]), ok),
                 (v, np.array([0.0, 1.0, 1.0, 1.0]))):
        assert is_nan(bench_full.lowest(a, b))


def _scenario_wave(sc, n_hbt, pbias=True):
    t = np.linspace(0, sc["tstop"], 4001)
    tp, vp = zip(*sc["pwl"])
    vdd = np.interp(t, tp, vp)
    d = {"time": t, "v(vdd)": vdd, "idd": np.full_like(t, 1.0e-6), "v(rst_n)": np.zeros_like(t),
         "v(good)": np.where(vdd > 3.1, 1.2, 0.0), "v(cmp)": np.full_like(t, 1.2), "v(vddl)": np.full_like(t, 1.2),
         "v(xdut.pbias)": vdd - 0.6, "_options": "planted", "_runtime": 1.0, "_failed_options": []}
    for i in range(n_hbt):
        d[f"vce{i}"] = COOL * vdd / 3.6
    if "i(Vctrl_m)" in sc.get("vecs", ""):           # the iq scenario: the controller's load on vddl
        d["i(Vctrl_m)"] = np.full_like(t, 0.5e-6)
    return d


def _full_measure(monkeypatch, tmp_path, aborted=(), garble=None):
    def run_tran(name, sc, corner, work, hb, corner_name=None):
        if name in aborted:
            return {"_error": [f"{name}: opts, tmax 1e-06: timestep too small; time = 3.2e-05"], "_runtime": 1.0}
        d = _scenario_wave(sc, len(hb))
        if garble and name == garble:
            d.pop("vce1")
        return d
    monkeypatch.setattr(bench_full, "run_tran", run_tran)
    monkeypatch.setattr(bench_full, "ROOT", str(tmp_path))
    return bench_full.measure("mos_tt", str(tmp_path / "out"), workers=1)[1]["measurements"]


def test_full_aborted_transient_fails_its_rows_never_dropped(monkeypatch, tmp_path):
    """An aborted scenario (the dip; the iq hold) leaves one NaN record for each row it feeds,
    naming its bench and the abort, and those rows fail at the corner; a clean run passes them."""
    rows = ["vdd_rst_hold", "vce_max", "iq_3v3", "iq_3v6"]
    clean = _full_measure(monkeypatch, tmp_path)
    assert all(math.isfinite(m["value"]) for m in clean)
    assert {r: status(clean, r) for r in rows} == {r: "PASS" for r in rows}
    for sc, its in (("dip", ["vdd_rst_hold", "vce_max", "good_rise_vdd", "good_fall_vdd"]),
                    ("iq", ["iq_3v3", "iq_3v6", "vce_max", "good_rise_vdd", "good_fall_vdd"])):
        meas = _full_measure(monkeypatch, tmp_path, aborted=(sc,))
        nan = [m for m in meas if is_nan(m["value"])]
        assert sorted(m["row"] for m in nan) == sorted(its), sc
        assert all(m["bench"] == f"full/tran.cir:{sc}" and "aborted" in m["conditions"]
                   and "timestep too small" in m["conditions"] for m in nan), sc
        for row in its:
            assert status(meas, row) == "FAIL", (sc, row)


def test_full_missing_vce_column_fails_vce_max(monkeypatch, tmp_path):
    meas = _full_measure(monkeypatch, tmp_path, garble="ramp1m")
    rec = next(m for m in meas if m["row"] == "vce_max" and m["bench"] == "full/tran.cir:ramp1m")
    assert is_nan(rec["value"]) and "vce1" in rec["conditions"]
    assert status(meas, "vce_max") == "FAIL"


def test_full_ladder_first_rung_by_corner_rest_unchanged(monkeypatch, tmp_path):
    """FIRST_DIVISOR starts the first set's ladder lower for a named (corner, scenario) and keeps
    every try after it; any other corner or scenario runs the whole ladder; a ladder that aborts
    throughout reports every try it made."""
    tried = []

    def run(deck, work, name):
        tried.append(float(re.search(r"tran \S+ \S+ \S+ (\S+)", deck).group(1)))
        open(os.path.join(work, name + ".log"), "w").write("doAnalyses: TRAN: Timestep too small; time = 1e-3\n")
        raise bench_full.ng.SimError("aborted")

    monkeypatch.setattr(bench_full.ng, "run", run)
    sc = bench_full.scenarios()["qs"]
    corner = yaml.safe_load(open(bench_full.SPEC))["corners"]["mos_ss"]
    ladders = {}
    for c in ("mos_ss", "mos_tt", None):
        tried.clear()
        r = bench_full.run_tran("qs", sc, corner, str(tmp_path), [], corner_name=c)
        ladders[c] = list(tried)
        assert len(r["_error"]) == len(tried), c
    full = ladders["mos_tt"]
    assert full[:3] == [sc["tmax"], sc["tmax"] / 2, sc["tmax"] / 4] and ladders[None] == full
    assert ladders["mos_ss"] == full[2:]
    tried.clear()
    bench_full.run_tran("dip", bench_full.scenarios()["dip"], corner, str(tmp_path), [], corner_name="mos_ss")
    assert tried[0] == bench_full.scenarios()["dip"]["tmax"]


# ------------------------------------------------------------------ ramp.py
def test_ramp_worst_hbt_hot_each_position_and_missing():
    hb = [(f"xdut.x{i}.q", "c", "e") for i in range(6)]
    for pos in POSITIONS:
        k = hot_at(pos, 6)
        meas = {f"vce{i}": (HOT if i == k else COOL + 0.01 * i) for i in range(6)}
        assert ramp.worst_hbt(meas, hb) == (round(HOT, 5), hb[k][0]), pos
        rev = list(reversed(hb))                      # the same HBTs listed in the other order
        meas_rev = {f"vce{i}": meas[f"vce{5 - i}"] for i in range(6)}
        assert ramp.worst_hbt(meas_rev, rev) == (round(HOT, 5), hb[k][0]), pos
        # the hot HBT's reading missing, or NaN: NaN naming it, never the cooler ones' max
        for gone in ({k2: v for k2, v in meas.items() if k2 != f"vce{k}"}, dict(meas, **{f"vce{k}": NAN})):
            v, dev = ramp.worst_hbt(gone, hb)
            assert is_nan(v) and hb[k][0] in dev, (pos, dev)
    v, dev = ramp.worst_hbt({}, [])
    assert is_nan(v)


def test_ramp_analyse_peaks_both_orders():
    """rst_n's peak before its release and VDD's peak: the larger bump wins in either order."""
    t = np.arange(8) * 1e-6
    vdd = np.array([0.0, 1.0, 2.0, 3.3, 3.3, 3.3, 3.3, 3.2])
    for bumps in ((0.10, 0.25), (0.25, 0.10)):
        rn = np.array([0.0, bumps[0], 0.0, bumps[1], 0.0, 3.3, 3.3, 3.2])
        d = {"time": t, "v(vdd)": vdd, "v(rst_n)": rn, **{f"v({s})": np.zeros(8) for s in
                                                          ("rst_rel", "good", "cmp", "por_n", "id_valid_l")}}
        _, fig = ramp.analyse(d)
        assert fig["rst_n_max_before_release_V"] == 0.25 and fig["vdd_max_V"] == 3.3, bumps


# ------------------------------------------------------------------ bench_ramp
def test_ramp_rows_planted_middle_ramp_fails():
    """ramp_verdict judges every tested ramp: a failing ramp between two correct ones fails the
    row (value None, the ramp named) in any insertion order, for both rows; a failing ramp at
    either end is the row's own limit (fastest: a faster one may fail; slowest: none may)."""
    us, ms = 1e-6, 1e-3
    fast = {1 * us: True, 3 * us: False, 10 * us: True}
    for order in itertools.permutations(fast):
        t = {k: fast[k] for k in order}
        assert bench_ramp.ramp_verdict(t, fastest=True) == (None, [3 * us])
        assert bench_ramp.ramp_verdict(t, fastest=False) == (None, [3 * us])
    slow = {10 * us: True, 1 * ms: False, 10 * ms: True, 100 * ms: True}
    for order in itertools.permutations(slow):
        t = {k: slow[k] for k in order}
        assert bench_ramp.ramp_verdict(t, fastest=False) == (None, [1 * ms])
    # one failing ramp at the fast end: the fast row is the next one; at the slow end: none
    for order in itertools.permutations([1 * us, 3 * us, 10 * us]):
        t = {k: k != 1 * us for k in order}
        assert bench_ramp.ramp_verdict(t, fastest=True) == (3 * us, [])
        assert bench_ramp.ramp_verdict(t, fastest=False) == (None, [])
        t = {k: k != 10 * us for k in order}
        assert bench_ramp.ramp_verdict(t, fastest=True) == (None, [])
        assert bench_ramp.ramp_verdict(t, fastest=False) == (3 * us, [])
        t = {k: True for k in order}
        assert bench_ramp.ramp_verdict(t, fastest=True) == (1 * us, [])
        assert bench_ramp.ramp_verdict(t, fastest=False) == (10 * us, [])
    assert bench_ramp.ramp_verdict({}, fastest=True) == (None, [])


def _power_up(peaks, n=20, period=25e-6):
    """A planted power-up (as tests/test_supply.py's): good at 100 us, rst_n released n periods
    later; bumps of rst_n before the release at 20 us and 60 us of the given heights."""
    t = np.linspace(0, 1.2e-3, 20001)
    vdd = np.minimum(t / 50e-6, 1.0) * 3.3
    t_rel = 100e-6 + n * period
    rn = np.where(t >= t_rel, vdd, 0.0)
    rn = np.where((t > 20e-6) & (t < 30e-6), peaks[0], rn)
    rn = np.where((t > 60e-6) & (t < 70e-6), peaks[1], rn)
    return {"time": t, "v(vdd)": vdd, "v(rst_n)": rn, "v(good)": np.where(t >= 100e-6, 1.2, 0.0)}


def test_release_judge_rst_n_peak_both_orders_and_garbled():
    """The peak of rst_n before its release is a max: a 0.31 V bump fails wherever it is, before
    or after a smaller one; a NaN sample (which compares false everywhere) fails the judge."""
    for peaks in ((0.1, 0.31), (0.31, 0.1)):
        ok, notes, _, _ = bench_ramp.judge_release(_power_up(peaks), 3.0575, 20, 25e-6)
        assert not ok and any("before its release" in x for x in notes), peaks
    for peaks in ((0.1, 0.29), (0.29, 0.1)):
        assert bench_ramp.judge_release(_power_up(peaks), 3.0575, 20, 25e-6)[0], peaks
    for col in ("v(rst_n)", "v(vdd)", "v(good)", "time"):
        d = _power_up((0.0, 0.0))
        d[col] = d[col].copy()
        d[col][5000] = np.nan
        ok, notes, _, _ = bench_ramp.judge_release(d, 3.0575, 20, 25e-6)
        assert not ok and "not finite" in notes[0], col
    d = _power_up((0.0, 0.0))
    assert not bench_ramp.judge_release(d, 3.0575, 20, 25e-6, t_from=2e-3)[0]      # an empty window


def test_glitch_bracket_both_orders_min_and_max():
    """bracket: the longest ignored dip is a max, the shortest caught a min, whatever the order."""
    res = [(2e-6, False), (23e-6, True), (20e-6, False), (40e-6, True), (5e-6, False)]
    for perm in itertools.permutations(res):
        assert bench_ramp.bracket(list(perm)) == (20e-6, 23e-6, True)
    with pytest.raises(ValueError):
        bench_ramp.judge_dips({"time": np.arange(4) * 1e-6, "v(good)": np.array([1.2, np.nan, 0, 1.2])},
                              [(0, 3e-6, 1e-6)])


CLK = {"temp_C": 27, "period": 25e-6}


def _co_result(wave, vce=COOL):
    return {"_wave": wave, "vce_max": vce, "vce_max_device": "xdut.xq1", "t_stop": 1e-3, "hbts": 3,
            "cpu_s": 1.0, "npts": 10}


def test_glitch_aborted_train_fails_the_row(monkeypatch):
    """The fine train aborts: the row is NaN with the reason (not the coarse bracket's midpoint),
    and the aborted run's vce_max record is NaN (never dropped)."""
    def co_run(tag, profile, corner, work, **kw):
        if tag == "dips2":
            return {"_error": "every solver option set aborted; last: timestep too small", "wall_s": 1.0}
        t = np.linspace(0, profile[-1][0], 200001)
        v = np.interp(t, *zip(*profile))
        low = v < 3.0
        # good falls 25 us into any dip longer than 15 us (caught), else stays high
        g = np.full_like(t, 1.2)
        for t0, t1, w in bench_ramp.dip_train(bench_ramp.GLITCH_COARSE)[1]:
            if w > 15e-6:
                g[(t >= t0 + 10e-6) & (t <= t1 + 5e-6)] = 0.0
        return _co_result({"time": t, "v(good)": g, "low": low})
    monkeypatch.setattr(bench_ramp, "co_run", co_run)
    meas, info = bench_ramp.bench_glitch("mos_tt", CLK, "/nonexistent", SPEC["rows"])
    g = next(m for m in meas if m["row"] == "glitch_filter_time")
    assert is_nan(g["value"]) and "dips2" in g["conditions"] and "aborted" in g["conditions"]
    vces = {m["bench"]: m["value"] for m in meas if m["row"] == "vce_max"}
    assert vces["supply:dips1"] == COOL and is_nan(vces["supply:dips2"])
    assert status(meas, "glitch_filter_time") == "FAIL" and status(meas, "vce_max") == "FAIL"


def test_glitch_ladder_first_set_by_corner_rest_unchanged(monkeypatch):
    """GLITCH_FIRST_SET starts a named (corner, train)'s option ladder at a later set and keeps every
    set after it; the other train and every other corner start at the first set."""
    asked = {}

    def co_run(tag, profile, corner, work, **kw):
        asked[(corner, tag)] = kw.get("options")
        t = np.linspace(0, profile[-1][0], 20001)
        g = np.full_like(t, 1.2)
        for t0, t1, w in bench_ramp.dip_train(bench_ramp.GLITCH_COARSE)[1]:
            if w > 15e-6:
                g[(t >= t0 + 10e-6) & (t <= t1 + 5e-6)] = 0.0
        return _co_result({"time": t, "v(good)": g})
    monkeypatch.setattr(bench_ramp, "co_run", co_run)
    for corner in ("mos_ss", "mos_tt"):
        bench_ramp.bench_glitch(corner, CLK, "/nonexistent", SPEC["rows"])
    sets = ramp.OPTION_SETS_BENCH
    assert bench_ramp.GLITCH_FIRST_SET == {("mos_ss", "dips2"): 1}
    assert asked[("mos_ss", "dips2")] == sets[1:]
    assert asked[("mos_ss", "dips1")] == asked[("mos_tt", "dips1")] == asked[("mos_tt", "dips2")] == sets


def test_equivalence_ladder_first_set_by_profile_rest_unchanged(monkeypatch, tmp_path):
    """cosim_equiv.BENCH_FIRST_SET starts a named profile's option ladder at a later set and keeps
    every set after it; every other profile starts at the first set."""
    from purse import cosim_equiv
    asked = {}

    def run(profile, options, tag, corner=None, tmax=None, clock="osc"):
        asked[os.path.basename(profile)] = options
        return {"events": [], "vce_max": COOL, "vce_max_device": "planted", "temp": 27}
    monkeypatch.setattr(cosim_equiv, "run", run)
    monkeypatch.setattr(cosim_equiv, "write_json", lambda path, res: path)
    cases = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
    for name in ("ramp_nonmono.csv", "ramp_noise.csv"):
        cosim_equiv.run_bench(os.path.join(cases, name), str(tmp_path))
    sets = ramp.OPTION_SETS_BENCH
    assert cosim_equiv.BENCH_FIRST_SET == {"ramp_nonmono": 1}
    assert asked["ramp_nonmono.csv"] == sets[1:] and asked["ramp_noise.csv"] == sets


def test_rise_aborted_run_fails_its_rows(monkeypatch):
    """The 10 us run aborts: ramp_rise_fast, enrol_time, reset_stretch and its vce_max are NaN,
    each naming it; the 10 ms run's own rows stay."""
    def co_run(tag, profile, corner, work, **kw):
        if tag == "rise_10us":
            return {"_error": "every solver option set aborted; last: timestep too small", "wall_s": 1.0}
        return _co_result({"time": np.array([0.0, 1.0])}, vce=0.7)
    monkeypatch.setattr(bench_ramp, "co_run", co_run)
    monkeypatch.setattr(bench_ramp, "judge_release", lambda *a, **k: (True, ["planted"], 1.0, 0.5))
    meas, info = bench_ramp.bench_rise("mos_tt", CLK, "/nonexistent", SPEC["rows"])
    by = {(m["row"], m["bench"]): m for m in meas}
    for key in (("ramp_rise_fast", "supply:rise"), ("enrol_time", "supply:rise_10us"),
                ("reset_stretch", "supply:rise_10us"), ("vce_max", "supply:rise_10us")):
        assert is_nan(by[key]["value"]), key
        assert "abort" in by[key]["conditions"], key
    assert by[("vce_max", "supply:rise_10ms")]["value"] == 0.7
    for row in ("ramp_rise_fast", "enrol_time", "reset_stretch", "vce_max"):
        assert status(meas, row) == "FAIL", row


def test_supply_file_keeps_nan_records_in_measurements(monkeypatch, tmp_path):
    """A NaN record stays in the bench file's measurements, so the merged results hold it and
    its row fails (moved aside it would be dropped by the merge and the row read from the rest)."""
    recs = [{"row": "vce_max", "corner": "mos_tt", "value": 0.7, "unit": "V", "bench": "supply:a"},
            {"row": "vce_max", "corner": "mos_tt", "value": NAN, "unit": "V", "bench": "supply:b",
             "conditions": "NOT measured: the run aborted"}]
    monkeypatch.setitem(bench_ramp.FUNCS, "rise", lambda *a, **k: (list(recs), {}))
    monkeypatch.setattr(bench_osc, "clock", lambda *a, **k: dict(CLK))
    path = bench_ramp.run("rise", "mos_tt", str(tmp_path))
    data = json.load(open(path))
    assert len(data["measurements"]) == 2 and len(data["not_measured"]) == 1
    merged = characterise.merge(SPEC, str(tmp_path))
    assert status(merged["measurements"], "vce_max") == "FAIL"


def test_supply_vce_record_aborted_or_unread():
    base = {"corner": "mos_tt"}
    assert is_nan(bench_ramp._vce({"_error": "timestep too small"}, base, "x", 27)["value"])
    r = _co_result({}, vce=NAN)
    r["vce_max_device"] = "V_CE not read for 1 of 3: xdut.xq2"
    rec = bench_ramp._vce(r, base, "x", 27)
    assert is_nan(rec["value"]) and "xdut.xq2" in rec["conditions"] and status([rec], "vce_max") == "FAIL"
    assert bench_ramp._vce(_co_result({}, vce=HOT), base, "x", 27)["value"] == round(HOT, 4)


# ------------------------------------------------------------------ bench_osc
def test_osc_period_shift_both_orders_and_missing():
    p = {"3.1": 25.5e-6, "3.3": 25.0e-6, "3.6": 24.0e-6}              # +2 %, 0, -4 %
    for order in itertools.permutations(p):
        assert bench_osc.period_shift({k: p[k] for k in order}, 25.0e-6) == pytest.approx(4.0)
    for pos in POSITIONS:
        q = dict(p)
        q[list(q)[hot_at(pos, 3)]] = NAN
        assert is_nan(bench_osc.period_shift(q, 25.0e-6)), pos
    assert is_nan(bench_osc.period_shift({}, 25e-6)) and is_nan(bench_osc.period_shift(p, NAN))
