"""Weak-PUF metrics of the purse_sup3v3 fingerprint (pure numpy).

Definitions follow Herkle, Becker, Ortmanns, "Exploiting Weak PUFs from Data
Converter Non-Linearity - E.g. A multibit CT Delta-Sigma Modulator", section
III-C: fractional HD eq. (5)/(7), intra-HD eq. (6), inter-HD eq. (8), Shannon
entropy eq. (9), Ĥd,c eq. (11), Ĥp,c eq. (12).

Bit strings: the 80-bit ID id[79:0] written MSB first (as Verilog %b and the
serial frame print it).  The RTL (purse_sup3v3_ctrl.v) sets
id[5k+4:5k] = enc(code of cell k), so the string is enc(c15) enc(c14) ...
enc(c0), each 5-bit word MSB first.  An encoding with w bits per cell
(sign: w = 1) is laid out the same way.

Responses structure (JSON):
  {"bits": L, "dies": [{"die": k, "seed": s, "reference": "0101..",
    "reads": ["..", ..], "codes": [c0..c15],
    "read_codes": [[..16..], ..]?, "env": {"cond": ".."}?,
    "env_codes": {"cond": [..16..]}?}, ..]}
"""
import json
import os
from itertools import combinations

import numpy as np

from . import spec as specmod

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MGRAY_JSON = os.path.join(ROOT, "blocks", "purse_sup3v3", "rtl", "mgray_table.json")
SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")
ENCODINGS = ("mgray", "binary", "gray", "sign")
CODE_MIN, CODE_MAX = -15, 15
N_CELLS = 16


class ResponsesError(Exception):
    """A malformed responses structure."""


# ---------------------------------------------------------------- encodings
def load_mgray(path=MGRAY_JSON):
    """{code: 5-bit int} from gen_mgray.py's table (strings MSB first)."""
    with open(path) as f:
        tbl = json.load(f)["table"]
    return {int(c): int(w, 2) for c, w in tbl.items()}


def word_bits(c, encoding, mgray):
    """Bits of one cell code, MSB first.  Codes are saturated to +-15 as the
    controller does (purse_sup3v3_enc.v maps -16 to -15)."""
    c = min(max(int(c), CODE_MIN), CODE_MAX)
    if encoding == "mgray":
        w = mgray[c]
    elif encoding == "binary":
        w = c & 31                        # two's complement
    elif encoding == "gray":
        n = c + 16                        # the paper's Graycode of c + 16
        w = n ^ (n >> 1)
    elif encoding == "sign":
        return [1 if c < 0 else 0]        # the two's-complement sign bit
    else:
        raise ValueError(f"unknown encoding {encoding!r}")
    return [(w >> b) & 1 for b in range(4, -1, -1)]


def encode(codes, encoding, mgray=None):
    """Per-cell codes (cell 0 first) -> uint8 bit vector in string order."""
    mgray = mgray if mgray is not None else load_mgray()
    out = []
    for c in reversed(list(codes)):       # cell 15 leftmost
        out += word_bits(c, encoding, mgray)
    return np.array(out, dtype=np.uint8)


def to_bits(s):
    return np.frombuffer(s.encode(), dtype=np.uint8) - ord("0")


def to_str(bits):
    return "".join(str(int(b)) for b in bits)


def cell_matrix(bits, n_cells=N_CELLS):
    """R(x, y) of the paper: row x = cell, column y = bit of the cell word
    (y = 0 the word's LSB).  None when L is not a multiple of n_cells."""
    bits = np.asarray(bits)
    if bits.shape[-1] % n_cells:
        return None
    lsb_first = bits[..., ::-1]            # id bit 0 first
    return lsb_first.reshape(bits.shape[:-1] + (n_cells, bits.shape[-1] // n_cells))


# ---------------------------------------------------------------- metrics
def fhd(a, b):
    """Fractional HD, eq. (5)/(7); broadcasts over leading axes."""
    return np.mean(np.asarray(a) != np.asarray(b), axis=-1)


def inter_pairs(refs):
    """FHD of every die pair i < j (the terms of eq. (8))."""
    refs = np.asarray(refs)
    return np.array([fhd(refs[i], refs[j]) for i, j in combinations(range(len(refs)), 2)])


def intra_values(refs, reads):
    """FHD of every read against its die's reference (the terms of eq. (6))."""
    return np.concatenate([fhd(np.asarray(r), ref) for ref, r in zip(refs, reads) if len(r)]
                          or [np.zeros(0)])


def bias(refs):
    """Fraction of ones over dies, per bit (string order)."""
    return np.mean(np.asarray(refs, dtype=float), axis=0)


def h2(p):
    """Binary Shannon entropy, eq. (9), elementwise; 0 log 0 = 0."""
    p = np.clip(np.asarray(p, dtype=float), 0.0, 1.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        h = -(p * np.log2(p) + (1 - p) * np.log2(1 - p))
    return np.nan_to_num(h)


def entropy_dc(refs, n_cells=N_CELLS):
    """Ĥd,c in %, eq. (11): per die k and bit column y, the entropy of the
    bits R_k(*, y) over the n_cells cells (P(1) estimated on that column);
    averaged over dies (eq. 11) and, as Table III reports one figure, over y."""
    R = cell_matrix(refs, n_cells)
    if R is None:
        return None
    return float(100 * np.mean(h2(R.mean(axis=1))))


def entropy_pc(refs):
    """Ĥp,c in %, eq. (12): the entropy of each PUF-cell bit over the devices
    (P(1) of bit (x, y) estimated across the Nd dies), averaged over x and y.
    Eq. (12)'s per-die row R_k(x, *) read literally gives 0 for the 1-bit sign
    code, whereas Table III gives 96.6; the across-dies reading matches it and
    the finite-sample value 1 - 1/(2 Nd ln 2) = 96.4 % at Nd = 20."""
    return float(100 * np.mean(h2(bias(refs))))


def _stats(v):
    v = np.asarray(v, dtype=float)
    if v.size == 0:
        return None, None
    return float(100 * v.mean()), float(100 * v.std(ddof=1)) if v.size > 1 else 0.0


def bit_metrics(refs, reads=None, env=None, n_cells=N_CELLS):
    """All metrics of one set of bit vectors.
    refs: (Nd, L) 0/1; reads: per die an (M, L) array (may be empty);
    env: {cond: (ref_rows, env_rows)}, the references and the reads under
    that condition of the dies that have one.  HDs in %."""
    refs = np.asarray(refs, dtype=np.uint8)
    pairs = inter_pairs(refs)
    m_inter, s_inter = _stats(pairs)
    intra = intra_values(refs, reads or [])
    m_intra, s_intra = _stats(intra)
    b = bias(refs)
    out = {
        "bits": int(refs.shape[1]), "dies": int(refs.shape[0]),
        "hd_inter_mean": m_inter, "hd_inter_std": s_inter,
        "hd_intra_mean": m_intra, "hd_intra_std": s_intra, "n_reads": int(intra.size),
        "bias_min": float(b.min()), "bias_max": float(b.max()), "bias": b.tolist(),
        "H_dc": entropy_dc(refs, n_cells), "H_pc": entropy_pc(refs),
        "env": {},
    }
    for cond, (r, e) in (env or {}).items():
        m, s = _stats(fhd(np.asarray(e), np.asarray(r)))
        out["env"][cond] = {"hd_mean": m, "hd_std": s, "dies": len(e)}
    return out


# ---------------------------------------------------------------- responses
def parse(doc):
    """Validate a responses structure; raise ResponsesError (one line)."""
    if not isinstance(doc, dict) or not isinstance(doc.get("dies"), list):
        raise ResponsesError("responses: need an object with a 'dies' list")
    L = doc.get("bits")
    if not isinstance(L, int) or L <= 0:
        raise ResponsesError("responses: 'bits' must be a positive integer")
    if len(doc["dies"]) < 2:
        raise ResponsesError("responses: need at least 2 dies")

    def chk(s, where):
        if not isinstance(s, str) or len(s) != L or set(s) - {"0", "1"}:
            raise ResponsesError(f"responses: {where}: need a {L}-char 0/1 string")
        return to_bits(s)

    def chk_codes(c, where):
        if (not isinstance(c, list) or len(c) != N_CELLS
                or any(not isinstance(x, int) or isinstance(x, bool) for x in c)):
            raise ResponsesError(f"responses: {where}: need {N_CELLS} integer codes")
        return c

    for i, d in enumerate(doc["dies"]):
        if not isinstance(d, dict):
            raise ResponsesError(f"responses: die #{i} is not an object")
        w = f"die {d.get('die', i)}"
        for key, typ in (("reads", list), ("read_codes", list), ("env", dict), ("env_codes", dict)):
            if not isinstance(d.get(key) or typ(), typ):
                raise ResponsesError(f"responses: {w}: '{key}' must be a {typ.__name__}")
        chk(d.get("reference"), w + " reference")
        for j, r in enumerate(d.get("reads") or []):
            chk(r, f"{w} read {j}")
        for cond, s in (d.get("env") or {}).items():
            chk(s, f"{w} env {cond}")
        if "codes" in d:
            chk_codes(d["codes"], w + " codes")
        for j, c in enumerate(d.get("read_codes") or []):
            chk_codes(c, f"{w} read_codes {j}")
        for cond, c in (d.get("env_codes") or {}).items():
            chk_codes(c, f"{w} env_codes {cond}")
    return doc


def _env_sets(dies, key, conv):
    conds = sorted({c for d in dies for c in (d.get(key) or {})})
    return {c: ([conv(d, None) for d in dies if c in (d.get(key) or {})],
                [conv(d, c) for d in dies if c in (d.get(key) or {})]) for c in conds}


def compute(doc, mgray=None):
    """Metrics of the stored bits ("native") and, where every die has codes,
    of the same codes re-encoded ("encodings": mgray, binary, gray, sign).
    Intra/env metrics of an encoding need read_codes/env_codes; without them
    those entries are None (bit-only metrics)."""
    parse(doc)
    dies = doc["dies"]
    mgray = mgray if mgray is not None else load_mgray()
    n_cells = N_CELLS
    refs = [to_bits(d["reference"]) for d in dies]
    reads = [np.array([to_bits(r) for r in d.get("reads") or []]).reshape(-1, doc["bits"])
             for d in dies]
    env = _env_sets(dies, "env", lambda d, c: to_bits(d["reference"] if c is None else d["env"][c]))
    out = {"native": bit_metrics(refs, reads, env, n_cells), "encodings": {},
           "native_encoding": None}
    if all("codes" in d for d in dies):
        for enc in ENCODINGS:
            e_refs = [encode(d["codes"], enc, mgray) for d in dies]
            e_reads = [np.array([encode(c, enc, mgray) for c in d.get("read_codes") or []])
                       for d in dies]
            e_env = _env_sets(dies, "env_codes",
                              lambda d, c: encode(d["codes"] if c is None else d["env_codes"][c],
                                                  enc, mgray))
            out["encodings"][enc] = bit_metrics(e_refs, e_reads, e_env, n_cells)
            if out["native_encoding"] is None and all(
                    len(a) == len(b) and np.array_equal(a, b) for a, b in zip(e_refs, refs)):
                out["native_encoding"] = enc
    return out


# ---------------------------------------------------------------- spec check
def encoding_fault_check(codes, encoding, read_codes=None, spec_path=SPEC, corner="mc_die"):
    """Hold one encoding of the per-cell codes against the spec rows bit_bias
    and hd_repeat (limits from the spec, never here).
    codes: (Nd, 16) reference codes; read_codes: per die a list of (16,) reads.
    Returns the failing rows: [{"row", "value", "min", "max"}] (and "why" where a
    figure could not be measured: value NaN).  Both rows are always held: without
    a repeat read of every die hd_repeat cannot be measured, and fails."""
    spec = specmod.load(spec_path)
    mgray = load_mgray()
    refs = [encode(c, encoding, mgray) for c in codes]
    reads = [np.array([encode(c, encoding, mgray) for c in r]) for r in (read_codes or [])]
    m = bit_metrics(refs, reads or None)
    checks = [("bit_bias", m["bias_min"], None), ("bit_bias", m["bias_max"], None)]
    unread = [k for k in range(len(refs)) if k >= len(reads) or not len(reads[k])]
    if unread:
        checks.append(("hd_repeat", float("nan"), f"no repeat read of die(s) {unread[:8]}"
                       f"{' ...' if len(unread) > 8 else ''} ({len(unread)} of {len(refs)})"))
    elif len(reads) != len(refs):
        checks.append(("hd_repeat", float("nan"), f"repeat reads of {len(reads)} dies against "
                                                  f"{len(refs)} references"))
    else:
        checks.append(("hd_repeat", m["hd_intra_mean"], None))
    fails = []
    for row, v, why in checks:
        lo, hi = specmod.limits(spec["rows"][row], corner)
        if why is None and (v is None or not np.isfinite(v)):
            why = "not a number (could not be measured)"   # NaN compares false with either limit
        if why or (lo is not None and v < lo) or (hi is not None and v > hi):
            fails.append({"row": row, "value": v, "min": lo, "max": hi, **({"why": why} if why else {})})
    return fails
