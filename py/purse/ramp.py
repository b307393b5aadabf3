"""./purse ramp: purse_sup3v3_ana (transistor level) + the controller RTL
(Verilator .so in XSPICE d_cosim) on a supply profile.

    ./purse ramp --pwl FILE.csv [--corner tt|ss|ff|sf|fs|mos_tt...] [--temp C]
                 [--trim CODE] [--stretch-cycles N] [--dec-cycles N]
                 [--clock osc|bench] [--tmax S] --json OUT.json [--plot OUT.png]

--clock bench keeps the block's oscillator in the deck but disabled (its osc_en pin at
0 V) and clocks the controller from XSPICE digital gates gated by the controller's
osc_en, copying the oscillator bench (purse.bench_osc) at the corner and temperature:
the first edge after osc_en, the first period, the period and the pulse width (the
bench runs when its result is absent or stale). For windows that count periods (the
stretch, the enrolment, ramps, dips); never for the oscillator's own supply current
or start-up. Every edge of the bench clock is landed on (an analog breakpoint each,
about 3 time points; see BENCH_CLOCK); --tmax 5 us for the first try, 1 us for the
others.

FILE.csv: lines `time_s,vdd_v` (an optional header line, `#` comments and blank
lines allowed); time strictly increasing from >= 0, 0 <= vdd <= 5 V, starting at
0 V: the transient starts from the unpowered block, every node at 0 V (`uic`).

The trim code (0..1087, 64*T + F: T cells, fine F) reaches the DAC as the controller's trim-store reset
value (RTL parameter TRIM_INIT, a Verilator -G override, one cached build per
parameter set under build/cosim/ramp_*).  --stretch-cycles (STRETCH_CYCLES,
default 8000 = ~200 ms) and --dec-cycles (DEC_CYCLES, default 16: the
enrolment takes ~1800 periods = 45 ms; rst_n is held until the ID is valid)
shorten the controller's timing for short demos; both are stated in the JSON.

JSON: {"events": [{"t", "signal", "value", "vdd"}...] for rst_n, rst_rel,
good, cmp, por_n, id_valid (in time order), "vce_max" (V, every npn13G2 of
the hierarchy over the whole run, with the worst instance), the corner,
temperature, parameters, runtime, the ngspice process's CPU time ("cpu_s" over
every attempt, "cpu_s_last_set" of the option set that completed) with
"sim_ms_per_cpu_s", and the peak of rst_n before its first release
("rst_n_max_before_release_V"). Progress lines (stderr) give the simulated time,
ms per second and the time to go.

Signals are read from the waveforms: the vddl-domain ones (good, cmp, rst_rel,
por_n, id_valid) with the controller's adc_bridge threshold (0.6 V), rst_n as
a vdd-domain output with hysteresis (high when above 0.3 V and 0.6*VDD, low
again below 0.3 V or 0.4*VDD).

Bench-level elements (ideal, outside the block): the VDD source, pad-side
sources at 0, 1 pF on rst_n, the controller's bridges (outputs 0 / 1.2 V
whatever vddl is), and a 2 ns pulse OR-ed into the controller's por_n input
so that its edge-triggered async reset fires (see DECK).  The solver options
are tried in turn (OPTION_SETS; the set used is in the JSON).

Exit status: 0 ok, 2 bad usage or input, 1 simulation / tool failure; errors
are one line on stderr.  Progress lines go to stderr.
"""
import argparse
import json
import math
import os
import re
import select
import subprocess
import sys
import time

import numpy as np
import yaml

from . import bench_dc, cosim, hier
from . import ngspice as ng

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BLOCK = "purse_sup3v3"
NET = os.path.join(ROOT, "blocks", BLOCK, "netlist")
SPEC = os.path.join(ROOT, "spec", BLOCK + ".yaml")
PARTS = ["core", "bias", "divider", "bgcomp", "io", "filt", "logic", "trimdac", "osc", "out", "ana"]
ANA_NETS = ("vdd 0 rst_n tm_trim scs_n sclk sdi sdo id_valid vddl clk por_n good cmp tm_trim_l "
            "scs_n_l sclk_l sdi_l rst_rel osc_en hyst_dis cal_n "
            + " ".join(f"cell_en{i}" for i in range(15, -1, -1)) + " "
            + " ".join(f"fine{i}" for i in range(5, -1, -1)) + " sdo_l id_valid_l").split()
VL = 1.2
VMAX = 5.0
TRIM_MAX = bench_dc.CODE_MAX     # trim store {T, F}: T <= 16 cells, fine 0..63
DEFAULTS = {"STRETCH_CYCLES": 8000, "DEC_CYCLES": 16, "TRIM_INIT": bench_dc.CODE_MID}
CORNER_ALIASES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
# Solver options tried in turn until the transient completes (docs/benches.md, "Co-simulation:
# speed and robustness, measured"). The full block aborts ("timestep too small", a VBIC instance
# of the bias or the bandgap comparator named) at regenerative events: the bias start-up near
# VDD = 2 V, a level-shifter latch flipping, an oscillator pulse. Which event aborts changes with
# any perturbation of the Newton path (10 pF more on vddl, a VCVS buffer, an NMOS-only stage:
# each removes the abort of one reduced deck; zeroing every VBIC charge or its quasi-saturation leaves
# it at the same time point): no single setting is safe, so the sets are a ladder. chgtol=1e-15 /
# 1e-16 (default 1e-14) keep the time step small on nodes of a few fF. A faster first set
# (reltol=1e-3) completed 2 of the 7 tests/cases profiles (1.8x faster on the 10 us ramp) and
# aborted on the other 5, which then ran the tight set anyway: not in the ladder.
OPTION_SETS = [".option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15",
               ".option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16",
               ".option method=gear reltol=1e-4 chgtol=1e-16",
               ".option method=gear reltol=1e-4 rshunt=1e11 chgtol=1e-17",
               ".option method=gear reltol=1e-4 rshunt=1e12"]
# the settings every earlier co-simulation used (tests/fixtures/cosim_tight, purse.cosim_equiv)
TIGHT = OPTION_SETS[0]
# With the bench clock the ladder starts with cshunt=1e-15 (1 fF from every node to ground: no DC
# effect, docs/benches.md): on the 10 us ramp with the enrolment at DEC_CYCLES 1 the tight set
# aborted at 5.72 ms ("timestep too small" at a clock edge in the stretch, node xbias.pb) and
# chgtol=1e-16 aborted there too, while the tight set with cshunt ran the 16 ms through.
# reltol 3e-4 (the first set) takes about 25 % fewer time points on the dip trains than 1e-4, with
# every event of the tests/cases profiles within 1 us of the full block (tests/test_cosim_equiv.py);
# reltol 1e-3 aborted at the power-up.
OPTION_SETS_BENCH = [".option method=gear reltol=3e-4 rshunt=1e12 chgtol=1e-15 cshunt=1e-15",
                     TIGHT + " cshunt=1e-15", ".option method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15"]
# maximum time step: 1 us (tmax 5 us aborted with every set on the 10 us ramp and the 2.85 V
# dips; 2 us and 1 us gave the same CPU time on the dips)
TMAX = 1e-6
# with the bench clock (no oscillator pulses) the quiet spans between events take 5 us steps; the
# profile's corners, and the clock's edges inside the landing windows (bench_clock_text), are
# still landed on (docs/benches.md); a run that aborts with every option set is run again at 1 us
TMAX_BENCH = 5e-6
TMAX_BENCH_LADDER = (TMAX_BENCH, 1e-6)     # the first option set at 5 us, then every one at 1 us
OPTIONS = TIGHT
LOGIC = ["por_n", "good", "cmp", "rst_rel", "id_valid_l", "hyst_dis", "osc_en"]
CLOCKS = ("osc", "bench")
EVENT_SIGNALS = ["rst_n", "rst_rel", "good", "cmp", "por_n", "id_valid"]
# the pad-side inputs held at 0 V; a bench that drives one (a serial read) gives its own line
PADS = {"tm_trim": "Vtm tm_trim 0 0", "scs_n": "Vcs scs_n 0 0", "sclk": "Vck sclk 0 0", "sdi": "Vdi sdi 0 0"}


class InputError(Exception):
    """Bad usage or input (exit 2)."""


class RunError(Exception):
    """Tool missing or simulation failure (exit 1)."""


# ------------------------------------------------------------------ input
def read_profile(path):
    """[(t, v)] from a `time_s,vdd_v` CSV; InputError on anything malformed."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    pts = []
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"{path}: cannot read ({e.__class__.__name__})") from None
    first = True
    for n, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        cells = [c.strip() for c in line.split(",")]
        if len(cells) != 2:
            raise InputError(f"{path}:{n}: expected 2 comma-separated values, got {len(cells)}: {raw.strip()!r}")
        try:
            t, v = float(cells[0]), float(cells[1])
        except ValueError:
            if first and not any(re.fullmatch(r"[-+0-9.eE]+", c) for c in cells):
                first = False
                continue                                  # header line
            raise InputError(f"{path}:{n}: not a number: {raw.strip()!r}") from None
        first = False
        if not (math.isfinite(t) and math.isfinite(v)):
            raise InputError(f"{path}:{n}: non-finite value: {raw.strip()!r}")
        if t < 0:
            raise InputError(f"{path}:{n}: negative time {t:g} s")
        if v < 0 or v > VMAX:
            raise InputError(f"{path}:{n}: VDD {v:g} V outside 0 .. {VMAX:g} V")
        if pts and t <= pts[-1][0]:
            raise InputError(f"{path}:{n}: time {t:g} s not after the previous {pts[-1][0]:g} s "
                             "(time must increase strictly)")
        pts.append((t, v))
    if len(pts) < 2:
        raise InputError(f"{path}: needs at least 2 points, has {len(pts)}")
    if pts[0][1] != 0:
        raise InputError(f"{path}: the profile must start at 0 V, starts at {pts[0][1]:g} V (the "
                         "transient starts from the all-zero state of an unpowered block)")
    return pts


def load_corner(name, spec_path=SPEC):
    full = CORNER_ALIASES.get(name, name)
    corners = yaml.safe_load(open(spec_path))["corners"]
    if full not in corners or full == "mc_die":
        ok = ", ".join(list(CORNER_ALIASES) + [c for c in corners if c != "mc_die"])
        raise InputError(f"unknown corner {name!r} (one of {ok})")
    return full, dict(corners[full])


def check_params(trim, stretch, dec):
    if not 0 <= trim <= TRIM_MAX:
        raise InputError(f"trim code {trim} out of range 0..{TRIM_MAX}")
    if not 2 <= stretch <= 65535:
        raise InputError(f"--stretch-cycles {stretch} out of range 2..65535")
    if not 1 <= dec <= 255:
        raise InputError(f"--dec-cycles {dec} out of range 1..255")


trim_decode = bench_dc.decode     # (cells on, fine) of a trim code 64*T + F, as the RTL decodes it


# ---------------------------------------------------------------- building
def build(trim=DEFAULTS["TRIM_INIT"], stretch=8000, dec=16):
    """Controller .so with only the non-default parameters overridden."""
    params = {k: v for k, v in (("STRETCH_CYCLES", stretch), ("DEC_CYCLES", dec), ("TRIM_INIT", trim))
              if v != DEFAULTS[k]}
    tag = "_".join(f"{k[0].lower()}{v}" for k, v in sorted(params.items())) or "default"
    try:
        return cosim.build_ctrl(os.path.join(ROOT, "build", "cosim", "ramp_" + tag), params)
    except cosim.CosimError as e:
        raise RunError(str(e).splitlines()[0]) from None


def hbt_list():
    import glob
    subs = hier.parse_subckts([open(f).read() for f in sorted(glob.glob(os.path.join(NET, "*.spice")))])
    return [(p, c, "0" if e == "vss" else e) for p, c, e in
            hier.hbts(subs, "purse_sup3v3_ana", "xdut", ANA_NETS)]


DECK = """* purse ramp: purse_sup3v3_ana + controller (d_cosim) on a supply profile
{MODELS}
{NETLIST}
.temp {TEMP}
{OPTIONS}
* bench-only: ideal supply and pad-side sources
VDD vdd 0 PWL({VDD_PWL})
{PADS}
Cload rst_n 0 {CLOAD}
* bench-only: the controller's async reset is edge-triggered in simulation
* (always @(negedge por_n)); por_n is low from t = 0, so without a falling edge
* the flops keep Verilator's initial zeros (trim store 0, not TRIM_INIT).  A
* 2 ns high pulse at t = 0 OR-ed into por_n gives the edge (a real chip resets
* on the level).
Vpinit pinit 0 PWL(0 {VL} 1n {VL} 2n 0)
Bpor por_ctl 0 V = max(v(por_n), v(pinit))
XDUT vdd 0 rst_n tm_trim scs_n sclk sdi sdo id_valid
+ vddl {CLK_PIN} por_n good cmp tm_trim_l scs_n_l sclk_l sdi_l
+ rst_rel {OSC_EN_PIN} hyst_dis cal_n
+ cell_en15 cell_en14 cell_en13 cell_en12 cell_en11 cell_en10 cell_en9 cell_en8
+ cell_en7 cell_en6 cell_en5 cell_en4 cell_en3 cell_en2 cell_en1 cell_en0
+ fine5 fine4 fine3 fine2 fine1 fine0 sdo_l id_valid_l purse_sup3v3_ana
{CTRL}
{BENCH_CLOCK}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7
save {SAVES}
tran {TSTEP} {TSTOP} 0 {TMAX} uic
{VCE_LETS}
{VCE_MEAS}
wrdata {NAME}.dat v(vdd) v(rst_n) {LOGIC_VECS} v(vddl) {CLK_VEC} {EXTRA_VECS} i(VDD)
let npts = length(time)
echo "MEAS npts=$&npts"
.endc
.end
"""


BENCH_CLOCK = """* bench clock (bench level, XSPICE digital gates): the oscillator stays in purse_sup3v3_ana,
* disabled (its osc_en pin on Vbck_off at 0 V, its clk pin on clk_osc); the controller's clk is a
* digital ring gated by the controller's own osc_en, copying purse_sup3v3_osc at this corner and
* temperature (purse.bench_osc at {VDD} V): first edge {STARTUP} after osc_en rises, first
* period {FIRST}, then {PERIOD}, high for {WIDTH}.
* Landing: d_cosim cannot step back, so a clock edge the analog solver passes in a step it then
* rejects desynchronises it ("XSPICE time is behind vtime", then an abort). Inside the windows
* where Vbck_win is high, a toggle of each rising edge drives an analog node through a
* dac_bridge, whose edge is a breakpoint the solver lands on; outside them (the quiet spans a
* bench knows of) the clock stays digital and costs no time points. The landing node bck_land
* drives nothing and swings 1 uV: the breakpoint is all it is for. A 1 V swing in 1 ns (as
* before) put its corners into the time-step control through the node's cshunt capacitor, and
* the solver climbed back from 0.02 ns steps to tmax by doubling: about 18 time points per
* landed edge against 3 with the 1 uV marker (docs/benches.md, "Landing on the bench clock").
Vbck_off osc_off 0 0
Vbck_win bck_win 0 {WIN}
abck_w [bck_win] [bck_wd] bck_adc
abck_s {EN} bck_en_s bck_s
abck_d bck_en_s bck_en_d bck_d
abck_z [bck_en_d bck_z] bck_z bck_nand
abck_c [bck_en_s bck_z] bck_clk bck_and
abck_g [bck_clk bck_wd] bck_clkw bck_and
abck_1 bck_one bck_pu
abck_0 bck_zero bck_pd
abck_t bck_one bck_clkw bck_zero bck_zero bck_tog bck_togn bck_tff
abck_o [bck_tog] [bck_land] bck_dac
.model bck_s d_buffer(rise_delay={STARTUP_D} fall_delay=1e-9)
.model bck_d d_buffer(rise_delay={FIRST_D} fall_delay=1e-9)
.model bck_nand d_nand(rise_delay={LOW} fall_delay={WIDTH})
.model bck_and d_and(rise_delay=1e-9 fall_delay=1e-9)
.model bck_adc adc_bridge(in_low=0.5 in_high=0.5)
.model bck_pu d_pullup(load=0)
.model bck_pd d_pulldown(load=0)
.model bck_tff d_tff(clk_delay=1e-9 set_delay=1e-9 reset_delay=1e-9 ic=0)
.model bck_dac dac_bridge(out_low=0 out_high=1e-6 t_rise=1e-9 t_fall=1e-9)
"""


def bench_clock_text(clk, name="ctrl", windows=None):
    """The bench clock's elements for clock parameters clk (purse.bench_osc.clock(): seconds);
    windows: [(t0, t1)] of deck time where its edges are landed on, None = the whole run."""
    T, w = clk["period"], clk["width"]
    if not 0 < w < T:
        raise RunError(f"bench clock: pulse width {w:g} s not inside the period {T:g} s")
    if windows is None:
        win = "1"
    else:
        pts = [(0.0, 0.0)]
        for a, b in sorted(windows):
            a = max(a, pts[-1][0] + 2e-9)
            if b <= a:
                continue
            pts += [(a, 0.0), (a + 1e-9, 1.0), (b, 1.0), (b + 1e-9, 0.0)]
        win = "PWL(" + " ".join(f"{t:.9g} {v:g}" for t, v in pts) + ")"
    fill = {"VDD": f"{clk['vdd']:g}", "STARTUP": f"{clk['startup']:.6g}", "FIRST": f"{clk['first_period']:.6g}",
            "PERIOD": f"{T:.6g}", "WIDTH": f"{w:.6g}", "LOW": f"{T - w:.6g}",
            "STARTUP_D": f"{max(clk['startup'], 1e-9):.6g}",
            "FIRST_D": f"{max(clk['first_period'] - T, 1e-9):.6g}",
            "EN": cosim.digital_node("osc_en", name), "WIN": win}
    text = BENCH_CLOCK
    for k, v in fill.items():
        text = text.replace("{" + k + "}", str(v))
    return text


def deck_text(so, profile, corner, temp, hb, name="ramp", tmax=None, cload="1p", options=OPTIONS,
               ctrl_good="good", clock=None, windows=None, pads=None, vecs=(), loads=()):
    """Deck text.  ctrl_good: the net on the controller's `good` input (a bench
    may tie it to `0` to keep the controller out of its enrolment).  clock: None
    (the block's own oscillator clocks the controller) or the bench clock's
    parameters (bench_clock_text). pads: element lines replacing those of PADS by pad name
    (e.g. a serial read's PWL sources); vecs: further vectors written to the waveform file; loads:
    further element lines (a load on a net of the block: the controller's leakage on vddl)."""
    bench = clock is not None
    pad_lines = dict(PADS, **(pads or {}))
    if set(pad_lines) != set(PADS):
        raise InputError(f"pads {sorted(set(pad_lines) - set(PADS))}: not pad-side inputs ({', '.join(PADS)})")
    nets = {"clk": "bck_clk" if bench else "clk", "por_n": "por_ctl", "good": ctrl_good, "cmp": "cmp",
            "tm_trim": "tm_trim_l", "scs_n": "scs_n_l", "sclk": "sclk_l", "sdi": "sdi_l", "rst_rel": "rst_rel",
            "osc_en": "osc_en", "hyst_dis": "hyst_dis", "cal_n": "cal_n", "sdo": "sdo_l",
            "id_valid": "id_valid_l"}
    nets.update({f"cell_en{i}": f"cell_en{i}" for i in range(16)})
    nets.update({f"fine{i}": f"fine{i}" for i in range(6)})
    t0, t1 = profile[0][0], profile[-1][0]
    span = t1 - t0
    if tmax is None:
        # The profile's corners are breakpoints of its PWL source (the solver lands on each
        # and restarts with a small step), so a 100 ns dip edge needs no small tmax for the
        # whole run (it set 25 ns before: 37,000 time points for a 0.63 ms profile). tmax only
        # bounds the step between events: TMAX (docs/benches.md), or span/200 on a short run.
        tmax = min(TMAX, span / 200)
    lets, _ = hier.vce_lets(hb)
    meas = []
    for i in range(len(hb)):
        meas.append(f"let vm{i} = vecmax(vce{i})")
        meas.append(f'echo "MEAS vce{i}=$&vm{i}"')
    node = lambda n: None if n in ("0", "vss") else f"v({n})"
    saves = ({"v(vdd)", "v(rst_n)", "v(vddl)", "i(VDD)"} | {f"v({s})" for s in LOGIC} | set(vecs)
             | (set() if bench else {"v(clk)"}))
    for _, c, e in hb:
        saves |= {x for x in (node(c), node(e)) if x}
    pwl = " ".join(f"{t - t0:.9g} {v:.6g}" for t, v in profile)
    text = DECK
    fill = {"VL": VL, "OPTIONS": options, "VDD_PWL": pwl, "CLOAD": cload,
            # loads follow the pads' lines (a deck without loads is the same text as before them)
            "PADS": "\n".join([pad_lines[p] for p in PADS] + list(loads)), "EXTRA_VECS": " ".join(vecs),
            "CTRL": cosim.ctrl_instance(so, nets, VL, digital=("clk",) if bench else ()),
            "BENCH_CLOCK": bench_clock_text(clock, windows=windows) if bench else "",
            "CLK_PIN": "clk_osc" if bench else "clk", "CLK_VEC": "" if bench else "v(clk)", "OSC_EN_PIN": "osc_off" if bench else "osc_en",
            "SAVES": " ".join(sorted(saves)),
            "TSTEP": f"{min(tmax, span / 1000):.6g}", "TSTOP": f"{span:.9g}", "TMAX": f"{tmax:.6g}",
            "VCE_LETS": "\n".join(lets), "VCE_MEAS": "\n".join(meas),
            "LOGIC_VECS": " ".join(f"v({s})" for s in LOGIC), "NAME": name}
    for k, v in fill.items():
        text = text.replace("{" + k + "}", str(v))
    inc = [os.path.join(NET, f"{BLOCK}_{p}.spice") for p in PARTS]
    text = ng.render(text, corner, temp=temp, includes=inc)
    # ngspice runs its device loads on 2 OpenMP threads by default (num_threads,
    # read at circuit load; OMP_NUM_THREADS does not change it): measured here,
    # 1 thread takes ~7x less CPU and ~4x less wall time on a loaded machine.
    return text.replace(".control\n", ".control\nset num_threads=1\n", 1)


# ----------------------------------------------------------------- running
_REF = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def run_deck(text, workdir, name, tstop, progress=True, every=10.0):
    """Run ngspice on a deck, printing a progress line every `every` s."""
    ng.require_tools()
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, name + ".cir")
    log = os.path.join(workdir, name + ".log")
    open(deck, "w").write(text)
    env = ng.kit.env()
    env.setdefault("OMP_NUM_THREADS", "1")
    t0 = time.time()
    out, err = [], []
    last = t0
    simt = 0.0
    with subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE) as p:
        streams = {p.stdout.fileno(): (p.stdout, out), p.stderr.fileno(): (p.stderr, err)}
        bufs = {k: b"" for k in streams}
        while streams:
            r, _, _ = select.select(list(streams), [], [], 1.0)
            for fd in r:
                chunk = os.read(fd, 65536)
                if not chunk:
                    streams.pop(fd)
                    continue
                data = bufs[fd] + chunk
                parts = re.split(rb"[\r\n]", data)
                bufs[fd] = parts[-1]
                for part in parts[:-1]:
                    s = part.decode(errors="replace")
                    m = _REF.search(s)
                    if m:
                        try:
                            simt = float(m.group(1))
                        except ValueError:
                            pass
                        continue
                    streams_list = out if fd == p.stdout.fileno() else err
                    streams_list.append(s)
            now = time.time()
            if progress and now - last >= every:
                last = now
                rate = simt * 1e3 / max(now - t0, 1e-9)
                eta = f", about {(tstop - simt) * 1e3 / rate:.0f} s to go" if rate > 0 else ""
                print(f"ramp: {name}: simulated {simt * 1e3:.4g} of {tstop * 1e3:.4g} ms "
                      f"({100 * simt / tstop:.0f} %) in {now - t0:.0f} s, {rate:.3g} ms/s{eta}",
                      file=sys.stderr, flush=True)
        # the child's own CPU time (os.wait4): what a run costs on one core
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = rc = os.waitstatus_to_exitcode(status)
        cpu = ru.ru_utime + ru.ru_stime
    stdout, stderr = "\n".join(out), "\n".join(err)
    open(log, "w").write(stdout + "\n" + stderr)

    def fail(msg):
        e = RunError(msg)
        e.cpu = cpu
        return e
    try:
        meas = ng.parse(stdout)
    except ng.SimError as e:
        raise fail(f"{deck}: {e}") from None
    aborted = "aborted" in stdout + stderr
    if rc != 0 or "npts" not in meas or aborted:
        why = ([l for l in (stdout + "\n" + stderr).splitlines() if "too small" in l]
               or [l for l in (stdout + "\n" + stderr).splitlines() if "rror" in l])
        raise fail(f"{deck}: ngspice exit {rc}, simulation incomplete"
                   + (f": {why[-1].strip()}" if why else "") + f" (log {log})")
    return meas, time.time() - t0, cpu


def read_dat(path):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {h: data[:, i] for i, h in enumerate(head)}


def logic_events(t, v, vdd, signal, thr=VL / 2):
    hi = v > thr
    return _edges(t, hi, vdd, signal)


def rst_n_state(v, vdd):
    """Schmitt decision of rst_n (vdd domain)."""
    st = np.zeros(len(v), dtype=bool)
    cur = bool(v[0] > max(0.3, 0.6 * vdd[0]))
    for i in range(len(v)):
        if cur and (v[i] < 0.3 or v[i] < 0.4 * vdd[i]):
            cur = False
        elif not cur and v[i] > 0.3 and v[i] > 0.6 * vdd[i]:
            cur = True
        st[i] = cur
    return st


def _edges(t, hi, vdd, signal):
    ev = [{"t": float(t[0]), "signal": signal, "value": int(hi[0]), "vdd": round(float(vdd[0]), 5)}]
    idx = np.nonzero(hi[1:] != hi[:-1])[0] + 1
    for i in idx:
        ev.append({"t": float(t[i]), "signal": signal, "value": int(hi[i]), "vdd": round(float(vdd[i]), 5)})
    return ev


def worst_hbt(meas, hb):
    """(V_CE, instance) of the hottest npn13G2 from a run's MEAS values vce0 .. vce<n-1> (each
    HBT's maximum over the run). A reading that is missing or not finite, or no HBT at all, gives
    NaN with the unread instances named: a missing V_CE fails the vce_max row, it is never
    skipped in favour of a cooler one."""
    vals = [meas.get(f"vce{i}") for i in range(len(hb))]
    bad = [hb[i][0] for i, x in enumerate(vals) if x is None or not math.isfinite(x)]
    if not hb or bad:
        return float("nan"), ("no npn13G2 in the hierarchy" if not hb else
                              f"V_CE not read for {len(bad)} of {len(hb)}: {', '.join(bad[:4])}"
                              + (" ..." if len(bad) > 4 else ""))
    k = max(range(len(vals)), key=lambda i: vals[i])
    return round(float(vals[k]), 5), hb[k][0]


def analyse(d, t_offset=0.0):
    """Events and figures from the waveforms of one run."""
    t = d["time"] + t_offset
    vdd = d["v(vdd)"]
    ev = []
    st = rst_n_state(d["v(rst_n)"], vdd)
    ev += _edges(t, st, vdd, "rst_n")
    names = {"rst_rel": "v(rst_rel)", "good": "v(good)", "cmp": "v(cmp)", "por_n": "v(por_n)",
             "id_valid": "v(id_valid_l)"}
    for s, col in names.items():
        ev += logic_events(t, d[col], vdd, s)
    ev.sort(key=lambda e: (e["t"], EVENT_SIGNALS.index(e["signal"])))
    rel = np.nonzero(st)[0]
    upto = rel[0] if len(rel) else len(t)
    return ev, {"rst_n_max_before_release_V": round(float(np.max(d["v(rst_n)"][:max(upto, 1)])), 5),
                "vdd_max_V": round(float(np.max(vdd)), 5)}


def simulate(profile, corner_name="mos_tt", temp=None, trim=DEFAULTS["TRIM_INIT"], stretch=8000, dec=16,
             workdir=None, name="ramp", progress=True, tmax=None, ctrl_good="good",
             options=None, clock="osc", windows=None, die=None, pads=None, vecs=(), loads=()):
    """Run one profile; returns the result dict (the JSON of ./purse ramp).
    clock: "osc" (the block's own oscillator clocks the controller) or "bench" (the
    bench clock: the oscillator disabled, a digital clock copying it, purse.bench_osc).
    die: a Monte Carlo die's seed (purse.die): the models are that die's, and the bench clock is
    corner_name's (the die's own oscillator is not simulated). pads, vecs, loads: see deck_text."""
    full, corner = load_corner(corner_name)
    check_params(trim, stretch, dec)
    if clock not in CLOCKS:
        raise InputError(f"clock {clock!r}: one of {', '.join(CLOCKS)}")
    clk = None
    if clock == "bench":
        from . import bench_osc
        try:
            clk = bench_osc.clock(full, temp)
        except (ng.SimError, ValueError) as e:
            raise RunError(f"bench clock: {str(e).splitlines()[0]}") from None
    if die is not None:
        if clock != "bench":
            raise InputError("a Monte Carlo die runs on the bench clock (its oscillator is not characterised)")
        mc = yaml.safe_load(open(SPEC))["corners"]["mc_die"]
        corner = dict(mc, seed=die, temp_C=corner["temp_C"])
    temp = corner["temp_C"] if temp is None else temp
    if options is None:
        options = OPTION_SETS_BENCH if clock == "bench" else OPTION_SETS
    so = build(trim, stretch, dec)
    hb = hbt_list()
    workdir = workdir or os.path.join(ROOT, "build", BLOCK, "ramp")
    span = profile[-1][0] - profile[0][0]
    sets = [options] if isinstance(options, str) else list(options)
    # a tmax ladder: the first set at the first tmax, then every set at each smaller one (an abort
    # at 5 us was a step too long for the next option set as well, on the dip and ramp profiles)
    tmaxes = list(tmax) if isinstance(tmax, (list, tuple)) else [tmax]
    tries = [(tmaxes[0], sets[0])] + [(tm, o) for tm in tmaxes[1:] for o in sets] if len(tmaxes) > 1 \
        else [(tmaxes[0], o) for o in sets]
    # windows: where the bench clock is landed on, the same in every try (None: every edge)
    win = None if windows is None else list(windows)
    win_deck = None if win is None else [(a - profile[0][0], b - profile[0][0]) for a, b in win]
    failed = []
    runtime = cpu = 0.0
    for k, (tm, opts) in enumerate(tries):
        text = deck_text(so, profile, corner, temp, hb, name=name, tmax=tm, options=opts,
                         ctrl_good=ctrl_good, clock=clk,
                         windows=win_deck, pads=pads, vecs=vecs, loads=loads)
        try:
            meas, rt, c = run_deck(text, workdir, name, span, progress=progress)
            runtime += rt
            cpu += c
            break
        except RunError as e:
            cpu += getattr(e, "cpu", 0.0)
            msg = str(e)
            failed.append(f"{opts}" + (f", tmax {tm:g}" if tm else "")
                          + f": {msg.split('incomplete: ')[-1].split(' (log')[0]}")
            if progress and k + 1 < len(tries):
                print(f"ramp: {name}: aborted ({failed[-1][-150:]}); retrying with {tries[k + 1][1]}"
                      + (f", tmax {tries[k + 1][0]:g}" if tries[k + 1][0] else ""), file=sys.stderr, flush=True)
    else:
        raise RunError(f"every solver option set aborted; last: {failed[-1]}")
    d = read_dat(os.path.join(workdir, name + ".dat"))
    ev, fig = analyse(d, profile[0][0])
    vce, device = worst_hbt(meas, hb)
    cells, fine = trim_decode(trim)
    return {"events": ev, "vce_max": vce, "vce_max_device": device,
            "corner": full, "die_seed": die, "temp": temp, "trim": trim, "trim_cells": cells, "trim_fine": fine,
            "stretch_cycles": stretch, "dec_cycles": dec, "clock": clock, "bench_clock": clk,
            "t_start": profile[0][0], "t_stop": profile[-1][0], **fig,
            "npts": int(meas["npts"]), "hbts": len(hb), "options": opts, "options_failed": failed, "tmax": tm,
            "windows": win,
            "runtime_s": round(runtime, 1), "cpu_s": round(cpu, 1),
            "cpu_s_last_set": round(c, 1), "sim_ms_per_cpu_s": round(span * 1e3 / max(c, 1e-9), 5),
            "log": os.path.join(workdir, name + ".log"),
            "_wave": d}


def plot(res, path, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = res["_wave"]
    t = (d["time"] + res["t_start"]) * 1e3
    fig, ax = plt.subplots(2, 1, sharex=True, figsize=(9, 5.5))
    ax[0].plot(t, d["v(vdd)"], label="VDD")
    ax[0].plot(t, d["v(rst_n)"], label="rst_n")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="best")
    ax[0].grid(alpha=0.3)
    for k, (s, col) in enumerate([("good", "v(good)"), ("cmp", "v(cmp)"), ("rst_rel", "v(rst_rel)"),
                                   ("id_valid", "v(id_valid_l)")]):
        ax[1].plot(t, (d[col] > VL / 2) * 0.8 + 1.2 * k, label=s)
    ax[1].set_yticks([1.2 * k + 0.4 for k in range(4)], ["good", "cmp", "rst_rel", "id_valid"])
    ax[1].set_xlabel("t (ms)")
    ax[1].grid(alpha=0.3)
    fig.suptitle(title or f"purse ramp {res['corner']} {res['temp']} C, trim {res['trim']}")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


# --------------------------------------------------------------------- CLI
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def parser():
    p = _Parser(prog="purse ramp", description="purse_sup3v3_ana + controller co-simulation on a supply profile")
    p.add_argument("--pwl", required=True, help="supply profile CSV: time_s,vdd_v")
    p.add_argument("--corner", default="tt", help="tt|ss|ff|sf|fs (or mos_tt ...), default tt")
    p.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    p.add_argument("--trim", type=int, default=DEFAULTS["TRIM_INIT"], help=f"trim code 64*T + F, 0..{TRIM_MAX} (default {DEFAULTS['TRIM_INIT']}: 8 cells, fine 32)")
    p.add_argument("--stretch-cycles", type=int, default=DEFAULTS["STRETCH_CYCLES"],
                   help="reset stretch in clock periods (default 8000)")
    p.add_argument("--dec-cycles", type=int, default=DEFAULTS["DEC_CYCLES"],
                   help="comparator wait per enrolment decision (default 16)")
    p.add_argument("--clock", default="osc", choices=CLOCKS,
                   help="the controller's clock: osc (the block's own oscillator, default) or bench (the "
                        "oscillator disabled, a digital clock copying it at this corner and temperature: "
                        "purse.bench_osc; for windows that count periods)")
    p.add_argument("--tmax", type=float, help="maximum time step in s (default: 1 us with --clock osc, "
                                             "5 us with --clock bench, or span/200 on a short profile)")
    p.add_argument("--json", required=True, help="output JSON")
    p.add_argument("--plot", help="output PNG of VDD and rst_n")
    p.add_argument("--quiet", action="store_true", help="no progress lines")
    return p


def main(argv=None):
    try:
        a = parser().parse_args(argv)
        if a.temp is not None and not -60 <= a.temp <= 200:
            raise InputError(f"--temp {a.temp:g} C out of range -60 .. 200")
        profile = read_profile(a.pwl)
        full, _ = load_corner(a.corner)
        check_params(a.trim, a.stretch_cycles, a.dec_cycles)
        for out in (a.json, a.plot):
            if out and not os.path.isdir(os.path.dirname(os.path.abspath(out))):
                raise InputError(f"{out}: folder does not exist")
        for tool in ("ngspice", "verilator", "g++"):
            import shutil
            if shutil.which(tool) is None:
                raise RunError(f"{tool} not found on PATH")
        if a.tmax is not None and not 1e-9 <= a.tmax <= 100e-6:
            raise InputError(f"--tmax {a.tmax:g} s out of range 1e-9 .. 1e-4")
        res = simulate(profile, full, a.temp, a.trim, a.stretch_cycles, a.dec_cycles,
                       name="ramp_" + re.sub(r"\W", "_", os.path.splitext(os.path.basename(a.pwl))[0]),
                       progress=not a.quiet, clock=a.clock,
                       tmax=a.tmax if a.tmax is not None else (TMAX_BENCH_LADDER if a.clock == "bench" else None))
        if a.plot:
            plot(res, a.plot)
        res.pop("_wave")
        res["profile"] = os.path.abspath(a.pwl)
        with open(a.json, "w") as f:
            json.dump(res, f, indent=1)
        rel = [e for e in res["events"] if e["signal"] == "rst_n" and e["value"] == 1]
        print(f"ramp: {len(res['events'])} events, rst_n released "
              + (f"at {rel[0]['t'] * 1e3:.4g} ms" if rel else "never")
              + f", vce_max {res['vce_max']:.4f} V, {res['runtime_s']} s -> {a.json}", file=sys.stderr)
        return 0
    except InputError as e:
        print(f"purse ramp: error: {e}", file=sys.stderr)
        return 2
    except (RunError, ng.SimError, cosim.CosimError) as e:
        print(f"purse ramp: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("purse ramp: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
