"""PUF metrics (py/purse/puf_metrics.py) and report (puf_report.py)."""
import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from purse import cli, puf_metrics as pm, puf_report, spec as specmod

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
B = pm.to_bits

# ---- hand-computed case: 3 dies x 4 bits (2 cells x 2 bits) ----------------
REFS = [B("0011"), B("0101"), B("1110")]
READS = [np.array([B("0011"), B("0111")]), np.array([B("0100")]), np.zeros((0, 4))]
ENV = {"hot": ([REFS[0], REFS[2]], [B("1011"), B("1110")])}


@pytest.fixture(scope="module")
def hand():
    return pm.bit_metrics(REFS, READS, ENV, n_cells=2)


def test_hand_inter(hand):
    # pairs: A-B 2/4, A-C 3/4, B-C 3/4; sample sd (ddof = 1) of (.5, .75, .75)
    assert hand["hd_inter_mean"] == pytest.approx(100 * 2 / 3)
    assert hand["hd_inter_std"] == pytest.approx(100 * (1 / 48) ** 0.5)


def test_hand_intra(hand):
    # A: 0, 1/4; B: 1/4; C: no reads
    assert hand["n_reads"] == 3
    assert hand["hd_intra_mean"] == pytest.approx(100 / 6)
    assert hand["hd_intra_std"] == pytest.approx(100 * (1 / 48) ** 0.5)


def test_hand_env(hand):
    e = hand["env"]["hot"]
    assert e["dies"] == 2
    assert e["hd_mean"] == pytest.approx(12.5)
    assert e["hd_std"] == pytest.approx(100 * (2 * 0.125 ** 2) ** 0.5)


def test_hand_bias(hand):
    assert hand["bias"] == pytest.approx([1 / 3, 2 / 3, 2 / 3, 2 / 3])
    assert (hand["bias_min"], hand["bias_max"]) == pytest.approx((1 / 3, 2 / 3))


def test_hand_entropies(hand):
    h13 = -(1 / 3 * np.log2(1 / 3) + 2 / 3 * np.log2(2 / 3))
    assert hand["H_pc"] == pytest.approx(100 * h13)          # every bit at p = 1/3 or 2/3
    # eq. (11): per die, per bit column over the 2 cells: A (1, 1), B (0, 0), C (1, 0)
    assert hand["H_dc"] == pytest.approx(100 * (1 + 0 + 0.5) / 3)


def test_bit_order_matches_rtl():
    """id[5k+4:5k] = enc(code of cell k); the string is id[79:0] MSB first."""
    tbl = json.load(open(pm.MGRAY_JSON))["table"]
    codes = [0] * 16
    codes[0], codes[15] = 7, -15
    s = pm.to_str(pm.encode(codes, "mgray"))
    assert s[-5:] == tbl["7"] and s[:5] == tbl["-15"] and s[5:10] == tbl["0"]
    assert pm.to_str(pm.encode([-1] * 16, "binary"))[-5:] == "11111"
    # the paper's Table IV Graycode column: -15 -> 00001, 0 -> 11000, 15 -> 10000
    assert [pm.to_str(pm.word_bits(c, "gray", None)) for c in (-15, 0, 15)] == \
        ["00001", "11000", "10000"]
    assert len(pm.encode(codes, "sign")) == 16
    R = pm.cell_matrix(pm.encode(codes, "mgray"))           # R[cell, bit], bit 0 = LSB
    assert pm.to_str(R[0][::-1]) == tbl["7"] and pm.to_str(R[15][::-1]) == tbl["-15"]


def test_planted_biased_bit():
    rng = np.random.default_rng(3)
    refs = rng.integers(0, 2, (30, 80))
    refs[:, 17] = 1
    m = pm.bit_metrics(refs)
    assert m["bias_max"] == 1.0 and m["bias"][17] == 1.0
    assert m["bias_min"] > 0.0
    refs[:, 40] = 0
    assert pm.bit_metrics(refs)["bias_min"] == 0.0


def _gauss_dies(n, sigma_n, m_reads, seed=1):
    """Codes of n dies (16 cells, gen_mgray.py's sigma) and m noisy reads each."""
    sigma = json.load(open(pm.MGRAY_JSON))["sigma"]
    rng = np.random.default_rng(seed)
    x = rng.normal(0.0, sigma, (n, 16))
    q = lambda v: np.clip(np.floor(v + 0.5), -15, 15).astype(int)
    ref = q(x + rng.normal(0, sigma_n, x.shape))
    reads = [[q(x[k] + rng.normal(0, sigma_n, 16)).tolist() for _ in range(m_reads)]
             for k in range(n)]
    return ref, reads


def test_binary_bias_worse_than_mgray():
    ref, _ = _gauss_dies(3000, 0.0, 0)
    dev = {}
    for enc in ("binary", "mgray"):
        b = pm.bias([pm.encode(c, enc) for c in ref])
        dev[enc] = (np.mean(np.abs(b - 0.5)), np.max(np.abs(b - 0.5)))
    assert dev["binary"][0] > dev["mgray"][0] and dev["binary"][1] > dev["mgray"][1]
    # mgray per-bit P(1) agrees with the generator's bit_prob (string order per word)
    doc = json.load(open(pm.MGRAY_JSON))
    b = pm.bias([pm.encode(c, "mgray") for c in ref]).reshape(16, 5).mean(axis=0)
    assert b == pytest.approx(doc["bit_prob"], abs=0.02)


def test_encoding_fault_check():
    # read noise 0.06 LSB: a test model, above H16's 0.041 LSB white-noise figure
    ref, reads = _gauss_dies(40, 0.06, 10)
    assert pm.encoding_fault_check(ref, "mgray", reads) == []
    rows = [f["row"] for f in pm.encoding_fault_check(ref, "binary", reads)]
    assert rows == ["hd_repeat"]
    lim = specmod.limits(specmod.load(pm.SPEC)["rows"]["hd_repeat"], "mc_die")
    assert pm.encoding_fault_check(ref, "binary", reads)[0]["max"] == lim[1]
    # a stuck cell (saturated at +15 on every die, in its reads too) fails bit_bias
    stuck = ref.copy()
    stuck[:, 3] = 15
    stuck_reads = [[c[:3] + [15] + c[4:] for c in r] for r in reads]
    assert {f["row"] for f in pm.encoding_fault_check(stuck, "mgray", stuck_reads)} == {"bit_bias"}


# ---- cross-check with pypuf (installed with --no-deps; see report) ----------
def test_pypuf_agreement():
    import scipy  # noqa: F401  (pypuf.metrics needs it; make venv installs both)
    from pypuf import metrics
    rng = np.random.default_rng(7)
    refs = rng.integers(0, 2, (20, 80)).astype(np.uint8)
    reads = [np.where(rng.random((15, 80)) < 0.03, 1 - r, r) for r in refs]
    mine = pm.bit_metrics(refs, reads)
    pm1 = lambda b: 1 - 2 * np.asarray(b, dtype=int)       # pypuf: bit 0 -> +1, 1 -> -1
    # uniqueness: 80 bits as N challenges, m = 1; similarity = 1 - FHD
    resp = np.array([pm1(r).reshape(80, 1) for r in refs])
    sims = [metrics.similarity_data(resp[i], resp[j])[0] for i in range(20) for j in range(i + 1, 20)]
    assert 100 * (1 - np.mean(sims)) == pytest.approx(mine["hd_inter_mean"])
    u = metrics.uniqueness_data(resp)[0]                     # 1 - 2 E|1/2 - sim|
    assert u == pytest.approx(1 - 2 * np.mean(np.abs(0.5 - pm.inter_pairs(refs))))
    # repeat reads vs reference
    sim_r = [metrics.similarity_data(pm1(ref).reshape(80, 1), pm1(rd).T)
             for ref, rd in zip(refs, reads)]
    assert 100 * (1 - np.mean(sim_r)) == pytest.approx(mine["hd_intra_mean"])
    # reliability (P of two reads agreeing, with replacement) = 1 - mean read-read FHD
    for rd in reads:
        rel = metrics.reliability_data(pm1(rd).T.reshape(80, 1, -1))
        assert 1 - rel.mean() == pytest.approx(pm.fhd(rd[:, None, :], rd[None, :, :]).mean())
    # bias: pypuf's E[response] over dies = 1 - 2 * fraction of ones
    assert metrics.bias_data(pm1(refs)) == pytest.approx(1 - 2 * pm.bias(refs))


# ---- responses structure, report and CLI ------------------------------------
def _doc(n=12, m=3):
    ref, reads = _gauss_dies(n, 0.06, m, seed=5)
    dies = []
    for k in range(n):
        d = {"die": k, "seed": 100 + k, "codes": ref[k].tolist(),
             "reference": pm.to_str(pm.encode(ref[k], "mgray")),
             "reads": [pm.to_str(pm.encode(c, "mgray")) for c in reads[k]],
             "read_codes": reads[k]}
        if k % 2:
            d["env"] = {"T125": d["reads"][0]}
        dies.append(d)
    return {"bits": 80, "dies": dies}


def test_compute_native_and_encodings():
    out = pm.compute(_doc())
    assert out["native_encoding"] == "mgray"
    assert out["native"]["hd_intra_mean"] == pytest.approx(out["encodings"]["mgray"]["hd_intra_mean"])
    assert out["encodings"]["sign"]["bits"] == 16
    assert out["native"]["env"]["T125"]["dies"] == 6
    doc = _doc()
    for d in doc["dies"]:
        del d["read_codes"]
    assert pm.compute(doc)["encodings"]["binary"]["hd_intra_mean"] is None


def test_report_writes(tmp_path, capsys):
    f = tmp_path / "resp.json"
    f.write_text(json.dumps(_doc()))
    assert cli.main(["puf", str(f), "--out", str(tmp_path / "o")]) == 0
    out = capsys.readouterr().out
    assert "Graymod" in out and "mu inter" in out
    m = json.load(open(tmp_path / "o" / "metrics.json"))
    assert m["native"]["bits"] == 80
    for png in ("hd_hist.png", "bias_map.png"):
        assert 0 < os.path.getsize(tmp_path / "o" / png) < 200_000


@pytest.mark.parametrize("text", [
    "{not json", '{"bits": 80}', '{"bits": 80, "dies": [1, 2]}',
    json.dumps({"bits": 4, "dies": [{"reference": "0101"}, {"reference": "012"}]}),
    json.dumps({"bits": 4, "dies": [{"reference": "0101"}, {"reference": "0111", "reads": 5}]}),
    json.dumps({"bits": 4, "dies": [{"reference": "0101", "codes": [1, 2]}, {"reference": "0111"}]}),
])
def test_malformed_exit2(tmp_path, text):
    f = tmp_path / "bad.json"
    f.write_text(text)
    env = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "py"))
    r = subprocess.run([sys.executable, "-m", "purse.cli", "puf", str(f), "--out", str(tmp_path)],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 2
    assert len(r.stderr.strip().splitlines()) == 1 and "Traceback" not in r.stderr


# ---- issue 32: the gate's two rows, each side, each item; bias extremes in either order

def _sign_dies(n=20, neg=None, flips=()):
    """Codes of n dies on the 1-bit sign code: cell j negative on die k when (k + j) is odd
    (every bit near one half over the dies), or, for the cells in neg {cell: dies}, on
    exactly those dies; one repeat read per die, equal to its reference but for the cells
    in flips [(die, cell)]."""
    ref = [[-1 if (k + j) % 2 else 1 for j in range(16)] for k in range(n)]
    for j, dies in (neg or {}).items():
        for k in range(n):
            ref[k][j] = -1 if k in dies else 1
    reads = [[list(c)] for c in ref]
    for k, j in flips:
        reads[k][0][j] = -reads[k][0][j]
    return ref, reads


@pytest.mark.parametrize("cell", [0, 7, 15])
@pytest.mark.parametrize("side", ["min", "max"])
def test_bit_bias_edge_one_bit_among_many(cell, side):
    """One bit of sixteen at the edge of bit_bias (20 dies: 1/20 = 0.05 at the min, 19/20 =
    0.95 at the max) passes; one die further (0/20, 20/20) fails bit_bias alone, whichever
    bit it is; the rest sit at one half."""
    lo, hi = specmod.limits(specmod.load(pm.SPEC)["rows"]["bit_bias"], "mc_die")
    assert (lo, hi) == (0.05, 0.95)
    # the sign bit is 1 on a die whose cell is negative: the bit's bias is the share of such dies
    at, past = (set(range(1, 20)), set(range(20))) if side == "max" else ({0}, set())
    for dies, fails in ((at, []), (past, ["bit_bias"])):
        ref, reads = _sign_dies(neg={cell: dies})
        f = pm.encoding_fault_check(ref, "sign", reads)
        assert [x["row"] for x in f] == fails, (dies, f)
        if fails:
            assert f[0]["value"] == (1.0 if side == "max" else 0.0) and (f[0]["min"], f[0]["max"]) == (lo, hi)


@pytest.mark.parametrize("die", [0, 12, 24])
def test_hd_repeat_edge_and_one_die(die):
    """25 dies of 16 bits, one read each (400 bits): 8 flipped bits are 2.0 % (the max)
    and pass, 9 are 2.25 % and fail hd_repeat alone, whether spread one a die or all on
    one die (first, middle or last)."""
    spread = lambda n: [(k, k % 16) for k in range(n)]
    on_one = lambda n: [(die, j) for j in range(n)]
    for flips, fails in ((spread(8), []), (spread(9), ["hd_repeat"]), (on_one(8), []), (on_one(9), ["hd_repeat"])):
        ref, reads = _sign_dies(25, flips=flips)
        f = pm.encoding_fault_check(ref, "sign", reads)
        assert [x["row"] for x in f] == fails, (flips, f)


@pytest.mark.parametrize("reads", ["none", "empty", "one_die_unread_first", "one_die_unread_last", "fewer_dies"])
def test_hd_repeat_without_reads_fails(reads):
    """hd_repeat cannot be measured without a repeat read of every die: no reads at all,
    an empty list, one die without any (first or last), reads of fewer dies than the
    references: each fails hd_repeat (NaN, with the reason); bit_bias is still held."""
    ref, rd = _sign_dies()
    rd = {"none": None, "empty": [], "one_die_unread_first": [[]] + rd[1:],
          "one_die_unread_last": rd[:-1] + [[]], "fewer_dies": rd[:-1]}[reads]
    f = pm.encoding_fault_check(ref, "sign", rd)
    assert [x["row"] for x in f] == ["hd_repeat"], f
    assert f[0]["value"] != f[0]["value"] and f[0]["why"], f
    assert pm.encoding_fault_check(ref, "sign", _sign_dies()[1]) == []


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_bias_extremes_either_order(order):
    """bias_min is the least per-bit fraction of ones and bias_max the greatest, whether the
    biased bits come first or last in the string; the report's table prints them so."""
    n = 20
    refs = np.zeros((n, 4), dtype=np.uint8)
    for b, ones in enumerate((2, 8, 12, 18)):          # fractions 0.1, 0.4, 0.6, 0.9
        refs[:ones, b] = 1
    if order == "descending":
        refs = refs[:, ::-1]
    m = pm.bit_metrics(refs, n_cells=2)
    assert (m["bias_min"], m["bias_max"]) == (pytest.approx(0.1), pytest.approx(0.9))
    paper = json.load(open(puf_report.PAPER))
    text = puf_report.table({"native": m, "encodings": {}}, paper)
    assert re.search(r"^bias min\s+0\.100$", text, re.M) and re.search(r"^bias max\s+0\.900$", text, re.M), text
