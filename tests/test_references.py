"""docs/references is a byte-for-byte mirror of ../shared/references (made by `make refs`),
and project files cite a reference document by its title and section, never by its file name.

`make refs` is exercised on temporary folders (REFSRC, REFDST): a stale file is removed, a
garbled copy is restored, a missing source fails with one line. The file-name check is shown
to catch a planted hash name and a planted readable name."""
import filecmp
import os
import shutil
import stat
import subprocess

from conftest import ROOT

SRC = os.path.join(os.path.dirname(ROOT), "shared", "references")
DST = os.path.join(ROOT, "docs", "references")
DST_REL = "docs/references/"
# Prefixes of the hash names the documents once had in docs/references (joined here so that
# this file does not itself hold them).
OLD_NAMES = ["_".join(p) for p in (("000", "1f00"), ("001", "abd9"), ("002", "d5e2"), ("004", "31a5"))]
MAKE_ENV = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def make_refs(src, dst):
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", ROOT, "refs",
                           f"REFSRC={src}", f"REFDST={dst}"],
                          capture_output=True, text=True, env=MAKE_ENV)


def assert_mirror(src, dst):
    names = sorted(os.listdir(src))
    assert names == sorted(os.listdir(dst))
    match, mismatch, errors = filecmp.cmpfiles(src, dst, names, shallow=False)
    assert mismatch == [] and errors == [] and len(match) == len(names), (mismatch, errors)


# ---------------------------------------------------------------- the mirror
def test_references_identical():
    assert os.path.isdir(SRC), f"{SRC} not found: the shared folder sits beside the checkout"
    assert_mirror(SRC, DST)


def test_references_tracked_as_the_mirror():
    out = subprocess.run(["git", "-C", ROOT, "ls-files", "--", DST_REL],
                         capture_output=True, text=True, check=True).stdout.split()
    assert sorted(os.path.relpath(p, DST_REL) for p in out) == sorted(os.listdir(SRC))


def test_make_refs_mirrors(tmp_path):
    """Stale files (a plain and a hidden one) go, a garbled copy is restored, a missing copy
    comes back, every copy is writable even though the source is read-only."""
    src, dst = tmp_path / "src", tmp_path / "dst"
    shutil.copytree(SRC, src)
    shutil.copytree(SRC, dst)
    for d in (src, dst):
        d.chmod(0o755)
    for p in src.iterdir():
        p.chmod(p.stat().st_mode & ~0o222)
    for p in dst.iterdir():
        p.chmod(p.stat().st_mode | stat.S_IWUSR)
    txt = sorted(p.name for p in src.iterdir() if p.name.endswith(".txt"))
    assert len(txt) >= 2
    (dst / "stale_copy.txt").write_text("an old copy\n")
    (dst / ".stale_hidden").write_text("x\n")
    (dst / txt[0]).write_bytes(b"garbled\n" + (src / txt[0]).read_bytes()[:100])
    (dst / txt[1]).unlink()
    (dst / "INDEX.md").write_text("a locally made index\n")
    r = make_refs(src, dst)
    assert r.returncode == 0, r.stderr
    assert_mirror(src, dst)
    assert not (dst / "stale_copy.txt").exists() and not (dst / ".stale_hidden").exists()
    for p in dst.iterdir():
        assert p.stat().st_mode & stat.S_IWUSR, f"{p.name} not writable"
    # a second run over a finished mirror (writable copies in place) changes nothing
    r = make_refs(src, dst)
    assert r.returncode == 0, r.stderr
    assert_mirror(src, dst)


def test_make_refs_missing_source(tmp_path):
    dst = tmp_path / "dst"
    dst.mkdir()
    (dst / "kept.txt").write_text("kept\n")
    missing = tmp_path / "no_such_folder"
    r = make_refs(missing, dst)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "not found" in lines[0] and str(missing) in lines[0], r.stderr
    assert r.stdout.strip() == ""
    assert sorted(os.listdir(dst)) == ["kept.txt"]      # nothing touched


# ---------------------------------------------------------------- citations by file name
def reference_names():
    """What a citation by file name would hold: each document's readable name (without
    .txt, which also catches it with the extension) and the old hash-name prefixes."""
    readable = sorted(n[:-len(".txt")] for n in os.listdir(DST) if n.endswith(".txt"))
    assert readable, f"no *.txt in {DST}"
    return readable + OLD_NAMES


def file_name_hits(path, names):
    """The reference-document file names found in the file at path."""
    with open(path, "rb") as f:
        data = f.read()
    return [n for n in names if n.encode() in data]


def test_no_citation_by_file_name():
    names = reference_names()
    files = subprocess.run(["git", "-C", ROOT, "ls-files", "-z"], capture_output=True,
                           check=True).stdout.decode().split("\0")
    hits = []
    for rel in files:
        path = os.path.join(ROOT, rel)
        if not rel or rel.startswith(DST_REL) or not os.path.isfile(path):
            continue
        hits += [f"{rel}: {n}" for n in file_name_hits(path, names)]
    assert hits == [], ("cite a reference document by title and section, not by file name:\n  "
                        + "\n  ".join(hits))


def test_file_name_check_catches_planted(tmp_path):
    names = reference_names()
    readable = next(n for n in sorted(os.listdir(DST)) if n.endswith(".txt"))
    cases = {"hash.py": f'"""Method: {DST_REL}{OLD_NAMES[0]}ab4cb188a3a9.txt, Table IV."""\n',
             "short_hash.v": f"// see paper {OLD_NAMES[3]}555ffb5f00741, Fig. 2\n",
             "readable.md": f"Method of `{DST_REL}{readable}`.\n",
             "readable_bare.json": f'{{"source": "{readable[:-len(".txt")]}, Table II"}}\n'}
    for fname, text in cases.items():
        p = tmp_path / fname
        p.write_text(text)
        assert file_name_hits(p, names), f"planted {fname} not caught"
    clean = tmp_path / "clean.py"
    clean.write_text('"""Herkle, Becker, Ortmanns, "Exploiting Weak PUFs from Data Converter '
                     'Non-Linearity - E.g. A multibit CT Delta-Sigma Modulator", section III-C."""\n')
    assert file_name_hits(clean, names) == []
