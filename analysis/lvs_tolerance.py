#!/usr/bin/env python3
"""What parameter tolerance does the kit's LVS deck apply to each device kind?

The layout of purse_sup3v3_bgcomp stays as generated; one device parameter of its LVS
reference (the CDL) is scaled by (1 + rel), and the kit LVS says whether the two still
match. Devices: MOS MC1 (W, L), npn13G2 Q1 (le, we), rhigh R1 (w, and l of all four
segments, which the deck merges in series), cmim CN1 (w, l).

    python3 analysis/lvs_tolerance.py [--rel 5e-7,1e-6,2e-6] [--jobs 4]

Prints one line per (device parameter, rel): match or not, and the first device the
comparison names. About 8 s of one core per LVS run.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "py"))
from purse import layout_checks as lc  # noqa: E402

CELL = "purse_sup3v3_bgcomp"
OUT = lc.ROOT / "build" / "lvs_tolerance"
CASES = [("MOS W", r"MMC1 ", "W"), ("MOS L", r"MMC1 ", "L"), ("npn le", r"QQ1 ", "le"),
         ("npn we", r"QQ1 ", "we"), ("rhigh w", r"RR1[a-d] ", "w"), ("rhigh l", r"RR1[a-d] ", "l"),
         ("cmim w", r"CCN1 ", "w"), ("cmim l", r"CCN1 ", "l")]


def scaled(text, line_start, par, rel):
    """The CDL with parameter `par` of the lines starting with `line_start` times (1 + rel)."""
    out = []
    for ln in text.splitlines():
        if re.match(line_start, ln):
            ln, n = re.subn(rf"\b{par}=([\d.]+)u\b", lambda m: f"{par}={float(m.group(1)) * (1 + rel):.10g}u", ln)
            if n != 1:
                raise SystemExit(f"{ln}: no {par}= in micrometres")
        out.append(ln)
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rel", default="5e-7,1e-6,2e-6")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    gds = lc.generate(CELL, OUT)
    text = gds.with_suffix(".cdl").read_text()

    def one(job):
        name, line_start, par, rel = job
        d = OUT / f"{name.replace(' ', '_')}_{rel:g}"
        d.mkdir(parents=True, exist_ok=True)
        ref = d / f"{CELL}.cdl"
        ref.write_text(scaled(text, line_start, par, rel))
        r = lc.run_lvs(gds, CELL, ref, run_dir=d / "lvs")
        if not r.ran:
            raise SystemExit(f"{name} x (1 + {rel:g}): the LVS run did not finish: {r.errors[:2]}")
        named = next((e for e in r.errors if e.startswith("LVS device")), "")
        return f"{name:8} x (1 + {rel:<7g}) {'match' if r.ok else 'NO MATCH':8} {named}"

    jobs = [(n, s, p, float(r)) for n, s, p in CASES for r in a.rel.split(",")]
    with ThreadPoolExecutor(a.jobs) as ex:
        for line in ex.map(one, jobs):
            print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
