"""The process kit: the blocks are drawn in ihp-sg13g2, and nothing assumes where it is
installed. A run that names another kit (the made-up `nokit`), leaves PDK_ROOT unset or
points it at a folder without the kit fails at once with one line naming what is missing;
no committed file writes the kit's install folder or a fixed temporary folder literally.
Runtime ~2 s."""
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from purse import kit

PY = os.path.join(ROOT, "py")


def run_py(args, **env):
    """python -m ARGS with PDK/PDK_ROOT replaced (None: removed)."""
    e = dict(os.environ, PYTHONPATH=PY)
    for k, v in env.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    return subprocess.run([sys.executable, "-m"] + args, capture_output=True, text=True, env=e, cwd=ROOT)


def test_kit_found():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    p = run_py(["purse.kit"], PDK="ihp-sg13g2")
    assert p.returncode == 0 and p.stderr == "", p.stderr
    assert os.path.isdir(p.stdout.strip()) and p.stdout.strip().endswith("ihp-sg13g2")


@pytest.mark.parametrize("env,says", [
    ({"PDK": "nokit"}, "error: PDK=nokit: the blocks are drawn in ihp-sg13g2 only"),
    ({"PDK_ROOT": None}, "error: PDK_ROOT is not set"),
    ({"PDK_ROOT": "EMPTY"}, "error: kit ihp-sg13g2 not found under PDK_ROOT="),
], ids=["nokit", "no_pdk_root", "pdk_root_without_kit"])
def test_missing_kit_is_one_clear_line(env, says, tmp_path):
    env = {k: (str(tmp_path) if v == "EMPTY" else v) for k, v in env.items()}
    env.setdefault("PDK", "ihp-sg13g2")
    p = run_py(["purse.kit"], **env)
    assert p.returncode == 2 and p.stdout == ""
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(says), p.stderr


def test_nokit_fails_the_entry_points(tmp_path):
    """The layout checks and the benches' ngspice runner refuse another kit with the same
    line, before any tool runs."""
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"\0")
    p = run_py(["purse.layout_checks", "drc", str(gds), "x"], PDK="nokit")
    assert p.returncode == 2 and p.stderr.splitlines() == [
        "error: PDK=nokit: the blocks are drawn in ihp-sg13g2 only (export PDK=ihp-sg13g2)"], p.stderr
    code = "from purse import ngspice\ntry:\n    ngspice.require_tools()\nexcept ngspice.SimError as e:\n    print(e)\n"
    p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=PY, PDK="nokit"))
    assert p.stdout.strip() == "PDK=nokit: the blocks are drawn in ihp-sg13g2 only (export PDK=ihp-sg13g2)", p


def test_make_tools_with_nokit_fails_with_the_line():
    """PDK on make's command line overrides the Makefile's (the environment's does not: the
    machine presets another kit's name there)."""
    p = subprocess.run(["make", "-s", "--no-print-directory", "tools", "PDK=nokit"], capture_output=True,
                       text=True, cwd=ROOT)
    assert p.returncode != 0
    assert p.stderr.splitlines()[0] == \
        "error: PDK=nokit: the blocks are drawn in ihp-sg13g2 only (export PDK=ihp-sg13g2)", p.stderr


# Spelled in two parts so that this file does not hold what it looks for.
KIT_INSTALL = "/opt" + "/pdk"
TMP = "/" + "tmp"


def literal_paths(text, pdk_root):
    """Install folders of the kit and fixed temporary folders written literally in text."""
    pats = [re.escape(KIT_INSTALL) + r"\b", r"(?<![\w$.{}-])" + TMP + r"(?![\w-])"]
    if pdk_root and pdk_root.strip("/"):
        pats.append(re.escape(pdk_root.rstrip("/")) + r"(?![\w-])")
    return sorted({m.group(0) for p in pats for m in re.finditer(p, text)})


def test_no_literal_kit_or_temp_path():
    files = subprocess.run(["git", "-C", ROOT, "ls-files", "-z"], capture_output=True,
                           check=True).stdout.decode().split("\0")
    assert len(files) > 50, "git ls-files listed too few files"
    hits = []
    for rel in files:
        path = os.path.join(ROOT, rel)
        if not rel or rel.startswith("docs/references/") or not os.path.isfile(path):
            continue
        text = open(path, "rb").read().decode("utf-8", errors="replace")
        hits += [f"{rel}: {h}" for h in literal_paths(text, os.environ.get("PDK_ROOT"))]
    assert hits == [], "use $PDK_ROOT and the system's temporary folder, not literal paths:\n  " + "\n  ".join(hits)


def test_literal_path_check_catches_planted():
    planted = {f".lib {KIT_INSTALL}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ": KIT_INSTALL,
               f"open('{TMP}/bgmc_circ.cir','w')": TMP,
               f"tempfile.mkstemp(dir='{TMP}')": TMP,
               "KIT=/somewhere/pdks/ihp-sg13g2": "/somewhere/pdks"}
    for text, hit in planted.items():
        assert literal_paths(text, "/somewhere/pdks") == [hit], text
    clean = ("PDK_ROOT=$PDK_ROOT/ihp-sg13g2; tmp_path / 'x'; tempfile.mkdtemp(); "
             "os.path.join(tempfile.gettempdir(), 'a'); /somewhere/pdks_other")
    assert literal_paths(clean, "/somewhere/pdks") == []


def test_kit_module_in_process(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="PDK=nokit"):
        kit.root()
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        kit.path("libs.tech", "ngspice")
