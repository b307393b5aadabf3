"""Deliberate test bugs planted on copies of the product.

Every planted fault is a file under tests/faults/ (a unified diff whose first lines say it
is a deliberate test bug) applied to a COPY of a product folder; the product itself never
carries a fault switch. A patch applies exactly or not at all (no fuzz, never reversed): a
fault that cannot be planted fails the check that wanted it.
"""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "faults"
MARK = "DELIBERATE TEST BUG"


class PatchError(RuntimeError):
    """A patch that is missing, unmarked or does not apply, or no `patch` tool."""


def patched_copy(src, dst, patch, what="the product"):
    """A copy of folder `src` in `dst` (created; must not exist) with `patch` applied, paths
    relative to `src` (-p1); returns the copy's folder as a Path."""
    patch = Path(patch)
    if not shutil.which("patch"):
        raise PatchError(f"patch not on PATH (needed to plant {patch.name} in a copy of {what})")
    if not patch.is_file():
        raise PatchError(f"fault patch not found: {patch}")
    if not patch.read_text(errors="replace").startswith(MARK):
        raise PatchError(f"{patch} does not start with '{MARK}': not a planted-fault file")
    dst = Path(dst).resolve()
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "--force", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(dst),
                        "-i", str(patch.resolve())], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise PatchError(f"{patch} does not apply to {what}: {(p.stdout + p.stderr).strip()[-300:]}")
    return dst
