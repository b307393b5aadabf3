"""The process kit: the one the blocks are drawn in, and where it is installed.

The blocks are drawn in IHP SG13G2 only. $PDK names the kit (unset: ihp-sg13g2) and
$PDK_ROOT the folder that holds it; no install folder is assumed. Another kit name, an
unset PDK_ROOT or a PDK_ROOT without the kit fails at once with one line naming what is
missing.

  python -m purse.kit      prints the kit folder, or the one-line reason and exit 2
"""
import os
import sys
from pathlib import Path

NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit is not the one the blocks are drawn in, or it is not installed."""


def root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, checked."""
    pdk = os.environ.get("PDK") or NAME
    if pdk != NAME:
        raise KitError(f"PDK={pdk}: the blocks are drawn in {NAME} only (export PDK={NAME})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set: it must name the folder that holds {NAME}")
    d = Path(pdk_root) / NAME
    if not d.is_dir():
        raise KitError(f"kit {NAME} not found under PDK_ROOT={pdk_root}")
    return d


def path(*parts) -> Path:
    """A file or folder of the kit, which must exist (libs.tech/..., libs.ref/...)."""
    p = root().joinpath(*parts)
    if not p.exists():
        raise KitError(f"kit file not found: {p}")
    return p


def env() -> dict:
    """The environment for a kit tool (ngspice, kpex): PDK and PDK_ROOT of the checked kit."""
    return dict(os.environ, PDK=NAME, PDK_ROOT=str(root().parent))


if __name__ == "__main__":
    try:
        print(root())
    except KitError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
