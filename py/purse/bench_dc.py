"""DC trip bench of purse_sup3v3 on its trip-setting core (purse_sup3v3_core).

One short ngspice process per sweep, per corner (or Monte Carlo die). The hysteresis switch is
forced by a bench source (hyst_on = 1: RH shorted, falling-trip divider; 0:
rising-trip divider), so the comparator is monostable and each trip is the
VDD at which v(cmp) crosses vddl/2 in a DC sweep. Every sweep starts at 3.6 V
(where the operating point converges; a trip sweep without a crossing is retried,
see trip_at) and steps down: a fresh `op` close to
the trip does not converge (the comparator's gain), a continuation does.

  1. trim search as the controller does it (rtl: 10-bit SAR for the largest
     code v in 0..575 with cmp = 1 at VDD = 3.000 V, hyst_dis = 1), at 27 C:
     each decision is v(cmp) at the end of a sweep 3.6 -> 3.0 V;
  2. falling trip at the mid code 288 (untrimmed) and at codes 0 and 575
     (trim span), 27 C;
  3. falling and rising trip at the trimmed code at each temperature;
  4. V_CE of every npn13G2 in every sweep, and over a sweep 3.6 -> 0 V.
The trip is interpolated linearly between sweep points (step STEP_FINE).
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
BENCHES = os.path.join(ROOT, "build", BLOCK, "benches")
V_TARGET = 3.000      # trim target, tester VDD (spec trip_fall typ)
CODE_MID, CODE_MAX = 288, 575
VL = 1.2              # controller logic level on the DAC switches and hyst_on
V_TOP = 3.6           # every sweep starts here
STEP_FINE = 2e-3      # trip sweeps near the target (crossing interpolated: < 1 mV)
STEP_WIDE = 5e-3      # code 0 / 575 sweeps
STEP_MC = 4e-3        # Monte Carlo dies (error < 2 mV = 0.07 %, a tenth of the trip-accuracy limit)
T_TRIM = 27
# Newton iterations per DC-sweep point (ngspice default 50). With the default, a point that
# does not converge from the previous one falls back to gmin/source stepping from scratch and
# can land on another branch of the circuit (at mos_ss -40 C the bias jumped to a low-current
# state between 3.35 and 3.3 V: a 'trip' of 3.28 V that a slow transient ramp does not show).
ITL2 = 500
# Newton iterations of the first operating point (default 100): at -40 C the op at 3.6 V of
# Monte Carlo die 1 (seed 1002) failed gmin and source stepping with the default and converges
# with 500; die 2 (seed 1003) still does not (open: issue 3 notes).
ITL1 = 500

PORTS = (["vdd", "0", "vddl", "pbias", "por_n", "cmp", "hyst_on"]
         + [f"cell_en{k}" for k in range(15, -1, -1)] + [f"fine{b}" for b in range(5, -1, -1)])


def netlists(netdir=NETDIR):
    return sorted(glob.glob(os.path.join(netdir, BLOCK + "_*.spice")))


def set_code(var):
    """Control lines driving the DAC sources from code variable `var` (rtl decode)."""
    lines = [f"let tc = floor({var} / 32)", "if tc > 16", "let tc = 16", "end",
             f"let ff = {var} - 32 * tc"]
    for k in range(16):
        lines += [f"if tc > {k}", f"alter Vce{k} dc = {VL}", "else", f"alter Vce{k} dc = 0", "end"]
    for b in range(6):
        lines += [f"let fb = floor(ff / {2 ** b}) - 2 * floor(ff / {2 ** (b + 1)})",
                  f"let fv = fb * {VL}", f"alter Vf{b} dc = $&fv"]
    return "\n".join(lines)


def vce_update(n):
    """Lines that fold the V_CE maximum of the last sweep into `vcemax`."""
    out = []
    for i in range(n):
        out += [f"let mm = vecmax(vce{i})", "if mm > vcemax", "let vcemax = mm", "end"]
    return "\n".join(out)


def trip(name, hy, lo, step, vce_lines, n_hbt, top=V_TOP):
    """Sweep VDD from top down to lo with hyst_on = hy; MEAS the crossing
    (0, read as NaN, when the comparator never switches in the range)."""
    return f"""alter Vhy dc = {hy}
dc VDD {top} {lo} -{step}
meas dc mt when v(cmp)={VL / 2} fall=1
let mt0 = mt
echo "MEAS {name}=$&mt0"
{vce_lines}
{vce_update(n_hbt)}
setplot const
destroy all"""


def noise_deck(code, v_trip, temp=T_TRIM, loop_gain=0.01):
    """.noise of the whole core at its falling trip, VDD-referred.

    An op right at the trip does not converge in open loop (the comparator's
    gain), so the bench closes a loop around the core: VDD = vb + k*v(n1)
    (k = loop_gain; VDD up -> vs up -> n1 down: negative feedback) through a
    1 GH inductor (DC only), while a 1 F capacitor ties VDD to the AC source
    Vac (the loop is open for AC). The op then sits at the balance point, and
    `noise v(xbg.n1) Vac` gives the noise of divider, trim DAC, bias and
    comparator referred to VDD; `ac` gives the open-loop gain VDD -> n1 and
    its bandwidth. The E element, L and C are bench parts, not block parts."""
    tc = min(code // 32, 16)
    ff = code - 32 * tc
    src = "\n".join([f"Vce{k} cell_en{k} 0 {VL if k < tc else 0}" for k in range(16)]
                    + [f"Vf{b} fine{b} 0 {VL * ((ff >> b) & 1)}" for b in range(6)])
    return f"""* {BLOCK} noise at the trip (core, loop closed at DC only)
{{MODELS}}
{{NETLIST}}
.option rshunt=1e12
Vbase vb 0 {v_trip - 1.5 * loop_gain:.6f}
Eloop vx vb xcore.xbg.n1 0 {loop_gain}
Lbrk vx vdd 1e9
Cin vdd vac 1
Vac vac 0 dc 0 ac 1
Vhy hyst_on 0 {VL}
{src}
XCORE {' '.join(PORTS)} {BLOCK}_core
.control
set noaskquit
option temp={temp}
op
let vop = v(vdd)
let vn1 = v(xcore.xbg.n1)
echo "MEAS noise_vdd=$&vop"
echo "MEAS noise_vn1=$&vn1"
ac dec 20 0.1 1e5
let gmag = mag(v(xcore.xbg.n1))
wrdata noise_ac.dat gmag
noise v(xcore.xbg.n1) Vac dec 20 0.1 1e5
setplot noise1
wrdata noise_spec.dat inoise_spectrum
echo "MEAS noise_done=1"
.endc
.end
"""


def _sub_deck(hbts, lines, temp, itl=(ITL1, ITL2)):
    """One short ngspice session (fresh state): code/hysteresis set in lines."""
    sources = "\n".join([f"Vce{k} cell_en{k} 0 0" for k in range(16)]
                        + [f"Vf{b} fine{b} 0 0" for b in range(6)])
    init = "\n".join(f"let {v} = 0" for v in "c tc ff fb fv mm vcemax d mt0".split())
    return f"""* {BLOCK} DC trip bench, one sweep (core, hysteresis switch forced)
{{MODELS}}
{{NETLIST}}
.option rshunt=1e12 itl1={itl[0]} itl2={itl[1]}
VDD vdd 0 {V_TOP} ac 1
Vhy hyst_on 0 {VL}
{sources}
XCORE {' '.join(PORTS)} {BLOCK}_core
.control
set noaskquit
setplot const
{init}
option temp={temp}
{lines}
echo "MEAS vcemax=$&vcemax"
.endc
.end
"""


def measure_split(corner, temps, workdir, name, files, hbts, light=False):
    """Every sweep in its own ngspice process: a failed operating point then
    cannot spoil the sweeps after it. light (Monte Carlo dies, faults): no
    code-0/575 span sweeps and no 3.6 -> 0 V V_CE sweeps, 4 mV steps."""
    lets, _ = hier.vce_lets(hbts)
    vl = "\n".join(lets)
    n = len(hbts)
    m = {"vce_max": 0.0}
    k = [0]

    def run(lines, temp, key=None, itl=(ITL1, ITL2)):
        k[0] += 1
        text = ngspice.render(_sub_deck(hbts, lines, temp, itl), corner, temp=temp, includes=files)
        try:
            r = ngspice.run(text, workdir, f"{name}_{k[0]:02d}", timeout=900)
        except ngspice.SimError:
            return None
        m["vce_max"] = max(m["vce_max"], r.get("vcemax", 0.0))
        return r

    def code_lines(code, hy):
        return f"let c = {code}\n{set_code('c')}\nalter Vhy dc = {hy}"

    v = 0
    bit = 512
    while bit >= 1:                       # the controller's SAR at V_TARGET
        t = v + bit
        if t <= CODE_MAX:
            r = run(code_lines(t, VL) + f"""
dc VDD {V_TOP} {V_TARGET} -20m
let d = v(cmp)[length(v(cmp)) - 1]
echo "MEAS d=$&d"
{vl}
{vce_update(n)}""", T_TRIM)
            if r is not None and r.get("d", 0) > VL / 2:
                v = t
        bit //= 2
    m["code_trim"] = float(v)

    def trip_at(code, hy, nm, lo, step, temp):
        """First (start voltage, Newton limits) that gives a crossing: 3.6 V with itl 500
        (mos_ss -40 C needs both), else 3.4 V with ngspice's defaults (at mos_ff some sweeps
        abort at the comparator's switching point with itl2 = 500 and pass without)."""
        m[nm] = -1.0
        for top, itl in ((V_TOP, (ITL1, ITL2)), (3.4, (100, 50)), (V_TOP, (100, 50))):
            r = run(code_lines(code, hy) + "\n" + trip(nm, hy, lo, step, vl, n, top), temp, itl=itl)
            if r and r.get(nm, 0.0) > 0.5:
                m[nm] = r[nm]
                return

    trip_at(CODE_MID, VL, "mid_fall", 2.4, STEP_MC if light else STEP_FINE, T_TRIM)
    if not light:
        trip_at(0, VL, "c0_fall", 2.0, STEP_WIDE, T_TRIM)
        trip_at(CODE_MAX, VL, "cmax_fall", 2.0, STEP_WIDE, T_TRIM)
    st = STEP_MC if light else STEP_FINE
    for t in temps:
        tn = str(t).replace("-", "m")
        trip_at(v, VL, f"fall_T{tn}", 2.75, st, t)
        trip_at(v, 0, f"rise_T{tn}", 2.85, st, t)
        if not light:
            r = run(code_lines(v, VL) + f"\ndc VDD {V_TOP} 0 -50m\n{vl}\n{vce_update(n)}", t)
            m[f"vce_sweep_T{tn}"] = r["vcemax"] if r else float("nan")
    return m


def core_netlists(override=None, netdir=NETDIR):
    """The schematic netlist files, with the core's file replaced by `override`
    (e.g. the extracted build/pex/purse_sup3v3_core_pex.spice) when given."""
    files = netlists(netdir)
    if override:
        if not os.path.isfile(override):
            raise ValueError(f"netlist override not found: {override}")
        core = os.path.join(netdir, BLOCK + "_core.spice")
        files = [os.path.abspath(override) if f == core else f for f in files]
    return files


def measure(corner, temps, workdir, name, noise=False, netlist_override=None, netdir=NETDIR,
            light=False):
    """netdir: the folder of the block's netlists (a faulted copy in build/
    for the fault campaign); netlist_override: a replacement core file."""
    files = core_netlists(netlist_override, netdir)
    subs = hier.parse_subckts([open(p).read() for p in files])
    hbts = hier.hbts(subs, BLOCK + "_core", "xcore", PORTS)
    m = measure_split(corner, temps, workdir, name, files, hbts, light)
    if noise and m.get("fall_T27", -1) > 0.5:
        text = ngspice.render(noise_deck(int(m["code_trim"]), m["fall_T27"]), corner,
                              temp=T_TRIM, includes=files)
        m.update(ngspice.run(text, workdir, name + "_noise", timeout=1800))
        m.update(noise_figures(workdir))
    return m


def _wrdata(path):
    """(x, y) of a one-vector wrdata file (real: 2 columns; complex: 3)."""
    import numpy as np
    d = np.loadtxt(path, ndmin=2)
    return d[:, 0], d[:, 1]


def noise_figures(workdir, f_low=1.0):
    """Comparator bandwidth and VDD-referred rms noise integrated from f_low
    (1 Hz: repeat reads about a second apart see the 1/f noise above it) to
    the noise bandwidth f3dB * pi/2 (single pole), from the files of
    noise_deck(). This rms is the trnoise amplitude on VDD for repeat reads."""
    import math
    import numpy as np
    f, g = _wrdata(os.path.join(workdir, "noise_ac.dat"))
    fn, vin = _wrdata(os.path.join(workdir, "noise_spec.dat"))
    g0 = g[0]
    below = np.nonzero(g < g0 / math.sqrt(2))[0]
    f3 = float(f[-1])
    if len(below) and below[0] > 0:
        i = below[0]          # log-log interpolation of the -3 dB point
        x0, x1, y0, y1 = map(math.log, (f[i - 1], f[i], g[i - 1], g[i]))
        f3 = math.exp(x0 + (math.log(g0 / math.sqrt(2)) - y0) * (x1 - x0) / (y1 - y0))
    fbw = f3 * math.pi / 2
    sel = (fn >= f_low) & (fn <= fbw)
    lg = lambda fq: float(np.exp(np.interp(math.log(fq), np.log(fn), np.log(vin ** 2))))
    ff = np.concatenate([[f_low], fn[sel], [fbw]])
    pp = np.concatenate([[lg(f_low)], vin[sel] ** 2, [lg(fbw)]])
    rms = math.sqrt(float(np.trapezoid(pp, ff)))
    at = lambda fq: float(np.exp(np.interp(math.log(fq), np.log(fn), np.log(vin))))
    return {"noise_gain_dc": float(g0), "noise_f3db_Hz": f3, "noise_bw_Hz": fbw, "noise_f_low_Hz": f_low,
            "noise_vin_10Hz": at(10.0), "noise_vin_1kHz": at(1e3), "noise_vin_rms": rms}


def rows(corner_name, m, temps, bench="dc_trip"):
    """Spec measurements from the named results of one run (a missing trip,
    -1, is reported as NaN and fails the check)."""
    def val(k):          # no crossing in the sweep (or a failed sweep) -> NaN
        x = m[k]
        return float("nan") if x < 0.5 else x

    def rec(row, value, unit, cond):
        return {"row": row, "corner": corner_name, "value": value, "unit": unit,
                "bench": bench, "conditions": cond}
    code = int(m["code_trim"])
    out = [rec("trip_fall_untrimmed", val("mid_fall"), "V", f"code {CODE_MID}, {T_TRIM} C")]
    if "c0_fall" in m:
        out.append(rec("trim_span", 100 * (val("cmax_fall") - val("c0_fall")) / V_TARGET, "%",
                       f"code {CODE_MAX} vs 0, {T_TRIM} C"))
    for t in temps:
        tn = str(t).replace("-", "m")
        f, r = val(f"fall_T{tn}"), val(f"rise_T{tn}")
        cond = f"trim code {code} (SAR at {V_TARGET} V, {T_TRIM} C), {t} C, DC sweep {STEP_FINE*1e3:g} mV"
        out += [rec("trip_fall", f, "V", cond), rec("trip_rise", r, "V", cond),
                rec("trip_accuracy", 100 * (f - V_TARGET) / V_TARGET, "%", cond),
                rec("hysteresis", 1000 * (r - f), "mV", cond)]
        if f"vce_sweep_T{tn}" in m:
            out.append(rec("vce_max", m[f"vce_sweep_T{tn}"], "V", f"DC sweep VDD 3.6..0 V, {t} C, every npn13G2"))
    out.append(rec("vce_max", m["vce_max"], "V", "every DC sweep of this bench, every npn13G2"))
    return out


def temps_for(corner, full):
    t = corner["temp_C"]
    return (-40, 27, 125) if full else tuple(sorted({T_TRIM, t}))


def run_corner(corner_name, full=False, out_dir=BENCHES, corner=None, tag=None,
               netlist_override=None):
    """Run the bench at a spec corner (or a given corner dict, e.g. a die) and
    write <out_dir>/dc_<tag>.json. Returns the path."""
    spec = specmod.load(SPEC)
    if corner is None:
        if corner_name not in spec["corners"] or corner_name == "mc_die":
            raise ValueError(f"unknown corner {corner_name!r} (one of: "
                             f"{', '.join(c for c in spec['corners'] if c != 'mc_die')})")
        corner = spec["corners"][corner_name]
    tag = tag or corner_name + ("_pex" if netlist_override else "")
    temps = (-40, 27, 125) if (full or corner_name == "mc_die") else temps_for(corner, False)
    work = os.path.join(ROOT, "build", BLOCK, "work", "dc_" + tag)
    m = measure(corner, temps, work, "dc_" + tag, noise=True, netlist_override=netlist_override)
    os.makedirs(out_dir, exist_ok=True)
    res = {"block": BLOCK, "measurements": rows(corner_name, m, temps), "raw": m}
    path = os.path.join(out_dir, f"dc_{tag}.json")
    with open(path, "w") as f:
        json.dump(res, f, indent=1)
    return path


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", required=True, help="spec corner, e.g. mos_tt")
    p.add_argument("--full", action="store_true", help="all three temperatures (-40, 27, 125 C)")
    p.add_argument("--out", default=BENCHES)
    p.add_argument("--netlist-override", metavar="SPICE",
                   help="core subckt file replacing the schematic one (e.g. build/pex/purse_sup3v3_core_pex.spice)")
    a = p.parse_args(argv)
    try:
        path = run_corner(a.corner, a.full, a.out, netlist_override=a.netlist_override)
    except ValueError as e:
        print(f"bench_dc: {e}", file=sys.stderr)
        return 2
    except ngspice.SimError as e:
        print(f"bench_dc: {e}", file=sys.stderr)
        return 1
    m = json.load(open(path))["raw"]
    print(f"{path}: " + ", ".join(f"{k}={v:.5g}" for k, v in m.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
