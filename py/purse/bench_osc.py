"""Oscillator bench of purse_sup3v3: purse_sup3v3_osc on the block's own bias and vddl
(purse_sup3v3_bias), its enable stepped from 0 to 1.2 V as the controller's osc_en drives it
(deck: blocks/purse_sup3v3/bench/osc/osc.cir), at one spec corner and VDD 3.1, 3.3, 3.6 V.

Rows written to osc_<corner>.json: osc_period (us, one record per VDD: the mean of 20
periods after the first), osc_period_vdd (%, the largest |T(VDD) / T(3.3 V) - 1|) and
vce_max (V, every npn13G2 of the bias over the three runs).
"clock" holds what the bench clock of the co-simulations (purse.ramp, clock="bench")
copies at 3.3 V: the first edge after en rises, the first period, the period and the
pulse width; "points" every measurement at every VDD (currents of the oscillator's own
vdd and vddl pins, en high and low).

    python -m purse.bench_osc --corner mos_tt [--temp C] [--out DIR]
"""
import argparse
import json
import math
import os
import sys

import yaml

from . import ngspice as ng
from .characterise import write_json

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BLOCK = "purse_sup3v3"
NET = os.path.join(ROOT, "blocks", BLOCK, "netlist")
DECK = os.path.join(ROOT, "blocks", BLOCK, "bench", "osc", "osc.cir")
SPEC = os.path.join(ROOT, "spec", BLOCK + ".yaml")
VDDS = (3.1, 3.3, 3.6)
V_CLOCK = 3.3          # the bench clock copies the oscillator at this VDD
T_EN = 400e-6          # en rises when the bias and vddl have settled (mos_ss, -40 C: ~150 us)
NPER = 20              # periods timed, after the first one
T_MAX_PERIOD = 40e-6   # for the run length only (the longest period any corner may have)
# Solver options, tried in turn (the first completes every corner here; the kit's VBIC
# aborts with "timestep too small" in the bias HBT at en's edge with others).
OPTION_SETS = ["option method=gear reltol=1e-4 chgtol=1e-16",
               "option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15",
               "option method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15"]


# the readings every point must hold (a .meas that failed leaves its echo empty: no reading)
CLOCK_KEYS = ("osc_period", "osc_first_period", "osc_startup", "osc_width")


def period_shift(periods, ref):
    """osc_period_vdd (%): the largest |T(VDD) / ref - 1| over {VDD: period}; NaN when there is no
    period, or a period or ref is missing, not finite or not positive (a max over a NaN would keep
    or drop it by its position)."""
    vals = list(periods.values())
    if not vals or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in vals + [ref]):
        return float("nan")
    return max(abs(x / ref - 1) for x in vals) * 100


def corner_of(name):
    c = yaml.safe_load(open(SPEC))["corners"].get(name)
    if c is None or name == "mc_die":
        raise ValueError(f"bench_osc: unknown corner {name!r}")
    return dict(c)


def vce_lines(files):
    """Control lines that print MEAS vcemax (the largest V_CE of every npn13G2 of the bias, XB in
    the deck, over the run) and vcebad (HBTs whose V_CE could not be read), as purse.bench_dc."""
    from . import bench_dc, hier
    hb = hier.vce_unique(hier.hbts(hier.parse_subckts([open(f).read() for f in files]), BLOCK + "_bias", "xb",
                                   ["vdd", "0", "pbias", "vddl", "por_n"]))
    if not hb:
        raise ng.SimError("bench_osc: no npn13G2 found in the bias")
    return "\n".join(["let vcemax = 0", "let vcebad = 0", "let mm = 0"] + hier.vce_lets(hb)[0]
                     + [bench_dc.vce_update(len(hb)), 'echo "MEAS vcemax=$&vcemax"', 'echo "MEAS vcebad=$&vcebad"'])


def run_point(corner, vdd, work, temp=None):
    """One run at one VDD: the deck's MEAS values, with the option set used."""
    tpl = open(DECK).read()
    fill = {"VDD": f"{vdd:g}", "TEN": f"{T_EN:g}", "TEN1": f"{T_EN + 10e-9:g}", "NPER": NPER,
            "NLAST": NPER + 2, "TOFF0": f"{T_EN - 50e-6:g}",
            "TSTOP": f"{T_EN + (NPER + 3) * T_MAX_PERIOD:g}"}
    inc = [os.path.join(NET, f"{BLOCK}_{p}.spice") for p in ("bias", "osc")]
    fill["VCE"] = vce_lines(inc)
    errors = []
    for k, opts in enumerate(OPTION_SETS):
        text = ng.render(tpl, corner, temp=temp, includes=inc, extra=dict(fill, OPTIONS=opts))
        try:
            m = ng.run(text, work, f"osc_{vdd:g}V_{k}")
        except ng.SimError as e:
            errors.append(f"{opts}: {str(e).splitlines()[-1][:160]}")
            continue
        miss = [x for x in CLOCK_KEYS if not (x in m and math.isfinite(m[x]) and m[x] > 0)]
        if miss:                # the run completed but did not time the clock: not a reading
            errors.append(f"{opts}: no reading of {', '.join(miss)}")
            continue
        m["options"] = opts
        return m
    raise ng.SimError(f"oscillator bench at VDD {vdd:g} V: every option set failed: " + " | ".join(errors))


def out_path(corner_name, out_dir, temp=None):
    tag = "" if temp is None else f"_{temp:g}C"
    return os.path.join(out_dir, f"osc_{corner_name}{tag}.json")


def run(corner_name, out_dir, temp=None):
    corner = corner_of(corner_name)
    T = corner["temp_C"] if temp is None else temp
    work = os.path.join(ROOT, "build", BLOCK, "work", f"osc_{corner_name}_{T:g}C")
    pts = {f"{v:g}": run_point(corner, v, work, temp=T) for v in VDDS}
    ref = pts[f"{V_CLOCK:g}"]["osc_period"]
    meas = []
    cond = (f"T={T:g} C; purse_sup3v3_osc on purse_sup3v3_bias (its pbias and vddl), en 0 -> 1.2 V at "
            f"{T_EN * 1e6:g} us; mean of {NPER} periods after the first; clk through 0.6 V")
    for v, m in pts.items():
        meas.append({"row": "osc_period", "corner": corner_name, "value": round(m["osc_period"] * 1e6, 4),
                     "unit": "us", "bench": f"osc:{v}V", "conditions": f"VDD {v} V; " + cond})
    shift = period_shift({v: m["osc_period"] for v, m in pts.items()}, ref)
    meas.append({"row": "osc_period_vdd", "corner": corner_name, "value": round(shift, 4), "unit": "%",
                 "bench": "osc:vdd", "conditions": f"largest |T(VDD)/T({V_CLOCK:g} V) - 1| over VDD "
                 + ", ".join(pts) + " V; " + cond})
    # V_CE of the bias's npn13G2s over the three runs (NaN, failing the row, where a run read none)
    from .bench_dc import fold_vce, session_vce
    vces = {v: session_vce(m) for v, m in pts.items()}
    meas.append({"row": "vce_max", "corner": corner_name, "value": fold_vce(list(vces.values())), "unit": "V",
                 "bench": "osc:vce", "conditions": "every npn13G2 of purse_sup3v3_bias over each run, VDD "
                 + ", ".join(f"{v} V: {x:.4f}" for v, x in vces.items()) + " V; " + cond})
    c = pts[f"{V_CLOCK:g}"]
    clock = {"period": c["osc_period"], "first_period": c["osc_first_period"], "startup": c["osc_startup"],
             "width": c["osc_width"], "vdd": V_CLOCK, "temp_C": T, "corner": corner_name}
    out = {"block": BLOCK, "corner": corner_name, "temp": T, "measurements": meas, "clock": clock,
           "points": pts}
    return write_json(out_path(corner_name, out_dir, temp), out)


def clock(corner_name, temp=None, out_dir=None):
    """The bench clock's parameters (seconds) for a corner and temperature: from the
    campaign's osc_<corner>.json when it was made at that temperature and is newer than
    the deck and the netlists, else from a run of this bench (written beside it)."""
    from . import campaign
    out_dir = out_dir or campaign.out_dir(False)
    ct = corner_of(corner_name)["temp_C"]
    tag = None if temp is None or temp == ct else temp
    path = out_path(corner_name, out_dir, tag)
    if not campaign.fresh(path):
        run(corner_name, out_dir, tag)
    return json.load(open(path))["clock"]


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default="mos_tt")
    p.add_argument("--temp", type=float, default=None)
    p.add_argument("--out", default=os.path.join(ROOT, "build", BLOCK, "short"))
    a = p.parse_args(argv)
    try:
        path = run(a.corner, a.out, a.temp)
    except (ng.SimError, ValueError) as e:
        print(f"bench_osc: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 1
    for m in json.load(open(path))["measurements"]:
        print(f"{m['row']:15} {m['corner']:7} {m['value']:10.4f} {m['unit']:3} {m['bench']}")
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
