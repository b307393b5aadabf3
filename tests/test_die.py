"""Monte Carlo die (py/purse/die.py, corner mc_die = purse_die): the kit's global
(stat) and local (mismatch) variation together, seeded and reproducible.

20 dies of a small bench: two matched rhigh 2/20 um (mismatch on), one rhigh with
mm_ok=0 (global only), two unit npn13G2 at 10 uA (mismatch on) and one npn13G2
with mm_ok=0 (global only). Checked: same seed -> same numbers, another seed ->
others; the resistor's sheet spread is the stat file's 8.33 % while the matched
ratio moves only by the mismatch (~1.1 %); the HBT pair's dVBE has the qarea
mismatch sigma (~3.7 mV) while the mm_ok=0 device's VBE moves die to die (global).
Planted fault: a die from the kit's *_mismatch sections only has no global
spread, and the global check tells it apart.
Run: build/venv/bin/python -m pytest -q tests/test_die.py   (~10 s)
"""
import os
import shutil
import statistics as st

import pytest

from purse import ngspice
from purse.die import FILES, die_model_lines, die_seed


N = 20
BASE = 7

BENCH = """purse_die test bench
{MODELS}
.temp {TEMP}
V1 a1 0 1
V2 a2 0 1
VG ag 0 1
XR1 a1 0 0 rhigh w=2e-6 l=20e-6
XR2 a2 0 0 rhigh w=2e-6 l=20e-6
XRG ag 0 0 rhigh w=2e-6 l=20e-6 mm_ok=0
I1 0 b1 10u
I2 0 b2 10u
IG 0 bg 10u
XQ1 b1 b1 0 0 npn13G2
XQ2 b2 b2 0 0 npn13G2
XQG bg bg 0 0 npn13G2 mm_ok=0
.control
op
let r1=-1/v1#branch
let r2=-1/v2#branch
let rg=-1/vg#branch
echo "MEAS r1=$&r1"
echo "MEAS r2=$&r2"
echo "MEAS rg=$&rg"
echo "MEAS vbe1=$&v(b1)"
echo "MEAS vbe2=$&v(b2)"
echo "MEAS vbeg=$&v(bg)"
.endc
.end
"""

DIE = {"mos": "purse_die", "hbt": "purse_die", "res": "purse_die", "cap": "purse_die", "temp_C": 27}


def sim(seed, workdir, parts=("stat", "mismatch")):
    corner = dict(DIE, seed=seed)
    deck = ngspice.render(BENCH, corner)
    if parts != ("stat", "mismatch"):
        deck = deck.replace(ngspice.model_lines(corner), die_model_lines(seed, parts=parts))
    return ngspice.run(deck, os.path.join(workdir, f"die{seed}"))


def spread(dies):
    rel = lambda xs: st.stdev(xs) / st.mean(xs)
    return {
        "r1_rel": rel([d["r1"] for d in dies]),
        "rg_rel": rel([d["rg"] for d in dies]),
        "ratio_rel": st.stdev([d["r2"] / d["r1"] for d in dies]),
        "dvbe_mV": st.stdev([1e3 * (d["vbe1"] - d["vbe2"]) for d in dies]),
        "vbeg_mV": st.stdev([1e3 * d["vbeg"] for d in dies]),
    }


def has_global(s):
    """Die-to-die (global) spread present: rhigh sheet and HBT VBE move."""
    return 0.04 < s["rg_rel"] < 0.14 and 0.04 < s["r1_rel"] < 0.14 and s["vbeg_mV"] > 1.0


def has_local(s):
    """Within-die (mismatch) spread present: matched pairs differ."""
    return 0.005 < s["ratio_rel"] < 0.02 and 2.0 < s["dvbe_mV"] < 6.0


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return str(tmp_path_factory.mktemp("die"))


@pytest.fixture(scope="module")
def dies(work):
    return [sim(die_seed(BASE, k), work) for k in range(N)]


@pytest.fixture(scope="module")
def dies_mismatch_only(work):
    return [sim(die_seed(BASE, k), os.path.join(work, "mm"), parts=("mismatch",)) for k in range(N)]


def test_die_seed():
    assert die_seed(0, 0) == 1 and die_seed(3, 19) == 3020
    assert len({die_seed(b, k) for b in range(3) for k in range(1000)}) == 3000
    for bad in [(-1, 0), (0, 1000), (0, -1)]:
        with pytest.raises(ValueError):
            die_seed(*bad)


def test_model_text():
    text = die_model_lines(42)
    assert ".option seed=42" in text
    incs = [l.split(None, 1)[1] for l in text.splitlines() if l.lower().startswith(".include")]
    assert all(os.path.isabs(p) and os.path.isfile(p) for p in incs)
    names = [os.path.basename(p) for p in incs]
    assert sum(n.endswith("_stat.lib") for n in names) == len(FILES)
    assert sum(n.endswith("_mod_mismatch.lib") for n in names) == 6   # lv, hv, varicap, hbt, res, cap
    assert not any(n.endswith("_mod.lib") for n in names)            # plain models replaced
    assert "rsh_rhigh_norm" in text and ".lib " not in text
    assert ngspice.model_lines(dict(DIE, seed=42)) == text
    with pytest.raises(ngspice.SimError, match="seed"):
        ngspice.model_lines(DIE)
    with pytest.raises(ValueError):
        die_model_lines(0)


def test_reproducible(work, dies):
    s = die_seed(BASE, 0)
    assert sim(s, os.path.join(work, "again")) == dies[0]
    assert dies[1] != dies[0]
    assert len({d["r1"] for d in dies}) == N


def test_global_and_local(dies):
    s = spread(dies)
    assert has_global(s), s
    assert has_local(s), s
    # the mm_ok=0 resistor follows the global draw only: it tracks R1 within mismatch
    dev = [d["r1"] / d["rg"] - 1 for d in dies]
    assert max(abs(x) for x in dev) < 0.05


def test_planted_mismatch_only_has_no_global(dies_mismatch_only):
    s = spread(dies_mismatch_only)
    assert has_local(s), s
    assert not has_global(s), s
    assert s["rg_rel"] < 1e-6 and s["vbeg_mV"] < 1e-3     # mm_ok=0 devices do not move at all
    assert s["r1_rel"] < 0.02
