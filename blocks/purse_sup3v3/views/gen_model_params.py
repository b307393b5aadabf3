#!/usr/bin/env python3
"""Write purse_sup3v3_params.vh, the parameter defaults of the behavioural
model purse_sup3v3.v, from the measured mos_tt results when present, else from
the spec's typ values.  Each `define states where its value came from.

Sources, in order of preference, per parameter:
  measured: the first record with corner mos_tt of the row in
            build/purse_sup3v3/benches/*.json, then build/purse_sup3v3/short/*.json
            (results format {"measurements": [{"row", "corner", "value", "unit"}]});
  spec:     the row's typ in spec/purse_sup3v3.yaml;
  rtl:      a parameter default of rtl/purse_sup3v3_ctrl.v (STRETCH_CYCLES,
            DEC_CYCLES, TRIM_INIT);
  assumed:  a model assumption with no spec row (V_POR_V, T_RISE_NS, SIGMA_CELL), said so.

    python3 blocks/purse_sup3v3/views/gen_model_params.py [--out FILE] [--results-dir DIR ...]
            [--spec FILE] [--spec-only]
"""
import argparse
import glob
import json
import os
import re
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
BLOCK = "purse_sup3v3"
SPEC = os.path.join(ROOT, "spec", BLOCK + ".yaml")
RTL = os.path.join(ROOT, "blocks", BLOCK, "rtl", "purse_sup3v3_ctrl.v")
RESULTS_DIRS = [os.path.join(ROOT, "build", BLOCK, "benches"), os.path.join(ROOT, "build", BLOCK, "short")]
OUT = os.path.join(HERE, "purse_sup3v3_params.vh")
CORNER = "mos_tt"
SCALE = {("V", "V"): 1.0, ("mV", "V"): 1e-3, ("us", "ns"): 1e3, ("ms", "ns"): 1e6, ("ms", "ms"): 1.0,
         ("us", "us"): 1.0, ("%", "%"): 1.0}
# model assumptions (no spec row, no results row) -- stated as such in the header
V_POR_ASSUMED = (1.7, "ASSUMED: controller power-good (vddl detector, architecture item 8) has no spec row; "
                      "a co-simulation waveform (build/purse_sup3v3/ramp, trim 288, the old mid code = 9 cells) showed por_n rising at "
                      "VDD ~1.71 V")
T_RISE_ASSUMED = (1000.0, "ASSUMED: netlist/purse_sup3v3_filt.spice header, good rises ~1 us after the "
                          "comparator (no spec row)")
SIGMA_CELL_ASSUMED = (0.20, "ASSUMED: unit-cell sigma(I)/I from docs/hand_analysis.md H15 (no spec row)")


def rtl_param(name):
    m = re.search(rf"parameter\s+(?:\[[^\]]*\]\s*)?{name}\s*=\s*(?:\d+'d)?(\d+)", open(RTL).read())
    if not m:
        raise SystemExit(f"gen_model_params: {name} not found in {RTL}")
    return int(m.group(1))


def at_27c(conditions):
    """A measurement made at 27 C. The trip rows' conditions also name the trim's own
    temperature in parentheses ("trim code 290 (SAR at 3.0 V, 27 C), -40 C, ..."), which
    is not the measurement's: parenthesised text is left out."""
    return re.search(r"(?<![\d.\-])27 C\b", re.sub(r"\([^)]*\)", "", conditions)) is not None


def fail(path, what):
    raise SystemExit(f"gen_model_params: {os.path.relpath(path, ROOT)}: {what}")


def measured(dirs):
    """{row: (value, unit, file, conditions)} of the first mos_tt record of each row (the
    first at 27 C where a row has several). A file that cannot be read, is not a results
    object, or holds a record without its row, corner, value (a number) or unit stops the
    run with the file's name: a result left out would put a spec typ in the model in
    silence. NaN (a measurement that could not be made) is kept, and fails when used."""
    out = {}
    for d in dirs:
        for path in sorted(glob.glob(os.path.join(d, "*.json"))):
            try:
                with open(path) as f:
                    data = json.load(f)
            except (OSError, ValueError) as e:
                fail(path, f"not readable as JSON: {str(e).splitlines()[0]}")
            if not isinstance(data, dict):
                fail(path, "not a results object")
            ms = data.get("measurements", [])     # a file without them (cpu.json, a co-simulation summary)
            if not isinstance(ms, list):
                fail(path, "'measurements' is not a list")
            for i, m in enumerate(ms):
                if not isinstance(m, dict) or not {"row", "corner", "value", "unit"} <= set(m):
                    fail(path, f"measurement {i} needs row, corner, value and unit: {m!r}")
                v = m["value"]
                if not isinstance(v, (int, float)) or isinstance(v, bool):
                    fail(path, f"measurement {i} ({m['row']}): value {v!r} is not a number")
                if m["corner"] != CORNER or m.get("view", "schematic") != "schematic":
                    continue
                row, cond = m["row"], str(m.get("conditions", ""))
                # a row measured at several temperatures: keep the first 27 C one
                if row not in out or at_27c(cond) and not at_27c(out[row][3]):
                    out[row] = (float(v), m["unit"], os.path.relpath(path, ROOT), cond)
            if os.path.basename(path) == f"dc_{CORNER}.json":
                raw = data.get("raw")
                c = raw.get("code_trim") if isinstance(raw, dict) else None
                if not isinstance(c, (int, float)) or isinstance(c, bool) or c != c:
                    fail(path, f"raw.code_trim (the SAR trim code) missing or not a number: {c!r}")
                out.setdefault("_code_trim", (float(c), "code", os.path.relpath(path, ROOT), ""))
    return out


def params(spec_path=SPEC, dirs=RESULTS_DIRS):
    spec = yaml.safe_load(open(spec_path))["rows"]
    meas = measured(dirs) if dirs else {}

    def get(row, unit):
        if row in meas:
            v, u, f, _ = meas[row]
            if v != v:
                raise SystemExit(f"gen_model_params: {f}: row {row} at {CORNER} could not be measured (NaN)")
            if (u, unit) not in SCALE:
                raise SystemExit(f"gen_model_params: {f}: row {row} in {u!r}, cannot convert to {unit}")
            return v * SCALE[(u, unit)], f"measured {row} {CORNER} ({f})"
        r = spec[row]
        if r.get("typ") is None:
            raise SystemExit(f"gen_model_params: spec row {row} has no typ")
        return r["typ"] * SCALE[(r["unit"], unit)], f"spec typ of {row}"

    stretch = rtl_param("STRETCH_CYCLES")
    dec = rtl_param("DEC_CYCLES")
    trim_init = rtl_param("TRIM_INIT")
    p = {}
    p["TRIP_FALL_V"] = get("trip_fall", "V")
    if "trip_rise" in meas or "hysteresis" not in meas:
        p["TRIP_RISE_V"] = get("trip_rise", "V")
    else:   # only the hysteresis measured: rise = fall + hysteresis
        h, src = get("hysteresis", "V")
        p["TRIP_RISE_V"] = (p["TRIP_FALL_V"][0] + h, f"trip_fall + {src}")
    p["T_GLITCH_NS"] = get("glitch_filter_time", "ns")
    p["T_RISE_NS"] = T_RISE_ASSUMED
    st_ns, st_src = get("reset_stretch", "ns")
    p["T_CLK_NS"] = (st_ns / stretch, f"{st_src} / STRETCH_CYCLES {stretch}")
    p["STRETCH_CYCLES"] = (stretch, "rtl STRETCH_CYCLES default")
    en_ns, en_src = get("enrol_time", "ns")
    p["ENROL_CYCLES"] = (int(round(en_ns / p["T_CLK_NS"][0])), f"{en_src} / T_CLK_NS")
    p["TRIM_SEARCH_CYCLES"] = (11 * (dec + 1), f"rtl: 5 + 6 SAR decisions x (DEC_CYCLES {dec} + 1)")
    p["VDD_RST_HOLD_V"] = get("vdd_rst_hold", "V")
    p["V_POR_V"] = V_POR_ASSUMED
    p["TRIM_INIT"] = (trim_init, "rtl TRIM_INIT default (mid code)")
    if "_code_trim" in meas:
        p["TRIM_CAL"] = (int(meas["_code_trim"][0]), f"measured SAR trim code ({meas['_code_trim'][2]} raw.code_trim)")
    else:
        p["TRIM_CAL"] = (trim_init, "spec: trip_fall_untrimmed typ = trip_fall typ, so the typical die trims "
                                    "at the mid code TRIM_INIT")
    span, span_src = get("trim_span", "%")
    p["TRIM_LSB_V"] = (span / 100.0 * spec["trip_fall"]["typ"] / 575.0,
                       f"{span_src} x trip_fall typ / 575 fine LSBs (code {{0, 0}} to {{16, 63}})")
    p["SIGMA_CELL"] = SIGMA_CELL_ASSUMED
    return p, bool([k for k in meas if not k.startswith("_")])


def render(p, any_measured):
    kind = ("from the measured mos_tt results where present, the spec's typ values elsewhere"
            if any_measured else "from the spec's typ values (no measured mos_tt results found)")
    lines = ["// purse_sup3v3_params.vh -- GENERATED by gen_model_params.py; do not edit.",
             f"// Parameter defaults of the behavioural model purse_sup3v3.v, {kind}.",
             "// Source of each value on its line.", "`ifndef PURSE_SUP3V3_PARAMS_VH", "`define PURSE_SUP3V3_PARAMS_VH"]
    for k, (v, src) in p.items():
        val = str(v) if isinstance(v, int) else f"{v:.6g}" if "." in f"{v:.6g}" or "e" in f"{v:.6g}" else f"{v:.6g}.0"
        lines.append(f"`define PURSE_{k:<20} {val:<12} // {src}")
    lines.append("`endif")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--spec", default=SPEC)
    ap.add_argument("--results-dir", action="append", help="results folder (repeatable; default build/purse_sup3v3/{benches,short})")
    ap.add_argument("--spec-only", action="store_true", help="ignore measured results")
    a = ap.parse_args(argv)
    dirs = [] if a.spec_only else (a.results_dir or RESULTS_DIRS)
    p, any_m = params(a.spec, dirs)
    text = render(p, any_m)
    with open(a.out, "w") as f:
        f.write(text)
    print(f"gen_model_params: {a.out} ({'measured + spec' if any_m else 'spec typ only'})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
