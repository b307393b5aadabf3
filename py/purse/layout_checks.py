"""Layout generation, DRC and LVS of the Purse analog cells with the IHP kit decks.

  python -m purse.layout_checks gen  CELL [--out build/layout]
  python -m purse.layout_checks drc  GDS CELL
  python -m purse.layout_checks lvs  GDS CELL CDL
  python -m purse.layout_checks gen-top [--out build/layout] [--ctrl build/ctrl_flow/out]
Each exits 1 (with a one-line reason per violation/mismatch) unless clean.
DRC: kit run_drc.py, full deck, --no_density; any lyrdb item fails, and so does a run
that did not finish (drc_verdict).
LVS: kit run_lvs.py (exits 0 even on mismatch): a pass needs "Netlists match" in
its log and no mismatch/property error in the lvsdb cross-reference.
The kit scripts need /usr/bin/python3 (it has the klayout module).
"""
from __future__ import annotations

import argparse
import ast
import fcntl
import json
import os
import tempfile
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from purse import kit, patches

ROOT = Path(__file__).resolve().parents[2]
GEN = ROOT / "blocks" / "purse_sup3v3" / "layout" / "gen_layout.py"
GEN_TOP = ROOT / "blocks" / "purse_sup3v3" / "layout" / "gen_top.py"
CTRL_OUT = ROOT / "build" / "ctrl_flow" / "out"       # written by ctrl_flow/run_flow.sh
TOP = "purse_sup3v3"
KPY = "/usr/bin/python3"


class ToolError(RuntimeError):
    """A tool or input is missing."""


def kit_dir() -> Path:
    """The kit's KLayout folder (PCells, DRC and LVS decks)."""
    try:
        return kit.path("libs.tech", "klayout")
    except kit.KitError as e:
        raise ToolError(str(e)) from None


def tools_present() -> bool:
    try:
        kit_dir()
    except ToolError:
        return False
    return bool(shutil.which("klayout")) and Path(KPY).is_file()


@dataclass
class Result:
    ok: bool
    seconds: float
    errors: list = field(default_factory=list)   # one line each
    run_dir: str = ""
    ran: bool = True     # the tool ran to its end and wrote a complete report

    def summary(self) -> str:
        head = "clean" if self.ok else f"{len(self.errors)} problem(s)"
        return "\n".join([f"{head} ({self.seconds:.1f} s, {self.run_dir})"] + self.errors[:40])


@contextmanager
def pcell_lock():
    """One KLayout PCell generation at a time on this machine: the kit's PCell code writes
    a fixed file in the system temporary folder (via_stack_code_pre.py), and two runs at
    once raced on it."""
    with open(os.path.join(tempfile.gettempdir(), "purse_klayout_pcells.lock"), "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def generate(cell: str, out: Path, gen_dir: Path | None = None) -> Path:
    """OUT/CELL.gds and .cdl by the layout generator in gen_dir (default: the block's own;
    a patched copy for a planted layout fault, patched_generators)."""
    if not shutil.which("klayout"):
        raise ToolError("klayout not on PATH")
    out = Path(out)
    gen = Path(gen_dir) / GEN.name if gen_dir else GEN
    cmd = ["klayout", "-zz", "-r", str(gen), "-rd", f"cell={cell}", "-rd", f"out={out}", "-rd", f"root={ROOT}"]
    env = dict(os.environ, KLAYOUT_PATH=str(kit_dir()))
    with pcell_lock():
        p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT)
    gds = out / f"{cell}.gds"
    if p.returncode != 0 or "error:" in p.stderr or not gds.is_file():
        raise ToolError(f"layout generation of {cell} failed: {p.stderr.strip()[-400:]}")
    return gds


def _patched_copy(src: Path, dst: Path, patch: Path, what: str) -> Path:
    """A copy of folder src in dst with `patch` (a deliberate test bug, tests/faults/*.patch)
    applied; a fault that cannot be planted raises ToolError."""
    try:
        return patches.patched_copy(src, dst, patch, what)
    except patches.PatchError as e:
        raise ToolError(str(e)) from None


def patched_generators(patch: Path, dst: Path) -> Path:
    """A copy of the block's layout generators in dst with `patch` applied; returns the
    copy's folder."""
    return _patched_copy(GEN.parent, dst, patch, "the layout generators")


def patched_kit_lvs(patch: Path, dst: Path) -> Path:
    """A copy of the kit's LVS folder (runner and deck) as dst/lvs with `patch` applied, for
    a planted runner crash; returns the copy's folder (run_lvs's lvs_dir)."""
    return _patched_copy(kit_dir() / "tech" / "lvs", Path(dst) / "lvs", patch, "the kit LVS runner")


def patched_kit_drc(patch: Path, dst: Path) -> Path:
    """A copy of the kit's DRC folder (runner and decks) as dst/tech/drc with `patch`
    applied, for a planted runner fault; dst/python links to the kit's python folder, where
    the runner looks for its rule values. Returns the copy's DRC folder (run_drc's drc_dir)."""
    dst = Path(dst)
    drc = _patched_copy(kit_dir() / "tech" / "drc", dst / "tech" / "drc", patch, "the kit DRC runner")
    (dst / "python").symlink_to(kit_dir() / "python")
    return drc


def ctrl_present(ctrl_dir: Path | None = None) -> bool:
    """True if the hardened controller (ORFS output) is there."""
    d = Path(ctrl_dir or CTRL_OUT)
    return all((d / f"purse_sup3v3_ctrl.{e}").is_file() for e in ("gds", "cdl", "pins.json"))


def generate_top(out: Path, ctrl_dir: Path | None = None, gen_dir: Path | None = None) -> Path:
    """Top cell purse_sup3v3 (ana + hardened controller): OUT/purse_sup3v3.{gds,cdl}
    and OUT/purse_sup3v3_facts.json, by the generator in gen_dir (default: the block's own)."""
    if not shutil.which("klayout"):
        raise ToolError("klayout not on PATH")
    ctrl_dir = Path(ctrl_dir or CTRL_OUT)
    if not ctrl_present(ctrl_dir):
        raise ToolError(f"hardened controller not found in {ctrl_dir} (run `make ctrl-flow`)")
    out = Path(out)
    gen = Path(gen_dir) / GEN_TOP.name if gen_dir else GEN_TOP
    cmd = ["klayout", "-zz", "-r", str(gen), "-rd", f"out={out}", "-rd", f"ctrl={ctrl_dir}", "-rd", f"root={ROOT}"]
    env = dict(os.environ, KLAYOUT_PATH=str(kit_dir()))
    with pcell_lock():
        p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT)
    gds = out / f"{TOP}.gds"
    if p.returncode != 0 or "error:" in p.stderr or not gds.is_file():
        raise ToolError(f"layout generation of {TOP} failed: {p.stderr.strip()[-400:]}")
    return gds


# The kit runner's output, line by line: its own log lines, KLayout's deck log lines, the
# maximal rule set's counts, and blank lines (one follows "Violated rules are : {...}").
_RUNNER_LINE = re.compile(
    r"\d{2}-[A-Z][a-z]{2}-\d{4} [\d:]{8} \| (?P<level>[A-Z]+) +\| (?P<msg>.*)"
    r"|\d{4}-\d{2}-\d{2} [\d:]{8} [+-]\d{4}: Memory Usage \(\d+K\) : .*"
    r"|Rule (?P<rule>\S+): (?P<n>\d+) error\(s\)"
    r"|Number of DRC errors for maximum rule set: \d+"
    r"|")
# The runner's ERROR lines that only report violations (a failed check, not a failed run).
_VIOLATION_REPORT = re.compile(r"=+|❌ --- KLayout DRC Check Failed: Violations were detected in the layout\. --- ❌"
                               r"|Violated rules are : (?P<rules>.*)")
_DRC_END = {0: "KLayout DRC Check Passed", 1: "KLayout DRC Check Failed: Violations were detected"}


def drc_tables(drc_dir: Path, procs: int, only: list | None = None) -> list:
    """The rule tables the kit runner runs with our options (full deck, no density, no
    antenna): one KLayout run of the whole deck ("main") with --mp=1, else one run per table
    file under rule_decks/ (named as the runner names them); sg13g2_maximal either way.
    only: the tables asked for by name (the runner's --table, repeatable; --mp of 2 or more):
    then the runner runs exactly those, one KLayout run each, and not sg13g2_maximal. Each
    must be a table of the deck: the runner would run an unknown name as an empty table and
    call it complete."""
    if procs == 1:
        if only:
            raise ToolError("DRC of named tables needs procs >= 2 (one KLayout run per table)")
        return ["main", "sg13g2_maximal"]
    tables = []
    for sub in ("feol", "beol", "forbidden", "geometry", "pin"):
        for f in sorted((Path(drc_dir) / "rule_decks" / sub).glob("*.drc")):
            parts = f.stem.split("_")
            tables.append("_".join(parts[2:]) if len(parts) >= 3 else f.stem)
    if len(tables) < 2:
        raise ToolError(f"no rule tables found under {drc_dir}/rule_decks")
    if only:
        unknown = [t for t in only if t not in tables]
        if unknown or len(set(only)) != len(only):
            raise ToolError(f"DRC tables asked for: {list(only)}; not tables of the deck, or "
                            f"named twice: {unknown or 'a repeat'}")
        return list(only)
    return tables + ["sg13g2_maximal"]


def _drc_items(lyrdb: Path):
    """(category, where) of every item of a KLayout report database. Raises ValueError on a
    file that is not a complete report (empty, truncated, no categories, an item whose
    category is missing or not declared)."""
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as e:
        raise ValueError(f"{lyrdb.name} is not a report database: {e}") from None
    cats = root.find("categories")
    declared = {(c.findtext("name") or "").strip("'") for c in cats.iter("category")} if cats is not None else set()
    if root.tag != "report-database" or not declared or root.find("items") is None:
        raise ValueError(f"{lyrdb.name} holds no rule categories or no item list: an incomplete report")
    out = []
    for item in root.find("items").iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        if cat not in declared:
            raise ValueError(f"{lyrdb.name}: an item of category '{cat}', not a declared rule")
        cell = (item.findtext("cell") or "").strip("'")
        values = item.find("values")
        where = ""
        if values is not None:
            v = values.find("value")
            if v is not None and v.text:
                where = v.text.strip()
                m = re.search(r"\(([-\d.]+),([-\d.]+)", where)
                where = f"at ({m.group(1)}, {m.group(2)})" if m else where[:60]
        out.append((cat, f"{where} in {cell}"))
    return out


def drc_verdict(rc: int, output: str, run_dir: Path, gds_stem: str, cell: str, tables: list):
    """(violations, problems) of one kit DRC run. A run counts only when it ended normally:
    exit 0 with its pass line or exit 1 with its violation line, then its closing run-time
    line; every rule table asked for logged its completion; every output line parsed, no
    exception or other error reported; one merged report database, complete; and the report
    agrees with what the runner said (no items on a pass; on a fail, the violated rules it
    named). Any other outcome is a problem with its reason, never a clean result."""
    problems, named, counted = [], None, set()
    for n, line in enumerate(output.splitlines(), 1):
        m = _RUNNER_LINE.fullmatch(line.rstrip())
        if not m:
            problems.append(f"DRC run: unparsed runner line {n}: {line.strip()[:120]}")
            continue
        if m.group("rule") and int(m.group("n")):
            counted.add(m.group("rule"))
        if m.group("level") in ("ERROR", "CRITICAL"):
            v = _VIOLATION_REPORT.fullmatch(m.group("msg").strip())
            if not v:
                problems.append(f"DRC run: runner error: {m.group('msg').strip()[:160]}")
            elif v.group("rules"):
                try:
                    named = set(ast.literal_eval(v.group("rules")))
                except (ValueError, SyntaxError):
                    problems.append(f"DRC run: unparsed violated-rule list: {v.group('rules')[:120]}")
    if rc not in _DRC_END:
        problems.append(f"DRC run: run_drc.py exit {rc}")
    elif _DRC_END[rc] not in output:
        problems.append(f"DRC run: exit {rc} without the runner's '{_DRC_END[rc]}' line")
    if "Total DRC Run time:" not in output:
        problems.append("DRC run: the runner did not reach its end (no 'Total DRC Run time' line)")
    for t in tables:
        log = Path(run_dir) / f"{gds_stem}_{cell}_{t}.log"
        done = ("KLayout DRC run for maximum ruleSet completed" if t == "sg13g2_maximal"
                else f"KLayout DRC run for tables '{t}' completed")
        if not log.is_file() or done not in log.read_text(errors="replace"):
            problems.append(f"DRC run: rule table '{t}' did not complete ({log.name})")
    dbs = sorted(Path(run_dir).glob("*.lyrdb"))
    full = Path(run_dir) / f"{gds_stem}_{cell}_full.lyrdb"
    if dbs != [full]:
        problems.append(f"DRC run: expected the one merged report {full.name}, found "
                        f"{[d.name for d in dbs] or 'none'}")
    violations = []
    if full.is_file():
        try:
            items = _drc_items(full)
        except ValueError as e:
            problems.append(f"DRC run: {e}")
            items = []
        violations = [f"DRC {cat} {where}" for cat, where in items]
        cats = {cat for cat, _ in items}
        if rc == 0 and items:
            problems.append(f"DRC run: exit 0 (pass) but the report holds {len(items)} item(s)")
        if rc == 1 and named is None:
            problems.append("DRC run: exit 1 without the runner's list of violated rules")
        if named is not None and named != cats:
            problems.append(f"DRC run: the runner named {sorted(named)}, the report holds {sorted(cats)}")
        if not counted <= cats:
            problems.append(f"DRC run: rules counted in the output but not in the report: {sorted(counted - cats)}")
    return violations, problems


# The runner's options on every run besides path, cell, folder, --mp and --table: one thread
# per KLayout run (see run_drc), no density deck.
DRC_OPTIONS = ("--density_thr=1", "--no_density")


def run_drc(gds, cell: str, run_dir=None, procs: int = 1, drc_dir: Path | None = None,
            tables: list | None = None) -> Result:
    """Kit DRC, full deck without density, in `procs` one-thread KLayout processes (the
    kit's --mp runs one rule table per process). The kit also passes --density_thr
    (default: the CPU count) to every KLayout run as its thread count, so --mp=1 alone
    still ran 8 threads: a small cell run that way on a loaded machine spun for over
    15 min where one thread takes 26 s. So --density_thr=1 always.
    drc_dir: the folder of the runner and its decks (default: the kit's; a patched copy
    for a planted runner fault). tables: only these rule tables (the runner's --table; see
    drc_tables), each of which must then complete; default the full deck. The verdict is
    drc_verdict's: a run that did not finish is never clean."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"GDS not found: {gds}")
    drc_dir = Path(drc_dir) if drc_dir else kit_dir() / "tech" / "drc"
    script = drc_dir / "run_drc.py"
    if not script.is_file():
        raise ToolError(f"kit DRC runner not found: {script}")
    asked = drc_tables(drc_dir, procs, tables)
    run_dir = Path(run_dir or gds.parent / f"drc_{cell}").resolve()
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    cmd = [KPY, str(script), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
           f"--mp={procs}", *DRC_OPTIONS] + [f"--table={t}" for t in tables or ()]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    dt = time.time() - t0
    violations, problems = drc_verdict(p.returncode, p.stdout + p.stderr, run_dir, gds.stem, cell, asked)
    return Result(not (violations or problems), dt, problems + violations, str(run_dir), ran=not problems)


def run_lvs(gds, cell: str, cdl, run_dir=None, lvs_dir: Path | None = None) -> Result:
    """Kit LVS (deep mode) of `cell` in `gds` against the reference `cdl`. lvs_dir: the
    folder of the runner and its deck (default the kit's; a patched copy for a planted
    runner crash). A run that ended abnormally (runner exit other than 0, no verdict line
    in its log, no readable lvsdb) is never clean, and its Result says ran=False."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise ToolError(f"input not found: {f}")
    script = (Path(lvs_dir) if lvs_dir else kit_dir() / "tech" / "lvs") / "run_lvs.py"
    if not script.is_file():
        raise ToolError(f"kit LVS runner not found: {script}")
    run_dir = Path(run_dir or gds.parent / f"lvs_{cell}").resolve()
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    cmd = [KPY, str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={cell}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    dt = time.time() - t0
    log = p.stdout + p.stderr + "".join(f.read_text(errors="replace") for f in run_dir.glob("*.log"))
    errors, ran = [], True
    if p.returncode != 0:
        errors.append(f"LVS run: run_lvs.py exit {p.returncode}: {(p.stdout + p.stderr).strip()[-200:]}")
        ran = False
    if "Netlists match" not in log and "Netlists don't match" not in log:
        errors.append("LVS run: no verdict ('Netlists match' / 'Netlists don't match') in the log")
        ran = False
    if "Netlists match" not in log or "Netlists don't match" in log:
        errors.append("LVS: netlists don't match")
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        errors.append("LVS run: no lvsdb written")
        ran = False
    else:
        db_errors = _lvsdb_problems(dbs[0])
        ran &= not any(e.startswith("LVS: cannot read lvsdb") for e in db_errors)
        errors += db_errors
    return Result(not errors, dt, errors, str(run_dir), ran=ran)


_XREF = r"""
import sys, pya
l = pya.LayoutVsSchematic()
l.read(sys.argv[1])
x = l.xref()
ok = {pya.NetlistCrossReference.Match}
for c in x.each_circuit_pair():
    nm = (c.first().name if c.first() else "-") + "/" + (c.second().name if c.second() else "-")
    if c.status() not in ok:
        print(f"circuit {nm}: {c.status()}")
    for kind, it in (("net", x.each_net_pair), ("device", x.each_device_pair), ("pin", x.each_pin_pair)):
        for p in it(c):
            if p.status() not in ok:
                a, b = p.first(), p.second()
                def nm(o):
                    if o is None: return "-"
                    return getattr(o, "expanded_name", lambda: o.name)()
                print(f"{kind} {nm(a)} vs {nm(b)}: {p.status()}")
"""


def _lvsdb_problems(db: Path):
    """Non-matching circuit/net/device/pin pairs of the lvsdb cross-reference
    (read with KLayout's own reader), plus the comparer's error messages."""
    out = []
    text = db.read_text(errors="replace")
    out += [f"LVS {m}" for m in re.findall(r"M\(E B\('([^']*)'", text)]
    p = subprocess.run([KPY, "-c", _XREF, str(db)], capture_output=True, text=True)
    if p.returncode != 0:
        out.append(f"LVS: cannot read lvsdb: {p.stderr.strip().splitlines()[-1:]}")
    out += [f"LVS {line}" for line in p.stdout.splitlines() if line.strip()]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="purse.layout_checks")
    sp = ap.add_subparsers(dest="cmd", required=True)
    g = sp.add_parser("gen")
    g.add_argument("cell")
    g.add_argument("--out", default=str(ROOT / "build" / "layout"))
    t = sp.add_parser("gen-top")
    t.add_argument("--out", default=str(ROOT / "build" / "layout"))
    t.add_argument("--ctrl", default=str(CTRL_OUT))
    d = sp.add_parser("drc")
    d.add_argument("gds")
    d.add_argument("cell")
    d.add_argument("--procs", type=int, default=1, help="one-thread KLayout processes (rule tables)")
    d.add_argument("--json", help="write the result here too (ok, errors, seconds, gds)")
    v = sp.add_parser("lvs")
    v.add_argument("gds")
    v.add_argument("cell")
    v.add_argument("cdl")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "gen":
            print(generate(a.cell, Path(a.out)))
            return 0
        if a.cmd == "gen-top":
            print(generate_top(Path(a.out), Path(a.ctrl)))
            return 0
        r = run_drc(a.gds, a.cell, procs=a.procs) if a.cmd == "drc" else run_lvs(a.gds, a.cell, a.cdl)
        if a.cmd == "drc" and a.json:
            with open(a.json, "w") as f:
                json.dump({"ok": r.ok, "errors": r.errors, "seconds": round(r.seconds, 1),
                           "gds": str(Path(a.gds).resolve()), "procs": a.procs}, f, indent=1)
    except ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{a.cmd.upper()} {a.cell}: {r.summary()}")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
