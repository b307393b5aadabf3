"""Co-simulated start-up of purse_sup3v3 at one corner: the transistor-level analog top
with the controller RTL in d_cosim (purse.ramp), clocked by the block's own oscillator, on
tests/cases/ramp_fast_10us_800us.csv (0 -> 3.3 V in 10 us, held to 800 us; the default
8000-period stretch and DEC_CYCLES 16, so rst_n is held throughout and the enrolment
runs from about 20 periods on).

Rows: good_rise_vdd and good_fall_vdd (VDD at every edge of the power-good after the
initial state, outside the controller's enrolment: inside it `good` follows the
comparator's measurement, which the controller masks; bench_ramp.enrol_windows), vce_max (every npn13G2 over the run), iq_run_3v3 (the supply current
averaged over whole periods of the block's own clock from T_SETTLE on: at least 20 at
every corner). "clock" holds the mean period of the block's oscillator over its first
N_CLOCK periods after T_SETTLE, which tests/test_osc.py holds against the oscillator
bench (purse.bench_osc). The file is also a ./purse ramp JSON (events, profile,
parameters), which tests/test_model.py holds the behavioural model against.

    python -m purse.bench_startup --corner mos_tt [--out DIR]
"""
import argparse
import os
import sys

import numpy as np

from . import bench_full, bench_ramp, ramp, stdcell_leak
from .characterise import write_json

ROOT = ramp.ROOT
BLOCK = ramp.BLOCK
CASE = os.path.join(ROOT, "tests", "cases", "ramp_fast_10us_800us.csv")
T_SETTLE = 100e-6      # bias and vddl settled, the clock running (osc bench: vddl within 5 mV by 85 us)
N_CLOCK = 20           # periods timed for the comparison with the oscillator bench
N_IQ_MIN = 20          # whole periods the running current is averaged over, at least


def edge_rows(res, bench, windows=()):
    """good_rise_vdd / good_fall_vdd from the events of a ./purse ramp result (the first
    event of a signal is its initial state, not an edge); edges inside an enrolment window
    [(start, end)] of deck time are the measurement's, not the power-good's, and are left out."""
    out = []
    good = [e for e in res["events"] if e["signal"] == "good"][1:]
    t0 = res.get("t_start", 0.0)
    good = [e for e in good if not any(a <= e["t"] - t0 <= b for a, b in windows)]
    for e in good:
        out.append({"row": "good_rise_vdd" if e["value"] else "good_fall_vdd", "corner": res["corner"],
                    "value": e["vdd"], "unit": "V", "bench": bench,
                    "conditions": f"co-simulation with the controller, {os.path.basename(res['profile'])}, "
                                  f"{res['temp']} C, trim {res['trim']}; good crosses {ramp.VL / 2:g} V at "
                                  f"t={e['t'] * 1e6:.2f} us; {res['options']}"})
    return out


def clock_and_iq(d, t_settle=T_SETTLE, n_clock=N_CLOCK, n_min=N_IQ_MIN):
    """(mean period over the first n_clock periods after t_settle, current averaged over every
    whole period after t_settle (A, positive into the block), periods averaged, window)."""
    t, clk, i = d["time"], d["v(clk)"], -d["i(VDD)"]
    a, b = clk[:-1], clk[1:]
    k = np.nonzero((a < ramp.VL / 2) & (b >= ramp.VL / 2))[0]
    edges = [float(t[j] + (ramp.VL / 2 - a[j]) * (t[j + 1] - t[j]) / (b[j] - a[j])) for j in k]
    edges = [e for e in edges if e >= t_settle]
    if len(edges) < max(n_clock, n_min) + 1:
        raise ramp.RunError(f"{len(edges)} clock edges after {t_settle * 1e6:g} us: fewer than "
                            f"{max(n_clock, n_min) + 1} (the oscillator stopped, or the run is too short)")
    period = (edges[n_clock] - edges[0]) / n_clock
    t0, t1 = edges[0], edges[-1]
    m = (t >= t0) & (t <= t1)
    tt, ii = np.concatenate([[t0], t[m], [t1]]), np.concatenate([[np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]])
    iq = float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)) / (t1 - t0))
    return period, iq, len(edges) - 1, (t0, t1)


def run(corner, out_dir):
    # the hardened controller's leakage on vddl (its switching current is not simulated: below)
    ctrl = bench_full.ctrl_load(*ramp.load_corner(corner))
    res = ramp.simulate(ramp.read_profile(CASE), corner, progress=False, name=f"startup_{corner}",
                        workdir=os.path.join(ROOT, "build", BLOCK, "work", f"startup_{corner}"),
                        loads=stdcell_leak.load_lines(ctrl["curve"], "vddl"), vecs=("i(Vctrl_m)",))
    period, iq, nper, (t0, t1) = clock_and_iq(res["_wave"])
    c = bench_full.ctrl_record(ctrl, res["_wave"], t0, t1)
    wins = bench_ramp.enrol_windows(res["_wave"])
    res["enrol_windows"] = wins
    res["clock_period"] = period
    res["clock_periods_timed"] = N_CLOCK
    res.pop("_wave")
    res["profile"] = CASE
    bench = f"startup:{os.path.basename(CASE)}"
    meas = edge_rows(res, bench, wins) + [{
        "row": "vce_max", "corner": res["corner"], "value": res["vce_max"], "unit": "V", "bench": bench,
        "conditions": f"co-simulation with the controller, {os.path.basename(CASE)}, {res['temp']} C; every "
                      f"npn13G2 ({res['hbts']}); " + ("worst " if res["vce_max"] == res["vce_max"] else
                                                      "NOT measured: ") + res["vce_max_device"]}, {
        "row": "iq_run_3v3", "corner": res["corner"], "value": round(iq * 1e6, 4), "unit": "uA", "bench": bench,
        "controller": c,
        "conditions": f"co-simulation with the controller clocked by the block's own oscillator, "
                      f"{os.path.basename(CASE)}, {res['temp']} C, VDD 3.3 V: I(VDD) averaged over {nper} whole "
                      f"clock periods, {t0 * 1e6:.1f} .. {t1 * 1e6:.1f} us (the first stretch, enrolment running); "
                      f"{bench_full.ctrl_text(ctrl, c)}; the controller's switching current is not in it "
                      f"(d_cosim draws none)"}]
    out = dict(res, block=BLOCK, measurements=meas)
    return write_json(os.path.join(out_dir, f"startup_{corner}.json"), out)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default="mos_tt")
    p.add_argument("--out", default=os.path.join(ROOT, "build", BLOCK, "short"))
    a = p.parse_args(argv)
    try:
        print(run(a.corner, a.out))
    except (ramp.RunError, ramp.InputError) as e:
        print(f"bench_startup: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
