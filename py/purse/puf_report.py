"""PUF metrics report: DIR/metrics.json, a table beside the paper's Tables
II/III, and two plots (HD histograms, per-bit bias map).

  ./purse puf RESPONSES.json --out DIR
"""
import json
import os
import sys

import numpy as np

from . import puf_metrics as pm

PAPER = os.path.join(pm.ROOT, "tests", "fixtures", "paper_table2.json")
ROWS = [("bits", "# bits", "%d"), ("hd_intra_mean", "mu intra %", "%.2f"),
        ("hd_intra_std", "sd intra %", "%.2f"), ("hd_inter_mean", "mu inter %", "%.2f"),
        ("hd_inter_std", "sd inter %", "%.2f"), ("bias_min", "bias min", "%.3f"),
        ("bias_max", "bias max", "%.3f"), ("H_dc", "Hd,c", "%.1f"), ("H_pc", "Hp,c", "%.1f")]


def add_args(p):
    p.add_argument("responses", help="responses JSON (see py/purse/puf_metrics.py)")
    p.add_argument("--out", required=True, help="output directory")


def table(metrics, paper):
    """Text table: our native bits and each re-encoding, paper column beside."""
    cols = [("native", metrics["native"], None)]
    for enc, m in metrics["encodings"].items():
        cols.append((enc, m, paper["ours"].get(enc)))
    paper_vals = {**paper["table2"], **paper["table3"]}
    head = "%-12s" % "metric" + "".join(
        "%12s" % n + ("%10s" % ("[" + pc + "]") if pc else "") for n, _, pc in cols)
    lines = [head]
    for key, label, fmt in ROWS:
        s = "%-12s" % label
        for _, m, pc in cols:
            v = m.get(key)
            s += "%12s" % (fmt % v if v is not None else "-")
            if pc:
                pv = paper_vals.get(key, {}).get(pc)
                s += "%10s" % (fmt % pv if pv is not None else "")
        lines.append(s)
    for cond, e in metrics["native"]["env"].items():
        lines.append("env %-8s HD %.2f %% (sd %.2f, %d dies)" % (cond, e["hd_mean"],
                                                              e["hd_std"], e["dies"]))
    lines.append("[paper] = Table II/III column, " + os.path.relpath(PAPER, pm.ROOT))
    return "\n".join(lines)


def plots(doc, metrics, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    refs = np.array([pm.to_bits(d["reference"]) for d in doc["dies"]])
    reads = [np.array([pm.to_bits(r) for r in d.get("reads") or []]).reshape(-1, refs.shape[1])
             for d in doc["dies"]]
    inter = 100 * pm.inter_pairs(refs)
    intra = 100 * pm.intra_values(refs, reads)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    bins = np.linspace(0, 100, 101)
    ax.hist(inter, bins=bins, alpha=0.7, label="inter-die (%d pairs)" % inter.size)
    if intra.size:
        ax.hist(intra, bins=bins, alpha=0.7, label="repeat read (%d)" % intra.size)
    ax.set_xlabel("fractional Hamming distance / %")
    ax.set_ylabel("count")
    ax.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(out, "hd_hist.png"), dpi=90)
    plt.close(fig)

    b = np.array(metrics["native"]["bias"])
    R = pm.cell_matrix(b)
    img = R.T if R is not None else b[None, :]
    fig, ax = plt.subplots(figsize=(6, 2.6))
    im = ax.imshow(img, vmin=0, vmax=1, cmap="coolwarm", aspect="auto", origin="lower")
    ax.set_xlabel("cell" if R is not None else "bit (string order)")
    ax.set_ylabel("bit of cell word" if R is not None else "")
    ax.set_title("per-bit bias (fraction of ones over %d dies)" % len(refs))
    fig.colorbar(im, ax=ax)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "bias_map.png"), dpi=90)
    plt.close(fig)


def run(a):
    """CLI entry: 0 on success, 2 with one line on stderr for bad input."""
    try:
        with open(a.responses) as f:
            doc = json.load(f)
        metrics = pm.compute(doc)
    except (OSError, ValueError, pm.ResponsesError) as e:
        msg = str(e).splitlines()[0] if str(e) else type(e).__name__
        print(f"purse: error: {a.responses}: {msg}", file=sys.stderr)
        return 2
    with open(PAPER) as f:
        paper = json.load(f)
    os.makedirs(a.out, exist_ok=True)
    with open(os.path.join(a.out, "metrics.json"), "w") as f:
        json.dump(metrics, f, indent=1)
        f.write("\n")
    print(table(metrics, paper))
    plots(doc, metrics, a.out)
    print(f"wrote {a.out}/metrics.json, hd_hist.png, bias_map.png")
    return 0
