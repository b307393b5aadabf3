#!/usr/bin/env python3
"""Hand analysis of purse_sup3v3: every number quoted in docs/hand_analysis.md.

Inputs are the design choices below and the kit facts measured by
analysis/kit_facts/kit_facts.py (quoted here as constants, with their names).
Run: python3 analysis/hand_calc.py
"""
import math

k, q = 1.380649e-23, 1.602176634e-19
T0 = 300.15
VT = k * T0 / q

# --- kit facts (build/kit_facts/kit_facts.json names; tests/test_hand_calc.py
# re-measures them and fails if these quoted values drift) -------------------
KIT = {
    "npn_vbe_Nx1_100nA_-40C_V": 0.7101,
    "npn_vbe_Nx1_100nA_27C_V": 0.6044,
    "npn_vbe_Nx1_100nA_125C_V": 0.4399,
    "npn_dVBE_Nx1_Nx8_100nA_-40C_mV": 42.28,
    "npn_dVBE_Nx1_Nx8_100nA_27C_mV": 55.04,
    "npn_dVBE_Nx1_Nx8_100nA_125C_mV": 74.32,
    "npn_vbe_Nx1_100nA_27C_hbt_typ_V": 0.6044,
    "npn_vbe_Nx1_100nA_27C_hbt_bcs_V": 0.5983,
    "npn_vbe_Nx1_100nA_27C_hbt_wcs_V": 0.6124,
    "npn_beta_100nA_27C": 588,
    "npn_mc_sigma_dVBE_Nx1_Nx1_100nA_mV": 3.86,
    "rhigh_w1u_l50u_ratio_sigma_pct": 1.06,
}
VBE_100n = {T: KIT[f"npn_vbe_Nx1_100nA_{T}C_V"] for T in (-40, 27, 125)}
DVBE8 = {T: KIT[f"npn_dVBE_Nx1_Nx8_100nA_{T}C_mV"] * 1e-3 for T in (-40, 27, 125)}
VBE_corner = {c: KIT[f"npn_vbe_Nx1_100nA_27C_{c}_V"] for c in ("hbt_typ", "hbt_bcs", "hbt_wcs")}
BETA_100n = KIT["npn_beta_100nA_27C"]
SIG_DVBE_UNIT = KIT["npn_mc_sigma_dVBE_Nx1_Nx1_100nA_mV"] * 1e-3   # 10 % qarea each
RSH_HIGH = 1360.0              # ohm/sq on (w - 0.04 um), kit model parameter
SIG_RHIGH_1x50 = KIT["rhigh_w1u_l50u_ratio_sigma_pct"] * 1e-2
AVT_HVN, AVT_HVP = 7e-3 * 1e-6, 4.5e-3 * 1e-6   # V*m, kit mismatch files
GMID_WEAK = 25.0               # 1/V, hv MOS at a few nA (kit_facts *_gmId_*_VGS0.5)

# --- design choices ---------------------------------------------------------
N = 8                 # Q2 = 8 unit HBTs, Q1 = 1 unit
I0 = 100e-9           # Brokaw branch current at balance (27 C)
V_FALL = 3.000        # falling trip target
HYST_FRAC = 0.030     # hysteresis / trip
NU = 16               # unit cells (thermometer) = PUF cells
FBITS = 6             # fine trim DAC, LSB = Iu/32
RT = 6.0e6            # divider top
I_GEN = 50e-9         # PTAT bias generator branch current

def bits_per_flip(sigma):
    """Mean Hamming distance between neighbouring codewords of the modified Gray
    table, weighted by how often noise moves a read across each step."""
    import json, os
    path = os.path.join(os.path.dirname(__file__), "..", "blocks", "purse_sup3v3", "rtl", "mgray_table.json")
    tab = json.load(open(path))["table"]
    w = lambda c: math.exp(-c * c / (2 * sigma * sigma))
    num = den = 0.0
    for c in range(-15, 15):
        h = sum(x != y for x, y in zip(tab[str(c)], tab[str(c + 1)]))
        num += (w(c) + w(c + 1)) * h
        den += w(c) + w(c + 1)
    return num / den


RESULTS = {}   # every printed figure by name, for tests


def table_bit_probs(sigma):
    """P(bit = 1) of each bit of the generated modified Gray table (rtl/mgray_table.json) for
    codes ~ round(N(0, sigma)), saturated to +-15."""
    import json
    import os
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "blocks", "purse_sup3v3", "rtl",
                        "mgray_table.json")
    table = json.load(open(path))["table"]
    cdf = lambda x: 0.5 * (1.0 + math.erf(x / (sigma * math.sqrt(2.0))))
    p = {c: cdf(c + 0.5) - cdf(c - 0.5) for c in range(-15, 16)}
    p[-15] += cdf(-15.5)
    p[15] += 1.0 - cdf(15.5)
    return [sum(p[c] for c in p if int(table[str(c)], 2) >> b & 1) for b in range(5)]


def unit_cell_sigma():
    """sigma(I)/I of a unit cell: hv nmos 0.5/1.5 um in weak inversion (H15)."""
    return AVT_HVN / math.sqrt(0.5e-6 * 1.5e-6) * GMID_WEAK


def out(name, val, unit="", fmt="{:.4g}"):
    RESULTS[name] = val
    print(f"{name:36s} {fmt.format(val)} {unit}")
    return val

def main():
    print("# H2 bandgap comparator")
    dvbe = out("dVBE(1:8) at 100 nA, 27 C [V]", DVBE8[27], "V")
    R1 = out("R1 = dVBE/I0", dvbe / I0 / 1e3, "kOhm") * 1e3
    # zero TC: VBE slope at a PTAT current, from the kit's VBE(T) at 100 nA
    def vbe_ptat(T):
        Tk = T + 273.15
        return VBE_100n[T] + k * Tk / q * math.log(Tk / T0)
    slope_vbe = (vbe_ptat(125) - vbe_ptat(-40)) / 165
    slope_dvbe = (DVBE8[125] - DVBE8[-40]) / 165
    out("dVBE/dT at PTAT current", slope_vbe * 1e3, "mV/K")
    out("d(dVBE)/dT", slope_dvbe * 1e3, "mV/K")

    print("# H3 divider, trim and trip")
    # The trim DAC's sink current is PTAT (I_u = dVBE_gen/R_gen mirrored) and
    # flows through RT: at mid code it adds N_mid*I_u*RT = 14.4 % of the trip as
    # a PTAT voltage.  The zero-TC condition is therefore set on the whole trip
    #   V_fall = a*(VBE + G*dVBE) + N_mid*I_u*RT,   a = 1 + RT/RB
    #   dV_fall/dT = a*(sVBE + G*sdVBE) + N_mid*I_u*RT*sdVBE/dVBE = 0
    UNIT_STEP = 0.016 * V_FALL       # one unit cell moves the trip 1.6 %
    Iu = out("Iu = unit step / RT", UNIT_STEP / RT * 1e9, "nA") * 1e-9
    mid = NU / 2 + (2 ** FBITS / 2) / 32
    I_trim_mid = out("I_trim at mid code (T=8, F=32)", mid * Iu * 1e9, "nA") * 1e-9
    Nu = out("PTAT trim term at mid code N*Iu*RT", mid * UNIT_STEP, "V")
    VBE27 = VBE_100n[27]
    G = ((-(V_FALL - Nu) * slope_vbe - Nu * slope_dvbe * VBE27 / dvbe)
         / (slope_dvbe * V_FALL))
    out("2 R2/R1 for zero TC of the trip", G)
    R2 = out("R2", G * R1 / 2 / 1e6, "MOhm") * 1e6
    VBG = out("V_S at trip = VBE1 + G dVBE", VBE27 + G * dvbe, "V")
    A = out("a = 1 + RT/RB = (V_fall - N Iu RT)/V_S", (V_FALL - Nu) / VBG)
    tc = A * (slope_vbe + G * slope_dvbe) + Nu * slope_dvbe / dvbe
    out("check: dV_fall/dT", tc * 1e6, "uV/K")
    RB = out("RB = RT/(a-1)", RT / (A - 1) / 1e6, "MOhm") * 1e6
    RTH = RT * RB / (RT + RB)
    out("Rth = RT || RB", RTH / 1e6, "MOhm")
    RH = out("RH = hyst * RT / (V_FALL - V_S)", HYST_FRAC * V_FALL * RT / (V_FALL - VBG) / 1e3, "kOhm") * 1e3
    out("fine LSB at trip (Iu/32 * RT)", Iu / 32 * RT * 1e3, "mV")
    out("fine LSB relative", Iu / 32 * RT / V_FALL * 100, "%")
    out("trim span (0..18 units)", 18 * Iu * RT / V_FALL * 100, "%")
    # base current error
    IB = 2 * I0 / BETA_100n
    out("base-current offset Ib*Rth at vs", IB * RTH * 1e3, "mV")

    print("# H4 untrimmed spread")
    sig_dvbe = SIG_DVBE_UNIT / math.sqrt(2) * math.sqrt(1 + 1 / N)
    out("sigma dVBE (1 vs 8 separate units)", sig_dvbe * 1e3, "mV")
    gain = G  # dVS/d(dVBE) at balance
    sig_hbt = gain * sig_dvbe
    out("sigma VS from HBT", sig_hbt * 1e3, "mV")
    # PMOS mirror 2u/20u at 100 nA: Avt/sqrt(WL)*gm/Id
    sig_mir = AVT_HVP / math.sqrt(2e-6 * 20e-6) * math.sqrt(2) * 20.0  # gm/Id ~20 at 100 nA
    out("sigma mirror ratio", sig_mir * 100, "%")
    sig_mir_vs = gain * VT * sig_mir
    out("sigma VS from mirror", sig_mir_vs * 1e3, "mV")
    # R2/R1 ratio: both rhigh w=1u; area = squares * w^2
    def sig_r(R, w=1e-6):
        sq = R / RSH_HIGH
        area = sq * (w - 0.04e-6) * w * 1e12   # um^2
        return SIG_RHIGH_1x50 / math.sqrt(2) * math.sqrt(50 / area)
    sig_ratio = math.hypot(sig_r(R1), sig_r(R2))
    out("sigma R2/R1", sig_ratio * 100, "%")
    sig_res_vs = G * dvbe * sig_ratio
    out("sigma VS from R2/R1", sig_res_vs * 1e3, "mV")
    sig_div = math.hypot(sig_r(RT), sig_r(RB))
    sig_vs = math.sqrt(sig_hbt**2 + sig_mir_vs**2 + sig_res_vs**2)
    out("sigma VS total", sig_vs * 1e3, "mV")
    sig_gen = sig_dvbe / DVBE8[27]                 # generator's own 1:8 pair scales I_u
    sig_units = math.sqrt(NU / 2) * 0.20 / mid     # 8 unit cells of sigma 20 % at mid code
    parts = {"V_S (x a)": A * sig_vs / V_FALL, "trim term: generator dVBE": Nu * sig_gen / V_FALL,
             "trim term: 8 unit cells at mid code": Nu * sig_units / V_FALL,
             "divider RT/RB": sig_div * (1 - Nu / V_FALL) * (A - 1) / A}
    for n_, v_ in parts.items():
        out("  sigma trip from " + n_, v_ * 100, "%")
    sig_trip = math.sqrt(sum(v_ * v_ for v_ in parts.values()))
    out("sigma trip relative", sig_trip * 100, "%")
    out("sigma trip", sig_trip * V_FALL * 1e3, "mV")
    proc = A * max(abs(v - VBE_corner["hbt_typ"]) for v in VBE_corner.values()) / V_FALL
    out("process (HBT corner VBE x a) relative", proc * 100, "%")
    need = 4.5 * sig_trip + proc
    out("needed trim half-range 4.5 sigma + process", need * 100, "%")
    out("available half-range (9 units)", 9 * 1.6, "%")
    sig_span = sig_gen                # the generator's pair scales every unit
    out("sigma of unit step (generator dVBE)", sig_span * 100, "%")
    out("half-range at -4 sigma step", 9 * 1.6 * (1 - 4 * sig_span), "%")
    out("untrimmed limits 3.0 V *(1 +/- 12 %)", V_FALL * 0.12, "V")

    print("# H6 accuracy after trim (worst-case terms, %)")
    terms = {
        "quantisation: one fine LSB below": Iu / 32 * RT / V_FALL * 100,
        "bandgap curvature": 0.25,
        "PTAT trim vs non-ideal dVBE(T) (11 % x 1.7 %)": 11 * 0.017,
        "base current over T": 0.03,
    }
    for n, v in terms.items():
        out("  " + n, v, "%")
    lin = out("linear sum", sum(terms.values()), "%")
    out("rss", math.sqrt(sum(v * v for v in terms.values())), "%")
    out("trip accuracy budget: linear sum + 0.25 % second order", lin + 0.25, "%")
    # Open (not in the limit): mismatch whose error does not scale with the PTAT trim.
    # In weak inversion a V_T offset gives eps = dVT/(n V_T) on a PTAT current: an error
    # current constant over T. The 27 C trim cancels it with PTAT current, leaving
    # e*(1 - T/T0); worst at 125 C.
    resid = abs(1 - (125 + 273.15) / T0)
    out("residual factor |1 - T/T0| at 125 C", resid)
    n_on = NU / 2                                     # cells on at the mid code
    sig_u = unit_cell_sigma()
    rand = {
        # the 8 unit cells on at mid code, sigma 20 % each, 1.6 % of the trip per unit
        "unit cells on at mid code": math.sqrt(n_on) * sig_u * 1.6,
        # DAC reference diode: 64 unit devices (16 strings of 4) at 32 nA, weak inversion;
        # its offset scales every unit on (mid code: 9 units = 14.4 % of the trip)
        "DAC reference diode (64 units)": AVT_HVN / math.sqrt(64 * 0.5e-6 * 1.5e-6) * GMID_WEAK * 9 * 1.6,
        # comparator's PMOS mirror (H4: 0.26 % of the trip), taken as wholly constant-type
        "comparator mirror (upper bound)": A * sig_mir_vs / V_FALL * 100,
    }
    for n, v in rand.items():
        out("  sigma at 27 C, " + n, v, "%")
    sig_t = out("sigma of e(1 - T/T0) at 125 C (rss)", resid * math.sqrt(sum(v * v for v in rand.values())), "%")
    out("trip accuracy over mismatch, predicted: linear sum + 3 sigma", lin + 3 * sig_t, "%")

    print("# H7 hysteresis")
    out("hysteresis nominal", RH * (V_FALL - VBG) / RT * 1e3, "mV")
    rel = sig_vs / (V_FALL - VBG)
    out("sigma hysteresis from trimmed-out VS error", rel * 100, "%")
    out("4.5 sigma", 4.5 * rel * 90, "mV")

    print("# H8 current budget at 3.3 V, 27 C [nA]")
    vs33 = (3.3 / RT - I_trim_mid) / (1 / RT + 1 / RB)
    i_div = (3.3 - vs33) / RT
    i_brok = (vs33 - VBE_100n[27]) / R2
    budget = {"divider incl. trim sink": i_div * 1e9, "bandgap comparator": i_brok * 1e9,
              "PTAT generator (2 branches)": 2 * I_GEN * 1e9, "2nd stage + glitch filter": 120,
              "cascode/bias distribution": 50, "power-on / rst_n hold path": 50,
              "vddl follower bias": 50, "controller leakage (27 C)": 100}
    for n, v in budget.items():
        out("  " + n, v, "nA")
    st = out("static total", sum(budget.values()) / 1e3, "uA")
    out("oscillator", 100, "nA")
    out("logic dynamic (50 pF*1.2V*40kHz*0.1) from 3.3 V", 50e-12 * 1.2 * 40e3 * 0.1 * 1e9, "nA")
    out("VS at 3.3 V", vs33, "V")

    print("# H9 HBT V_CE")
    out("Q2 V_CE = VBE + I0*R1 (collector at base) at -40 C", VBE_100n[-40] + 0.043, "V")

    print("# H11 glitch filter")
    C_F, I_F, DV_F = 0.45e-12, 60e-9, 0.5          # cmim 13 x 23 um (revised)
    t_f = out("t = C dV / I", C_F * DV_F / I_F * 1e6, "us")
    # brown-out delay of the comparator: n1 slewed by the Brokaw imbalance (~40 nA at 45 mV
    # below the trip at vs) into ~0.1 pF through ~1.2 V, then the 2nd stage (~4 us measured)
    t_c = out("comparator delay (n1 slew + 2nd stage)", 0.1e-12 * 1.2 / 40e-9 * 1e6 + 4, "us")
    out("caught dip width = t_F + comparator delay", t_f + t_c, "us")

    print("# H13 timebase")
    f = out("f_osc", 40e3, "Hz")
    out("period", 1 / f * 1e6, "us")
    out("stretch 8000 periods", 8000 / f * 1e3, "ms")
    # the period limits are what keeps 8000 periods inside reset_stretch 140 .. 280 ms
    out("period min (140 ms / 8000)", 140e-3 / 8000 * 1e6, "us")
    out("period max (280 ms / 8000)", 280e-3 / 8000 * 1e6, "us")
    # VDD enters only through the comparator and reset delays (~5 % of the period), which
    # scale with 1/I_bias; I_bias moves ~3 %/V with VDD (output conductance of the 20 um
    # mirrors): 0.05 x 3 %/V x 0.3 V
    out("period change over VDD 3.1 .. 3.6 V", 0.05 * 0.03 * 0.3 * 100, "%")

    print("# H14 enrolment")
    dec = 4 * (4 + 4 * 6)
    out("decisions", dec)
    out("time at 17 periods/decision", dec * 17 / f * 1e3, "ms")   # 16 settle + 1 synchroniser
    # Reach of the calibration loop (H3 with the hysteresis switch in its rail-good state, as in
    # enrolment): a state of N units trips at V(N) = V_FALL + (N - N_mid)*step, step = one unit's
    # 48 mV. Units at balance N*(VDD, T) = N_mid + (VDD - V_FALL)/(step*T/T0) (every unit is PTAT;
    # the trimmed trip has zero TC at mid code), with the die spread of the balance (the untrimmed
    # sigma of H4, in units).
    sig_units = 0.019 * V_FALL / UNIT_STEP
    out("die sigma of the balance, units (H4 1.90 %)", sig_units)
    n_lo = out("units at balance, 3.0575 V, 125 C, -3 sigma",
               mid + (3.0575 - V_FALL) / (UNIT_STEP * 398.15 / T0) - 3 * sig_units)
    n_hi = out("units at balance, 3.6 V, -40 C, +3 sigma",
               mid + (3.6 - V_FALL) / (UNIT_STEP * 233.15 / T0) + 3 * sig_units)
    # The search tries j pedestal cells at fine 48 (1.5 units); one unit of margin at each end is
    # 1 <= j <= j_max - 1, so the balance is bracketed between the states j = 1 and j = j_max.
    # Two groups of eight (pedestal 0..8, the first design): 2.5 .. 9.5 units.
    out("first design: reach low end V(2.5 units)", V_FALL + (2.5 - mid) * UNIT_STEP, "V")
    out("first design: reach high end V(9.5 units)", V_FALL + (9.5 - mid) * UNIT_STEP, "V")
    # Four groups of four (pedestal 0..12 of the other twelve) with every current scaled by
    # K = 16/7 during enrolment (the reference diodes on 7 of their 16 strings): K*(2.5 .. 12.5)
    # units; the scale window that brackets n_lo .. n_hi is n_hi/12.5 .. n_lo/2.5.
    K = 16 / 7
    out("enrolment current scale K = 16/7", K)
    out("scale window, low (n_hi / 12.5)", n_hi / 12.5)
    out("scale window, high (n_lo / 2.5)", n_lo / 2.5)
    out("enrolment reach, low end V(K * 2.5 units)", V_FALL + (K * 2.5 - mid) * UNIT_STEP, "V")
    out("enrolment reach, high end V(K * 13.5 units)", V_FALL + (K * 13.5 - mid) * UNIT_STEP, "V")
    out("enrolment reach, high end at -40 C", V_FALL + (K * 13.5 - mid) * UNIT_STEP * 233.15 / T0, "V")
    out("enrolment reach, low end at 125 C", V_FALL + (K * 2.5 - mid) * UNIT_STEP * 398.15 / T0, "V")

    print("# H15/H16 fingerprint")
    sig_u = unit_cell_sigma()
    out("unit cell sigma (hv nmos 0.5/1.5 um, weak inv.)", sig_u * 100, "%")
    lsb_code = 1 / 16
    out("sigma code in LSB (Iu/16)", sig_u / lsb_code)
    s4 = out("sigma code after a group-of-4 mean", sig_u / lsb_code * math.sqrt(3 / 4))
    out("sigma code after a group-of-8 mean (the table's design)", sig_u / lsb_code * math.sqrt(7 / 8))
    bp4 = table_bit_probs(s4)
    out("table bit P(1) at the group-of-4 sigma, lowest", min(bp4))
    out("table bit P(1) at the group-of-4 sigma, highest", max(bp4))
    # noise density at vs (white): divider Rth thermal; HBT shot noise and R1
    # thermal referred through the comparator gain G; R2 thermal; mirror noise
    kT4 = 4 * k * T0
    gm = I0 / VT
    e_rth = math.sqrt(kT4 * RTH)
    e_shot = math.sqrt(2) * math.sqrt(2 * q * I0) / gm * G
    e_r1 = math.sqrt(kT4 * R1) * G
    e_r2 = math.sqrt(kT4 * R2)
    e_mir = math.sqrt(2) * math.sqrt(2 * q * I0 * 1.3) / gm * G   # weak-inversion pmos, n = 1.3
    for n_, e_ in (("Rth", e_rth), ("HBT shot", e_shot), ("R1", e_r1), ("R2", e_r2), ("mirror", e_mir)):
        out("  noise " + n_, e_ * 1e9, "nV/rtHz")
    vn_density = out("noise density at vs", math.sqrt(e_rth**2 + e_shot**2 + e_r1**2 + e_r2**2 + e_mir**2) * 1e6, "uV/rtHz") * 1e-6
    bw = math.pi / 2 * 2e3
    vn = out("noise at vs over pi/2 * 2 kHz", vn_density * math.sqrt(bw) * 1e6, "uV rms") * 1e-6
    lsb_vs = Iu / 16 * RTH
    out("code LSB at vs", lsb_vs * 1e3, "mV")
    s = vn / lsb_vs
    out("sigma_n / LSB", s)
    pflip = 4 * s * 0.2821
    out("P(code differs between reads)", pflip * 100, "%")
    bpf = out("bits per code step (generated table)", bits_per_flip(3.0))
    out("repeat-read HD = P/5 * bits per step", pflip / 5 * bpf * 100, "%")
    out("sd of mean inter-HD, 20 dies, 80 bits", 0.707 / 20 / math.sqrt(80) * 100, "%")
    out("binomial sd of one bit's bias, 20 dies", math.sqrt(0.25 / 20), "")
    out("99 % band for the max of 80 bits (z=3.84)", 3.84 * math.sqrt(0.25 / 20), "")


if __name__ == "__main__":
    main()
