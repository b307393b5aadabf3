"""Controller RTL of purse_sup3v3 (blocks/purse_sup3v3/rtl): the modified Gray
table is reproduced byte for byte by gen_mgray.py and has the required
properties; the RTL is Verilator -Wall lint clean; the Icarus testbenches
pass (stretch with STRETCH_CYCLES 100 and 8000, encoder, enrolment, trim
search + serial port); the enrolment IDs agree with an independent Python
reference; and the planted faults (tests/faults/*.patch on a copy of the RTL:
plain binary instead of the modified Gray code, the first design's reach) are
caught, and a patch that does not apply fails.
Run: build/venv/bin/python -m pytest tests/test_rtl.py  (about 10 s)."""
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from purse import cosim, faults

RTL = os.path.join(ROOT, "blocks", "purse_sup3v3", "rtl")
TB = os.path.join(RTL, "tb")
SRC = [os.path.join(RTL, "purse_sup3v3_ctrl.v"), os.path.join(RTL, "purse_sup3v3_enc.v")]
GEN = ["mgray_table.vh", "mgray_table.json", "mgray_table.memb"]


def need(tool):
    assert shutil.which(tool), f"{tool} not on PATH (make tools)"


@pytest.fixture(scope="module")
def table():
    return json.load(open(os.path.join(RTL, "mgray_table.json")))


def words_of(table):
    return [int(table["table"][str(c)], 2) for c in range(-15, 16)]


def code_probs(sigma):
    phi = lambda x: 0.5 * (1 + math.erf(x / (sigma * math.sqrt(2))))
    return [(1.0 if c == 15 else phi(c + 0.5)) - (0.0 if c == -15 else phi(c - 0.5)) for c in range(-15, 16)]


def bit_probs(words, p):
    return [math.fsum(pi for pi, w in zip(p, words) if (w >> b) & 1) for b in range(4, -1, -1)]


def listed_interpreters():
    """The interpreters the README asks for, each of which must regenerate the table: the
    project venv's (this process), the distribution's python3 and the extraction venv's
    Python 3.12."""
    return {"venv": sys.executable,
            "distribution python3": "/usr/bin/python3",
            "venv312": os.path.join(ROOT, "build", "venv312", "bin", "python")}


def found_interpreters():
    """Every other Python >= 3.10 (the README's least) on this machine: $PYTHON_EXE (the kit
    runners') and pyenv's versions (where the Makefile looks for Python 3.12 too)."""
    out = {}
    if os.environ.get("PYTHON_EXE"):
        out["PYTHON_EXE"] = os.environ["PYTHON_EXE"]
    root = os.environ.get("PYENV_ROOT") or "/root/.pyenv"
    for d in sorted(glob.glob(os.path.join(root, "versions", "3.*"))):
        m = re.fullmatch(r"3\.(\d+)\.\d+", os.path.basename(d))
        if m and int(m.group(1)) >= 10:
            out["pyenv " + os.path.basename(d)] = os.path.join(d, "bin", "python")
    return {k: v for k, v in out.items() if os.access(v, os.X_OK)}


def regenerate(py, outdir):
    return subprocess.run([py, os.path.join(RTL, "gen_mgray.py"), "--outdir", str(outdir)],
                          capture_output=True, text=True)


def differing(outdir):
    return [f for f in GEN if (outdir / f).read_bytes() != open(os.path.join(RTL, f), "rb").read()]


def test_table_regenerates_identically_on_every_interpreter(tmp_path):
    """The committed table is the product: every interpreter must write it byte for byte
    (float sums once steered the search to another table under Python 3.12)."""
    listed = listed_interpreters()
    missing = [f"{name} ({py or 'unset'})" for name, py in listed.items()
               if not (py and os.access(py, os.X_OK))]
    assert not missing, "interpreter missing: " + ", ".join(missing)
    distinct = {}                                     # one run per distinct interpreter
    for name, py in {**listed, **found_interpreters()}.items():
        distinct.setdefault(os.path.realpath(py), (name, py))
    assert len(distinct) >= 2, distinct               # at least the venv's and the distribution's
    bad = []
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = []
        for name, py in distinct.values():
            out = tmp_path / re.sub(r"\W", "_", name)
            out.mkdir()
            runs.append((name, py, out, pool.submit(regenerate, py, out)))
        for name, py, out, fut in runs:
            r = fut.result()
            ver = subprocess.run([py, "--version"], capture_output=True, text=True).stdout.strip()
            if r.returncode != 0:
                bad.append(f"{name} ({ver}): exit {r.returncode}: {r.stderr.strip()[-300:]}")
            elif differing(out):
                bad.append(f"{name} ({ver}): {', '.join(differing(out))} differ")
    assert not bad, "; ".join(bad)


def test_table_check_fails_on_a_different_table(tmp_path):
    """The comparison above fails when the generator writes another table (another seed and
    a shorter search)."""
    r = subprocess.run([sys.executable, os.path.join(RTL, "gen_mgray.py"), "--outdir", str(tmp_path),
                        "--seed", "4", "--iters", "100000"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert differing(tmp_path) == GEN


def test_table_properties(table):
    w = words_of(table)
    assert table["sigma"] == 3.0
    assert len(w) == 31 and len(set(w)) == 31
    hd = [bin(w[i] ^ w[i + 1]).count("1") for i in range(30)]
    assert max(hd) <= 2 and hd.count(2) <= 4
    assert [[i - 15, i - 14] for i, h in enumerate(hd) if h == 2] == table["hd2_pairs"]
    p = code_probs(3.0)
    bp = bit_probs(w, p)
    assert all(0.40 <= x <= 0.60 for x in bp), bp
    assert [round(x, 6) for x in bp] == table["bit_prob"]
    gray = [(c + 16) ^ ((c + 16) >> 1) for c in range(-15, 16)]
    worst = lambda q: max(abs(x - 0.5) for x in q)
    assert worst(bit_probs(gray, p)) > 0.3 > worst(bp)   # plain Gray: a bit near 0.99
    memb = open(os.path.join(RTL, "mgray_table.memb")).read().split()
    assert memb == [table["table"][str(c)] for c in range(-15, 16)]


def test_verilator_lint():
    need("verilator")
    r = subprocess.run(["verilator", "--lint-only", "-Wall", "-I" + RTL, "--top-module", "purse_sup3v3_ctrl"] + SRC,
                       capture_output=True, text=True)
    assert r.returncode == 0 and "%Warning" not in r.stderr, r.stderr


def run_tb(tmp_path, top, params=(), rtl=RTL):
    """Compile and run testbench `top` on the RTL in folder `rtl` (a patched copy for a planted
    bug) with purse.faults.iverilog_tb, which the fault check runs too (a compile error or a
    missing tool raises, failing the test)."""
    work = tmp_path / (top + "".join(p.split("=")[-1].strip('"') for p in params))
    return faults.iverilog_tb(rtl, top, work, params)


FAULTS = os.path.join(ROOT, "tests", "faults")
RTL_FAULTS = ["enrol_first_reach", "plain_binary"]     # the deliberate test bugs on the RTL


def patched_rtl(tmp_path, name):
    """A copy of the RTL folder with tests/faults/<name>.patch applied (a deliberate test bug);
    a patch that does not apply raises cosim.CosimError, failing the test."""
    return cosim.patched_rtl(os.path.join(FAULTS, name + ".patch"), tmp_path / ("rtl_" + name))


def assert_pass(r):
    assert r.returncode == 0 and "FAIL" not in r.stdout and "PASS all" in r.stdout, r.stdout[-3000:] + r.stderr


@pytest.mark.parametrize("stretch", [100, 8000])
def test_tb_stretch(tmp_path, stretch):
    assert_pass(run_tb(tmp_path, "tb_stretch", ["STRETCH=%d" % stretch]))


def test_tb_enc(tmp_path):
    """The encoder passes tb_enc, and its words are neither the plain Gray nor the binary code
    on all codes (tb_enc's counts, which the plain_binary fault test reads)."""
    r = run_tb(tmp_path, "tb_enc")
    assert_pass(r)
    m = re.search(r"GRAY\(c\+16\) on (\d+) of 31 codes, BINARY\(c mod 32\) on (\d+) of 31", r.stdout)
    assert m and int(m.group(1)) < 31 and int(m.group(2)) < 31, r.stdout


def test_tb_trim_spi(tmp_path):
    assert_pass(run_tb(tmp_path, "tb_trim_spi"))


CAL_SCALE = 16 / 7     # unit and fine currents during enrolment (reference diodes on 7 of 16 strings)


def py_enrol(cells, istar, table):
    """Independent reference of the enrolment algorithm (ideal comparator): four groups of four
    cells, each on a pedestal of the other twelve (from cell 4g + 4 on, modulo 16) at fine 48,
    every current scaled by CAL_SCALE; returns (id, id_ok)."""
    cmp = lambda on, f: (sum(cells[i] for i in on) + f / 32.0) * CAL_SCALE < istar
    ids, ok, nsat = 0, True, 0
    for g in range(4):
        other = [(4 * g + 4 + i) % 16 for i in range(12)]
        ped = lambda n: other[:n]
        j = 0
        for b in (3, 2, 1, 0):
            t = j | (1 << b)
            if t <= 12 and cmp(ped(t), 48):
                j = t
        ok = ok and 0 < j < 12
        fk = []
        for k in range(4):
            f = 0
            for b in range(5, -1, -1):
                if cmp(ped(j) + [4 * g + k], f | (1 << b)):
                    f |= 1 << b
            fk.append(f)
        s = sum(fk)
        for k in range(4):
            raw = math.floor((s - 4 * fk[k]) / 8 + 0.5)
            nsat += abs(raw) > 15 or fk[k] in (0, 63)
            code = max(-15, min(15, raw))
            ids |= int(table["table"][str(code)], 2) << (5 * (4 * g + k))
    return ids, ok and nsat <= 1


def test_tb_enrol_and_python_reference(tmp_path, table):
    r = run_tb(tmp_path, "tb_enrol")
    assert_pass(r)
    cur = re.findall(r"CUR die (\d+) istar (\S+) cells((?: \S+){16})", r.stdout)
    ids = {d: (i, int(ok)) for d, i, ok in re.findall(r"ID die (\d+) ([0-9a-f]{20}) \(expected \S+\) id_ok (\d)",
                                                      r.stdout)}
    assert len(cur) == 4 and len(ids) == 4
    for die, istar, cells in cur:
        want, ok = py_enrol([float(x) for x in cells.split()], float(istar), table)
        assert int(ids[die][0], 16) == want, "die %s: RTL %s, Python %020x" % (die, ids[die][0], want)
        assert ids[die][1] == int(ok), "die %s: RTL id_ok %d, Python %d" % (die, ids[die][1], ok)
    # the supply sets the balance (tb_common.svh): the dies in the search's reach are measured, the
    # one at 4.3 V is flagged
    assert [ids[d][1] for d in "0123"] == [1, 1, 0, 1]


def test_planted_fault_plain_binary_caught(tmp_path):
    """tests/faults/plain_binary.patch on a copy: tb_enc and tb_enrol fail on it, and the
    encoder of the copy is what the patch claims, plain binary c mod 32 on every code."""
    before = open(os.path.join(RTL, "purse_sup3v3_enc.v")).read()
    rtl = patched_rtl(tmp_path, "plain_binary")
    assert open(os.path.join(RTL, "purse_sup3v3_enc.v")).read() == before     # the product is untouched
    r = run_tb(tmp_path, "tb_enc", rtl=rtl)
    assert r.returncode != 0 and "FAIL encoder MGRAY" in r.stdout, r.stdout[-2000:]
    assert "BINARY(c mod 32) on 31 of 31" in r.stdout, r.stdout[-2000:]
    r = run_tb(tmp_path, "tb_enrol", ["NDIE=1"], rtl=rtl)
    assert r.returncode != 0 and "FAIL ID equals reference" in r.stdout, r.stdout[-2000:]


def test_planted_first_design_reach_fails_at_3v3(tmp_path):
    """The first design's reach (pedestal of at most 8 cells, no enrolment scale), planted back on
    a copy: tb_enrol's stand-in sets the balance from the supply, so at 3.3 V every decision
    reads 1 and the two dies there are neither measured nor told apart."""
    r = run_tb(tmp_path, "tb_enrol", ["NDIE=2"], rtl=patched_rtl(tmp_path, "enrol_first_reach"))
    assert r.returncode != 0, r.stdout[-2000:]
    for what in ("FAIL ID equals reference", "FAIL id_ok equals the reference flag",
                 "FAIL die in reach (3.0575 .. 3.3 V) measured: id_ok = 1"):
        assert what in r.stdout, what + "\n" + r.stdout[-2000:]


def garble_context(text):
    """The patch with its first context line changed, so that it no longer fits the RTL."""
    lines = text.splitlines(keepends=True)
    first_hunk = next(i for i, l in enumerate(lines) if l.startswith("@@"))
    k = next(i for i in range(first_hunk + 1, len(lines)) if lines[i].startswith(" ") and lines[i].strip())
    lines[k] = lines[k].rstrip("\n") + " // garbled\n"
    return "".join(lines)


@pytest.mark.parametrize("name", RTL_FAULTS)
def test_patch_garbled_fails(tmp_path, name):
    """A planted-bug patch whose context no longer fits the RTL does not apply (no fuzz): planting
    raises, so the check fails, it never passes on an unplanted copy."""
    bad = tmp_path / (name + "_garbled.patch")
    bad.write_text(garble_context(open(os.path.join(FAULTS, name + ".patch")).read()))
    with pytest.raises(cosim.CosimError, match="does not apply"):
        cosim.patched_rtl(str(bad), tmp_path / "rtl_copy")


def test_patch_tool_missing_fails(tmp_path, monkeypatch):
    """Without `patch` on PATH, planting raises instead of testing an unplanted copy."""
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.CosimError, match="patch not on PATH"):
        patched_rtl(tmp_path, "plain_binary")


@pytest.mark.parametrize("name", RTL_FAULTS)
def test_fault_patch_says_it_is_a_test_bug(name):
    """Every RTL fault patch opens with DELIBERATE TEST BUG and names only RTL files."""
    text = open(os.path.join(FAULTS, name + ".patch")).read()
    assert text.startswith("DELIBERATE TEST BUG:"), text[:200]
    files = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    assert files and all(os.path.isfile(os.path.join(RTL, f)) for f in files), files
