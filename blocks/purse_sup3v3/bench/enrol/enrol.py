#!/usr/bin/env python3
"""Enrolment of a Monte Carlo die of purse_sup3v3 at transistor level, and the same die's codes
by an independent DC method.

cosim  The analog top purse_sup3v3_ana at transistor level (die k of base seed S: the project's
       purse_die models, global and local variation together) with the controller RTL in
       XSPICE d_cosim at its product parameters (STRETCH_CYCLES 8000, DEC_CYCLES 16, TRIM_INIT
       {8, 32}), clocked by the bench clock of mos_tt at 27 C (purse.bench_osc; the die's own
       oscillator is disabled, as in the supply-profile benches). VDD rises 0 -> V in 10 us and
       stays at V; the controller enrols (112 decisions, 1937 periods); after id_valid the host
       reads the 93-bit frame {id_valid, id_ok, trim, id} through the pads (scs_n low, 93 sclk
       pulses of T_SCLK at VDD level, sdo sampled a quarter period before each rising edge), as
       a user would. The ID's sixteen 5-bit words are decoded through the encoding table into
       the cell codes. From the DAC waveform (cell_en, fine, cmp) every decision the controller
       took is read back: the pedestal j of each group and the fine code f_k of each cell.

dc     The same die's balance codes from an operating point: the deck holds the die's trip-setting
       core (purse_sup3v3_core, the analog top's first instance, so ngspice draws the same
       mismatch for its devices as in the co-simulation: same_die() holds one state's trip in
       both) with the controller's outputs as DC sources (cal_n = 0, hysteresis switch in its
       rail-good state), VDD at the supply V, every DAC channel on and a bench current servo
       holding the comparator at its threshold (purse.bench_dc.servo_lines): each channel's
       current there and the current that balances the comparator at V. A state reads cmp = 1 at
       V (its trip below V) when its channels' current is below that balance. Per group, the
       pedestal j = the largest count 0..12 of the group's pedestal cells (in the order
       4g + 4, 4g + 5, ... mod 16) at fine 48 that reads cmp = 1; each cell's f_k = the largest
       fine code 0..63 that reads cmp = 1 with the j pedestal cells and the cell (0 when none
       does): not the controller's binary search, and with settled decisions only. Codes: half
       the difference to the group mean, as the controller's header defines them
       (sat15(floor((sum_f - 4 f_k + 4) / 8))).

report Code by code, f_k by f_k and j by j, the two methods at 3.3 V (row enrol_code_diff), and
       each method at another supply against 3.3 V (row enrol_code_vdd); the limit is one LSB
       (docs/hand_analysis.md H14). Each run's V_CE of every npn13G2 (row vce_max).

    python blocks/purse_sup3v3/bench/enrol/enrol.py cosim --seed 1 --die 0 [--vdd 3.3] [--out DIR]
    python blocks/purse_sup3v3/bench/enrol/enrol.py dc --seed 1 --die 0 [--vdd 3.3] [--out DIR]
"""
import argparse
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "py"))
from purse import bench_dc, bench_osc, bench_ramp, hier, ngspice as ng, ramp  # noqa: E402
from purse.characterise import write_json  # noqa: E402
from purse.die import die_seed  # noqa: E402

BLOCK = "purse_sup3v3"
MGRAY = os.path.join(ROOT, "blocks", BLOCK, "rtl", "mgray_table.json")
VL = ramp.VL
CORNER = "mos_tt"             # the bench clock's corner (the die's models replace its sections)
TEMP = 27
V_ENROL = 3.3
T_RISE = 10e-6
T_SCLK = 20e-6                # serial clock period of the read (50 kHz)
E_PAD = 20e-9                 # pad edges of the host
NFRAME = 93
DEC = ramp.DEFAULTS["DEC_CYCLES"]
GROUPS, CELLS, PED = 4, 4, 12
PED_FINE = 48
SAT = 15
# the first read starts this many periods after the enrolment's end as the controller counts it
# from the rise of VDD (good rises within a few us of VDD crossing the rising trip)
READ_MARGIN = 20
# shunt of the DC method: that of the co-simulation's first option set (ramp.OPTION_SETS_BENCH), so
# that both methods see the same circuit (rshunt 1e12 moves a trip by about +3.6 mV at mos_tt:
# purse.bench_dc, RSHUNT)
RSHUNT_DC = "1e12"
# tmax 2 us for the first option set, then 1 us for every set, not 5 us first (ramp.TMAX_BENCH_LADDER):
# in all four enrolments run with 5 us first (dies 0 and 1 at 3.3 V, die 0 at 3.15 and 3.6 V; one-off
# runs and the short campaign of 18 Dec) the 5 us try aborted inside the enrolment ("timestep too
# small" in xbias.xq1 or xbias.xqr at 0.99, 2.3, 4.9 and 6.9 ms) and was run again at 1 us. At 2 us
# die 0's enrolment at 3.3 V ran through with 91,446 time points against 118,740 at 1 us, and gave
# the same frame, codes, pedestals, fine codes, id_valid time and V_CE maximum (one-off runs, 20 Dec;
# docs/benches.md, issue 55)
TMAX = (2e-6, ramp.TMAX)
# saved vectors: the DAC state, the sdo pad, cal_n
VECS = ([f"v(cell_en{i})" for i in range(15, -1, -1)] + [f"v(fine{b})" for b in range(5, -1, -1)]
        + ["v(sdo)", "v(cal_n)"])


def ped_order(g):
    """The pedestal cells of group g in the order the controller switches them on."""
    return [(4 * g + 4 + i) % 16 for i in range(PED)]


def group_cells(g):
    return [4 * g + k for k in range(CELLS)]


def codes_of(fs):
    """(codes, saturated) of one group's four fine codes, as the controller computes them."""
    s = sum(fs)
    out, sat = [], []
    for f in fs:
        raw = math.floor((s - 4 * f + 4) / 8)
        out.append(max(-SAT, min(SAT, raw)))
        sat.append(abs(raw) > SAT or f in (0, 63))
    return out, sat


def mgray():
    """The modified Gray table: code -> 5-bit word."""
    return {int(c): int(b, 2) for c, b in json.load(open(MGRAY))["table"].items()}


def id_of(codes):
    t = mgray()
    return sum(t[c] << (5 * i) for i, c in enumerate(codes))


def codes_from_id(ident):
    """The 16 cell codes of an 80-bit ID (modified Gray words, cell 0 at bits 4:0); None for a
    word that is no code of the table."""
    inv = {w: c for c, w in mgray().items()}
    return [inv.get((ident >> (5 * i)) & 31) for i in range(16)]


# ------------------------------------------------------------------ co-simulation
def read_schedule(t0, vdd):
    """Pad sources of a 93-clock read from t0 (scs_n, sclk at VDD level) and the sample times."""
    fmt = lambda pts: "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"
    t_end = t0 + (NFRAME + 1.5) * T_SCLK
    scs = [(0, 0), (T_RISE, vdd), (t0, vdd), (t0 + E_PAD, 0), (t_end, 0), (t_end + E_PAD, vdd)]
    sclk = [(0, 0)]
    samples = []
    for i in range(NFRAME):
        tr = t0 + (i + 1) * T_SCLK
        sclk += [(tr, 0), (tr + E_PAD, vdd), (tr + T_SCLK / 2, vdd), (tr + T_SCLK / 2 + E_PAD, 0)]
        samples.append(tr - T_SCLK / 4)
    pads = {"scs_n": f"Vcs scs_n 0 {fmt(scs)}", "sclk": f"Vck sclk 0 {fmt(sclk)}"}
    return pads, samples, t_end + 2 * T_SCLK


def decisions(d, period, dec=DEC):
    """[(cells on, fine, cmp, cmp at the state's end)] of every DAC state the controller held while
    it enrolled (cal_n low and hyst_dis high: both are low at power-up before vddl rises), in time
    order. cmp is read where the controller samples it: its flop takes cmp at the dec-th clock edge
    after the edge that applied the state (the state's start, 1 ns after that edge through the
    bridge), so 0.5 us before start + dec periods; the state ends one period later."""
    t = d["time"]
    cal = (d["v(cal_n)"] < VL / 2) & (d["v(hyst_dis)"] > VL / 2)
    bits = np.array([d[f"v(cell_en{i})"] > VL / 2 for i in range(16)]
                    + [d[f"v(fine{b})"] > VL / 2 for b in range(6)])
    key = np.zeros(len(t), dtype=np.int64)
    for r in range(bits.shape[0]):
        key |= bits[r].astype(np.int64) << r
    idx = np.nonzero(cal)[0]
    if not len(idx):
        raise ValueError("cal_n never went low with hyst_dis high: no enrolment in the waveform")
    hi = lambda x: bool(np.interp(x, t, d["v(cmp)"]) > VL / 2)
    out = []
    i, last = idx[0], idx[-1]
    while i <= last:
        j = i
        while j + 1 <= last and key[j + 1] == key[i]:
            j += 1
        if t[j] - t[i] > 5e-6:           # a held state, not a point inside a 1 ns edge
            end = t[j] if j + 1 > last else t[j + 1]
            k = int(key[i])
            out.append(({n for n in range(16) if k >> n & 1}, k >> 16, hi(t[i] + dec * period - 0.5e-6),
                         hi(end - 0.5e-6)))
        i = j + 1
    return out


def replay(dec):
    """Pedestal j per group and f_k per cell from the controller's decisions, in time order;
    ValueError when the sequence is not the enrolment the controller's header describes."""
    pos = 0
    j_of, f_of = [], [None] * 16
    for g in range(GROUPS):
        ped = ped_order(g)
        j = 0
        while pos < len(dec):
            cells, fine, c = dec[pos][:3]
            n = len(cells)
            if fine != PED_FINE or cells != set(ped[:n]) or n == 0:
                break
            if c:
                j = max(j, n)
            pos += 1
        for k in range(CELLS):
            want = set(ped[:j]) | {4 * g + k}
            f = 0
            steps = 0
            while pos < len(dec) and dec[pos][0] == want:
                if dec[pos][2]:
                    f = max(f, dec[pos][1])
                pos += 1
                steps += 1
            if steps != 6:
                raise ValueError(f"group {g} cell {4 * g + k}: {steps} fine decisions on pedestal j = {j}, "
                                 "expected 6")
            f_of[4 * g + k] = f
        j_of.append(j)
    if pos != len(dec):
        raise ValueError(f"{len(dec) - pos} DAC states after the fourth group")
    return j_of, f_of


def readout(d, samples, vdd, period):
    """What the host reads through the serial port (the frame sampled from sdo), the codes its ID
    holds, and the pedestals and fine codes of the controller's decisions (the DAC waveform)."""
    miss = [v for v in ["time", "v(cmp)", "v(hyst_dis)", "v(id_valid_l)"] + VECS if v not in d]
    if miss:
        raise ValueError(f"the waveform holds no {', '.join(miss)}")
    t = d["time"]
    frame = 0
    for ts in samples:
        frame = frame << 1 | int(np.interp(ts, t, d["v(sdo)"]) > vdd / 2)
    ident = frame & ((1 << 80) - 1)
    iv = bench_ramp.cross_times(t, d["v(id_valid_l)"], VL / 2)
    ds = decisions(d, period)
    j_of, f_of = replay(ds)
    return {"late_flips": sum(x[2] != x[3] for x in ds), "decisions": len(ds), "frame": f"{frame:093b}",
            "id_valid": frame >> 92, "id_ok": frame >> 91 & 1, "trim": frame >> 80 & 0x7FF, "id": f"{ident:020x}", "codes": codes_from_id(ident),
            "pedestal": j_of, "f": f_of, "t_id_valid": iv[0] if iv else None}


def cosim(base, k, vdd=V_ENROL, out=None, progress=False):
    """Enrol die k of base seed `base` at supply vdd; returns (and writes) its result dict."""
    seed = die_seed(base, k)
    name = f"enrol_cosim_s{base}_d{k:03d}_{vdd:g}V".replace(".", "v")
    work = os.path.join(ROOT, "build", BLOCK, "work", "enrol", name)
    clk = bench_osc.clock(CORNER, TEMP)
    n_enrol = bench_ramp.enrol_periods(DEC)
    t_read = T_RISE + 200e-6 + (n_enrol + READ_MARGIN) * clk["period"]
    pads, samples, t_stop = read_schedule(t_read, vdd)
    profile = [(0.0, 0.0), (T_RISE, vdd), (t_stop, vdd)]
    res = ramp.simulate(profile, CORNER, TEMP, workdir=work, name="enrol", progress=progress,
                        tmax=TMAX, clock="bench", die=seed, pads=pads, vecs=VECS)
    r = {"die": k, "base_seed": base, "seed": seed, "vdd": vdd, "method": "cosim", "t_read": t_read,
         **readout(res.pop("_wave"), samples, vdd, clk["period"]),
         "sim": {k2: res[k2] for k2 in ("npts", "options", "options_failed", "tmax", "cpu_s", "runtime_s",
                                         "vce_max", "vce_max_device", "bench_clock")}}
    if out:
        write_json(os.path.join(out, name + ".json"), r)
    return r


# ------------------------------------------------------------------ DC method
DC_DECK = """* {BLOCK} enrolment codes by operating points (controller outputs as sources)
{MODELS}
{NETLIST}
.option rshunt={RSHUNT} itl1={ITL1} itl2={ITL2}
Vb vb 0 {VB}
Eloop vdd vb {O1} 0 -1
{SERVO}
{SOURCES}
{DUT}
.control
set noaskquit
{METHODS}
setplot const
let tv = 0
let ov = 0
let ok = 0
let tt = 0
let mt0 = 0
let np = 0
let fb = 0
let fv = 0
let tp = 0
let nops = 0
let nf = 0
let vcemax = 0
let vcebad = 0
let mm = 0
{LINES}
echo "MEAS vcemax=$&vcemax"
echo "MEAS vcebad=$&vcebad"
echo "MEAS nops=$&nops"
echo "MEAS nfail=$&nf"
echo "MEAS done=1"
.endc
.end
"""


# loop base of the DC method's closed-loop operating point (same_die): the window 1.4 .. 5.0 V holds
# every enrolment state's trip (purse.bench_dc, VB_REACH). An operating point that does not converge
# is sought again at other loop bases, which move o1 by the same amount and the trip by < 10 uV
# (bench_dc.RETRY)
VB = bench_dc.VB_REACH
VB_RETRY = bench_dc.RETRY[VB]          # 4.85, 5.15, 4.7, 5.3, 4.55, 5.45, 4.4, 5.6 V
# the device under test of the DC method: the analog top as the co-simulation holds it, or its
# trip-setting core alone (the core is the analog top's first instance, so ngspice draws the same
# mismatch for its devices in both decks: checked by tests/test_enrol.py)
DUTS = {
    "ana": ("""Vtm tm_trim 0 0
Vcs scs_n 0 0
Vck sclk 0 0
Vdi sdi 0 0
Vrel rst_rel 0 0
Vosc osc_off 0 0
Vhy hyst_dis 0 {VL}
Vcal cal_n 0 0
Vsdo sdo_l 0 0
Vidv id_valid_l 0 0
XDUT vdd 0 rst_n tm_trim scs_n sclk sdi sdo id_valid
+ vddl clk_osc por_n good cmp tm_trim_l scs_n_l sclk_l sdi_l
+ rst_rel osc_off hyst_dis cal_n
+ cell_en15 cell_en14 cell_en13 cell_en12 cell_en11 cell_en10 cell_en9 cell_en8
+ cell_en7 cell_en6 cell_en5 cell_en4 cell_en3 cell_en2 cell_en1 cell_en0
+ fine5 fine4 fine3 fine2 fine1 fine0 sdo_l id_valid_l purse_sup3v3_ana""", "xdut." + bench_dc.O1),
    "core": (f"""Vhy hyst_on 0 {VL}
Vcal cal_n 0 0
XCORE {' '.join(bench_dc.PORTS)} {BLOCK}_core""", bench_dc.O1)}


def _fine_lines(var):
    out = []
    for b in range(6):
        out += [f"let fb = floor({var} / {2 ** b}) - 2 * floor({var} / {2 ** (b + 1)})",
                f"let fv = fb * {VL}", f"alter Vf{b} dc = $&fv"]
    return out


def _ped_lines(var, ped):
    out = []
    for i, c in enumerate(ped):
        out += [f"if {var} gt {i + 0.5}", f"alter Vce{c} dc = {VL}", "else", f"alter Vce{c} dc = 0", "end"]
    return out


# where each operating point's V_CE of every npn13G2 is folded into vcemax (the lines are filled in
# by _dc_run, which knows the device under test's HBTs)
VCE_FOLD = "{VCEFOLD}"


def _op(dst, o1):
    """One operating point of the loop (retried at other loop bases); dst = its v(vdd), the trip
    (0 and nf + 1 when no loop base gave an operating point). The V_CE of every HBT of the operating
    point that stands (the last attempt) is folded into vcemax (an HBT unread counts in vcebad)."""
    op = bench_dc._with_retries("op\n" + bench_dc._trips(o1), VCE_FOLD, 0, VB, VB_RETRY)
    return "\n".join([op, "let nops = nops + 1", "if tv lt 0.5", "let nf = nf + 1", "end", f"let {dst} = tv",
                           "setplot const", "destroy all"])


def balance_codes(units, fine, need):
    """Pedestal j per group and f_k per cell (the module's docstring, dc) from the channels' currents
    at the threshold (bench_dc.servo_currents), and the smallest distance of any state weighed to
    the balance, in fine LSB (fine[0])."""
    bal = bench_dc.Balance(units, fine, need)
    j_of, f_of = [], [None] * 16
    for g in range(GROUPS):
        ped = ped_order(g)
        j = max([n for n in range(PED + 1) if bal.below(ped[:n], PED_FINE)], default=0)
        j_of.append(j)
        for c in group_cells(g):
            f_of[c] = max([f for f in range(64) if bal.below(ped[:j] + [c], f)], default=0)
    return j_of, f_of, bal.margin


def dut_hbts(dut, files):
    """(path, collector, emitter) of every npn13G2 of a device under test (DUTS) as its deck
    instantiates it."""
    text = DUTS[dut][0].replace("\n+", " ")
    toks = next(l for l in text.splitlines() if l[:1] in "Xx").split()
    return hier.hbts(hier.parse_subckts([open(f).read() for f in files]), toks[-1], toks[0].lower(), toks[1:-1])


def _dc_run(base, k, dut, lines, work, name):
    """Run the DC deck of die k with control lines `lines` (o1 -> lines)."""
    dut_text, o1 = DUTS[dut]
    corner = dict(ramp.yaml.safe_load(open(ramp.SPEC))["corners"]["mc_die"], seed=die_seed(base, k))
    sources = "\n".join([f"Vce{i} cell_en{i} 0 0" for i in range(16)] + [f"Vf{b} fine{b} 0 0" for b in range(6)])
    text = DC_DECK
    fill = {"BLOCK": BLOCK, "RSHUNT": RSHUNT_DC, "ITL1": bench_dc.ITL1, "ITL2": bench_dc.ITL2_LOOP,
            "VB": VB, "O1": o1, "SERVO": bench_dc.servo_elements(_inst(o1) + "vs", o1), "SOURCES": sources, "DUT": dut_text.replace("{VL}", str(VL)),
            "METHODS": bench_dc.OP_METHODS_LOOP, "LINES": lines(o1)}
    inc = [os.path.join(ramp.NET, f"{BLOCK}_{p}.spice") for p in ramp.PARTS]
    hb = hier.vce_unique(dut_hbts(dut, inc))
    fill["VCEFOLD"] = "\n".join(hier.vce_lets(hb)[0] + [bench_dc.vce_update(len(hb))])
    for key, v in fill.items():
        text = text.replace("{" + key + "}", str(v))
    return ng.run(ng.render(text, corner, temp=TEMP, includes=inc), work, name)


def _inst(o1):
    """The core's instance path ("xcore." or "xdut.xcore.") from its comparator node's."""
    return o1[:-len("xbg.o1")]


# the state the same-die check holds: group 0's pedestal of SAME_J cells at fine 48 (enrolment scale)
SAME_J = 6


def same_die(base, k, out=None):
    """The falling trip of one enrolment state of die k in the analog top and in the core alone, and
    of die k + 1 in the core alone: the DC method's core draws the co-simulated die's mismatch when
    the first two agree far more closely than the two dies do."""
    name = f"enrol_same_s{base}_d{k:03d}"
    work = os.path.join(ROOT, "build", BLOCK, "work", "enrol", name)

    def lines(o1):
        return "\n".join(_fine_lines(str(PED_FINE)) + _ped_lines(str(SAME_J), ped_order(0))
                         + [_op("tp", o1), 'echo "MEAS trip=$&tp"', 'echo "MEAS nfail=$&nf"'])
    trip = {}
    for key, die, dut in (("ana", k, "ana"), ("core", k, "core"), ("core_next", k + 1, "core")):
        m = _dc_run(base, die, dut, lines, work, key)
        if m.get("nfail", 1) != 0 or "trip" not in m:
            raise ng.SimError(f"{name}: no operating point for {key} (log in {work})")
        trip[key] = m["trip"]
    r = {"die": k, "base_seed": base, "state": f"group 0, {SAME_J} pedestal cells, fine {PED_FINE}, cal_n = 0",
         "trip_V": trip}
    if out:
        write_json(os.path.join(out, name + ".json"), r)
    return r


def dc(base, k, vdd=V_ENROL, out=None, dut="core"):
    """The die's pedestals, fine codes and codes from one operating point at supply vdd."""
    name = f"enrol_dc{'' if dut == 'core' else dut}_s{base}_d{k:03d}_{vdd:g}V".replace(".", "v")
    work = os.path.join(ROOT, "build", BLOCK, "work", "enrol", name)
    m = _dc_run(base, k, dut, lambda o1: bench_dc.servo_lines(vdd, o1, _inst(o1) + "xdac", VCE_FOLD, VB),
                work, "dc")
    cur = bench_dc.servo_currents(m)
    if "done" not in m or cur is None:
        raise ng.SimError(f"{name}: no operating point at the threshold converged at any servo reference "
                          f"(log in {work})")
    j_of, f_of, margin = balance_codes(*cur)
    codes = []
    for g in range(GROUPS):
        codes += codes_of([f_of[c] for c in group_cells(g)])[0]
    # V_CE of every npn13G2 at that operating point: NaN when one is unread (bench_dc.session_vce)
    r = {"die": k, "base_seed": base, "seed": die_seed(base, k), "vdd": vdd, "method": "dc",
         "codes": codes, "pedestal": j_of, "f": f_of, "id": f"{id_of(codes):020x}", "operating_points": bench_dc.SERVO_VREF.index(m["sp_sref"]) + 1,
         "servo_sref": m["sp_sref"], "margin_lsb": margin, "dut": dut, "vce_max": bench_dc.session_vce(m)}
    if out:
        write_json(os.path.join(out, name + ".json"), r)
    return r


# ------------------------------------------------------------------ comparison
def code_diff(a, b):
    """The largest |a[c] - b[c]| over the cells (NaN when a code is missing: a word of the ID that
    is no code of the table) and the cells that differ by more than one LSB, [(cell, a, b)]."""
    if len(a) != 16 or len(b) != 16:
        raise ValueError(f"16 codes each expected, got {len(a)} and {len(b)}")
    if any(x is None for x in list(a) + list(b)):
        return float("nan"), [(c, x, y) for c, (x, y) in enumerate(zip(a, b)) if x is None or y is None]
    d = [abs(x - y) for x, y in zip(a, b)]
    return float(max(d)), [(c, a[c], b[c]) for c in range(16) if d[c] > 1]


def code_table(a, b, la, lb):
    """Code-by-code text of two results of one die: pedestals, fine codes and codes."""
    out = [f"die {a['die']} (seed {a['seed']}): {la} at {a['vdd']:g} V against {lb} at {b['vdd']:g} V; "
           f"pedestals {a['pedestal']} / {b['pedestal']}",
           "  cell   f " + la[:5].rjust(5) + "  f " + lb[:5].rjust(5) + "  code " + la[:5].rjust(5)
           + "  code " + lb[:5].rjust(5) + "  diff"]
    for c in range(16):
        x, y = a["codes"][c], b["codes"][c]
        diff = "?" if x is None or y is None else str(x - y)
        out.append(f"  {c:4d}  {a['f'][c]:7d}  {b['f'][c]:7d}  {str(x):>10}  {str(y):>10}  {diff:>4}")
    return out


def _beyond(cells, a, b):
    return "; ".join(f"cell {c}: {x} against {y} (f {a['f'][c]} against {b['f'][c]})" for c, x, y in cells) or "none"


def vce_record(m, k, v, r):
    """The vce_max record of one enrolment run: the co-simulation's every npn13G2 over the run (its
    worst device named), the DC method's over every operating point; NaN, failing the row, where
    the run holds no reading."""
    if m == "cosim":
        sim = r.get("sim") or {}
        x, how = sim.get("vce_max", float("nan")), (f"co-simulated enrolment, every npn13G2 of the analog "
                                                     f"top over the run, worst {sim.get('vce_max_device')}")
    else:
        x, how = r.get("vce_max", float("nan")), (f"DC method, every npn13G2 of the {r.get('dut', 'core')} at "
                                                  f"its operating point at the threshold (VDD {v:g} V)")
    x = float("nan") if x is None else float(x)
    return {"row": "vce_max", "corner": "mc_die", "value": round(x, 4) if x == x else x, "unit": "V",
            "bench": "enrol", "conditions": f"die {k} (seed {r['seed']}); VDD {v:g} V, 27 C: {how}"}


def report(results, vdd0=V_ENROL):
    """Rows and the code-by-code text from bench results {(method, die, vdd): result}:
    enrol_code_diff for every co-simulated die with a DC result at vdd0, enrol_code_vdd for every
    result at another supply with a result of the same method and die at vdd0."""
    meas, text = [], []
    for (m, k, v), r in sorted(results.items()):
        base = f"die {k} (seed {r['seed']}); "
        meas.append(vce_record(m, k, v, r))
        if m == "cosim" and v == vdd0:
            d = results.get(("dc", k, vdd0))
            if d is None:
                raise ValueError(f"die {k}: no DC result at {vdd0:g} V to compare the co-simulation with")
            x, cells = code_diff(r["codes"], d["codes"])
            fd = max(abs(p - q) for p, q in zip(r["f"], d["f"]))
            meas.append({"row": "enrol_code_diff", "corner": "mc_die", "value": x, "unit": "LSB", "bench": "enrol",
                         "conditions": base + f"VDD {v:g} V, 27 C: co-simulated enrolment (ID {r['id']} read "
                         f"through the serial port, id_valid {r['id_valid']}, id_ok {r['id_ok']}, {r['late_flips']} of "
                         f"{r['decisions']} decisions with cmp changing after its sample) against the DC method; "
                         f"largest fine-code difference {fd}; pedestals {r['pedestal']} against {d['pedestal']}; "
                         f"cells beyond one LSB: {_beyond(cells, r, d)}"})
            text += code_table(r, d, "cosim", "dc")
        elif v != vdd0:
            ref = results.get((m, k, vdd0))
            if ref is None:
                raise ValueError(f"die {k}: no {m} result at {vdd0:g} V for the one at {v:g} V")
            x, cells = code_diff(r["codes"], ref["codes"])
            meas.append({"row": "enrol_code_vdd", "corner": "mc_die", "value": x, "unit": "LSB", "bench": "enrol",
                         "conditions": base + f"{'co-simulated enrolment' if m == 'cosim' else 'DC method'} at "
                         f"VDD {v:g} V against {vdd0:g} V, 27 C; pedestals {r['pedestal']} against "
                         f"{ref['pedestal']}; cells beyond one LSB: {_beyond(cells, r, ref)}"})
            text += code_table(r, ref, f"{m}{v:g}", f"{m}{vdd0:g}")
    return meas, text


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("method", choices=("cosim", "dc"))
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--die", type=int, default=0)
    p.add_argument("--vdd", type=float, default=V_ENROL)
    p.add_argument("--out", default=os.path.join(ROOT, "build", BLOCK, "enrol"))
    a = p.parse_args(argv)
    r = (cosim(a.seed, a.die, a.vdd, a.out, progress=True) if a.method == "cosim"
         else dc(a.seed, a.die, a.vdd, a.out))
    print(json.dumps({k: v for k, v in r.items() if k != "frame"}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
