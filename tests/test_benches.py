"""Short form of the analog benches (purse.campaign): DC trip/noise and
full-block transients at mos_tt, mos_ss, mos_ff, and a 20-die fixed-seed
Monte Carlo of the trip, held against the spec by the same checker as
`./purse check`. Slow (minutes): needs ngspice and the IHP kit."""
import json
import math
import shutil

import pytest

from purse import campaign, check, spec as specmod

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

DC_ROWS = ["trip_fall", "trip_rise", "trip_accuracy", "hysteresis", "trip_fall_untrimmed", "trip_fall_untrimmed_process",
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
    """Every DC and transient row at mos_tt, mos_ss, mos_ff, and every Monte Carlo row
    (trip after each die's own 27 C trim at -40, 27 and 125 C among them), against the
    spec: every die, every temperature."""
    rows = DC_ROWS + TRAN_ROWS
    recs = check.evaluate(spec, results, rows)
    print(check.table(recs))
    bad = [f"{r['row']}@{r['corner']}" for r in recs if r["status"] != "PASS"]
    assert not bad, "spec rows fail: " + ", ".join(bad)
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


def test_noise_figure_for_repeat_reads(results):
    """The comparator's VDD-referred rms noise (the trnoise amplitude of the
    repeat reads) is measured at every short corner."""
    od = campaign.out_dir(False)
    for c in campaign.SHORT_CORNERS:
        raw = json.load(open(f"{od}/dc_{c}.json"))["raw"]
        assert 1e-7 < raw["noise_vin_rms"] < 5e-3, (c, raw["noise_vin_rms"])
        assert raw["noise_f3db_Hz"] > 0


def _startup(c, name):
    info = json.load(open(f"{campaign.out_dir(False)}/full_{c}.json"))["info"]
    assert set(info["startup"]) == {"ramp10u", "ramp1m", "qs", "dip"}, c
    s = info["startup"][name]
    assert "aborted" not in s or not s["aborted"], (c, name, s.get("aborted"))
    assert s["t_pbias_settle_s"] is not None, (c, name)
    assert s["cmp_final"] == 1 and s["good_final_V"] > 0.6, (c, name, s)


def test_reference_starts_on_every_ramp(results):
    """No zero-current state: on every ramp (10 us, 1 ms, quasi-static 10 ms,
    and after a dip to 0 V) at every short corner the bias settles and the
    comparator ends in the rail-good state. (At mos_ss, -40 C, the 10 ms quasi-static
    ramp completes only with the KLU solver since session 5: bench_full.run_tran.)"""
    for c in campaign.SHORT_CORNERS:
        for name in ("ramp10u", "ramp1m", "qs", "dip"):
            _startup(c, name)
