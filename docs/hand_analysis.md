# purse_sup3v3 — hand analysis

Four kinds of number appear below:

- **Hand figures computed by `analysis/hand_calc.py`** (`make hand` prints them
  in this order; `tests/test_hand_calc.py` holds the spec numbers to it), from
  the design choices at its top and the kit facts. Each section H2…H16 ends
  with a line *Computed by hand_calc.py:* that lists them.
- **Kit facts** (H1), measured by `analysis/kit_facts/kit_facts.py` (`make
  kit-facts` → `build/kit_facts/kit_facts.json`; ngspice 45 on the IHP SG13G2
  models, sections `hbt_typ|bcs|wcs`, `res_typ|bcs|wcs`, `mos_tt|ss|ff`,
  `*_mismatch`, 40 Monte Carlo samples with seeds 1…40). `hand_calc.py` quotes
  them as constants under their names, and `tests/test_hand_calc.py`
  re-measures them and fails if they drift.
- **Hand arithmetic worked in the text**: every other hand number (its
  arithmetic is shown beside it), besides design choices and spec limits; not
  printed by `hand_calc.py`.
- **Simulation results**, marked *Simulated:* with the run that made them (command,
  corner, seed), or *not reproduced by a committed run* where the run was a
  one-off experiment or on an earlier design. The short campaign named below is
  one run of `make benches-short` (`python -m purse.campaign`: mos_tt, mos_ss,
  mos_ff; the Monte Carlo 20 dies of `mc_die`, base seed 1) on 17 Dec 2026 on
  the design of commit 77845b4 (`docs/benches.md` gives its cost), results in
  `build/purse_sup3v3/results_short.json` and the per-bench files in
  `build/purse_sup3v3/short/`; it reproduced the measured figures of the
datasheet of commit 45f430e (the co-simulations' CPU times aside).

Each section carries an anchor (H1…H16) that the spec rows
(`spec/purse_sup3v3.yaml`, field `derivation`) point to. The architecture is in
`docs/architecture.md`; the method the fingerprint follows is Herkle, Becker,
Ortmanns, "Exploiting Weak PUFs from Data Converter Non-Linearity — E.g. A
multibit CT ΔΣ Modulator", called "the paper" below.

<a id="H1"></a>
## H1 Kit facts used

| fact | value | source name in kit_facts.json |
|---|---|---|
| npn13G2 V_BE at 100 nA, −40 / 27 / 125 °C | 0.7101 / 0.6044 / 0.4399 V | `npn_vbe_Nx1_100nA_*` |
| ΔV_BE Nx=1 vs Nx=8 at 100 nA, −40 / 27 / 125 °C | 42.28 / 55.04 / 74.32 mV (V_T ln 8 = 53.8 mV at 27 °C) | `npn_dVBE_Nx1_Nx8_100nA_*` |
| V_BE at 100 nA, hbt_typ / bcs / wcs | 0.6044 / 0.5983 / 0.6124 V | `npn_vbe_Nx1_100nA_27C_hbt_*` |
| β at 100 nA | 588 (505 at 20 nA, 678 at 1 µA) | `npn_beta_*` |
| σ ΔV_BE of two Nx=1 at 100 nA | 3.86 mV (qarea 10 % per instance, independent of Nx) | `npn_mc_sigma_dVBE_Nx1_Nx1_100nA_mV` |
| rhigh sheet | 1360 Ω/sq on (w − 0.04 µm) (the kit model's parameter); TC −2440/−2090 ppm/K (−40…27 / 27…125 °C) | `rhigh_Rsh_apparent_*` (apparent sheet of a drawn 0.5 × 50 µm resistor), `rhigh_TC_*` |
| rppd sheet | 260 Ω/sq (the kit model's parameter); TC +137/+203 ppm/K | `rppd_Rsh_apparent_*`, `rppd_TC_*` |
| σ ratio of two rhigh 1×50 µm | 1.06 % | `rhigh_w1u_l50u_ratio_sigma_pct` |
| sg13_hv pmos / nmos A_VT (kit mismatch files) | 4.5 / 7 mV·µm | kit `sg13g2_moshv_mismatch.lib`; pmos pair σ in `pmos_pair_*_sigma_dI_over_I_pct` (2/20 µm at 50 nA: 1.1 %) |
| hv nmos V_TN (1/10 µm, V_DS 1 V, 27 °C), mos_tt / ss / ff | 0.56 / 0.61 / 0.52 V | `nmos_vth_W1u_L10u_VGS0.6_VDS1_*` |
| hv MOS gm/I_D at a few nA | ≈ 25 /V (weak inversion) | `*_gmId_*_VGS0.5_per_V` |
| hv MOS leakage 1/10 µm at 125 °C, V_DS 3.3 V | nmos 1.9 pA, pmos 10.5 pA | `*_leak_W1u_L10u_VDS3.3_125C_A` |
| standard-cell leakage (kit liberty) | dfrbp_1 0.47 nA (typ 25 °C), 2.4 nA (slow 125 °C) | `sg13g2_stdcell_*.lib` |

`tests/test_hand_calc.py` re-measures the facts `hand_calc.py` quotes (V_BE,
ΔV_BE, the corners' V_BE, β at 100 nA, σ ΔV_BE, the rhigh ratio σ). The other
kit_facts rows of the table were read from a run of `kit_facts.py` (the script
of `make kit-facts`, seeds 1…40) on commit 77845b4 and agree with it to the
digits shown.

<a id="H2"></a>
## H2 Bandgap comparator (trip reference)

Q1 (1 unit) and Q2 (N = 8 units) share their base at `vs`; R1 sits in Q2's
emitter, R2 carries both emitter currents. The PMOS mirror forces
I_C1 = I_C2 = I at balance, so

- ΔV_BE = V_T ln N = I·R1 → **R1 = ΔV_BE / I0 = 55.0 mV / 100 nA = 550 kΩ**
- V_S(trip) = V_BE1 + 2·I·R2 = V_BE1 + G·ΔV_BE, G = 2R2/R1.

Temperature slopes from the kit: dV_BE/dT = −1.548 mV/K at a PTAT collector
current (V_BE(T) at 100 nA corrected by V_T ln(T/T0)); dΔV_BE/dT = +0.194 mV/K
(slightly above k/q·ln 8 = 0.179 mV/K). G is not chosen for a zero-TC V_S on
its own: the trim DAC adds a PTAT term to the trip (H3), so G is set for a
zero-TC *trip*: **G = 5.24, R2 = 1.44 MΩ, V_S(trip) = 0.604 + 5.24 × 55.0 mV =
0.893 V** at 27 °C.

*Computed by hand_calc.py:* ΔV_BE, R1, dV_BE/dT, dΔV_BE/dT, G, R2, V_S(trip).

<a id="H3"></a>
## H3 Divider, trim term and trip equation

With a = 1 + RT/RB and the trim DAC sinking I_trim from `vs` (every sink
current is PTAT: mirrored from ΔV_BE,gen/R_gen, same rhigh as RT):

V_fall = a·(V_BE1 + G·ΔV_BE) + I_trim·RT.

Choices: RT = 6.0 MΩ; one unit cell moves the trip by 1.6 % (48 mV) → **I_u =
48 mV / 6 MΩ = 8 nA**; mid code (T = 8 units, F = 32/32) → I_trim = 9 I_u =
72 nA, a PTAT term N·I_u·RT = **0.432 V** (14.4 % of the trip). Zero TC of the
whole trip,

a·(dV_BE/dT + G·dΔV_BE/dT) + N·I_u·RT·(dΔV_BE/dT)/ΔV_BE = 0,

together with V_fall = 3.000 V gives **G = 5.24** (H2), **a = 2.876**,
**RB = RT/(a − 1) = 3.20 MΩ**, R_th = RT‖RB = 2.09 MΩ. The trim therefore
changes the PTAT content of the trip — which is the shape of the errors it
corrects (H6). Brokaw base currents 2·100 nA/588 = 0.34 nA give 0.71 mV at `vs`
(0.08 %), trimmed out. At 3.3 V, V_S = 0.997 V.

**Drawn values.** The first-order solution above (G = 5.24, RB = 3.20 MΩ)
gave, on the trimmed mos_tt die, a trip that rose linearly by ≈ 0.0035 %/K
from −40 to 100 °C and bent up above 100 °C (−0.22 / +0.75 % at −40 /
125 °C; *Simulated* on the design before the leakage match and the tilt, not
reproduced by a committed run). The bend was HBT collector leakage (next
paragraph); the slope is the curvature the first-order condition leaves. The
trimmed trip's slope depends on a alone: with every PTAT term truly PTAT, V_fall =
a·V_BE + (3.000 V − a·V_BE)·T/T0, so dV_fall/dT = a·(dV_BE/dT − V_BE/T0) =
−3.56 mV/K per unit of a, whatever G and the code. RB is drawn with 99
segments instead of 100 (a = 2.889, +0.019: −0.067 mV/K, −0.0022 %/K), the
tilt that centred the mean drift of a 20-die Monte Carlo of the design with
the leakage match but without the tilt (+0.31 % at 125 °C, −0.03 % at −40 °C;
*Simulated*, not reproduced by a committed run), and R2 with 29.1 µm segments
(G = 5.01) so that the mid code stays centred (mos_tt untrimmed 3.0225 V
before: *Simulated*, not reproduced by a committed run; after: 2.9935 V,
*Simulated:* short campaign, mos_tt, 27 °C, row `trip_fall_untrimmed` in
`dc_mos_tt.json`).

**Leakage match.** An off npn13G2 leaks ≈ 90 pA from its collector
at 125 °C (17 pA at 105 °C, 3 pA at 27 °C; V_C 0.9 V; *Simulated* on the kit
models, not reproduced by a committed run: `kit_facts.py` does not measure
it). With 8 collectors on one side of each 1:8 pair and one on the other, the
mirror's equal currents left the 8-unit side 7 leakages short: ΔV_BE rose by
V_T·7·I_L/I (0.6 % in the comparator at 100 nA, 1.3 % in the generator at
50 nA) and the trimmed trip by ≈ 0.25 % at 125 °C (the simulated change
below). Seven off HBTs (base = emitter) now sit on the single
side's collector in both pairs, in the comparator's 5×5 array ring: both sides
carry eight leakages. The match moved the trimmed mos_tt trip at 125 °C from
+0.75 to +0.50 % (*Simulated* on the design before the tilt, not reproduced by
a committed run).

*Computed by hand_calc.py:* I_u, I_trim, the PTAT trim term 0.432 V, G, a, RB,
R_th, the base-current offset 0.71 mV, V_S at 3.3 V (printed under H8), RH
(H7). Worked in the text: the 14.4 % and 0.08 % shares, −3.56 mV/K per unit of
a, the 99-segment a and its slope, G = 5.01 of the drawn R2, the leakage shares.

<a id="H4"></a>
## H4 Spread of the trip point before trim

Pelgrom / kit mismatch, referred to V_S (mid trim code):

| source | σ at source | gain to V_S | σ V_S |
|---|---|---|---|
| ΔV_BE, Q1 vs 8 separate units: 3.86/√2·√(1+1/8) | 2.90 mV | G = 5.24 | 15.2 mV |
| PMOS mirror 2/20 µm, A_VT 4.5 mV·µm, gm/I 20: √2·1.0 mV·20 (conservative: the kit Monte Carlo gives 1.1 % at 50 nA, kit fact `pmos_pair_W2u_L20u_50nA_sigma_dI_over_I_pct`) | 2.0 % | G·V_T | 2.7 mV |
| R2/R1 (rhigh w = 1 µm) | 0.32 % | G·ΔV_BE | 0.9 mV |
| **total** | | | **15.5 mV** |

Relative to the trip: V_S × a: **1.48 %**; the trim term's generator pair
(ΔV_BE,gen σ 5.3 % of 0.432 V): 0.76 %; the 8 unit cells on at mid code
(σ 20 % each, H15): 0.91 %; divider ratio: 0.08 % → **σ = 1.90 % (57 mV)**. The
kit's fixed 10 % area σ per HBT instance (independent of Nx) dominates; real
silicon with larger emitters would match better, so this is a pessimistic,
kit-faithful figure. Process: the HBT corners move V_BE by ≤ 8 mV, ×a = 0.77 %
of the trip; MOS and resistor corners enter only through ratios. Trim
half-range needed: 4.5σ + process = **9.3 %**. Spec `trip_fall_untrimmed`:
3.000 V ± 12 %.

Without mismatch (the process corners) the mid-code trip moves only by
the process terms: the HBT corners 0.77 % (above), and the kit's ΔV_BE, 2.3 %
above V_T ln 8 at 27 °C (H6), on the PTAT part of the trip (a·G·ΔV_BE/V_fall =
2.876 × 5.24 × 55.0 mV / 3.000 V = 28 %, plus the mid-code trim term 14 %:
42 %): 0.97 %; MOS and resistor corners enter through ratios only. Spec
`trip_fall_untrimmed_process`: **3.000 V ± 2.0 %** (0.77 + 0.97 = 1.74 %,
rounded up). It checks the design's centring, which the per-die trim hides: a
designed ratio drawn wrong (the 8:1 bandgap pair as 6:1, ΔV_BE −13.8 %, trip
about −4 %) is trimmed out on every die but falls outside this window.

*Computed by hand_calc.py:* every entry of the table, the trip shares 1.48 /
0.76 / 0.91 / 0.08 %, σ 1.90 % (57 mV), the process term 0.77 %, the
half-range 9.3 %. Worked in the text: the 28 %, 42 %, 0.97 % and 1.74 % of the
process window, and the 6:1 example.

<a id="H5"></a>
## H5 Trim range and LSB

Thermometer T = 0…16 units + fine F = 0…63 LSB of I_u/32: I_trim = (T + F/32)·I_u,
0…18 I_u. Span = 18 × 1.6 % = **28.8 %** (±14.4 % around mid code). Fine LSB =
**1.5 mV = 0.05 %** at the trip. I_u comes from a second 1:8 ΔV_BE/R_gen
generator whose own ΔV_BE mismatch (σ 5.3 %) scales the whole span: at −4σ the
half-range is 11.4 % ≥ 9.3 % needed. Spec `trim_span`: min 22 % (−4σ: 28.8 ×
(1 − 4 × 0.053) = 22.7 %), max 36 % (+4σ: 34.9 %). Unit-cell mismatch (σ 20 %,
H15) gives thermometer DNL of 0.32 % of trip per unit, always inside the fine
DAC's 2-unit range, and monotonicity is kept by thermometer coding.

*Computed by hand_calc.py:* span 28.8 %, fine LSB 1.5 mV / 0.05 %, σ 5.3 % of
the unit step, 11.4 % at −4σ, 9.3 % needed. Worked in the text: 22.7 %,
34.9 %, the DNL 0.32 %.

<a id="H6"></a>
## H6 Trip accuracy after trim

The trim is found on each die at 27 °C and VDD = 3.000 V (production
`tm_trim`, or the Monte Carlo bench). The dominant errors (ΔV_BE mismatch, HBT
I_S process) are PTAT, and the trim current I_u·RT is a PTAT voltage set by a
resistor ratio, so the correction tracks over temperature. Remaining terms,
worst case over −40…125 °C:

| term | % |
|---|---|
| quantisation: the search stops one fine LSB or less below 3.000 V | 0.05 |
| bandgap curvature (first-order compensation over 165 K) | 0.25 |
| trim correction vs non-ideal ΔV_BE(T): up to 11 % correction × 1.7 % TC mismatch (kit ΔV_BE is 2.3 % above V_T ln 8 at 27 °C, 4 % at 125 °C) | 0.19 |
| base current drift (β 505…678) | 0.03 |
| **linear sum** | **0.52** |
| root-sum-square | 0.32 |

Spec `trip_accuracy`: **±0.75 %** — the linear sum plus 0.25 % for
second-order terms the hand analysis does not model (cascode Early effect,
second-stage offset, hysteresis-switch resistance, divider voltage coefficient).
The row's target ±0.5 % is expected at typical corners; commercial parts reach
±1 % (the row's target text). `trip_fall` = 3.000 V ± 0.75 % = 2.9775…3.0225 V.

*Computed by hand_calc.py:* every term of the table, the linear sum 0.52 %, the
rss 0.32 %, the budget 0.77 % (linear sum + 0.25 %). Worked in the text: the
kit ΔV_BE's 2.3 % and 4 % above V_T ln 8.

**Open: mismatch that the trim does not track (the Monte Carlo misses this
limit; it is on the unmet list).** The premise above, "the dominant errors are
PTAT, so the trim tracks", holds for the HBT and resistor mismatch but not for
mismatch in weak-inversion MOS devices. There a V_T offset gives
ε = ΔV_T·(g_m/I) on a PTAT current, with g_m/I = 1/(n·V_T) ∝ 1/T: an error
*current* constant over temperature. The 27 °C trim cancels it with PTAT
current, which leaves e·(1 − T/T0): −0.33·e at 125 °C, +0.22·e at −40 °C. The
unit cells are in weak inversion by design (σ 20 %, the fingerprint's source,
H15), and so is the DAC's reference diode. Terms (σ at 27 °C → σ of the
residual at 125 °C):

| term | σ e at 27 °C | σ at 125 °C |
|---|---|---|
| 8 unit cells on at mid code: √8 × 20 % × 1.6 % | 0.91 % | 0.30 % |
| DAC reference diode, 64 unit devices: A_VT/√(64·WL)·g_m/I = 1.0 mV × 25/V = 2.5 % of the 9 units on (14.4 %) | 0.36 % | 0.12 % |
| comparator PMOS mirror (H4, 0.26 % of the trip), taken as wholly constant-type | 0.26 % | 0.085 % |
| **rss** | | **0.33 %** |

Predicted over mismatch: the systematic linear sum 0.52 % plus 3σ = 1.00 % =
**1.51 %**, twice the limit. The process corners alone (no mismatch) read
−0.15…+0.24 % (*Simulated:* short campaign, row `trip_accuracy` at mos_tt
27 °C, mos_ss −40/27 °C, mos_ff 27/125 °C; the other corners and
temperatures are in the full campaign, `make`, not run on this design).
Meeting ±0.75 % over mismatch needs unit cells whose error tracks the trim (a few % σ in the trimming path while the fingerprint keeps
its 20 %), or a trim at two temperatures: the subject of a design issue, not of
a wider limit.

Evidence: mismatch-only dies in which one device family at a time keeps its
mismatch (the kit's per-instance `mm_ok` switch turns the others off), from a
first, uncommitted version of the experiment on an earlier design (before the
leakage match, the tilt and the two-phase trim search; *Simulated*, not
reproduced by a committed run): 4 seeds, the trip at the mid code at
−40/27/125 °C, and the drift after a trim estimated by removing the trim's own PTAT step (0.52 %/unit at 125 °C) for the code each die
would need. Estimated drift at 125 °C: unit cells σ ≈ 0.35 %, the rest of the
DAC ≈ 0.2 %, comparator MOS ≈ 0.12 %, bias MOS ≈ 0, HBTs and resistors ≈
0.05 % (they move the untrimmed trip by up to +8 % and are trimmed out over
temperature, as designed). `analysis/drift_families.py` (`make
drift-families`) is the committed form: it trims each die with the
controller's search instead of estimating; it has not been run yet. A die
trimmed by constant-type error needs a code away from the mid, and the trim's
PTAT step is 0.016 %/fine code at 125 °C, so the residual should correlate with
the trim code.

*Simulated:* the short campaign's Monte Carlo (`mc_die`, 20 dies, base seed 1,
each trimmed at 27 °C; per-die files `build/purse_sup3v3/work/mc_seed1/die*.json`,
merged in `build/purse_sup3v3/short/mc_trip.json`) reads −0.55…+0.70 % at
−40 °C (mean +0.07, σ 0.32 %), −0.06…0.00 % at 27 °C and −0.84…+1.05 % at
125 °C (mean +0.16, σ 0.47 %): the measured σ at 125 °C is 1.4 times the hand
estimate 0.33 %. The residual's correlation with the trim code is r = 0.32 at
125 °C and −0.28 at −40 °C (20 dies; weak). Two defects found on the way
were fixed, not budgeted: the HBT leakage (H3) and the trim search's DNL gap
(on the earlier RTL a die whose next unit cell exceeded one unit was left up
to about 0.9 % low at 27 °C — *Simulated*, not reproduced by a committed run;
the controller now searches the cell count, then the fine code over its full
two-unit range).

*Computed by hand_calc.py:* the residual factor 0.33 at 125 °C, every σ of the
table and their rss 0.33 %, the predicted 1.51 %. Worked in the text: +0.22·e
at −40 °C, the reference diode's 1.0 mV × 25/V = 2.5 %, the mirror's 0.26 % of
the trip, 0.52 %/unit and 0.016 %/fine code (1.6 % × (T/T0 − 1) at 125 °C).

<a id="H7"></a>
## H7 Hysteresis

At both trips `vs` = V_S(trip), so the current in RT is the same, I_top =
(V_fall − V_S)/RT; adding RH raises the trip by **V_hyst = RH·(V_fall − V_S)/RT**.
For 3 % (90 mV): **RH = 256 kΩ**. A die whose V_S is off by δ is trimmed back to
3.000 V, so V_hyst moves by δ/(V_fall − V_S): σ = 0.73 %, 4.5σ = 3.0 mV; RH/RT
matching (same material, RH 200 µm²) ≈ 0.5 %; switch on-resistance
(< 5 kΩ vs 256 kΩ) < 2 %. Spec `hysteresis`: **80…100 mV** (±11 %), `trip_rise` =
trip_fall + hysteresis: 3.0575…3.1225 V.

*Computed by hand_calc.py:* RH, the nominal 90 mV, σ 0.73 %, 4.5σ = 3.0 mV.
Worked in the text: the RH/RT matching and switch terms.

<a id="H8"></a>
## H8 Current budget (3.3 V, 27 °C)

| branch | nA |
|---|---|
| divider incl. trim sink at mid code ((3.3 − 0.997)/6 MΩ) | 384 |
| bandgap comparator ((V_S − V_BE)/R2) | 272 |
| PTAT bias generator, 2 × 50 nA | 100 |
| second stage (MNS 0.5/25 µm, revised from 0.5/100 µm for speed, H11) + glitch filter | 120 |
| cascode gate bias and distribution | 50 |
| power-on / rst_n hold path | 50 |
| vddl follower bias | 50 |
| controller leakage (~150 flip-flops × 0.47 nA + gates) | 100 |
| **static total** | **1126** |
| oscillator (only during stretch and enrolment) | 100 |
| logic switching (50 pF·1.2 V·40 kHz·0.1, drawn from 3.3 V) | 240 |

Spec `iq_3v3`: typ 1.0, **max 1.5 µA** (50 % allowance on the analog estimate);
`iq_3v6`: the divider and comparator grow with VDD (+10 %) → max 1.7 µA;
`iq_run_3v3`: 1.13 + 0.1 + 0.24 = 1.47 µA → max 2.0 µA (the row's target). At
mos_ff/125 °C rhigh falls 20 % (+25 % analog current) and standard-cell
leakage rises ~14× (liberty slow/125 °C is 5×; fast at 125 °C is not
characterised, estimated 3× more) → 1.3 µA analog + 1.4 µA logic ≈ 2.7 µA.
The spec's mos_ff limits (`corner_limits`, with this reason) are capped at
twice the row limit: 3.0 / 3.4 / 4.0 µA for `iq_3v3` / `iq_3v6` /
`iq_run_3v3`.

*Computed by hand_calc.py:* every branch of the table and the static total,
the oscillator and logic-switching currents, V_S at 3.3 V. Worked in the text:
1.47 µA and the mos_ff estimate.

*Simulated:* the controller's leakage is ten to seventy times this budget's line. Summed cell
by cell from the hardened netlist with the kit's standard-cell SPICE (`purse.stdcell_leak`,
`docs/benches.md` "The controller in the Iq rows"), every cell in its worst state, at 1.2 V:
2.14 µA at mos_tt 27 °C (least state 1.98), 0.325 µA at mos_ss −40 °C and 93.9 µA at mos_ff
125 °C (least 50.1), against the budget's 100 nA and its 1.4 µA estimate at mos_ff. The budget
counted ~150 flip-flops at the typical Liberty figure; the netlist holds 325 flip-flops and
2,297 + 430 decap cells (1.71 µA of MOS-capacitor leakage at mos_tt), and at 125 °C on the
fast corner a flip-flop leaks 59–95 nA, not 2.4. With that load on vddl the full-block bench
reads `iq_3v3` 2.73 µA at mos_tt, 1.13 µA at mos_ss and 75.5 µA at mos_ff (one-off runs of
`python -m purse.bench_full`, 21 Dec); without it, 1.26, 0.91 and 2.24 µA, the analog estimate
above. The rows miss at mos_tt and mos_ff (unmet list, the Iq issue); vddl's follower
bias (50 nA here) does not hold vddl under the mos_ff load (0.95 V).

<a id="H9"></a>
## H9 Worst-case HBT V_CE

The cascode gates are held at V_S + V_GS(diode), so the collectors sit at
≈ V_S and V_CE = V_BE + I·R1 ≤ 0.71 + 0.055 = **0.75 V** at −40 °C, independent of
VDD up to 3.6 V (the cascodes and mirror take the rest). The PTAT generator's
HBTs are diode-connected or cascoded the same way. During a 10 µs ramp the
cascode gate node (≈ 0.2 pF) is driven through the diode from the PTAT
generator, and `vs` follows VDD through R_th·C_vs ≈ 2.4 MΩ × 0.5 pF = 1.2 µs:
the collector can lag the base by at most the ramp's V/µs × the node time
constant difference, ≈ 0.36 V/µs × 1 µs ≈ 0.35 V → worst ≈ 1.1 V. Spec
`vce_max`: typ 0.8, **max 1.2 V** (the specification's limit, 0.4 V below
BV_CEO).

*Computed by hand_calc.py:* V_CE = 0.75 V at −40 °C. Worked in the text: the
ramp lag (1.2 µs, 0.35 V, 1.1 V).

*Simulated:* the short campaign's `vce_max` reads 0.44…0.83 V over every
bench, corner and Monte Carlo die; the highest, 0.831 V, is Q2 of the
comparator at mos_ss −40 °C on the 10 µs ramp (`full_mos_ss.json`).
Over the full form's corners (all five MOS corners at −40, 27 and 125 °C, 60 dies,
the recorded `make` of 177e921, 21 Dec, `tests/fixtures/full_form`; every npn13G2 of every
bench): the DC trip benches read at most 0.8186 V (mos_fs; one-off operating points of
19 Dec place it at `xbg.xq1`, −40 °C, in the enrolment's full-pedestal state balancing at
VDD 3.89 V, above the specified 3.6 V), the full-block transients at most 0.8311 V
(`xbg.xq2a`, mos_ss −40 °C, the 10 µs ramp, 17.17 µs in, VDD 3.6 V), the co-simulations at
most 0.8126 V (`xbias.xq2a`, mos_ss −40 °C, the start-up with the controller; the supply
benches 0.812 V), the oscillator bench 0.7729 V, the 60 dies 0.7787 V (die 52), the
enrolments 0.6961 V. The lag estimate (≈ 1.1 V)
bounds them all by 0.27 V; the 1.134 V an earlier full-form run printed at
mos_sf 125 °C was a ramp's first step from a state that is not a solution
(`docs/benches.md`, DC trip bench).

<a id="H10"></a>
## H10 Ramp-rate limits

Fast: on a 10 µs rise the reference must start (PTAT generator start-up
≈ 1 µs at 50 nA into 0.5 pF… plus mirror settling) and `rst_n` must stay low.
The hold NMOS's gate follows VDD through the always-on PMOS; `rst_n` is released
only by the controller after its 200 ms stretch, which cannot have elapsed, so
fast ramps cannot release early: the risk is V_CE (H9) and a mis-started
comparator reporting "good" while vddl and the controller are still in reset —
harmless since release needs the stretch. Bound: ramps faster than
~3 µs stress V_CE beyond H9's margin → spec `ramp_rise_fast` max 10 µs (typ 3).
Slow: a 100 ms ramp is quasi-static (all node time constants < 10 µs); the
only risk is chatter at the trip, removed by the 90 mV hysteresis and the
stretch restart → spec `ramp_rise_slow` min 100 ms (the specification's
range).

*Computed by hand_calc.py:* none; the bounds here are worked in the text.

<a id="H11"></a>
## H11 Glitch filter

A dip to 5 % below the falling trip (2.85 V) overdrives `vs` by 45 mV. The
brown-out delay of the comparator is set by how fast the first-stage node n1 is
slewed by the Brokaw pair's current imbalance (≈ 40 nA at 45 mV) into its
capacitance (≈ 0.1 pF: mirror drain, cascode, CN1 9 µm², the 1/2 µm M4 gate)
through ≈ 1.2 V, **≈ 3 µs**, plus the second stage (MNS sink 0.5/25 µm into
o1 and the inverter), ≈ 4 µs (*Simulated* with the comparator's step deck of
commit a045f62, not reproduced by a committed run): **≈ 7 µs**. The filter is a
current-starved integrator: a 60 nA PTAT current charges C_F = 0.45 pF (cmim
13 × 23 µm) through ΔV = 0.5 V before the brown-out reaches the controller:
**t_F = C·ΔV/I = 3.75 µs**. Caught dip width ≈ t_F + delay ≈ **11 µs**.
Spread: PTAT/rhigh current ±30 % over temperature and corners, cmim ±10 %,
threshold ±15 %, comparator delay ×1.6 at mos_ss −40 °C → 6…20 µs. Spec
`glitch_filter_time`: **2…20 µs** (the specification's window), typ 8 µs.

Revision (design, not a spec change): the first design assumed the
comparator answers in ≈ 1 µs; the benches measured a brown-out delay of 68 µs
(tt) and 111 µs (mos_ss, −40 °C) for a 45 mV step at `vs` (*Simulated* on
that first design, not reproduced by a committed run), because M4 was a
2/20 µm PMOS (40 µm² of gate plus its Miller capacitance on n1), CN1 was
25 µm², and the second stage sank only a few nA (MNS 0.5/100 µm) into a
100 µm² hold-down cap. M4 is now 1/2 µm, CN1 9 µm², MNS 0.5/25 µm (+70 nA
static), XCO1 25 µm², the first buffer PMOS 0.5/2 µm: 6.5 µs tt, 10.8 µs
mos_ss −40 °C, 5.7 µs mos_ff 125 °C (`vs` step on the comparator alone;
*Simulated* with a one-off deck on the design of commit a045f62, before the
leakage match; not reproduced by a committed run). C_F went from 1 pF to
0.45 pF so that delay + filter stays inside 20 µs at mos_ss. No committed bench
measures the brown-out delay or `glitch_filter_time` yet (the row is on the
unmet list).

*Computed by hand_calc.py:* t_F = 3.75 µs, the comparator delay 7 µs (the n1
slew's 3 µs computed, the second stage's 4 µs the simulated figure above,
quoted in the script), the caught width 10.75 µs. Worked in the text: the
6…20 µs spread.

<a id="H12"></a>
## H12 Lowest VDD with reset held

`rst_n` is pulled down by a wide sg13_hv NMOS (W/L = 20/1 µm) whose gate follows
VDD through an always-on long PMOS while nothing is released. With a 1 MΩ
pull-up load the NMOS must sink (VDD − 0.2·VDD)/1 MΩ ≈ 0.5 µA at VDD = 0.6 V:
at V_GS = V_DD ≈ V_TN (0.56 V tt, 0.61 V ss at 27 °C, kit facts H1; ≈ +0.1 V
at −40 °C, an estimate) a 20/1 device gives ≈ 1 µA in moderate inversion. Spec
`vdd_rst_hold`: typ 0.6 V, **max 0.8 V** (ss at −40 °C: V_TN ≈ 0.7 V plus the
overdrive for 0.5 µA).

*Computed by hand_calc.py:* none; worked in the text.

*Simulated:* the short campaign's `vdd_rst_hold` (`full_<corner>.json`): the
slow ramp with 1 MΩ pull-up reads 0.54 V at mos_tt (27 °C) and 0.719 V at
mos_ss (−40 °C); at mos_ss the 10 µs ramp without load reads 0.896 V, above
the limit (on the unmet list).

<a id="H13"></a>
## H13 Timebase and reset stretch

f = 1/(k·R_osc·C_osc) with rppd (±10 % res_bcs/wcs, +2 % over −40…125 °C)
and cmim (≈ ±5 % cap_bcs/wcs), comparator delays ~5 % of the period: ±20 %
worst case. 40 kHz nominal; 8000 periods → **200 ms**. Spec `reset_stretch`:
140…280 ms (±30 %, the usual 140/200/280 ms supervisor window; covers ±20 %).

Spec `osc_period` holds the period itself between the values that keep 8000
periods inside that window: 140 ms / 8000 = **17.5 µs** and 280 ms / 8000 =
**35 µs** (typ 25 µs). Supply: I cancels in R·C and vddl does not enter; VDD
reaches the period only through the comparator and reset delays (~5 % of it),
which scale with 1/I_bias, and I_bias moves ~3 %/V with VDD through the
output conductance of the 20 µm mirrors: 0.05 × 3 %/V × 0.3 V ≈ **0.05 %**
from 3.3 V to 3.6 V. Spec `osc_period_vdd`: typ 0.1 %, max 0.5 %.

*Computed by hand_calc.py:* f_osc 40 kHz, the period 25 µs, the 200 ms
stretch, the period limits 17.5 / 35 µs and the 0.045 % supply shift. Worked
in the text: the ±20 % spread. *Simulated:* the oscillator bench (`python -m
purse.bench_osc`, run by `make benches-short`: `osc_<corner>.json`) reads
25.63 µs at mos_tt 27 °C, 32.05 µs at mos_ss −40 °C (+25 %) and 20.28 µs at
mos_ff 125 °C (−21 %), each within 0.03 % over VDD 3.1…3.6 V: the corners
spread the period by more than the ±20 % above (the comparator and reset
delays, ~2 % of the period at mos_tt, grow at mos_ss −40 °C with the lower
PTAT bias), and every corner stays inside the stretch window (8000 periods:
162…256 ms).

<a id="H14"></a>
## H14 Calibration (enrolment) time

Four groups × (4 pedestal decisions + 4 units × 6 SAR decisions) = 112
decisions (two groups of eight in the first design: 104). Each decision waits 16 clock periods (400 µs) plus one period for
the synchroniser that samples the comparator: `vs` settles with
R_th·C_vs = 1.2 µs, and the comparator's high-impedance node resolves a half-LSB
(0.3 mV at `vs`, ≈ 0.06 nA of differential current) into 100 fF in ≈ 0.5 V·100 fF /
0.06 nA... ≈ 0.8 ms in the worst case at the first stage alone; the second stage's
gain (×20) brings it to ≈ 40 µs. 112 × 17 × 25 µs = **47.6 ms**; with the slow
clock (−30 %) 68 ms. Spec `enrol_time`: typ 44, **max 100 ms** (must fit the
140 ms minimum stretch it runs inside).

*Computed by hand_calc.py:* 112 decisions, 47.6 ms. Worked in the text: the
settling estimates (0.8 ms, 40 µs) and 68 ms. The settling of a decision near
balance, measured in the enrolment at transistor level (below): 1 and 4 of the
112 decisions of two dies saw `cmp` change after its sample. *Simulated:* the noise
bench's open-loop pole VDD → n1 is 469–880 Hz over mos_ss/tt/ff (short
campaign, 27 °C, trimmed code; `noise_f3db_Hz` in `dc_<corner>.json`), a time
constant of 180–340 µs, of the order of the 400 µs a decision is given.

**Reach of the calibration loop.** A DAC state of N units trips at
V(N) = V_fall + (N − 9)·48 mV·T/T0 (H3, hysteresis switch in its rail-good
state as during enrolment; every unit is PTAT and the trimmed trip has zero
TC at mid code). The balance at a supply VDD therefore needs
N* = 9 + (VDD − 3.000 V)/(48 mV·T/T0) units, and the die spread of the
balance is the untrimmed σ of H4 (1.90 % = 1.19 units): from **6.3 units**
at 3.0575 V (`trip_rise` min), 125 °C, −3σ to **28.7 units** at 3.6 V,
−40 °C, +3σ, a ratio of 4.5. A pedestal search over j = 0…j_max cells at
fine 48 (1.5 units) with one unit of margin at each end (1 ≤ j ≤ j_max − 1)
brackets 2.5 … j_max + 0.5 units. The first design (two groups of eight,
j_max = 8, trim scale) bracketed 2.5 … 9.5 units, **2.688 … 3.024 V**:
entirely below the supplies an enrolment runs at, so every trial read
cmp = 1, every die the same ID. Its ratio (3.8) is also below the 4.5 the
range needs, so no scale alone would have done.

The design: four groups of four, each on a pedestal of up to 12 units of the
other groups (2.5 … 12.5 units, ratio 5), and every unit and fine current
scaled by K during enrolment, by switching 9 of the 16 strings of each
reference diode off (`cal_n`): K = 16/7 = 2.29. The window of K that
brackets 6.3 … 28.7 units is 28.7/12.5 … 6.3/2.5 = 2.29 … 2.54; 16/7 sits
at its low edge, so the one corner that meets both extremes (3.6 V, −40 °C
and +3σ together) has no unit to spare, every other case at least a part of
one. The reach is then V(2.5 K) … V(13.5 K) = **2.842 … 4.049 V** at 27 °C
(3.815 V high end at −40 °C, 2.791 V low end at 125 °C). The
differential measurement is kept: pedestal, VDD, K and the comparator's
threshold are common to the four cells of a group, and the codes are
relative to the group mean. Spec rows `enrol_vdd_range_lo` (max 3.0575 V) and
`enrol_vdd_range_hi` (min 3.6 V) hold the two ends, measured by the DC trip
bench at each corner and, at 27 °C, on each Monte Carlo die (20 dies of base
seed 1: low ends 2.726 … 2.934 V, high ends 3.872 … 4.451 V, each the worst of
its die's four groups; short campaign). Decisions: 4 × (4 + 4 × 6) = 112, 112 × 17 × 25 µs =
**47.6 ms**.

*Computed by hand_calc.py:* the balance's die σ 1.19 units, 6.3 and 28.7
units, the first design's ends 2.688 / 3.024 V, K, its window 2.29 … 2.54,
the reach 2.842 / 4.049 V and its ends at −40 and 125 °C, 112 decisions and
47.6 ms. Worked in the text: the ratios 4.5, 3.8 and 5.

**Agreement of a co-simulated enrolment with the DC method, and over the
supply** (`enrol_code_diff`, `enrol_code_vdd`). The DC method decides each DAC
state on the settled comparator (an operating point: the state's falling trip
below VDD reads cmp = 1); the co-simulated enrolment decides on the comparator
16 periods (400 µs at 40 kHz) after the state was applied, against the
comparator's open-loop pole of 180–340 µs (above). A state within a fraction
of a fine LSB of the balance can leave the comparator short of its threshold
when it is sampled, on the side of the previous decision, so that one decision
differs and the search's f_k moves by one LSB. A code is
c_k = ⌊(Σf − 4·f_k + 4)/8⌋ (the controller's header): when every f of a group
is within ±1 of the DC method's, Σf − 4·f_k moves by at most 3 + 4 = 7 < 8, so
each code moves by at most one, and **1 LSB** is the limit of
`enrol_code_diff`. Over the supply, f_k = (I* − I_ped(j) − I_k)/I_LSB, where
the balance I* and the pedestal j follow VDD (the reach above) while the
group's other terms are common, so c_k ≈ (I_k − Ī)/(2·I_LSB) holds the cell's
own mismatch, not VDD: the codes at 3.15 and 3.6 V equal those at 3.3 V to
within the same **1 LSB** (`enrol_code_vdd`). A cell whose search ends at a
rail (f_k = 0 or 63) is outside this: its f_k is clipped, so its code follows
the three other cells of its group as they move with the pedestal. The DC
method runs on the core alone: ngspice draws each instance's mismatch in the
order it expands the instances, and the core is the analog top's first
instance, so the core alone draws the same values for the core's devices
(held by the enrolment bench on one state of die 0: the analog top and the
core alone trip 0.41 mV apart, the next die 196 mV away; short campaign,
`enrol_same_s1_d000.json`).

*Worked in the text:* 7 < 8 and the two 1 LSB limits. *Simulated:* the
enrolment bench (`blocks/purse_sup3v3/bench/enrol/enrol.py`, short campaign,
base seed 1; docs/benches.md, "Enrolment at transistor level").

<a id="H15"></a>
## H15 Fingerprint length and code distribution

16 units × 5-bit code = **80 bits**, as in the paper (80 bits of 5-bit codes,
its Table II). Unit cell: sg13_hv NMOS 0.5/1.5 µm in weak inversion:
σ(I)/I = A_VT/√(WL)·gm/I = 7 mV·µm/0.87 µm × 25 = **20 %**. Code LSB = I_u/16 →
σ_code = **3.2 LSB** (the paper's codes: P(0) = 10.8 % in its Table IV →
σ ≈ 3.7 LSB); the enrolment's scale K (H14) leaves it unchanged (the LSB is
I_u/16 of the scaled unit, and a weak-inversion current's relative mismatch
does not depend on its level). ±15 saturation = ±4.6σ. The modified Gray
table is designed for this Gaussian after the subtraction of a group mean of
eight, σ·√(7/8) = 3.0 LSB; with groups of four (H14) it is σ·√(3/4) =
2.8 LSB, where the table's bits are one with probability 0.47 … 0.53
(0.49 … 0.51 at 3.0 LSB), so the table is kept.

*Computed by hand_calc.py:* the unit-cell σ 20 %, σ_code 3.2 LSB, 3.0 and
2.8 LSB after a group mean of eight and of four, the table's bit
probabilities 0.47 … 0.53 at 2.8 LSB. Worked in the
text: 3.7 LSB from the paper's P(0), ±4.6σ.

<a id="H16"></a>
## H16 Noise, repeat-read error and Hamming distances

White noise density at `vs` (27 °C): divider R_th 186, HBT shot noise through
G 343, R1 thermal through G 501, R2 155, PMOS mirror 391 nV/√Hz → **0.76 µV/√Hz**.
The comparator's dominant pole is set to 2 kHz in calibration mode; noise
bandwidth π/2 × 2 kHz → **43 µV rms at `vs`** (144 µV referred to VDD,
× 3.000/0.893). This hand figure is replaced by the `.noise` analysis of the
comparison node (`docs/benches.md`, "Noise at the comparison point"), which is
to size the `trnoise` of the repeat-read bench (rms = the integrated `.noise`
output, tstep ≤ 1/(2·noise bandwidth)); that bench is not built yet (unmet
list, `repeat_read_trnoise`). *Simulated:* the short campaign's noise bench
at mos_tt, 27 °C, trimmed code 578 reads 340 µV rms VDD-referred (1 Hz …
974 Hz, open-loop pole 620 Hz; `noise_vin_rms` in `dc_mos_tt.json`, the
datasheet's noise table): 2.4 times this estimate, mostly 1/f noise, which the
white-noise figure leaves out (`docs/benches.md`).

Code LSB at `vs` = I_u/16 · R_th = 1.04 mV → σ_n/LSB = 0.041. For a quantiser
whose thresholds fall uniformly relative to the true value, the probability
that two reads differ is ≈ 4·(σ_n/LSB)·∫Q(1−Q) = 1.13·σ_n/LSB = **4.6 %** per
code; a step of the generated modified Gray table (`blocks/purse_sup3v3/rtl/mgray_table.json`)
flips 1.25 bits on average, weighted by how often noise crosses each step (of
its four HD-2 steps, (−1,0) and (1,2) sit where the codes are densest, (10,11)
and (13,14) in the tails; the generator trades them against bit balance) → **repeat-read HD ≈ 4.6 % × 1.25 / 5 = 1.15 %** (1/f noise, which this
white-noise figure leaves out, is what the `.noise` bench adds). Spec `hd_repeat`: typ 1.5, **max 2.0 %**
(the paper's Table II, modified Gray: 1.91 %). Plain binary flips up to 5 bits across 0 ↔ −1, ≈ 3× worse: it
must fail this row.

Inter-die: with unbiased independent bits, the mean pairwise HD is an unbiased
estimate of 50 %; over 20 dies and 80 bits its standard deviation is
0.707/(N·√80) = 0.40 %. The modified Gray code's residual bias (per-bit
probabilities 0.45…0.55) lowers it by 2·Σ(p − 0.5)²/80 < 0.5 %. Spec `hd_inter`:
**47…53 %** (the row's target 50 ± 3 %; the paper's Table II: 50.42 %). Plain
Gray codes put middle bits at 0.97/0.30 (the paper, section IV-B-1: inter-die
HD 39.53 %), so they fail this row.

Per-bit bias over N = 20 dies: binomial σ = √(0.25/20) = 0.112; the largest of
80 bits at 99 % confidence lies within 3.84σ = ±0.43 of the design bias (≤ 0.05):
spec `bit_bias` **0.05…0.95**. It catches a stuck bit (a shorted or open unit
cell saturates its code at ±15 on every die: its 5 bits are constant), not the
fine structure, which the entropy metrics (Ĥd,c, Ĥp,c) and the 60-die run in
`make` are to report beside the paper's 0.48…0.56 (section IV-B-2); no die is
enrolled at transistor level yet (unmet list).

*Computed by hand_calc.py:* the five noise densities and their sum 0.76 µV/√Hz,
43 µV rms, the code LSB 1.04 mV, σ_n/LSB 0.041, P = 4.6 %, 1.25 bits per step,
repeat-read HD 1.15 %, the inter-die standard deviation 0.40 %, the binomial σ
0.112 and the 99 % band ±0.43. Worked in the text: 144 µV at VDD, the binary
code's ×3, the residual-bias bound.
