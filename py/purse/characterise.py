"""Merge the per-bench measurement files of a block into one results JSON.

Each bench writes build/<block>/benches/<bench>.json with a 'measurements' list
(see check.py for the format). This module only merges; it never invents a value.
"""
import argparse
import glob
import json
import os
import sys

from . import spec as specmod


def write_json(path, data):
    """Write a bench's result file complete or not at all (a temporary file, then a rename)."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        json.dump(data, f, indent=1)
    os.replace(path + ".tmp", path)
    return path


def merge(spec, bench_dir):
    meas, benches = [], []
    for path in sorted(glob.glob(os.path.join(bench_dir, "*.json"))):
        data = json.load(open(path))
        benches.append(os.path.splitext(os.path.basename(path))[0])
        for m in data.get("measurements", []):
            m.setdefault("bench", benches[-1])
            meas.append(m)
    return {"block": spec["block"], "benches": benches, "measurements": meas}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--spec", required=True)
    p.add_argument("--out", required=True)
    a = p.parse_args(argv)
    spec = specmod.load(a.spec)
    bench_dir = os.path.join(os.path.dirname(a.out), "benches")
    res = merge(spec, bench_dir)
    with open(a.out, "w") as f:
        json.dump(res, f, indent=1)
    print(f"{a.out}: {len(res['measurements'])} measurements from {len(res['benches'])} benches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
