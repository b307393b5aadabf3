"""Co-simulated start-up of purse_sup3v3 at one corner: the transistor-level analog top
with the controller RTL in d_cosim (purse.ramp) on tests/cases/ramp_fast_10us.csv
(0 -> 3.3 V in 10 us, held to 300 us; the default 8000-period stretch, so rst_n is
held throughout).

Rows: good_rise_vdd and good_fall_vdd (VDD at every edge of the power-good after the
initial state), vce_max (every npn13G2 over the run). The file is also a ./purse ramp
JSON (events, profile, parameters), which tests/test_model.py holds the behavioural
model against.

    python -m purse.bench_startup --corner mos_tt [--out DIR]
"""
import argparse
import json
import os
import sys

from . import ramp

ROOT = ramp.ROOT
BLOCK = ramp.BLOCK
CASE = os.path.join(ROOT, "tests", "cases", "ramp_fast_10us.csv")


def edge_rows(res, bench):
    """good_rise_vdd / good_fall_vdd from the events of a ./purse ramp result (the first
    event of a signal is its initial state, not an edge)."""
    out = []
    good = [e for e in res["events"] if e["signal"] == "good"][1:]
    for e in good:
        out.append({"row": "good_rise_vdd" if e["value"] else "good_fall_vdd", "corner": res["corner"],
                    "value": e["vdd"], "unit": "V", "bench": bench,
                    "conditions": f"co-simulation with the controller, {os.path.basename(res['profile'])}, "
                                  f"{res['temp']} C, trim {res['trim']}; good crosses {ramp.VL / 2:g} V at "
                                  f"t={e['t'] * 1e6:.2f} us; {res['options']}"})
    return out


def run(corner, out_dir):
    res = ramp.simulate(ramp.read_profile(CASE), corner, progress=False, name=f"startup_{corner}",
                        workdir=os.path.join(ROOT, "build", BLOCK, "work", f"startup_{corner}"))
    res.pop("_wave")
    res["profile"] = CASE
    bench = f"startup:{os.path.basename(CASE)}"
    meas = edge_rows(res, bench) + [{
        "row": "vce_max", "corner": res["corner"], "value": res["vce_max"], "unit": "V", "bench": bench,
        "conditions": f"co-simulation with the controller, {os.path.basename(CASE)}, {res['temp']} C; every "
                      f"npn13G2 ({res['hbts']}); worst {res['vce_max_device']}"}]
    out = dict(res, block=BLOCK, measurements=meas)
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"startup_{corner}.json")
    with open(path + ".tmp", "w") as f:
        json.dump(out, f, indent=1)
    os.replace(path + ".tmp", path)           # complete or absent
    return path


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
