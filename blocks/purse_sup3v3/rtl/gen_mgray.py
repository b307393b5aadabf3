#!/usr/bin/env python3
"""gen_mgray.py -- derive the modified Gray code table of purse_sup3v3.

Method: Herkle, Becker, Ortmanns, "Exploiting Weak PUFs from Data Converter
Non-Linearity - E.g. A multibit CT Delta-Sigma Modulator", section IV-B2
("Customized Gray coding") and Table IV.  Each signed 5-bit code c in
[-15, 15] (31 values) gets a distinct 5-bit codeword.  Neighbours (c, c+1)
differ in one bit, except at most MAX_HD2 (= 4) pairs that differ in two bits
(none more); the assignment is chosen so that, under a Gaussian distribution
of c (sigma = 3.0 LSB by default: H15 of docs/hand_analysis.md -- sigma
3.2 LSB per unit, times sqrt(7/8) after the group-mean subtraction), the
probability of each bit being 1 is as close to 0.5 as possible.

Search: simulated annealing over valid assignments (a permutation of the 32
codewords, position 31 unused; swap and segment-reversal moves), restarts
with fixed seeds, pure Python, deterministic.  The cost the search
compares is an exact integer: code probabilities are rounded to multiples
of 1/QP before the search, and every term is a sum or product of integers.
Float sums (whose rounding changed with Python 3.12's compensated sum())
would let the interpreter steer the search to another table; with integer
costs every interpreter takes the same path, and the result is reproduced
byte for byte by re-running with the same arguments (about 5 s).

Regenerate (from the repo root; tests/test_rtl.py checks it is byte-identical):
  python3 blocks/purse_sup3v3/rtl/gen_mgray.py

Writes (next to this script unless --outdir):
  mgray_table.vh    Verilog function mgray_enc(idx) with idx = c + 15
  mgray_table.json  {"sigma", "table" {"-15": "11110", ...}, "bit_prob",
                     "hd2_pairs", ...}
  mgray_table.memb  31 lines, codeword of idx 0..30 (read by the testbench)
Prints the per-bit probabilities for the modified Gray, the standard
reflected Gray (the paper's: gray(c + 16)) and two's complement codes.
Bits are numbered 4 (MSB, leftmost in the strings) .. 0; bit_prob lists
bit 4 first, i.e. in string order.
"""
import argparse
import json
import math
import os
import random

NCODE = 31
MAX_HD2 = 4
W_FLIP2 = 0.01   # cost of an HD-2 step per unit probability of crossing it
QP = 10 ** 9     # code probabilities are integers in units of 1/QP
# The cost in integer units of 1/SCALE: dev = bit_prob - 0.5 is held as
# 2*QP*dev (an integer), so its squares are in units of 1/(2*QP)**2.
SCALE = (2 * QP) ** 2
assert (W_FLIP2 * SCALE / QP).is_integer()
K_FLIP2 = int(W_FLIP2 * SCALE) // QP      # per unit of an integer probability


def code_probs(sigma):
    """P(c) for c = -15..15: Gaussian binned to integers, tails saturated."""
    def phi(x):
        return 0.5 * (1.0 + math.erf(x / (sigma * math.sqrt(2.0))))
    p = []
    for c in range(-15, 16):
        lo = 0.0 if c == -15 else phi(c - 0.5)
        hi = 1.0 if c == 15 else phi(c + 0.5)
        p.append(hi - lo)
    return p


def bit_probs(words, p):
    """words[i] = codeword of c = i - 15; returns [P(bit4), ..., P(bit0)].
    math.fsum: correctly rounded, so the same on every interpreter."""
    return [math.fsum(pi for pi, w in zip(p, words) if (w >> b) & 1) for b in range(4, -1, -1)]


def quantise(p):
    """Code probabilities as integers in units of 1/QP (the search's inputs)."""
    return [round(x * QP) for x in p]


def hd(a, b):
    return bin(a ^ b).count("1")


HD = [[hd(a, b) for b in range(32)] for a in range(32)]   # the annealer's hot path looks these up


def step_hds(words):
    """Hamming distance of each neighbour step (c, c+1) of the path."""
    return [HD[a][b] for a, b in zip(words, words[1:])]


def gray(n):
    return n ^ (n >> 1)


def cost_terms(words, p):
    return step_hds(words), bit_probs(words, p)


def cost(words, q):
    """Cost of a valid assignment in units of 1/SCALE (an exact integer; q from
    quantise()).  Bit balance: sum of squared deviations from 0.5 plus the
    worst one squared; each HD-2 step costs in proportion to how often noise
    moves a read across it (the probability of its two codes), since that is
    what it adds to the repeat-read HD."""
    flip2 = sum(q[i] + q[i + 1] for i, h in enumerate(step_hds(words)) if h == 2)
    dev = [2 * sum(qi for qi, w in zip(q, words) if (w >> b) & 1) - QP for b in range(5)]
    return K_FLIP2 * flip2 + sum(d * d for d in dev) + max(abs(d) for d in dev) ** 2


def valid(words):
    hds = step_hds(words)
    return max(hds) <= 2 and hds.count(2) <= MAX_HD2


def anneal(q, seed, iters):
    """Moves: swap two entries of the 32-permutation (position 31 is the unused
    codeword) or reverse a segment of the path (2-opt: changes only two steps).
    A move that leaves the valid paths is undone at once, so the walk stays on
    valid assignments (most moves are, and cost nothing but the check).
    Costs are integers; the temperature t is in the cost's real units."""
    rng = random.Random(seed)
    # start: the standard reflected Gray code (a valid path), position 31 = gray(0)
    perm = [gray(i + 1) for i in range(NCODE)] + [gray(0)]
    cur = cost(perm[:NCODE], q)
    best, best_perm = cur, perm[:NCODE]
    t0, t1 = 1e-2, 1e-7
    for it in range(iters):
        t = t0 * (t1 / t0) ** (it / iters)
        a = int(rng.random() * 32)
        b = int(rng.random() * 32)
        if a == b:
            continue
        if a > b:
            a, b = b, a
        rev = rng.random() < 0.5 and b < NCODE
        if rev:
            perm[a:b + 1] = perm[a:b + 1][::-1]
        else:
            perm[a], perm[b] = perm[b], perm[a]
        if valid(perm[:NCODE]):
            new = cost(perm[:NCODE], q)
            if new <= cur or rng.random() < math.exp((cur - new) / (SCALE * t)):
                cur = new
                if new < best:
                    best, best_perm = new, perm[:NCODE]
                continue
        if rev:
            perm[a:b + 1] = perm[a:b + 1][::-1]
        else:
            perm[a], perm[b] = perm[b], perm[a]
    return best, best_perm


def search(sigma, seed, iters, restarts):
    p = code_probs(sigma)
    q = quantise(p)
    best = None
    for r in range(restarts):
        c, words = anneal(q, seed + r, iters)
        if best is None or c < best[0]:
            best = (c, words)
    return best[1], p


def fmt(words):
    return ["{:05b}".format(w) for w in words]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sigma", type=float, default=3.0,
                    help="code sigma in LSB (H15: 3.2*sqrt(7/8) = 3.0)")
    # Seed 3 gave the least cost of seeds 1..8 (--seed 1 --restarts 8 reproduces
    # the choice in about 90 s); one restart of it regenerates the table.
    ap.add_argument("--seed", type=int, default=3)
    ap.add_argument("--iters", type=int, default=1000000)
    ap.add_argument("--restarts", type=int, default=1)
    ap.add_argument("--outdir", default=os.path.dirname(os.path.abspath(__file__)))
    a = ap.parse_args()

    words, p = search(a.sigma, a.seed, a.iters, a.restarts)
    hds, bp = cost_terms(words, p)
    assert len(set(words)) == NCODE and max(hds) <= 2 and hds.count(2) <= MAX_HD2, "search failed"
    hd2 = [[i - 15, i - 14] for i, h in enumerate(hds) if h == 2]

    ref_gray = [gray(c + 16) for c in range(-15, 16)]
    twos = [c & 31 for c in range(-15, 16)]
    rows = [("modified Gray", words), ("reflected Gray", ref_gray), ("two's complement", twos)]
    print("per-bit P(1), sigma = %.3f LSB (bit4 .. bit0):" % a.sigma)
    for name, w in rows:
        print("  %-17s %s" % (name, " ".join("%.3f" % x for x in bit_probs(w, p))))
    print("  modified Gray HD-2 neighbour pairs:", hd2)

    tbl = fmt(words)
    doc = {
        "sigma": a.sigma,
        "seed": a.seed, "iters": a.iters, "restarts": a.restarts,
        "index": "idx = c + 15; bit strings MSB (bit 4) first",
        "table": {str(c): tbl[c + 15] for c in range(-15, 16)},
        "bit_prob": [round(x, 6) for x in bp],
        "hd2_pairs": hd2,
        "bit_prob_reflected_gray": [round(x, 6) for x in bit_probs(ref_gray, p)],
        "bit_prob_twos_complement": [round(x, 6) for x in bit_probs(twos, p)],
    }
    with open(os.path.join(a.outdir, "mgray_table.json"), "w") as f:
        json.dump(doc, f, indent=1)
        f.write("\n")
    with open(os.path.join(a.outdir, "mgray_table.memb"), "w") as f:
        f.write("".join(w + "\n" for w in tbl))
    v = ["// mgray_table.vh -- GENERATED by gen_mgray.py (sigma = %g, seed = %d); do not edit."
         % (a.sigma, a.seed),
         "// Modified Gray code: idx = c + 15 (c in -15..15) -> 5-bit codeword.",
         "// P(bit=1) bit4..0: " + " ".join("%.3f" % x for x in bp),
         "// HD-2 neighbour pairs (c, c+1): " + ", ".join("(%d,%d)" % tuple(x) for x in hd2),
         "function [4:0] mgray_enc;",
         "  input [4:0] idx;",
         "  begin",
         "    case (idx)"]
    for i, w in enumerate(tbl):
        v.append("      5'd%-2d: mgray_enc = 5'b%s;  // c = %d" % (i, w, i - 15))
    v += ["      default: mgray_enc = 5'b00000;",
          "    endcase",
          "  end",
          "endfunction", ""]
    with open(os.path.join(a.outdir, "mgray_table.vh"), "w") as f:
        f.write("\n".join(v))


if __name__ == "__main__":
    main()
