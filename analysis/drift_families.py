#!/usr/bin/env python3
"""Which devices' mismatch makes the trimmed trip drift over temperature (H6)?

Each run is one mismatch-only die (the kit's *_mismatch sections, no global
variation) in which every device instance outside one family carries
mm_ok=0, the kit's own per-instance switch that turns its mismatch draw off.
The die is trimmed by the controller's search at 27 C and its trip measured
at -40 and 125 C by the DC bench (purse.bench_dc, light form). Families:

  cells    the 16 unit sinks of the trim DAC (XU*)
  dacref   the rest of the trim DAC: reference diode, fine DAC, switches
  bgmos    MOS devices of the bandgap comparator
  biasmos  MOS devices of the PTAT bias generator and vddl regulator
  hbt      every npn13G2
  res      every rhigh / rppd
  none     no mismatch at all (the reference)

    python3 analysis/drift_families.py [--families cells,hbt] [--seeds 1006,1001] [--jobs N]

Writes build/drift_families/results.json and prints the trimmed trip error
(% of 3.000 V) at -40 / 27 / 125 C per family and seed. About 5 min per run
on one core.
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
from purse import bench_dc, ngspice  # noqa: E402

OUT = os.path.join(ROOT, "build", "drift_families")
DEVICE = re.compile(r"\b(sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|sg13_lv_pmos|npn13G2|rhigh|rppd|cap_cmim)\b")
FAMILIES = {
    "cells": lambda sub, inst, dev: sub.endswith("trimdac") and inst.upper().startswith("XU"),
    "dacref": lambda sub, inst, dev: sub.endswith("trimdac") and not inst.upper().startswith("XU"),
    "bgmos": lambda sub, inst, dev: sub.endswith("bgcomp") and dev.startswith("sg13"),
    "biasmos": lambda sub, inst, dev: sub.endswith("bias") and dev.startswith("sg13"),
    "hbt": lambda sub, inst, dev: dev == "npn13G2",
    "res": lambda sub, inst, dev: dev in ("rhigh", "rppd"),
    "none": lambda sub, inst, dev: False,
}


def family_netlists(family):
    """Copies of the block's netlists with mm_ok=0 on every instance outside `family`."""
    d = os.path.join(OUT, "net_" + family)
    os.makedirs(d, exist_ok=True)
    for path in bench_dc.netlists():
        sub, out = None, []
        for line in open(path):
            s = line.strip()
            if s.lower().startswith(".subckt"):
                sub = s.split()[1]
            m = DEVICE.search(s)
            if s[:1] in "Xx" and m and not FAMILIES[family](sub, s.split()[0], m.group(1)):
                line = line.rstrip("\n") + " mm_ok=0\n"
            out.append(line)
        with open(os.path.join(d, os.path.basename(path)), "w") as f:
            f.write("".join(out))
    return d


def run(family, seed):
    if family == "none":
        corner = {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "temp_C": 27}
    else:
        corner = {"mos": "purse_die", "seed": seed, "parts": ["mismatch"], "temp_C": 27}
    try:
        m = bench_dc.measure(corner, (-40, 27, 125), os.path.join(OUT, "work", f"{family}_{seed}"), "dc",
                             netdir=os.path.join(OUT, "net_" + family), light=True)
    except ngspice.SimError as e:
        return family, seed, {"error": str(e).splitlines()[0]}
    return family, seed, m


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--families", default=",".join(FAMILIES))
    p.add_argument("--seeds", default="1006,1001,1002,1003")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = p.parse_args(argv)
    fams = a.families.split(",")
    bad = [f for f in fams if f not in FAMILIES]
    if bad:
        print(f"drift_families: unknown family {bad[0]!r} (one of {', '.join(FAMILIES)})", file=sys.stderr)
        return 2
    seeds = [int(s) for s in a.seeds.split(",")]
    for f in fams:
        family_netlists(f)
    jobs = [(f, s) for f in fams for s in (seeds if f != "none" else [0])]
    res = {}
    with ProcessPoolExecutor(a.jobs) as ex:
        for fam, seed, m in ex.map(run, *zip(*jobs)):
            res[f"{fam}_{seed}"] = m
            if "error" in m:
                print(f"{fam:8s} seed {seed:5d}: FAILED {m['error']}", flush=True)
                continue
            acc = [100 * (m[f"fall_T{t}"] - bench_dc.V_TARGET) / bench_dc.V_TARGET for t in ("m40", "27", "125")]
            print(f"{fam:8s} seed {seed:5d}: code {int(m['code_trim']):4d} untrimmed {m['mid_fall']:.4f} V  "
                  "trimmed error -40/27/125 C: " + " ".join(f"{x:+.3f}" for x in acc) + " %", flush=True)
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "results.json"), "w") as f:
        json.dump(res, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
