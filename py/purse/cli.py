"""./purse command line."""
import argparse
import os
import sys

from . import check, puf_report, spec as specmod

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DEFAULT_SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["ramp"]:                  # own parser: one-line errors, exit 2
        from . import ramp
        return ramp.main(argv[1:])
    p = argparse.ArgumentParser(prog="purse", description="Purse block tools")
    sub = p.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check", help="hold RESULTS.json against the spec table")
    c.add_argument("results")
    c.add_argument("--spec", default=DEFAULT_SPEC)
    c.add_argument("--rows", help="comma-separated subset of rows to hold (default: all)")
    s = sub.add_parser("spec", help="check the spec table for self-consistency")
    s.add_argument("path", nargs="?", default=DEFAULT_SPEC)
    s.add_argument("--check", action="store_true", help="(default action)")
    sub.add_parser("ramp", help="co-simulate the block + controller on a supply profile "
                               "(./purse ramp --help)")
    puf_report.add_args(sub.add_parser("puf", help="PUF metrics report of a responses file"))
    a = p.parse_args(argv)
    if a.cmd == "puf":
        return puf_report.run(a)
    try:
        if a.cmd == "check":
            only = a.rows.split(",") if a.rows else None
            return check.run(a.spec, a.results, only)
        if a.cmd == "spec":
            errs = specmod.consistency_errors(specmod.load(a.path), ROOT)
            for e in errs:
                print(f"spec: {e}", file=sys.stderr)
            if not errs:
                print(f"{a.path}: consistent")
            return 1 if errs else 0
    except (specmod.SpecError, check.ResultsError) as e:
        print(f"purse: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
