"""Unit benches of purse_sup3v3_trimdac and purse_sup3v3_divider.

Run from the repo root:  build/venv/bin/python blocks/purse_sup3v3/bench/unit/trim_run.py
Decks: trim_dc.cir (per corner: vs 0.85/0.95/1.05 V x vddl 1.05/1.2/1.35 V, off leakage), trim_tran.cir (mos_tt:
turn-on settling), trim_div.cir (per corner), trim_mc.cir (the Monte Carlo
circuit, mos_tt_mismatch + res_typ_mismatch, 27 C) sourced once per seed by trim_mc_loop.cir
(`setseed N` before each `source`; two ngspice runs of 10 seeds each). Work files in build/bench/unit_trim/.
Prints a table and writes build/bench/unit_trim/results.json.
"""
import json
import os
import statistics as st
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, "py")
os.environ.setdefault("OMP_NUM_THREADS", "1")   # ngspice is built with OpenMP: parallel runs would oversubscribe the cores
import yaml  # noqa: E402
from purse import ngspice as ng  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
NL = os.path.join(HERE, "..", "..", "netlist")
INCS = [os.path.join(NL, "purse_sup3v3_trimdac.spice"), os.path.join(NL, "purse_sup3v3_divider.spice")]
WORK = os.path.abspath(os.path.join("build", "bench", "unit_trim"))
CORNERS = ["mos_tt", "mos_ss", "mos_ff"]
SEEDS = range(1, 21)
WORKERS = int(os.environ.get("TRIM_WORKERS", "1"))   # parallel ngspice runs slow down badly on a loaded host


def deck(name):
    with open(os.path.join(HERE, name)) as f:
        return f.read()


def fine_dnl(bits):
    """DNL/INL (LSB) of the 6-bit binary DAC from its bit currents, endpoint LSB."""
    codes = [sum(bits[b] for b in range(6) if c >> b & 1) for c in range(64)]
    lsb = codes[63] / 63
    dnl = [(codes[c + 1] - codes[c]) / lsb - 1 for c in range(63)]
    inl = [codes[c] / lsb - c for c in range(64)]
    return max(dnl, key=abs), max(inl, key=abs), lsb


def mc_decks(corner):
    """The rendered MC circuit (written to WORK) and the loop decks that source it, one per seed chunk."""
    os.makedirs(WORK, exist_ok=True)
    circ = ng.render(deck("trim_mc.cir"), corner, includes=INCS)
    title, _, body = circ.partition("\n")
    body = body.split(".endc\n", 1)[1]            # the loop deck loads the OSDI models once
    path = os.path.join(WORK, "mc_circuit.cir")
    with open(path, "w") as f:
        f.write(title + "\n" + body)
    osdi = "\n".join(f"pre_osdi {os.path.join(ng.kit_dir(), 'osdi', f)}" for f in ng.OSDI)
    seeds = list(SEEDS)
    chunks = [seeds[: len(seeds) // 2], seeds[len(seeds) // 2:]]
    return [deck("trim_mc_loop.cir").replace("{OSDI}", osdi).replace("{CIRCUIT}", path)
            .replace("{SEEDS}", " ".join(map(str, c))) for c in chunks]


def main():
    t0 = time.time()
    spec = yaml.safe_load(open("spec/purse_sup3v3.yaml"))
    corners = {k: spec["corners"][k] for k in CORNERS}
    mc = dict(mos="mos_tt_mismatch", hbt="hbt_typ", res="res_typ_mismatch", cap="cap_typ", temp_C=27)
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        for k, c in corners.items():
            jobs[("dc", k)] = ex.submit(ng.run, ng.render(deck("trim_dc.cir"), c, includes=INCS), WORK, "dc_" + k)
            jobs[("div", k)] = ex.submit(ng.run, ng.render(deck("trim_div.cir"), c, includes=INCS), WORK, "div_" + k)
        jobs[("tran", "mos_tt")] = ex.submit(ng.run, ng.render(deck("trim_tran.cir"), corners["mos_tt"], includes=INCS),
                                             WORK, "tran_mos_tt")
        for i, d in enumerate(mc_decks(mc)):
            jobs[("mc", i)] = ex.submit(ng.run, d, WORK, f"mc_loop{i}")
        res = {k: f.result() for k, f in jobs.items()}
    mcm = {**res[("mc", 0)], **res[("mc", 1)]}

    out = {"corners": {}, "mc": {}}
    VL, VV = ("1.05", "1.2", "1.35"), ("0.85", "0.95", "1.05")
    print("unit current I_u (mean of 16 cells, nA) vs vs at vddl = 1.05 / 1.2 / 1.35 V; dvddl = change per 100 mV of vddl")
    print(f"{'corner':8} {'T':>4} | " + " | ".join(f"vs={v:4}: {'1.05':>7} {'1.2':>7} {'1.35':>7}" for v in VV)
          + f" | {'dvddl%':>7} | {'Vsw mV':>6}")
    for k, c in corners.items():
        m = res[("dc", k)]
        iu = {(l, v): st.mean(m[f"iu{i}_{l}_{v}"] for i in range(16)) for l in VL for v in VV}
        dv = max(abs(iu[("1.35", v)] - iu[("1.05", v)]) / iu[("1.2", v)] / 3 * 100 for v in VV)
        bits = [m[f"if{b}_1.2_0.95"] for b in range(6)]
        dnl, inl, lsb = fine_dnl(bits)
        r = dict(temp_C=c["temp_C"], iu_nA={f"vddl{l}_vs{v}": iu[(l, v)] * 1e9 for l in VL for v in VV},
                 iu_ideal_ptat_nA=8.0 * (c["temp_C"] + 273.15) / 300.15,
                 vddl_dep_pct_per_100mV=dv, vs_dep_pct_per_100mV=(iu[("1.2", "1.05")] / iu[("1.2", "0.85")] - 1) * 50,
                 vsw_on_mV={l: m[f"vsw_{l}_0.95"] * 1e3 for l in VL}, vsw_ref_mV={l: m[f"vsr_{l}_0.95"] * 1e3 for l in VL},
                 fine_bits_nA=[b * 1e9 for b in bits], fine_lsb_nA=lsb * 1e9,
                 fine_msb_over_unit=bits[5] / iu[("1.2", "0.95")],
                 fine_vddl_dep_pct_per_100mV=abs(m["if5_1.35_0.95"] - m["if5_1.05_0.95"]) / bits[5] / 3 * 100,
                 fine_dnl_max_lsb=dnl, fine_inl_max_lsb=inl,
                 ioff_vs_pA={v: m[f"ioff_vs_{v}"] * 1e12 for v in ("0.85", "1.05")},
                 ioff_vddl_nA=m["ioff_vddl_1.05"] * 1e9)
        d = res[("div", k)]
        r["divider"] = dict(vs_hyst_on=d["vs_hon"], vs_hyst_off=d["vs_hoff"], ron_3v0=d["ron"], ron_2v9=d["ron_2v9"],
                            ron_3v6=d["ron_3v6"], ron_over_rh_pct=100 * max(d["ron"], d["ron_2v9"]) / d["rh"],
                            rt=d["rt"], rh=d["rh"], rb=d["rb"], ratio=d["ratio_off"], isw_off=d["isw_off"],
                            ls_vg_hi_3v6=d["ls_vg_hi"], ls_vg_lo_3v6=d["ls_vg_lo"])
        out["corners"][k] = r
        print(f"{k:8} {c['temp_C']:>4} | " + " | ".join(
            f"{'':9}{iu[('1.05', v)]*1e9:7.3f} {iu[('1.2', v)]*1e9:7.3f} {iu[('1.35', v)]*1e9:7.3f}" for v in VV)
            + f" | {dv:7.4f} | {r['vsw_on_mV']['1.05']:6.3f}")
    print(f"\n{'corner':8} | {'fine LSB':>8} {'MSB/unit':>8} {'DNLmax':>7} {'INLmax':>7} {'MSB dvddl%':>10} | "
          f"{'vs dep %/100mV':>14} | {'Ioff_vs@0.85':>12} {'@1.05':>7} pA")
    for k, r in out["corners"].items():
        print(f"{k:8} | {r['fine_lsb_nA']:8.4f} {r['fine_msb_over_unit']:8.4f} {r['fine_dnl_max_lsb']:7.3f} "
              f"{r['fine_inl_max_lsb']:7.3f} {r['fine_vddl_dep_pct_per_100mV']:10.4f} | {r['vs_dep_pct_per_100mV']:14.3f} | "
              f"{r['ioff_vs_pA']['0.85']:12.3f} {r['ioff_vs_pA']['1.05']:7.3f}")
    print("fine bits (nA) at vs = 0.95 V, vddl = 1.2 V:")
    for k in corners:
        print(f"  {k:8}", " ".join(f"{b:7.4f}" for b in out["corners"][k]["fine_bits_nA"]), " (bit0..bit5)")
    print("(Ioff: all enables 0, vddl = 1.2 V, at the corner's temperature; the mos_ff row is 125 C)")
    t = res[("tran", "mos_tt")]
    out["tran_mos_tt"] = dict(i_before_nA=t["tr_i0"] * 1e9, i_after_nA=t["tr_i1"] * 1e9,
                              settle_0p5pct_of_step_us=t["tr_settle_step"] * 1e6,
                              settle_0p5pct_of_total_us=t["tr_settle_total"] * 1e6)
    o = out["tran_mos_tt"]
    print(f"turn-on (mos_tt, 8 -> 9 cells, vs = 0.9 V): I(vs) {o['i_before_nA']:.3f} -> {o['i_after_nA']:.3f} nA; "
          f"settles to 0.5 % of the step in {o['settle_0p5pct_of_step_us']:.2f} us "
          f"(to 0.5 % of the total in {o['settle_0p5pct_of_total_us']:.2f} us)")
    print(f"\n{'corner':8} | {'vs hyst_on':>10} {'vs hyst_off':>11} | {'Ron@2.9':>8} {'Ron@3.0':>8} {'Ron@3.6':>8} ohm "
          f"{'Ron/RH%':>7} | {'RT':>6} {'RH':>6} {'RB':>6} Mohm | {'RB/sum':>7}")
    for k in corners:
        d = out["corners"][k]["divider"]
        print(f"{k:8} | {d['vs_hyst_on']:10.4f} {d['vs_hyst_off']:11.4f} | {d['ron_2v9']:8.0f} {d['ron_3v0']:8.0f} "
              f"{d['ron_3v6']:8.0f}     {d['ron_over_rh_pct']:7.2f} | {d['rt']/1e6:6.3f} {d['rh']/1e6:6.4f} "
              f"{d['rb']/1e6:6.3f}      | {d['ratio']:7.5f} | {d['ls_vg_hi_3v6']:.2f}/{d['ls_vg_lo_3v6']:.2f}")

    rel, ratios, msb_unit, dnls, iref = [], [], [], [], []
    for s in SEEDS:
        iu = [mcm[f"s{s}_iu{i}"] for i in range(16)]
        mu = st.mean(iu)
        iref.append(mu)
        rel += [x / mu - 1 for x in iu]
        ratios.append(mcm[f"s{s}_ratio"])
        bits = [mcm[f"s{s}_if{b}"] for b in range(6)]
        msb_unit.append(bits[5] / mu)
        dnls.append(fine_dnl(bits)[0])
    out["mc"] = dict(n_seeds=len(SEEDS), fine_dnl_per_die_lsb=dnls, unit_sigma_over_mean_pct=100 * st.pstdev(rel),
                     die_mean_iu_nA=[x * 1e9 for x in iref], die_mean_sigma_pct=100 * st.stdev(iref) / st.mean(iref),
                     divider_ratio_mean=st.mean(ratios), divider_ratio_sigma_pct=100 * st.stdev(ratios) / st.mean(ratios),
                     fine_msb_over_unit_mean=st.mean(msb_unit), fine_msb_over_unit_sigma=st.stdev(msb_unit),
                     fine_dnl_worst_lsb=max(dnls, key=abs))
    o = out["mc"]
    print(f"\nMonte Carlo, {len(SEEDS)} seeds (mos_tt_mismatch, res_typ_mismatch, 27 C, vs = 0.9 V, vddl = 1.2 V):")
    print(f"  unit current sigma/mean (within die, 320 cells): {o['unit_sigma_over_mean_pct']:.1f} %")
    print(f"  die-mean unit current: {st.mean(iref)*1e9:.3f} nA, sigma {o['die_mean_sigma_pct']:.1f} %")
    print(f"  divider RB/(RT+RH+RB): mean {o['divider_ratio_mean']:.5f}, sigma {o['divider_ratio_sigma_pct']:.3f} %")
    print(f"  fine MSB / unit mean: {o['fine_msb_over_unit_mean']:.3f} +/- {o['fine_msb_over_unit_sigma']:.3f}; "
          f"worst fine DNL {o['fine_dnl_worst_lsb']:.3f} LSB")
    with open(os.path.join(WORK, "results.json"), "w") as f:
        json.dump(out, f, indent=1)
    print(f"\n{time.time() - t0:.1f} s; results in {WORK}/results.json")


if __name__ == "__main__":
    main()
