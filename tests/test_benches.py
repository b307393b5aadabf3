"""Short form of the analog benches (purse.campaign): DC trip/noise and
full-block transients at mos_tt, mos_ss, mos_ff, and a 20-die fixed-seed
Monte Carlo of the trip, held against the spec by the same checker as
`./purse check`. Slow (minutes): needs ngspice and the IHP kit."""
import json
import math
import shutil

import pytest

from purse import campaign, check, spec as specmod

import os

# Not yet in CI (issue 3 open): the 20-die campaign takes ~30 min on 8 loaded cores and, at the
# last run, Monte Carlo dies still failed their -40 C operating point and one die read +1.4 %
# trip accuracy at 125 C. Run with PURSE_BENCH_TESTS=1 (make bench-test).
pytestmark = [pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed"),
              pytest.mark.skipif(os.environ.get("PURSE_BENCH_TESTS") != "1",
                                 reason="opt-in: PURSE_BENCH_TESTS=1 (not in CI until issue 3 passes)")]

DC_ROWS = ["trip_fall", "trip_rise", "trip_accuracy", "hysteresis", "trip_fall_untrimmed",
           "trim_span", "vce_max"]
TRAN_ROWS = ["iq_3v3", "iq_3v6", "vdd_rst_hold"]


@pytest.fixture(scope="module")
def results():
    path, failed = campaign.run(full=False)
    assert not failed, f"benches failed to run: {failed}"
    return json.load(open(path))


@pytest.fixture(scope="module")
def spec():
    return specmod.load(campaign.bench_dc.SPEC)


def test_short_benches_pass_spec(results, spec):
    rows = DC_ROWS + TRAN_ROWS
    recs = check.evaluate(spec, results, rows)
    print(check.table(recs))
    bad = [f"{r['row']}@{r['corner']}" for r in recs if r["status"] != "PASS"]
    assert not bad, "spec rows fail: " + ", ".join(bad)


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


def test_noise_figure_for_repeat_reads(results):
    """The comparator's VDD-referred rms noise (the trnoise amplitude of the
    repeat reads) is measured at every short corner."""
    od = campaign.out_dir(False)
    for c in campaign.SHORT_CORNERS:
        raw = json.load(open(f"{od}/dc_{c}.json"))["raw"]
        assert 1e-7 < raw["noise_vin_rms"] < 5e-3, (c, raw["noise_vin_rms"])
        assert raw["noise_f3db_Hz"] > 0


def test_reference_starts_on_every_ramp(results):
    """No zero-current state: on every ramp (10 us, 1 ms, quasi-static 10 ms,
    and after a dip to 0 V) at every short corner the bias settles and the
    comparator ends in the rail-good state."""
    od = campaign.out_dir(False)
    for c in campaign.SHORT_CORNERS:
        info = json.load(open(f"{od}/full_{c}.json"))["info"]
        assert set(info["startup"]) == {"ramp10u", "ramp1m", "qs", "dip"}, c
        for name, s in info["startup"].items():
            assert "aborted" not in s, (c, name, s.get("aborted"))
            assert s["t_pbias_settle_s"] is not None, (c, name)
            assert s["cmp_final"] == 1 and s["good_final_V"] > 0.6, (c, name, s)
