"""Write a block's datasheet (Markdown) from its spec table and results."""
import argparse
import math
import os
import sys

from . import check, spec as specmod, unmet


def fmt(x):
    return "–" if x is None else f"{x:.6g}"


# a row's result over its corners: any corner that fails makes it FAIL, else any not
# measured makes it MISSING (the same whatever the order of the corners)
SEVERITY = {"PASS": 0, "MISSING": 1, "FAIL": 2}


def spec_table(spec, recs):
    by = {}
    for r in recs:
        by.setdefault(r["row"], []).append(r)
    out = ["| parameter | unit | min | typ | max | conditions | corner: measured (margin) | result | target / paper |",
           "|---|---|---|---|---|---|---|---|---|"]
    for name, row in spec["rows"].items():
        cells, status = [], "PASS"
        for r in by.get(name, []):
            if r["lo_val"] is None:
                cells.append(f"{r['corner']}: not measured")
            else:
                cells.append(f"{r['corner']}: {check.measured(r, '…')} ({fmt(r['margin'])})")
            status = max(status, r["status"], key=SEVERITY.__getitem__)
        target = "; ".join(str(x) for x in (row.get("target"), row.get("paper")) if x)
        out.append(f"| {row['description']} (`{name}`) | {row['unit']} | {limit_cell(row, 'min')} | {fmt(row['typ'])} | "
                   f"{limit_cell(row, 'max')} | {row['conditions']} | {'<br>'.join(cells)} | {status} | {target} |")
    return "\n".join(out)


def limit_cell(row, side):
    """A row's limit on one side, with every corner override of that side beside it."""
    over = [f"{c}: {fmt(o[side])}" for c, o in (row.get("corner_limits") or {}).items() if side in o]
    return "<br>".join([fmt(row[side])] + over)


def bench_sections(bench_dir):
    """Figures that are not spec rows: comparator noise (to size the repeat-read
    trnoise), trim codes, Monte Carlo spread of the trip."""
    import glob
    import json
    import statistics as st
    out = []
    rows = []
    for p in sorted(glob.glob(os.path.join(bench_dir, "dc_*.json"))):
        raw = json.load(open(p)).get("raw", {})
        if "noise_vin_rms" in raw:
            rows.append(f"| {os.path.basename(p)[3:-5]} | {int(raw['code_trim'])} | {raw['noise_gain_dc']:.0f} | "
                        f"{raw['noise_f3db_Hz']:.1f} | {raw['noise_vin_10Hz'] * 1e6:.1f} | "
                        f"{raw['noise_vin_1kHz'] * 1e6:.2f} | {raw['noise_vin_rms'] * 1e6:.0f} |")
    if rows:
        out += ["## Comparator noise (VDD-referred, 27 °C, trimmed code)", "",
                "Measured by the noise deck of `bench_dc` at each corner of this campaign (see `docs/benches.md`). "
                "The rms is the figure that is to size the `trnoise` of the repeat-read bench, which is not "
                "built yet (unmet list, `repeat_read_trnoise`).", "",
                "| corner | trim code | gain VDD→n1 (V/V) | f3dB (Hz) | 10 Hz (µV/√Hz) | 1 kHz (µV/√Hz) | rms 1 Hz…π/2·f3dB (µV) |",
                "|---|---|---|---|---|---|---|"] + rows + [""]
    mc = os.path.join(bench_dir, "mc_trip.json")
    if os.path.isfile(mc):
        d = json.load(open(mc))
        ms = d["measurements"]
        # the extremes and the spread of the finite samples; a sample that could not be
        # measured (NaN: a die that failed to simulate, a trip not found) is counted, not
        # dropped in silence (min/max over a list holding NaN depend on its order)
        un_all = [m["value"] for m in ms if m["row"] == "trip_fall_untrimmed"]
        acc_all = [m["value"] for m in ms if m["row"] == "trip_accuracy"]
        un = [v for v in un_all if math.isfinite(v)]
        acc = [v for v in acc_all if math.isfinite(v)]
        if len(un) > 1 and acc:
            lost = ("(every die, every temperature; none dropped)" if len(acc) == len(acc_all) else
                    f"over the {len(acc)} samples measured; {len(acc_all) - len(acc)} of {len(acc_all)} could "
                    f"not be measured (NaN), and fail the row")
            lost_un = "" if len(un) == len(un_all) else \
                f" ({len(un)} dies; {len(un_all) - len(un)} could not be measured)"
            out += [f"## Monte Carlo of the trip ({d['dies']} dies, base seed {d['base_seed']})", "",
                    f"Untrimmed falling trip (mid code {{8, 32}}, 27 °C): mean {st.mean(un):.4f} V, "
                    f"σ {st.stdev(un) * 1e3:.1f} mV ({100 * st.stdev(un) / st.mean(un):.2f} %){lost_un}. "
                    f"After each die's own trim, trip accuracy over −40/27/125 °C: "
                    f"{min(acc):+.3f} … {max(acc):+.3f} % {lost}.", ""]
    out += cosim_speed(bench_dir)
    return "\n".join(out)


def cosim_speed(bench_dir):
    """Simulated time per CPU-second of each co-simulation (the analog top at transistor
    level with the controller RTL in d_cosim) of the campaign: the ngspice child's own CPU
    time (purse.ramp), of the option set that completed and of every attempt."""
    import glob
    import json
    rows = []
    for p in sorted(glob.glob(os.path.join(bench_dir, "startup_*.json"))):
        d = json.load(open(p))
        if "sim_ms_per_cpu_s" not in d:
            continue
        span = (d["t_stop"] - d["t_start"]) * 1e3
        rows.append(f"| startup ({os.path.basename(d['profile'])}) | {d['corner']} | {span:.3g} | {d['npts']} | "
                    f"{d['cpu_s_last_set']:.0f} | {d['cpu_s']:.0f} | {d['sim_ms_per_cpu_s']:.4g} | "
                    f"{d['cpu_s_last_set'] / span:.0f} | `{d['options']}` |")
    for p in sorted(glob.glob(os.path.join(bench_dir, "supply_*.json"))):
        d = json.load(open(p))
        for tag, r in d.get("info", {}).get("runs", {}).items():
            if "_error" in r or not r.get("t_stop"):
                continue
            span = r["t_stop"] * 1e3
            rows.append(f"| {os.path.basename(p)[:-5].split('_')[1]}: {tag} (bench clock) | {d['corner']} | "
                        f"{span:.3g} | {r['npts']} | – | {r['cpu_s']:.0f} | {span / r['cpu_s']:.4g} | "
                        f"{r['cpu_s_per_sim_ms']:.3g} | `{r['options']}`, tmax {r['tmax']:g} s |")
    if not rows:
        return []
    cpu = os.path.join(bench_dir, "cpu.json")
    camp = []
    if os.path.isfile(cpu):
        c = json.load(open(cpu))
        camp = ["", f"CPU time of every bench of this campaign (`{os.path.basename(cpu)}`: the bench's worker and "
                    f"the ngspice runs it waited for), {sum(c.values()) / 60:.0f} CPU-minutes in all:", "",
                "| bench | CPU (s) |", "|---|---|"] + [f"| {k} | {v:.0f} |" for k, v in sorted(c.items())]
    return ["## Co-simulation speed", "",
            "`purse_sup3v3_ana` at transistor level with the controller RTL in d_cosim (`./purse ramp`), "
            "one ngspice thread; CPU time of the ngspice process (all attempts: with the option sets that "
            "aborted before it), from `startup_<corner>.json` of this campaign. CPU times move with the "
            "machine's load (the campaign's other jobs run beside them). See `docs/benches.md`.", "",
            "| bench | corner | simulated (ms) | time points | CPU (s) | CPU, all attempts (s) | "
            "simulated ms per CPU-s | CPU-s per simulated ms | option set |",
            "|---|---|---|---|---|---|---|---|---|"] + rows + camp + [""]


def layout_section(facts_path):
    """Area, aspect ratio and pin positions of the generated top cell
    (build/layout/purse_sup3v3_facts.json, written by the layout generator)."""
    import json
    if not os.path.isfile(facts_path):
        return "## Layout\n\nNot generated in this build (`make top-layout`).\n"
    f = json.load(open(facts_path))
    pins = "\n".join(f"| {p['name']} | {p['layer']} | {p['box_rel'][0]:.3f} | {p['box_rel'][1]:.3f} |"
                     for p in sorted(f["pins"], key=lambda p: p["box_rel"][0]))
    return (f"## Layout\n\n{f['cell']}: {f['width_um']:.2f} x {f['height_um']:.2f} um = "
            f"{f['area_mm2']:.4f} mm2, aspect (w/h) {f['aspect_w_over_h']:.3f}. Floorplan: "
            f"`docs/layout.md`, `docs/hard_block.md`.\n\n| pin | layer | x (um, from lower left) | y (um) |\n"
            f"|---|---|---|---|\n{pins}\n")


def unmet_section(spec):
    """The committed list of what is not yet met or built (spec/<block>_unmet.yaml)."""
    entries, items, cases = unmet.read(spec)
    if not entries and not items and not cases:
        return "## Not yet met or built\n\nNone: the unmet list is empty.\n"
    out = ["## Not yet met or built", "",
           f"`spec/{spec['block']}_unmet.yaml`: {len(entries)} figures not yet met, {len(items)} items of the "
           f"mission not yet built and {len(cases)} inputs of a check that fail it. Each figure names the campaign "
           "whose results it holds (form: `short`, CI's; `full`, `make`'s; or both). CI (and `make`, for the full "
           "form) fails on a figure that misses and is not listed, on a listed one that passes "
           "or moves from its listed value by more than the row's resolution, and on a listed item that exists. "
           "No release is cut while an entry stands other than a figure proven out of reach.", ""]
    if entries:
        out += ["| row | corner | view | form | measured | why |", "|---|---|---|---|---|---|"]
        out += [f"| `{e['row']}` | {e['corner']} | {e['view']} | {e['form']} | {e['measured']} | "
                f"{'out of reach (' + e['out_of_reach']['analysis'] + '): ' if 'out_of_reach' in e else ''}{e['why']}"
                f"{' (run: ' + e['run'] + ')' if 'run' in e else ''} |"
                for e in entries]
        out.append("")
    if items:
        out += ["| not yet built | kind | why |", "|---|---|---|"]
        out += [f"| `{it['item']}` | {it['kind']} | {it['why']} |" for it in items]
        out.append("")
    if cases:
        out += ["| check input that fails | found | why |", "|---|---|---|"]
        out += [f"| `{c['case']}` | {c['measured']} | {c['why']} |" for c in cases]
        out.append("")
    return "\n".join(out)


def campaign_form(bench_dir):
    """Which campaign wrote the results: the short one (CI's) or the full one (`make`)."""
    if bench_dir and os.path.basename(os.path.normpath(bench_dir)) == "short":
        return "the short campaign (`make benches-short`, as in CI: mos_tt/ss/ff at their temperatures)"
    if bench_dir:
        return "the full campaign (`make`: five MOS corners)"
    return "a campaign"


def render(spec, results, bench_dir=None, results_path=None, release=None):
    recs = check.evaluate(spec, results)
    n_meas = len(results["measurements"])
    corners = "\n".join(
        f"| `{n}` | {c['mos']} | {c['hbt']} | {c['res']} | {c['cap']} | {c['temp_C']} | {c['role']} |"
        for n, c in spec["corners"].items())
    passed = sum(r["status"] == "PASS" for r in recs)
    return f"""# {spec['block']} — datasheet

{f"**Release {release}.**" + chr(10) + chr(10) if release else ""}Generated by `purse.datasheet` from `spec/{spec['block']}.yaml` and
`{results_path or f"build/{spec['block']}/results.json"}`, the results of {campaign_form(bench_dir)} ({n_meas} measurements from benches:
{', '.join(results.get('benches', [])) or 'none yet'}). Do not edit by hand.

Status: {passed} of {len(recs)} row/corner entries measured and passing. A row
marked MISSING has no bench in this campaign yet: its limit comes from the hand
analysis (`docs/hand_analysis.md`) and is not a measured figure. CI holds the
short campaign against the list of what is not yet met or built (below).

Architecture: `docs/architecture.md`.

## Corners

| corner | MOS | HBT | RES | CAP | T (°C) | role |
|---|---|---|---|---|---|---|
{corners}

## Specification and measured figures

{spec_table(spec, recs)}

{unmet_section(spec)}
{bench_sections(bench_dir) if bench_dir else ""}

{layout_section(os.path.join(os.path.dirname(os.path.dirname(bench_dir)), "layout", spec["block"] + "_facts.json")) if bench_dir else ""}
"""


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--spec", required=True)
    p.add_argument("--results", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("--release", help="stamp the datasheet with this release (make release)")
    a = p.parse_args(argv)
    spec = specmod.load(a.spec)
    results = check.load_results(a.results, spec)
    if a.release and unmet.release_blockers(*unmet.read(spec)):
        print("datasheet: error: no release while the unmet list holds an entry not proven out of reach",
              file=sys.stderr)
        return 1
    # the full campaign's results.json sits beside benches/, the short one's beside short/
    sub = "short" if os.path.basename(a.results) == "results_short.json" else "benches"
    rel = os.path.relpath(a.results, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(a.results)))))
    with open(a.out, "w") as f:
        f.write(render(spec, results, os.path.join(os.path.dirname(a.results), sub), rel, a.release))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
