"""The oscillator bench (purse.bench_osc), the bench clock (purse.ramp, clock="bench") and
the supply-profile benches on it (purse.bench_ramp): their judges on planted waveforms,
just past each limit on each side, and the short campaign's rows held against the spec
and the unmet list (make benches-short, run by make test first).
Run: build/venv/bin/python -m pytest tests/test_supply.py
"""
import json
import os

import numpy as np
import pytest

from purse import bench_osc, bench_ramp, bench_startup, campaign, ramp, spec as specmod, unmet

ROWS = ["ramp_rise_fast", "ramp_rise_slow", "glitch_filter_time", "reset_stretch", "enrol_time", "iq_run_3v3",
        "osc_period", "osc_period_vdd"]
PERIOD = 25e-6
N = 20


@pytest.fixture(scope="module")
def spec():
    return specmod.load(campaign.bench_dc.SPEC)


# ------------------------------------------------------------ judges
def power_up(t_good=100e-6, periods=N, rst_peak=0.0, extra_release=False, vdd_rel=3.3, n_pts=20001,
             t_end=1.2e-3):
    """A planted power-up: VDD ramps to 3.3 V by 50 us, good rises at t_good, rst_n rises
    `periods` clock periods later (to VDD), with a bump of rst_peak before."""
    t = np.linspace(0, t_end, n_pts)
    vdd = np.minimum(t / 50e-6, 1.0) * 3.3
    t_rel = t_good + periods * PERIOD
    vdd = np.where(t >= t_rel - 1e-6, vdd_rel, vdd)
    rn = np.where(t >= t_rel, vdd, 0.0)
    rn = np.where((t > 20e-6) & (t < 30e-6), rst_peak, rn)
    if extra_release:
        rn = np.where((t > t_rel + 50e-6) & (t < t_rel + 60e-6), 0.0, rn)
    good = np.where(t >= t_good, 1.2, 0.0)
    return {"time": t, "v(vdd)": vdd, "v(rst_n)": rn, "v(good)": good}


def with_enrolment(d, t_start, t_end, toggles):
    """The planted power-up with an enrolment window [t_start, t_end] (hyst_dis high over it,
    id_valid rising at t_end) and `good` low over each (a, b) of toggles."""
    t = d["time"]
    d = dict(d, **{"v(hyst_dis)": np.where((t >= t_start) & (t < t_end), 1.2, 0.0),
                   "v(id_valid_l)": np.where(t >= t_end, 1.2, 0.0)})
    g = d["v(good)"].copy()
    for a, b in toggles:
        g[(t >= a) & (t < b)] = 0.0
    d["v(good)"] = g
    return d


def test_release_judge_ignores_good_inside_the_enrolment():
    """`good` follows the comparator during an enrolment and the stretch counter ignores it:
    the release is judged from good's last rise outside the window; a rise inside it is not
    taken (both when the window's last toggle ends before and after the pre-window rise's
    stretch would have ended), and without the signals the old rule holds."""
    d = with_enrolment(power_up(), 150e-6, 600e-6, [(200e-6, 250e-6), (400e-6, 550e-6)])
    ok, notes, t_rel, tg = bench_ramp.judge_release(d, 3.0575, N, PERIOD)
    assert ok and tg == pytest.approx(100e-6, abs=1e-7), notes
    # the same toggles with the window missing: the judge takes the rise at 550 us and fails
    bare = {k: v for k, v in d.items() if k not in ("v(hyst_dis)", "v(id_valid_l)")}
    ok, notes, _, tg = bench_ramp.judge_release(bare, 3.0575, N, PERIOD)
    assert not ok and tg == pytest.approx(550e-6, abs=1e-6), notes
    # a good fall outside the window (after it) restarts the stretch: judged from its rise
    d2 = with_enrolment(power_up(t_good=100e-6, periods=N), 150e-6, 300e-6, [(320e-6, 330e-6)])
    ok, notes, _, tg = bench_ramp.judge_release(d2, 3.0575, N, PERIOD)
    assert not ok and tg == pytest.approx(330e-6, abs=1e-6), notes
    # the reference rise must lie above trip_rise min: good rising at 50 us (VDD 3.3 V) passes,
    # the same power-up judged against a trip_rise min just above 3.3 V fails (a false power-good)
    assert bench_ramp.judge_release(power_up(t_good=50e-6), 3.3, N, PERIOD)[0]
    ok, notes, _, _ = bench_ramp.judge_release(power_up(t_good=50e-6), 3.3001, N, PERIOD)
    assert not ok and any("false power-good" in x for x in notes), notes
    # enrol_time starts at the rise that began the enrolment, not the first one
    d3 = with_enrolment(power_up(), 150e-6, 600e-6, [(110e-6, 120e-6), (200e-6, 250e-6)])
    tg, tv = bench_ramp.enrol_time(d3, 3.0575)
    assert tg == pytest.approx(120e-6, abs=1e-6) and tv == pytest.approx(600e-6, abs=1e-6)


def test_release_judge_correct_and_just_past_each_limit():
    ok, notes, t_rel, tg = bench_ramp.judge_release(power_up(), 3.0575, N, PERIOD)
    assert ok, notes
    assert t_rel == pytest.approx(100e-6 + N * PERIOD, abs=1e-7) and tg == pytest.approx(100e-6, abs=1e-7)
    # one period late is inside (+ 20 us of output delay); a period and 21 us late is not
    assert bench_ramp.judge_release(power_up(periods=N + 1), 3.0575, N, PERIOD)[0]
    late = power_up(periods=N + 1 + 21e-6 / PERIOD)
    assert not bench_ramp.judge_release(late, 3.0575, N, PERIOD)[0]
    # early: N - 1 periods is inside, N - 1.1 is not
    assert bench_ramp.judge_release(power_up(periods=N - 1 + 1e-3), 3.0575, N, PERIOD)[0]
    assert not bench_ramp.judge_release(power_up(periods=N - 1.1), 3.0575, N, PERIOD)[0]
    # a glitch on rst_n before the release: 0.29 V passes, 0.31 V fails
    assert bench_ramp.judge_release(power_up(rst_peak=0.29), 3.0575, N, PERIOD)[0]
    ok, notes, _, _ = bench_ramp.judge_release(power_up(rst_peak=0.31), 3.0575, N, PERIOD)
    assert not ok and any("before its release" in n for n in notes)
    # a second release
    ok, notes, _, _ = bench_ramp.judge_release(power_up(extra_release=True), 3.0575, N, PERIOD)
    assert not ok and any("releases" in n for n in notes)
    # released below trip_rise min (VDD 3.05 V there) fails, at 3.06 V passes
    assert not bench_ramp.judge_release(power_up(vdd_rel=3.05), 3.0575, N, PERIOD)[0]
    assert bench_ramp.judge_release(power_up(vdd_rel=3.06), 3.0575, N, PERIOD)[0]
    # never released
    d = power_up()
    d["v(rst_n)"] = np.zeros_like(d["time"])
    assert bench_ramp.judge_release(d, 3.0575, N, PERIOD)[:2] == (False, ["rst_n never released"])


def test_release_judge_garbled_waveform_fails():
    d = power_up()
    d["v(good)"] = np.zeros_like(d["time"])                # good never rises
    assert not bench_ramp.judge_release(d, 3.0575, N, PERIOD)[0]
    with pytest.raises(KeyError):
        bench_ramp.judge_release({"time": d["time"]}, 3.0575, N, PERIOD)


def test_fastest_correct_both_orders():
    # a failing ramp slower than a passing one stops the search there
    assert bench_ramp.fastest_correct({10e-6: True, 3e-6: True, 1e-6: False}) == 3e-6
    assert bench_ramp.fastest_correct({1e-6: False, 3e-6: True, 10e-6: True}) == 3e-6
    assert bench_ramp.fastest_correct({10e-6: False, 3e-6: True}) is None
    assert bench_ramp.fastest_correct({3e-6: True, 10e-6: False}) is None
    assert bench_ramp.fastest_correct({30e-6: True, 10e-6: False, 3e-6: True}) == 30e-6


def test_glitch_bracket_both_orders_and_non_monotonic():
    a = [(10e-6, False), (60e-6, True), (40e-6, False), (80e-6, True)]
    assert bench_ramp.bracket(a) == (40e-6, 60e-6, True)
    assert bench_ramp.bracket(list(reversed(a))) == (40e-6, 60e-6, True)
    assert bench_ramp.bracket([(10e-6, True), (40e-6, False)]) == (40e-6, 10e-6, False)
    assert bench_ramp.bracket([(10e-6, True)]) == (None, 10e-6, True)
    # the dip judge: good falls inside the first dip only
    t = np.arange(10) * 1e-6
    g = np.array([1.2, 1.2, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    assert bench_ramp.judge_dips({"time": t, "v(good)": g}, [(0.5e-6, 3e-6, 2e-6), (6e-6, 7e-6, 1e-6)]) == \
        [(2e-6, True), (1e-6, False)]


def test_slowest_correct_both_orders():
    assert bench_ramp.slowest_correct({10e-6: True, 10e-3: False}) == 10e-6
    assert bench_ramp.slowest_correct({10e-3: False, 10e-6: True}) == 10e-6
    assert bench_ramp.slowest_correct({10e-6: True, 10e-3: True}) == 10e-3
    assert bench_ramp.slowest_correct({10e-3: True, 10e-6: False}) is None
    assert bench_ramp.slowest_correct({10e-6: False, 1e-3: True, 10e-3: True}) is None


def test_enrol_periods_is_the_controllers_count():
    """The controller's header: 112 decisions of DEC_CYCLES + 1 periods, 4 x 4 encode periods,
    DEC_CYCLES settle periods and one start period: 1904 + 33 at DEC_CYCLES 16."""
    assert bench_ramp.enrol_periods(16) == 1937 and bench_ramp.enrol_periods(1) == 242


def test_compose_stretch():
    assert bench_ramp.compose_stretch(7.7e-3, 300, 25e-6) == pytest.approx(7.7e-3 + 7700 * 25e-6)
    assert bench_ramp.compose_stretch(0.2, 8000, 25e-6) == pytest.approx(0.2)


def test_clock_and_iq_both_orders():
    """The running current is averaged over whole clock periods: a current that differs
    between two halves of the run is averaged over the periods, not over the run."""
    t = np.linspace(0, 1e-3, 100001)
    clk = np.where((t % PERIOD) < 1e-6, 1.2, 0.0)
    for lo, hi in ((1e-6, 3e-6), (3e-6, 1e-6)):
        i = np.where(t < 0.5e-3, lo, hi)
        period, iq, n, (t0, t1) = bench_startup.clock_and_iq({"time": t, "v(clk)": clk, "i(VDD)": -i})
        assert period == pytest.approx(PERIOD, rel=1e-3) and n >= 20
        expect = (lo * (0.5e-3 - t0) + hi * (t1 - 0.5e-3)) / (t1 - t0)
        assert iq == pytest.approx(expect, rel=1e-3)
    with pytest.raises(ramp.RunError):                        # too few periods
        bench_startup.clock_and_iq({"time": t, "v(clk)": np.zeros_like(t), "i(VDD)": -t})


def test_bench_clock_text():
    clk = {"period": 25e-6, "first_period": 27e-6, "startup": 10e-9, "width": 0.3e-6, "vdd": 3.3}
    text = ramp.bench_clock_text(clk)
    assert "d_nand(rise_delay=2.47e-05 fall_delay=3e-07)" in text
    assert "bck_d d_buffer(rise_delay=2e-06" in text and "bck_s d_buffer(rise_delay=1e-08" in text
    with pytest.raises(ramp.RunError):
        ramp.bench_clock_text(dict(clk, width=26e-6))          # a width longer than the period


# ------------------------------------------------------------ campaign
def test_supply_and_osc_rows_against_spec_and_list(results, spec):
    """The six supply-profile rows and the oscillator rows at mos_tt, mos_ss, mos_ff: each
    passes, or stands on the unmet list with its value (none 'not measured')."""
    entries = [e for e in unmet.load(spec) if e["row"] in ROWS and e["view"] == "schematic"]
    recs = [r for r in unmet.records(spec, results) if r["row"] in ROWS and r["view"] == "schematic"]
    print(unmet.table(spec, entries, recs))
    assert not unmet.reconcile(recs, entries)
    for row in ROWS:
        for c in campaign.SHORT_CORNERS:
            assert any(r["row"] == row and r["corner"] == c and r["status"] != "MISSING" for r in recs), (row, c)


def test_block_oscillator_matches_the_oscillator_bench(results):
    """The block's own oscillator in the co-simulated start-up (its first 20 periods after
    100 us) has the oscillator bench's period at 3.3 V within 1 %, at every corner."""
    od = campaign.out_dir(False)
    for c in campaign.SHORT_CORNERS:
        block = json.load(open(os.path.join(od, f"startup_{c}.json")))["clock_period"]
        alone = json.load(open(bench_osc.out_path(c, od)))["clock"]["period"]
        assert abs(block / alone - 1) < 0.01, (c, block, alone)


def test_supply_benches_use_the_oscillator_period(results):
    od = campaign.out_dir(False)
    for c in campaign.SHORT_CORNERS:
        alone = json.load(open(bench_osc.out_path(c, od)))["clock"]
        for b in bench_ramp.BENCHES:
            info = json.load(open(bench_ramp.out_path(b, c, od)))["info"]
            assert info["bench_clock"] == alone, (b, c)
            for run in info["runs"].values():
                assert "cpu_s_per_sim_ms" in run and run["cpu_s_per_sim_ms"] > 0, (b, c, run)


def test_stretch_bench_is_the_full_forms_and_fails_its_row_on_an_abort(monkeypatch):
    """The direct 8000-period stretch is a bench of its own in the full form only (it runs beside
    the rise bench's ramps); an aborted run leaves reset_stretch and vce_max NaN, never dropped."""
    assert bench_ramp.benches(False) == bench_ramp.BENCHES == ("rise", "glitch")
    assert bench_ramp.benches(True) == ("rise", "glitch", "stretch")
    clk = {"temp_C": 27, "period": PERIOD}
    rows = {"trip_rise": {"min": 3.0575}}
    with pytest.raises(ValueError, match="full form"):
        bench_ramp.bench_stretch("mos_tt", clk, "/nonexistent", rows, full=False)
    seen = {}

    def aborted(tag, profile, corner, work, **kw):
        seen.update(kw, tag=tag)
        return {"_error": "timestep too small"}
    monkeypatch.setattr(bench_ramp, "co_run", aborted)
    meas, info = bench_ramp.bench_stretch("mos_tt", clk, "/nonexistent", rows, full=True)
    assert seen["tag"] == "stretch8000" and seen["stretch"] == 8000 and seen["dec"] == bench_ramp.DEC_ENROL
    assert [m["row"] for m in meas] == ["reset_stretch", "vce_max"]
    assert all(m["value"] != m["value"] for m in meas), meas
    assert "NOT correct" in meas[0]["conditions"] and "aborted" in meas[0]["conditions"]


def test_stretch_composition_consistent(results):
    """The shortened stretch measured directly (N periods after the brown-out) and composed
    from its parts (good's delay + N periods of the bench clock) agree within 1 %."""
    od = campaign.out_dir(False)
    for c in campaign.SHORT_CORNERS:
        st = json.load(open(bench_ramp.out_path("rise", c, od)))["info"]["stretch"]
        assert st, c
        assert abs(st["composed_n_s"] / st["direct_s"] - 1) < 0.01, (c, st)
