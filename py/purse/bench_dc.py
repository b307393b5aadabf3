"""DC trip bench of purse_sup3v3 (the trip-setting core, purse_sup3v3_core).

WORK IN PROGRESS — not yet run to completion, not called by `make` or the
tests: on this machine the op-point bisection below took > 20 min for one
corner (large VDD/hysteresis steps trigger gmin stepping at every point).
Next step: coarse DC sweep + fine DC sweep around the crossing, interpolated
on the comparator's high-gain node (see the note on issue 3).

One ngspice process per corner (or die):
  1. trim search as the production loop does it: VDD = 3.000 V, 27 C, hysteresis
     switch in its rail-good state, 10-bit SAR on the trim code v (0..575), a
     comparator decision (op, v(cmp)) per bit;
  2. falling trip at the mid code (untrimmed) and at codes 0 and 575 (span);
  3. falling and rising trips at the trimmed code at -40, 27, 125 C;
  4. V_CE of every npn13G2 over a DC sweep of VDD 0..3.6 V at each temperature.
Writes the spec rows trip_fall, trip_rise, trip_accuracy, hysteresis,
trip_fall_untrimmed, trim_span, vce_max for the corner.
"""
import argparse
import glob
import json
import os
import sys

from . import hier, ngspice, spec as specmod

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BLOCK = "purse_sup3v3"
NETDIR = os.path.join(ROOT, "blocks", BLOCK, "netlist")
SPEC = os.path.join(ROOT, "spec", BLOCK + ".yaml")
V_TARGET = 3.000      # trip target (spec trip_fall typ)
CODE_MID, CODE_MAX = 288, 575
VL = 1.2              # controller logic level driving the DAC switches
TEMPS = (-40, 27, 125)

CELLS = [f"cell_en{k}" for k in range(15, -1, -1)]
FINES = [f"fine{b}" for b in range(5, -1, -1)]
PORTS = ["vdd", "0", "vddl", "pbias", "por_n", "cmp", "hyst_on"] + CELLS + FINES


def netlists():
    return sorted(glob.glob(os.path.join(NETDIR, BLOCK + "_*.spice")))


def set_code(var):
    """Control-language lines that drive the DAC sources from code variable `var`."""
    lines = [f"let tc = floor({var} / 32)", "if tc > 16", "let tc = 16", "end",
             f"let ff = {var} - 32 * tc"]
    for k in range(16):
        lines += [f"if tc > {k}", f"alter Vce{k} dc = {VL}", "else", f"alter Vce{k} dc = 0", "end"]
    for b in range(6):
        lines += [f"let fb = floor(ff / {2 ** b}) - 2 * floor(ff / {2 ** (b + 1)})",
                  f"let fv = fb * {VL}", f"alter Vf{b} dc = $&fv"]
    return "\n".join(lines)


def trip_bisect(name, lo, hi, steps=13):
    """Falling trip (hysteresis switch on) and rising trip (switch off), each by
    bisection on VDD with an operating point per step (the comparator is
    monostable with the switch state forced): resolution (hi-lo)/2^steps."""
    out = []
    for edge, hy in (("fall", VL), ("rise", 0)):
        out.append(f"""alter Vhy dc = {hy}
setplot const
let lo = {lo}
let hi = {hi}
let n = 0
while n < {steps}
  let mid = (lo + hi) / 2
  alter VDD dc = $&mid
  op
  if v(cmp) > {VL / 2}
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
setplot const
let {name}_{edge} = (lo + hi) / 2""")
    out.append(f"alter Vhy dc = {VL}")
    return "\n".join(out)


def deck(corner_temp_nominal, hbts):
    lets, names = hier.vce_lets(hbts)
    sources = "\n".join([f"Vce{k} cell_en{k} 0 0" for k in range(16)] + [f"Vf{b} fine{b} 0 0" for b in range(6)])
    temps = " ".join(str(t) for t in TEMPS)
    vce_max_lines = "\n".join(["  let vmx = vecmax(vce0)"] + [
        f"  let mm = vecmax(vce{i})\n  if mm > vmx\n    let vmx = mm\n  end" for i in range(1, len(hbts))])
    pre = "\n".join(f"let {n}_{e} = 0" for n in ("mid", "c0", "cmax", "tr") for e in ("fall", "rise"))
    return f"""* {BLOCK} DC trip bench (core)
{{MODELS}}
{{NETLIST}}
VDD vdd 0 {V_TARGET}
Vhy hyst_on 0 {VL}
{sources}
XCORE {' '.join(PORTS)} {BLOCK}_core
.control
set noaskquit
setplot const
let v = 0
let bit = 0
let t = 0
let tc = 0
let ff = 0
let fb = 0
let fv = 0
let c = 0
let lo = 0
let hi = 0
let n = 0
let mid = 0
let vmax = 0
let m = 0
{pre}
* --- 1. trim search at 27 C, VDD = {V_TARGET} V, falling-trip divider
option temp=27
alter VDD dc = {V_TARGET}
let v = 0
let bit = 512
while bit >= 1
  let t = v + bit
  if t <= {CODE_MAX}
{set_code('t')}
    op
    if v(cmp) > {VL / 2}
      let v = t
    end
  end
  let bit = floor(bit / 2)
end
echo "MEAS code_trim=$&v"
* --- 2. untrimmed (mid code) and span at 27 C
let c = {CODE_MID}
{set_code('c')}
{trip_bisect('mid', 2.3, 3.8)}
echo "MEAS mid_fall=$&mid_fall"
let c = 0
{set_code('c')}
{trip_bisect('c0', 2.3, 3.8)}
echo "MEAS c0_fall=$&c0_fall"
let c = {CODE_MAX}
{set_code('c')}
{trip_bisect('cmax', 2.3, 3.8)}
echo "MEAS cmax_fall=$&cmax_fall"
* --- 3. trimmed code over temperature; 4. V_CE over VDD 0..3.6 V
{set_code('v')}
foreach tt {temps}
  option temp=$tt
{trip_bisect('tr', 2.7, 3.3)}
  echo "MEAS fall_T$tt=$&tr_fall"
  echo "MEAS rise_T$tt=$&tr_rise"
  dc VDD 0 3.6 50m
{chr(10).join('  ' + l for l in lets)}
{vce_max_lines}
  echo "MEAS vce_T$tt=$&vmx"
end
.endc
.end
"""


def measure(corner_name, corner, workdir):
    subs = hier.parse_subckts([open(p).read() for p in netlists()])
    hbts = hier.hbts(subs, BLOCK + "_core", "xcore", PORTS)
    text = ngspice.render(deck(corner["temp_C"], hbts), corner, includes=netlists())
    return ngspice.run(text, workdir, f"dc_{corner_name}")


def rows(corner_name, m):
    """Spec measurements from the named results of one run."""
    def rec(row, value, unit, cond):
        return {"row": row, "corner": corner_name, "value": value, "unit": unit,
                "bench": "dc_trip", "conditions": cond}
    out = [rec("trip_fall_untrimmed", m["mid_fall"], "V", "code 288, 27 C"),
           rec("trim_span", 100 * (m["cmax_fall"] - m["c0_fall"]) / V_TARGET, "%", "code 575 vs 0, 27 C")]
    for t in TEMPS:
        f, r = m[f"fall_T{t}"], m[f"rise_T{t}"]
        cond = f"trim code {int(m['code_trim'])}, {t} C"
        out += [rec("trip_fall", f, "V", cond), rec("trip_rise", r, "V", cond),
                rec("trip_accuracy", 100 * (f - V_TARGET) / V_TARGET, "%", cond),
                rec("hysteresis", 1000 * (r - f), "mV", cond),
                rec("vce_max", m[f"vce_T{t}"], "V", f"DC sweep VDD 0..3.6 V, {t} C")]
    return out


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--corner", required=True)
    p.add_argument("--out", default=os.path.join(ROOT, "build", BLOCK, "benches"))
    a = p.parse_args(argv)
    spec = specmod.load(SPEC)
    if a.corner not in spec["corners"] or a.corner == "mc_die":
        print(f"bench_dc: unknown corner {a.corner!r} (one of: "
              f"{', '.join(c for c in spec['corners'] if c != 'mc_die')})", file=sys.stderr)
        return 2
    work = os.path.join(ROOT, "build", BLOCK, "work", "dc_" + a.corner)
    try:
        m = measure(a.corner, spec["corners"][a.corner], work)
    except ngspice.SimError as e:
        print(f"bench_dc: {e}", file=sys.stderr)
        return 1
    os.makedirs(a.out, exist_ok=True)
    res = {"block": BLOCK, "measurements": rows(a.corner, m), "raw": m}
    path = os.path.join(a.out, f"dc_{a.corner}.json")
    with open(path, "w") as f:
        json.dump(res, f, indent=1)
    print(f"{path}: trim code {int(m['code_trim'])}, " + ", ".join(
        f"{k}={v:.4g}" for k, v in m.items() if k != "code_trim"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
