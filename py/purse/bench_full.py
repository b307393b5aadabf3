"""Full-block benches of purse_sup3v3_ana at one spec corner (nominal temperature,
trim code mid {8, 32} (544): cell_en0..7 and fine5 at 1.2 V, the rest 0; controller pins
are ideal bench sources; vddl is made by the block).

Rows written: iq_3v3, iq_3v6 (uA), vdd_rst_hold (V), vce_max (V, one per bench),
good_rise_vdd and good_fall_vdd (V, one per rising or falling edge of the power-good
through VL/2 in every scenario) and an "info" record (start-up per ramp). Comparator noise: bench_dc.
A scenario whose transient aborts with every option set fails each row it feeds with a NaN
record naming it and the reason (aborted_rows); it is never dropped.

DC-analysis note: `op` / `dc` of the full purse_sup3v3_ana do not converge from
scratch here (gmin and source stepping fail; VBIC self-heating NaN in
xcore.xbias.xq1 near VDD 0.8 V), so the "DC" results are quasi-static
transients (slow ramps / long holds, gear), started from the t=0 operating
point at VDD = 0 (which converges without options).  `.option rshunt=1e12`
makes that op and the DC sweep go further (to VDD ~0.8 V) but then makes the
transients abort at the bias start-up (VDD ~1.24 V, 'timestep too small' in a
VBIC instance), so it is not used.  The
trip and noise benches (bench_dc) use purse_sup3v3_core alone.

    python -m purse.bench_full --corner mos_tt [--out DIR] [--short]
"""
import argparse
import glob
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import yaml

from . import hier
from . import ngspice as ng
from . import stdcell_leak

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BLOCK = "purse_sup3v3"
NET = os.path.join(ROOT, "blocks", BLOCK, "netlist")
BENCH = os.path.join(ROOT, "blocks", BLOCK, "bench", "full")
SPEC = os.path.join(ROOT, "spec", BLOCK + ".yaml")
# the hardened controller as the load it is on vddl (purse.stdcell_leak): its census (the CDL of
# the controller flow's final netlist, cell types and counts; tests/test_ctrl_leak.py holds it to
# the CI build's CDL) and the per-corner tables made from the kit's standard-cell SPICE
CENSUS = os.path.join(ROOT, "blocks", BLOCK, "views", f"{BLOCK}_ctrl_cells.json")
LEAK_CACHE = os.path.join(ROOT, "build", BLOCK, "stdcell_leak")
PARTS = ["core", "bias", "divider", "bgcomp", "io", "filt", "logic", "trimdac", "osc", "out", "ana"]
CORE_PARTS = ["core", "bias", "divider", "bgcomp", "io", "trimdac"]
ANA_NETS = ("vdd 0 rst_n tm_trim scs_n sclk sdi sdo id_valid vddl clk por_n good cmp tm_trim_l "
            "scs_n_l sclk_l sdi_l rst_rel osc_en hyst_dis cal_n "
            + " ".join(f"cell_en{i}" for i in range(15, -1, -1)) + " "
            + " ".join(f"fine{i}" for i in range(5, -1, -1)) + " sdo_l id_valid_l").split()
VL = 1.2
# solver-option sets tried in order until the transient completes (see the DC note)
# A set ending in " uic" starts the transient from all nodes at 0 V (VDD = 0 at t = 0, so that
# is the operating point) instead of an op that fails at mos_ss, -40 C. The first set is the
# one that completes every scenario at mos_ss, -40 C (VBIC 'timestep too small' otherwise).
OPTION_SETS = [".option method=gear reltol=1e-4 trtol=1 pivrel=1e-2 uic",
               ".option method=gear reltol=1e-4",
               ".option method=gear reltol=1e-4 chgtol=1e-15",
               ".option method=gear reltol=1e-4 chgtol=1e-16 rshunt=1e12",
               ".option method=gear reltol=1e-4 rshunt=1e12",
               ".option method=gear reltol=1e-4 rshunt=1e11",
               ".option method=trap reltol=1e-4 rshunt=1e12"]


def code_sources():
    on = {f"cell_en{i}" for i in range(8)} | {"fine5"}
    names = [f"cell_en{i}" for i in range(16)] + [f"fine{i}" for i in range(6)]
    return "\n".join(f"V{n} {n} 0 {VL if n in on else 0}" for n in names)


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def scenarios(short=False):
    """name -> dict(pwl, tstop, tstep, tmax, rel, load, purpose)."""
    s = {}
    # iq: the controller's leakage on vddl (its load lines are filled in by iq_scenario)
    s["iq"] = dict(pwl=[(0, 0), (100e-6, 3.3), (1.5e-3, 3.3), (1.51e-3, 3.6), (3e-3, 3.6)],
                   tstop=3e-3, tstep=1e-6, tmax=5e-6, rel=VL, load="", vecs="i(Vctrl_m)")
    s["hold"] = dict(pwl=[(0, 0), (1e-3, 2.5), (1.01e-3, 2.5)], tstop=1.01e-3, tstep=0.5e-6,
                     tmax=1e-6, rel=0, load="Rpu rst_n vdd 1e6")
    # tmax 2 us (was 10 us): with 10 us every option set aborted at mos_tt and mos_ss ("timestep
    # too small" in the bias HBTs at VDD ~0.97 V, or at the trip); 2 us completes at mos_tt and
    # mos_ff, 1 us at mos_ss (run_tran halves tmax before it changes the options)
    s["qs"] = dict(pwl=[(0, 0), (10e-3, 3.6)], tstop=10e-3, tstep=5e-6, tmax=2e-6, rel=0, load="")
    s["ramp10u"] = dict(pwl=[(0, 0), (10e-6, 3.6), (60e-6, 3.6)], tstop=60e-6, tstep=20e-9,
                        tmax=50e-9, rel=0, load="")
    s["ramp1m"] = dict(pwl=[(0, 0), (1e-3, 3.6), (1.05e-3, 3.6)], tstop=1.05e-3, tstep=0.5e-6,
                       tmax=1e-6, rel=0, load="")
    s["dip"] = dict(pwl=[(0, 0), (100e-6, 3.3), (400e-6, 3.3), (410e-6, 0), (420e-6, 0),
                         (430e-6, 3.3), (600e-6, 3.3)], tstop=600e-6, tstep=50e-9, tmax=0.2e-6,
                    rel=0, load="")
    return s


def _subs():
    return hier.parse_subckts([open(f).read() for f in sorted(glob.glob(os.path.join(NET, "*.spice")))])


def hbt_list():
    subs = _subs()
    return [(p, c, "0" if e == "vss" else e) for p, c, e in
            hier.hbts(subs, "purse_sup3v3_ana", "xdut", ANA_NETS)]


def read_dat(path):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {h: data[:, i] for i, h in enumerate(head)}


# Where the ladder's first set starts below the scenario's tmax, by (corner, scenario): the rungs
# above it aborted with "timestep too small" in a bias HBT at the same time point in each of the
# five clean-clone CI runs of 20 Dec (879b7e5 to 7aea4c1): at mos_ss the quasi-static ramp at 2 and
# 1 us (both at 5.962 ms) and the 1 ms ramp at 1 us (0.670 ms), at mos_ff the dip at 0.2 us
# (0.435 ms). The rung that completed in those runs runs first; the ladder below it is unchanged.
FIRST_DIVISOR = {("mos_ss", "qs"): 4, ("mos_ss", "ramp1m"): 2, ("mos_ff", "dip"): 2}


def run_tran(name, sc, corner, work, hb, corner_name=None):
    """Run one scenario, trying OPTION_SETS in turn; returns the waveforms or
    {"_error": text} when every set aborts."""
    lets, _ = hier.vce_lets(hb)
    vecs = " ".join(f"vce{i}" for i in range(len(hb)))
    tpl = open(os.path.join(BENCH, "tran.cir")).read()
    t0 = time.time()
    errs = []
    # the first set at the scenario's tmax, then at tmax/2 and tmax/4 (at mos_ss -40 C the
    # 10 ms quasi-static ramp aborted at tmax 2 us with every set and completes at 1 us), then
    # the other sets
    # then the first set with the KLU solver at the same three tmax (at mos_ss -40 C the
    # quasi-static ramp aborted with every set after a netlist change and completes with
    # KLU at 0.5 us)
    first = FIRST_DIVISOR.get((corner_name, name), 1)
    tries = ([(OPTION_SETS[0], sc["tmax"] / d) for d in (1, 2, 4) if d >= first]
             + [(OPTION_SETS[0].replace(".option", ".option klu"), sc["tmax"] / d) for d in (1, 2, 4)]
             + [(o, sc["tmax"]) for o in OPTION_SETS[1:]])
    for opts, tmax in tries:
        uic = opts.endswith(" uic")
        deck = ng.render(tpl, corner, includes=[os.path.join(NET, f"{BLOCK}_{p}.spice") for p in PARTS],
                         extra={"OPTIONS": opts[:-4] if uic else opts, "UIC": "uic" if uic else "", "VDD_PWL": pwl(sc["pwl"]), "REL": sc["rel"], "HD": 0,
                                "CODE_SOURCES": code_sources(), "LOAD": sc["load"], "TSTEP": sc["tstep"],
                                "TSTOP": sc["tstop"], "TMAX": tmax, "VCE_LETS": "\n".join(lets),
                                "VCE_VECS": vecs, "EXTRA_VECS": sc.get("vecs", ""), "NAME": name})
        try:
            ng.run(deck, work, name=name)
        except ng.SimError as e:
            log = open(os.path.join(work, name + ".log")).read()
            why = [l for l in log.splitlines() if "too small" in l]
            errs.append(f"{opts}, tmax {tmax:g}: {why[-1].split('doAnalyses:')[-1].strip() if why else str(e)[-200:]}")
            continue
        d = read_dat(os.path.join(work, name + ".dat"))
        d["_runtime"] = time.time() - t0
        d["_options"] = opts + ("" if tmax == sc["tmax"] else f", tmax {tmax:g}")
        d["_failed_options"] = errs
        return d
    return {"_error": errs, "_runtime": time.time() - t0}


def lowest(v, okv):
    """The lowest sampled VDD above which okv holds at every sample, whatever VDD does (a ramp,
    a dip: a failing sample on the way down counts as much as one on the way up): the smallest
    VDD above the highest failing sample's, or the lowest VDD of the run when none fails; NaN when
    the run's highest VDD fails or the input is empty, of unequal length or not finite."""
    v, okv = np.asarray(v, dtype=float), np.asarray(okv)
    if v.ndim != 1 or not len(v) or okv.shape != v.shape or okv.dtype != bool or not np.all(np.isfinite(v)):
        return float("nan")
    if okv.all():
        return float(v.min())
    above = v[v > v[~okv].max()]
    return float(above.min()) if len(above) else float("nan")


def worst_vce(d, n_hbt):
    """(V_CE, HBT index, sample index) of the largest V_CE over every HBT and every sample of a
    run's waveforms (columns vce0 .. vce<n_hbt-1>). ValueError when there is no HBT, a column is
    missing, the columns are empty or of unequal length, or a sample is not finite: a V_CE that
    was not read is never taken as 0 or skipped."""
    cols = [f"vce{i}" for i in range(n_hbt)]
    miss = [c for c in cols if c not in d]
    if not cols or miss:
        raise ValueError(f"V_CE of {len(miss) if cols else 'no'} npn13G2 not in the waveforms"
                         + (f" ({', '.join(miss[:4])}{' ...' if len(miss) > 4 else ''})" if miss else ""))
    arrs = [np.asarray(d[c], dtype=float).ravel() for c in cols]
    if len({len(a) for a in arrs}) != 1 or not len(arrs[0]):
        raise ValueError(f"V_CE waveforms empty or of unequal length ({sorted({len(a) for a in arrs})} samples)")
    allv = np.vstack(arrs)
    if not np.all(np.isfinite(allv)):
        raise ValueError("V_CE waveforms hold samples that are not finite")
    k = np.unravel_index(np.argmax(allv), allv.shape)
    return float(allv[k]), int(k[0]), int(k[1])


def vce_record(base, d, hb, name, what):
    """The vce_max record of one run: the worst HBT by name, where and at what VDD; value NaN
    with the reason when the V_CE waveforms are missing or garbled (worst_vce)."""
    try:
        vmax, i, j = worst_vce(d, len(hb))
    except ValueError as e:
        return dict(base, row="vce_max", value=float("nan"), unit="V", bench=f"full/tran.cir:{name}",
                    conditions=f"{what}; NOT measured: {e}")
    return dict(base, row="vce_max", value=round(vmax, 4), unit="V", bench=f"full/tran.cir:{name}",
                conditions=f"{what}; every npn13G2 ({len(hb)}); worst {hb[i][0]} at t={d['time'][j] * 1e6:.2f} us, "
                           f"VDD={d['v(vdd)'][j]:.3f} V; {d['_options']}")


# the rows each scenario feeds: an aborted scenario fails every one of them (aborted_rows)
SCENARIO_ROWS = {"iq": [("iq_3v3", "uA"), ("iq_3v6", "uA")], "hold": [("vdd_rst_hold", "V")]}
EVERY_RUN_ROWS = [("vce_max", "V"), ("good_rise_vdd", "V"), ("good_fall_vdd", "V")]


def aborted_rows(base, name, d, what):
    """NaN records, one for each row the scenario `name` feeds (SCENARIO_ROWS, vdd_rst_hold for the
    ramps, and vce_max, good_rise_vdd, good_fall_vdd for every scenario), naming the bench and why
    its transient aborted: an aborted run fails its rows, it is never dropped."""
    errs = d.get("_error") or ["no reason recorded"]
    why = d.get("_why") or f"the transient aborted with every option set ({len(errs)} tries; last: {str(errs[-1])[-200:]})"
    rows = SCENARIO_ROWS.get(name, [("vdd_rst_hold", "V")]) + EVERY_RUN_ROWS
    return [dict(base, row=row, value=float("nan"), unit=unit, bench=f"full/tran.cir:{name}",
                 conditions=f"{what}; NOT measured: {why}") for row, unit in rows]


def logic_edges(v, thr=VL / 2):
    """(rising, falling): indices of the samples where v crosses thr (the logic threshold
    of ramp.py's events) upward or downward."""
    hi = v > thr
    return ([int(i) for i in np.nonzero(hi[1:] & ~hi[:-1])[0] + 1],
            [int(i) for i in np.nonzero(~hi[1:] & hi[:-1])[0] + 1])


def good_edge_rows(base, t, vdd, good, bench, what):
    """good_rise_vdd / good_fall_vdd measurements: VDD at every edge of good."""
    out = []
    for row, idx in zip(("good_rise_vdd", "good_fall_vdd"), logic_edges(good)):
        for i in idx:
            out.append(dict(base, row=row, value=round(float(vdd[i]), 4), unit="V", bench=bench,
                            conditions=f"{what}; good crosses {VL / 2:g} V at t={t[i] * 1e6:.2f} us"))
    return out


def settle_time(t, v, final, tol=0.05):
    """First time after which v stays within tol*|final| of final (None if never)."""
    bad = np.nonzero(np.abs(v - final) > tol * abs(final))[0]
    if len(bad) == 0:
        return float(t[0])
    if bad[-1] == len(t) - 1:
        return None
    return float(t[bad[-1] + 1])


def avg(t, y, t0, t1):
    s = (t >= t0) & (t <= t1)
    return float(np.trapezoid(y[s], t[s]) / (t[s][-1] - t[s][0]))


def leak_path(corner_name):
    """The controller's leakage table of a corner (stdcell_leak.cached_table)."""
    return stdcell_leak.cache_path(LEAK_CACHE, corner_name)


def ctrl_load(corner_name, corner):
    """The hardened controller's load on vddl at this corner (stdcell_leak.controller_load)."""
    return stdcell_leak.controller_load(CENSUS, corner_name, corner, LEAK_CACHE)


def ctrl_record(ctrl, d, t0, t1):
    """The controller's part of an Iq figure over [t0, t1] of a run with its load (column
    i(Vctrl_m)): the load's current as the run drew it, the table's worst-state current at the
    run's mean vddl, and that vddl. A run without the load's current fails (ValueError)."""
    if "i(Vctrl_m)" not in d:
        raise ValueError("the run holds no current of the controller's load (i(Vctrl_m))")
    vl = avg(d["time"], d["v(vddl)"], t0, t1)
    return {"uA": round(avg(d["time"], d["i(Vctrl_m)"], t0, t1) * 1e6, 5),
            "table_uA": round(stdcell_leak.at(ctrl["curve"], vl) * 1e6, 5), "vddl_V": round(vl, 4)}


def ctrl_text(ctrl, c):
    cen = os.path.relpath(ctrl["census"], ROOT)
    return (f"the controller on vddl: its hardened netlist's leakage, each of its {ctrl['cells']} cells in "
            f"its worst state (census {cen}, purse.stdcell_leak; {ctrl['at_vl']['min'] * 1e6:.4g} / "
            f"{ctrl['at_vl']['mean'] * 1e6:.4g} / {ctrl['at_vl']['max'] * 1e6:.4g} uA least / mean / worst "
            f"at {stdcell_leak.VL:g} V): {c['uA']:.4g} uA drawn at vddl {c['vddl_V']:.4f} V")


def controller_counted(m):
    """Problems (one line each) of an Iq record whose figure may not count the controller: no
    controller part, a load that drew less than the table gives at the run's vddl (the load
    not on vddl), or a figure below the controller's own current."""
    c = m.get("controller")
    name = f"{m.get('row')}/{m.get('corner')}"
    if not isinstance(c, dict) or not all(isinstance(c.get(k), (int, float)) for k in ("uA", "table_uA", "vddl_V")):
        return [f"{name}: no controller part in the record"]
    out = []
    if not c["table_uA"] > 0:
        out.append(f"{name}: the controller's table gives {c['table_uA']} uA at vddl {c['vddl_V']} V")
    elif not c["uA"] >= 0.99 * c["table_uA"]:
        out.append(f"{name}: the controller's load drew {c['uA']} uA, the table {c['table_uA']} uA at vddl "
                   f"{c['vddl_V']} V: the load is not on vddl")
    if not m.get("value", float("nan")) >= c["uA"]:
        out.append(f"{name}: {m.get('value')} uA from VDD, below the controller's own {c['uA']} uA")
    return out


def iq_rows(base, T, d, ctrl):
    """iq_3v3 and iq_3v6 of a completed iq run with the controller's load (ctrl: ctrl_load)."""
    t, idd = d["time"], d["idd"]
    i33 = avg(t, idd, 1.4e-3, 1.5e-3)
    i33b = avg(t, idd, 1.3e-3, 1.4e-3)
    i36 = avg(t, idd, 2.9e-3, 3.0e-3)
    i36b = avg(t, idd, 2.8e-3, 2.9e-3)
    cond = (f"T={T} C, trim mid {{8, 32}}, rst_rel=1.2 V, osc_en=0, hyst_dis=0, rst_n open; quasi-DC: "
            f"VDD ramp 0->3.3 V in 100 us, average 1.4-1.5 ms (3.6 V: step at 1.5 ms, average 2.9-3.0 ms); "
            f"{d['_options']}"
            + (" (rshunt adds <= nodes*VDD/rshunt, about 1-3 nA)" if "rshunt" in d["_options"] else ""))
    out = []
    for row, i, ib, (a, b) in (("iq_3v3", i33, i33b, (1.4e-3, 1.5e-3)), ("iq_3v6", i36, i36b, (2.9e-3, 3.0e-3))):
        c = ctrl_record(ctrl, d, a, b)
        out.append(dict(base, row=row, value=round(i * 1e6, 5), unit="uA", bench="full/tran.cir:iq",
                        controller=c, conditions=cond + f"; {ctrl_text(ctrl, c)}; previous 100 us avg "
                                                        f"{ib * 1e6:.4f} uA"))
    return out


def iq_scenario(corner_name, corner):
    """(the iq scenario with the controller's load on vddl, the load): scenarios()["iq"]."""
    ctrl = ctrl_load(corner_name, corner)
    sc = scenarios()["iq"]
    sc["load"] = "\n".join(stdcell_leak.load_lines(ctrl["curve"], "vddl"))
    return sc, ctrl


def iq_only(corner_name, work):
    """The Iq records of the iq scenario alone at one corner (tests/test_iq.py: a planted
    open supply of the controller); SimError when the run aborts with every option set."""
    corner = yaml.safe_load(open(SPEC))["corners"][corner_name]
    sc, ctrl = iq_scenario(corner_name, corner)
    d = run_tran("iq", sc, corner, work, hbt_list(), corner_name)
    if "_error" in d:
        raise ng.SimError(f"iq at {corner_name}: aborted with every option set ({d['_error'][-1]})")
    return iq_rows({"corner": corner_name}, corner["temp_C"], d, ctrl)


def measure(corner_name, out_dir, short=False, workers=4):
    spec = yaml.safe_load(open(SPEC))
    corner = spec["corners"][corner_name]
    work = os.path.join(ROOT, "build", BLOCK, "benches", f"full_{corner_name}_work")
    os.makedirs(work, exist_ok=True)
    hb = hbt_list()
    scs = scenarios(short)
    t_start = time.time()
    res = {}
    try:
        scs["iq"], ctrl = iq_scenario(corner_name, corner)
    except (stdcell_leak.LeakError, ng.SimError, OSError) as e:
        ctrl = None                      # the Iq rows fail by name (aborted_rows), never omit it
        why = f"not run: the controller's load on vddl failed: {str(e).splitlines()[0]}"
        res["iq"] = {"_error": [why], "_why": why, "_runtime": 0.0}
        scs.pop("iq")
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {n: ex.submit(run_tran, n, sc, corner, work, hb, corner_name) for n, sc in scs.items()}
        res.update({n: f.result() for n, f in futs.items()})
    T = corner["temp_C"]
    base = {"corner": corner_name}
    meas = []
    failed = {n: res[n]["_error"] for n in res if "_error" in res[n]}
    vce_desc = {"qs": "quasi-static VDD 0->3.6 V in 10 ms (stands for the DC sweep)",
                "ramp10u": "VDD 0->3.6 V in 10 us, hold 50 us", "ramp1m": "VDD 0->3.6 V in 1 ms, hold 50 us",
                "dip": "VDD 0->3.3 V in 100 us, hold, dip 3.3->0->3.3 V (10 us edges, 10 us at 0), hold 170 us",
                "iq": "VDD 0->3.3 V in 100 us, hold, step to 3.6 V (rst_rel=1.2)",
                "hold": "VDD 0->2.5 V in 1 ms (rst_rel=0, 1 MOhm pull-up)"}
    # an aborted scenario fails every row it feeds (one NaN record each, with the reason)
    for n in failed:
        meas += aborted_rows(base, n, res[n], f"T={T} C, {vce_desc[n]}")

    # ---- iq: settled transient holds at 3.3 V and 3.6 V, the controller's leakage on vddl
    d = res["iq"]
    if "_error" not in d:
        meas += iq_rows(base, T, d, ctrl)

    # ---- vdd_rst_hold
    d = res["hold"]
    vh03 = float("nan")
    if "_error" not in d:
        v, r = d["v(vdd)"], d["v(rst_n)"]
        ok = r <= 0.2 * v
        ok03 = (r <= 0.3) | ok
        vh = lowest(v, ok)
        vh03 = lowest(v, ok03)
        meas.append(dict(base, row="vdd_rst_hold", value=round(vh, 4), unit="V", bench="full/tran.cir:hold",
                         conditions=f"T={T} C, rst_rel=0, 1 MOhm rst_n->vdd, VDD 0->2.5 V in 1 ms (gear); "
                                    f"lowest VDD above which rst_n <= 0.2*VDD up to 2.5 V "
                                    f"(with 'or rst_n <= 0.3 V' of the spec text: {vh03:.4f} V); {d['_options']}"))
    # the same on every other transient with reset asserted (rst_rel = 0; no pull-up), by the
    # spec text's rule: rst_n <= 0.3 V or <= 0.2*VDD at every VDD above the value
    for n in ["ramp10u", "ramp1m", "qs", "dip"]:
        d = res[n]
        if "_error" in d:
            continue                # its NaN record is in meas (aborted_rows)
        v, r = d["v(vdd)"], d["v(rst_n)"]
        meas.append(dict(base, row="vdd_rst_hold", value=round(lowest(v, (r <= 0.3) | (r <= 0.2 * v)), 4),
                         unit="V", bench=f"full/tran.cir:{n}",
                         conditions=f"T={T} C, rst_rel=0, no load on rst_n, {vce_desc[n]}; lowest VDD above "
                                    f"which rst_n <= 0.3 V or <= 0.2*VDD at every sample; {d['_options']}"))

    # ---- vce_max per bench (an aborted one: its NaN record is in meas)
    for n in ["qs", "ramp10u", "ramp1m", "dip", "iq", "hold"]:
        if "_error" not in res[n]:
            meas.append(vce_record(base, res[n], hb, n, f"T={T} C, {vce_desc[n]}"))

    # ---- good_rise_vdd / good_fall_vdd: VDD at every edge of the power-good, every scenario: a
    # rise below the rising trip of a mid-code die is a false 'good', a fall above the falling
    # trip a false brown-out
    for n in ["ramp10u", "ramp1m", "qs", "dip", "hold", "iq"]:
        d = res[n]
        if "_error" not in d:
            meas += good_edge_rows(base, d["time"], d["v(vdd)"], d["v(good)"], f"full/tran.cir:{n}",
                                   f"T={T} C, trim mid {{8, 32}}, {vce_desc[n]}; {d['_options']}")

    # ---- start-up info per ramp (the settled pbias from the iq run: none when it aborted)
    info_ramps = {}
    pb_dc = (None if "_error" in res["iq"] else
             float(res["iq"]["v(xdut.pbias)"][np.argmin(np.abs(res["iq"]["time"] - 3.0e-3))]))  # 3.6 V settled
    for n in ["ramp10u", "ramp1m", "qs", "dip"]:
        d = res[n]
        if "_error" in d:
            info_ramps[n] = {"description": vce_desc[n], "aborted": d["_error"]}
            continue
        t = d["time"]
        vdd_end = float(d["v(vdd)"][-1])
        ref = None if pb_dc is None else pb_dc if abs(vdd_end - 3.6) < 1e-3 else float(_pb33(res))
        ts = None if ref is None else settle_time(t, d["v(xdut.pbias)"], ref)
        vsg = d["v(vdd)"] - d["v(xdut.pbias)"]
        ts_vsg = None if ref is None else settle_time(t, vsg, vdd_end - ref)
        info_ramps[n] = {"description": vce_desc[n], "pbias_dc_V": None if ref is None else round(ref, 4),
                         "t_pbias_settle_s": ts, "t_vsg_settle_s": ts_vsg,
                         "cmp_final_V": round(float(d["v(cmp)"][-1]), 4),
                         "cmp_final": int(d["v(cmp)"][-1] > 0.6),
                         "good_final_V": round(float(d["v(good)"][-1]), 4),
                         "vddl_final_V": round(float(d["v(vddl)"][-1]), 4),
                         "options": d["_options"], "runtime_s": round(d["_runtime"], 1)}
    info = {"startup": info_ramps, "aborted_benches": failed,
            "options_used": {n: res[n].get("_options") for n in res},
            "options_failed_first": {n: res[n].get("_failed_options") for n in res if res[n].get("_failed_options")},
            "startup_note": "t from the start of the VDD ramp (dip: from t=0, dip starts at 400 us); "
                            "settle = v(pbias) stays within 5 % of its settled value at the final VDD "
                            "(t_vsg_settle_s: the same on vdd - v(pbias), a stricter test)",
            "vdd_rst_hold_0v3_or_0v2vdd_V": vh03,
            "controller_uA_at_1v2": None if ctrl is None else {w: round(v * 1e6, 5) for w, v in ctrl["at_vl"].items()},
            "dc_note": __doc__.split("DC-analysis note:")[1].split("python -m")[0].strip(),
            "runtimes_s": {n: round(res[n]["_runtime"], 1) for n in res},
            "total_runtime_s": round(time.time() - t_start, 1)}
    out = {"block": BLOCK, "measurements": meas, "info": info}
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"full_{corner_name}.json")
    with open(path, "w") as f:
        json.dump(out, f, indent=1)
    return path, out


def _pb33(res):
    d = res["iq"]
    return d["v(xdut.pbias)"][np.argmin(np.abs(d["time"] - 1.5e-3))]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", BLOCK, "benches"))
    ap.add_argument("--short", action="store_true", help="(same benches; kept for the test)")
    ap.add_argument("--workers", type=int, default=4)
    a = ap.parse_args(argv)
    path, out = measure(a.corner, a.out, a.short, a.workers)
    for m in out["measurements"]:
        print(f"{m['row']:14} {m['corner']:7} {m['value']:10.4f} {m['unit']:3} {m['bench']}")
    print("info:", json.dumps({k: out["info"][k] for k in ("total_runtime_s",)}))
    print("wrote", path)


if __name__ == "__main__":
    sys.exit(main())
