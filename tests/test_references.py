"""docs/references is a byte-for-byte copy of ../shared/references (made by `make refs`)."""
import filecmp
import os

import pytest

from conftest import ROOT

SRC = os.path.join(os.path.dirname(ROOT), "shared", "references")
DST = os.path.join(ROOT, "docs", "references")


def test_references_identical():
    assert os.path.isdir(SRC), f"{SRC} not found: the shared folder sits beside the checkout"
    src = sorted(os.listdir(SRC))
    assert src == sorted(os.listdir(DST))
    match, mismatch, errors = filecmp.cmpfiles(SRC, DST, src, shallow=False)
    assert mismatch == [] and errors == [] and len(match) == len(src)
