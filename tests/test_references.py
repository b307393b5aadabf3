"""docs/references is a byte-for-byte copy of ../shared/references (made by `make refs`)."""
import filecmp
import os

import pytest

from conftest import ROOT

SRC = os.path.join(os.path.dirname(ROOT), "shared", "references")
DST = os.path.join(ROOT, "docs", "references")


@pytest.mark.skipif(not os.path.isdir(SRC), reason="no ../shared/references beside the checkout")
def test_references_identical():
    src = sorted(os.listdir(SRC))
    assert src == sorted(os.listdir(DST))
    match, mismatch, errors = filecmp.cmpfiles(SRC, DST, src, shallow=False)
    assert mismatch == [] and errors == [] and len(match) == len(src)
