"""Monte Carlo bench of the trip point: N dies of the project's purse_die
section (kit global + local variation together, py/purse/die.py), each trimmed
by the controller's SAR and measured by the DC trip bench (bench_dc) at
-40, 27 and 125 C, and the enrolment's reach at 27 C (enrol_vdd_range_lo/_hi: the trips of the
reach states, one closed-loop op each). Seeded: die k uses die_seed(base, k); the same base seed
gives the same dies. Dies run in parallel (one ngspice each); a die whose
result file exists is not simulated again (an interrupted run resumes).
Every sample of every die is written; none is dropped.

    python -m purse.bench_mc --dies 20 --seed 1 [--jobs N]
"""
import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import bench_dc, ngspice, spec as specmod
from .die import die_seed

TEMPS = (-40, 27, 125)


def die_dir(base):
    return os.path.join(bench_dc.ROOT, "build", bench_dc.BLOCK, "work", f"mc_seed{base}")


def run_die(base, k):
    """Simulate die k (or reuse its result); returns its result dict."""
    out = os.path.join(die_dir(base), f"die{k:03d}.json")
    if os.path.isfile(out):
        return json.load(open(out))
    spec = specmod.load(bench_dc.SPEC)
    corner = dict(spec["corners"]["mc_die"], seed=die_seed(base, k))
    work = os.path.join(die_dir(base), f"die{k:03d}")
    m = bench_dc.measure(corner, TEMPS, work, "dc", light=True, reach_trim=True)
    rows = bench_dc.rows("mc_die", m, TEMPS, bench="mc_trip")
    for r in rows:
        r["conditions"] = f"die {k} (seed {corner['seed']}); " + r["conditions"]
    res = {"die": k, "seed": corner["seed"], "raw": m, "measurements": rows}
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        json.dump(res, f, indent=1)
    os.replace(tmp, out)            # a die file is complete or absent
    return res


def run(dies, base, jobs, out_dir=bench_dc.BENCHES, log=print):
    os.makedirs(die_dir(base), exist_ok=True)
    results, errors = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(run_die, base, k): k for k in range(dies)}
        for f in as_completed(futs):
            k = futs[f]
            try:
                results[k] = f.result()
                raw = results[k]["raw"]
                log(f"die {k:3d}: code {int(raw['code_trim'])}, untrimmed {raw['mid_fall']:.4f} V, "
                    f"trimmed 27 C {raw['fall_T27']:.4f} V  ({len(results)}/{dies})")
            except ngspice.SimError as e:
                errors[k] = str(e).splitlines()[0]
                log(f"die {k:3d}: FAILED {errors[k]}")
    meas = [r for k in sorted(results) for r in results[k]["measurements"]]
    # a die that failed to simulate is a failing sample, not a dropped one
    for k, why in sorted(errors.items()):
        meas.append({"row": "trip_accuracy", "corner": "mc_die", "value": float("nan"), "unit": "%",
                     "bench": "mc_trip", "conditions": f"die {k}: simulation failed: {why}"})
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, "mc_trip.json")
    with open(path, "w") as f:
        json.dump({"block": bench_dc.BLOCK, "dies": dies, "base_seed": base,
                   "measurements": meas}, f, indent=1)
    return path, results, errors


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--dies", type=int, default=20)
    p.add_argument("--seed", type=int, default=1, help="base seed (>= 1)")
    p.add_argument("--jobs", type=int, default=ngspice.cores())
    p.add_argument("--out", default=bench_dc.BENCHES)
    a = p.parse_args(argv)
    if a.dies < 1 or a.seed < 1:
        print("bench_mc: --dies and --seed must be >= 1", file=sys.stderr)
        return 2
    path, res, err = run(a.dies, a.seed, a.jobs, a.out)
    print(f"{path}: {len(res)} dies simulated, {len(err)} failed")
    return 1 if err else 0


if __name__ == "__main__":
    sys.exit(main())
