"""Short form of the analog benches (purse.campaign): DC trip/noise and
full-block transients at mos_tt, mos_ss, mos_ff, and a 20-die fixed-seed
Monte Carlo of the trip, held against the spec by the same checker as
`./purse check`. Slow (minutes): needs ngspice and the IHP kit."""
import json
import math
import os

import numpy as np
import pytest

from purse import bench_full, campaign, spec as specmod, unmet

DC_ROWS = ["trip_fall", "trip_rise", "trip_accuracy", "hysteresis", "trip_fall_untrimmed", "trip_fall_untrimmed_process",
           "trim_span", "vce_max", "enrol_vdd_range_lo", "enrol_vdd_range_hi"]
TRAN_ROWS = ["iq_3v3", "iq_3v6", "vdd_rst_hold", "good_rise_vdd", "good_fall_vdd"]


@pytest.fixture(scope="module")
def spec():
    return specmod.load(campaign.bench_dc.SPEC)


def test_short_benches_pass_spec(results, spec):
    """Every DC and transient row at mos_tt, mos_ss, mos_ff, and every Monte Carlo row
    (trip after each die's own 27 C trim at -40, 27 and 125 C among them), against the
    spec: every die, every temperature. A figure that misses must be on the unmet list
    (with its value), and a listed one must still miss."""
    rows = DC_ROWS + TRAN_ROWS
    entries = [e for e in unmet.load(spec) if e["row"] in rows and e["view"] == "schematic"]
    recs = [r for r in unmet.records(spec, results) if r["row"] in rows and r["view"] == "schematic"]
    print(unmet.table(spec, entries, recs))
    probs = unmet.reconcile(recs, entries)
    assert not probs, "\n".join(probs)
    assert {r["row"] for r in recs if r["corner"] == "mc_die"} >= {"trip_fall", "trip_rise", "trip_accuracy"}


def test_trim_covers_every_die_at_27c(results, spec):
    """The trim range covers the untrimmed spread: every die's SAR code lies inside the DAC
    range (not at a rail) and its falling trip at the trim temperature is within the
    trip-accuracy limit."""
    lo, hi = spec["rows"]["trip_accuracy"]["min"], spec["rows"]["trip_accuracy"]["max"]
    ms = [m for m in results["measurements"] if m["corner"] == "mc_die" and m["row"] == "trip_accuracy"
          and ", 27 C," in m["conditions"]]
    assert len(ms) == campaign.MC_DIES["short"]
    for m in ms:
        code = int(m["conditions"].split("trim code ")[1].split()[0])
        assert 0 < code < campaign.bench_dc.CODE_MAX, m["conditions"]
        assert lo <= m["value"] <= hi, (m["value"], m["conditions"])


def test_every_corner_and_die_is_present(results):
    ms = results["measurements"]
    for row in DC_ROWS:
        corners = {m["corner"] for m in ms if m["row"] == row}
        assert set(campaign.SHORT_CORNERS) <= corners, row
    dies = {m["conditions"].split(";")[0] for m in ms if m["corner"] == "mc_die"
            and m["row"] == "trip_accuracy"}
    assert len(dies) == campaign.MC_DIES["short"]
    # every die at three temperatures, none dropped
    n = sum(1 for m in ms if m["corner"] == "mc_die" and m["row"] == "trip_accuracy")
    assert n == 3 * campaign.MC_DIES["short"]
    assert all(math.isfinite(m["value"]) for m in ms if m["row"] in DC_ROWS)


def test_dc_bench_at_every_corner_and_temperature_of_the_full_form(results):
    """The DC trip bench converges at all fifteen corner-temperatures (five MOS corners x -40,
    27, 125 C) in CI: each one's falling and rising trip and its V_CE over VDD 0..3.6 V are
    numbers (a failed sweep or op would be NaN), and the V_CE record names how it was read."""
    ms = results["measurements"]
    assert campaign.DC_CORNERS == campaign.FULL_CORNERS
    for c in campaign.DC_CORNERS:
        for t in (-40, 27, 125):
            for row in ("trip_fall", "trip_rise", "vce_max"):
                got = [m for m in ms if m["corner"] == c and m["row"] == row and m["bench"] == "dc_trip"
                       and f", {t} C," in m["conditions"]]
                assert len(got) == 1 and math.isfinite(got[0]["value"]), (c, t, row, got)
                if row == "vce_max":
                    assert got[0]["conditions"].startswith(("DC sweep of VDD", "the DC sweep read nothing")), got


def test_noise_figure_for_repeat_reads(results):
    """The comparator's VDD-referred rms noise (to size the trnoise of the repeat
    reads) is measured at every short corner."""
    od = campaign.out_dir(False)
    for c in campaign.SHORT_CORNERS:
        raw = json.load(open(f"{od}/dc_{c}.json"))["raw"]
        assert 1e-7 < raw["noise_vin_rms"] < 5e-3, (c, raw["noise_vin_rms"])
        assert raw["noise_f3db_Hz"] > 0


SCENARIOS = ("ramp10u", "ramp1m", "qs", "dip")
DIP = (400e-6, 430e-6)            # bench_full's dip: 3.3 V -> 0 V from 400 us, back at 3.3 V at 430 us


def dip_caught(d, spec):
    """The dip is wider than glitch_filter_time's max below trip_fall's min: good must go
    low (below vddl/2) between VDD falling through trip_fall min and that max after it."""
    t, v = d["time"], d["v(vdd)"]
    down = np.nonzero((t >= DIP[0]) & (v < spec["rows"]["trip_fall"]["min"]))[0]
    t0 = t[down[0]]
    w = (t >= t0) & (t <= t0 + spec["rows"]["glitch_filter_time"]["max"] * 1e-6)
    return bool(np.any(d["v(good)"][w] < 0.5 * d["v(vddl)"][w]))


def _startup(c, name, spec):
    info = json.load(open(f"{campaign.out_dir(False)}/full_{c}.json"))["info"]
    assert set(info["startup"]) == set(SCENARIOS), c
    s = info["startup"][name]
    assert "aborted" not in s or not s["aborted"], (c, name, s.get("aborted"))
    assert s["t_pbias_settle_s"] is not None, (c, name)
    assert s["cmp_final"] == 1 and s["good_final_V"] > 0.6, (c, name, s)
    if name == "dip":
        d = bench_full.read_dat(os.path.join(campaign.ROOT, "build", "purse_sup3v3", "benches", f"full_{c}_work",
                                             f"{name}.dat"))
        assert dip_caught(d, spec), (c, "the dip to 0 V was not caught")


def test_reference_starts_on_every_ramp(results, spec):
    """No zero-current state: on every ramp (10 us, 1 ms, quasi-static 10 ms, and after a
    dip to 0 V) at every short corner the bias settles and the comparator ends in the
    rail-good state; throughout, rst_n is held low above vdd_rst_hold's max, and the dip
    (wider than glitch_filter_time's max) is caught. (At mos_ss, -40 C, the 10 ms
    quasi-static ramp completes only with the KLU solver: bench_full.run_tran.) Where the
    power-good rises on the way up is the row good_rise_vdd (held with the others)."""
    for c in campaign.SHORT_CORNERS:
        for name in SCENARIOS:
            _startup(c, name, spec)


def _wave(vdd, rst_n, good, t=None):
    n = len(vdd)
    t = np.arange(n) * 1e-6 if t is None else np.asarray(t)
    return {"time": t, "v(vdd)": np.asarray(vdd, float), "v(rst_n)": np.asarray(rst_n, float),
            "v(good)": np.asarray(good, float), "v(vddl)": np.full(n, 1.2)}


def test_startup_judges_fail_just_past_their_limits(spec):
    # vdd_rst_hold on a transient: rst_n <= 0.3 V (or 0.2 VDD) from the hold VDD to the end
    v = np.array([0.7, 0.8, 0.9, 3.3])
    assert bench_full.lowest(v, (np.array([0.5, 0.3, 0.1, 0.0]) <= 0.3)) == 0.8
    assert bench_full.lowest(v, (np.array([0.5, 0.301, 0.1, 0.0]) <= 0.3)) == 0.9
    assert np.isnan(bench_full.lowest(v, (np.array([0.5, 0.3, 0.1, 0.301]) <= 0.3)))
    # dip: good low 20 us after VDD fell through trip_fall min is caught, 20 us + 1 sample not
    tf = spec["rows"]["trip_fall"]["min"]
    gmax = spec["rows"]["glitch_filter_time"]["max"]
    t = np.array([0, DIP[0], DIP[0] + 1e-6, DIP[0] + 1e-6 + gmax * 1e-6, DIP[0] + 2e-6 + gmax * 1e-6])
    vdd = [3.3, 3.3, tf - 0.001, 0.0, 0.0]
    assert dip_caught(_wave(vdd, [0] * 5, [1.2, 1.2, 1.2, 0.59, 0.59], t), spec)
    assert not dip_caught(_wave(vdd, [0] * 5, [1.2, 1.2, 1.2, 0.61, 0.0], t), spec)
    # good_rise_vdd / good_fall_vdd's edge finder: through VL/2 = 0.6 V, once per crossing
    g = np.array([0.0, 0.6, 0.601, 0.0, 0.7, 1.2, 0.599])
    assert bench_full.logic_edges(g) == ([2, 4], [3, 6])
    rows = bench_full.good_edge_rows({"corner": "mos_tt"}, np.arange(7) * 1e-6, np.full(7, 3.3), g, "b", "w")
    assert [(r["row"], r["value"]) for r in rows] == [("good_rise_vdd", 3.3)] * 2 + [("good_fall_vdd", 3.3)] * 2


def test_enrol_reach_takes_the_narrower_range():
    """enrol_vdd_range: the largest of the groups' j = 1 trips and the smallest of their
    full-pedestal trips, whichever group holds which (both orders), NaN when a state has no
    trip, and the state names checked."""
    from purse import bench_dc
    lo, hi = [2.80, 2.81, 2.82, 2.83], [4.10, 4.09, 4.08, 4.07]
    a = {**{f"g{g}_lo": lo[g] for g in range(4)}, **{f"g{g}_hi": hi[g] for g in range(4)}}
    b = {**{f"g{g}_lo": lo[3 - g] for g in range(4)}, **{f"g{g}_hi": hi[3 - g] for g in range(4)}}
    assert bench_dc.enrol_reach(a) == (2.83, 4.07)
    assert bench_dc.enrol_reach(b) == (2.83, 4.07)
    for g in a:
        lo, hi = bench_dc.enrol_reach(dict(a, **{g: float("nan")}))
        assert math.isnan(lo) and math.isnan(hi)
    with pytest.raises(ValueError):
        bench_dc.enrol_reach({k: v for k, v in a.items() if k != "g3_hi"})
    # a process corner's bench: group 0's states alone, named as such; a group short of a state fails
    assert bench_dc.enrol_reach({"g0_lo": 2.8, "g0_hi": 4.1}, (0,)) == (2.8, 4.1)
    for bad, groups in (({"g0_lo": 2.8, "g0_hi": 4.1}, range(4)), ({"g0_lo": 2.8}, (0,)), ({}, ())):
        with pytest.raises(ValueError):
            bench_dc.enrol_reach(bad, groups)
