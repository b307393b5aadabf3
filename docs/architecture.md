# purse_sup3v3 — architecture

purse_sup3v3 supervises a 3.3 V rail (power-on reset, brown-out, trimmed trip
point) and gives each chip an identity: the mismatch of the 16 unit cells of its
own trim DAC, measured by the block's calibration loop, encoded with a modified
Gray code: the weak-PUF method of Herkle, Becker, Ortmanns, "Exploiting Weak
PUFs from Data Converter Non-Linearity — E.g. A multibit CT ΔΣ Modulator"
(unit-element mismatch measured by the converter's own correction loop, section
III-B; the customized Gray code, section IV-B-2 and Table IV), called "the
paper" below. Numbers quoted here are design values and hand-analysis figures
from `docs/hand_analysis.md` (sections H1…H16; computed by
`analysis/hand_calc.py` where that document says so); limits are in
`spec/purse_sup3v3.yaml`. Measured figures are in the datasheet
(`docs/purse_sup3v3_datasheet.md`) and `docs/benches.md`, each with its run.

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| `vdd` | supply | 3.3 V | the monitored rail; also the block's only supply |
| `vss` | ground | | |
| `rst_n` | out | vdd | reset, active low, push-pull; held low from VDD ≈ 0.6 V |
| `tm_trim` | in | vdd | production test: run the trim search at VDD = 3.000 V |
| `scs_n`, `sclk`, `sdi` | in | vdd | serial port (select, clock, data): shift in a stored trim code, shift out trim code and ID |
| `sdo` | out | vdd | serial data out |
| `id_valid` | out | vdd | the 80-bit ID has been enrolled since power-up |

The 11-bit trim code (4+1-bit thermometer count 0…16, 6-bit fine) lives in the
controller's trim store; the host chip keeps it in its own non-volatile memory
and writes it after power-up (or the block runs on the code found by
`tm_trim`). The block needs no clock and no second supply.

## Block diagram and signal flow

```
 vdd ──┬───────────────┬──────────────────┬───────────────┬───────────────────┐
       │               │                  │               │                   │
      RT 6.0M      PTAT bias gen     vddl regulator   HV output stage     level shifters
       │          (Q3:1, Q4:8x1,     (hv nmos follower   (rst_n push-pull,   (vdd <-> vddl)
      RH 256k      Rgen, hv mirrors,  from HBT-diode     hold NMOS with
   hyst switch     start-up)          stack, ~1.2 V)     gate pulled to vdd)
       │  vs             │ Ibias (PTAT)     │ vddl              ▲ rst_rel
       ├──────────┐      ├──────────────────┼─────────┐         │
      RB 3.2M     │      │                  │         │   ┌─────┴──────────────────┐
       │          │   ┌──┴───────────┐      │         │   │ controller (Verilog,   │
      vss         │   │ trim DAC:    │      │         └──▶│ kit std cells, vddl):  │
                  ├───┤ 16 unit sinks│◀─────┼─────────────┤ reset stretch, seq.,   │
                  │   │ (thermometer)│  T[15:0], F[5:0]   │ trim store, mod. Gray, │
                  │   │ + 6-bit fine │      │             │ ID readout             │
                  │   │ + dummies    │      │             └─▲────────▲─────────────┘
                  │   └──────────────┘      │               │ good_f │ clk 40 kHz
            ┌─────┴───────────────┐   ┌─────┴──────┐   ┌────┴────┐  │
            │ bandgap comparator  │──▶│ 2nd stage  │──▶│ glitch  │  │
            │ Q1:1, Q2:8x1 (HBT), │   │ (vddl)     │   │ filter  │  │
            │ R1, R2, hv cascodes │   └────────────┘   │ ~8 us   │  │
            │ hv pmos mirror      │                    └─────────┘  │
            └─────────────────────┘                      RC timebase (rppd, cmim) ┘
```

1. **Rail sensing.** A resistor divider of `rhigh` (RT = 6.0 MΩ,
   RH = 256 kΩ in series with RT, RB = 3.2 MΩ) maps VDD to the sense node `vs`
   (0.89 V at the falling trip of 3.000 V). All divider and reference resistors are the same
   material, so only ratios enter the trip point (rhigh's −2200 ppm/K cancels).
2. **Trip reference: a bandgap comparator** (Brokaw cell): npn13G2 Q1 (one
   unit) and Q2 (eight separate unit HBTs in parallel, the classic 3×3 centroid
   with Q1 in the middle and dummies around), bases on `vs`, R1 = 550 kΩ in Q2's
   emitter, R2 = 1.38 MΩ from the joined emitters to ground. Seven off HBTs
   (base = emitter) in the array's ring share Q1's collector, so both sides carry
   eight collector leakages; the PTAT generator's pair has the same match
   (H3). An sg13_hv PMOS mirror compares the collector currents; they are equal exactly when
   `vs` = V_S(trip) = V_BE1 + (2R2/R1)·ΔV_BE ≈ 0.89 V (H2): the ΔV_BE/R2 loop
   supplies part of the PTAT voltage and the trim DAC's PTAT current in RT the
   rest, so that the *trip* has zero temperature coefficient at mid code (H3). The comparator *is* the reference: no separate
   reference voltage, op-amp or buffer is needed, which is what makes a sub-2 µA
   budget possible. sg13_hv NMOS cascodes sit between the HBT collectors and the
   mirror; their gates are held one V_GS above `vs`, so each HBT collector sits
   near its base and V_CE ≈ V_BE + ΔV_BE ≤ 0.8 V at any VDD up to 3.6 V and during
   ramps (H9). The HBTs never see the rail.
3. **Hysteresis.** The filtered comparator output closes an hv NMOS switch
   across RH while the rail is good: the divider ratio is larger while the rail
   is low, so the rising trip is 90 mV (3 %) above the falling one (H7). The
   controller can force the switch (hysteresis off) during calibration.
4. **Trim DAC.** Sixteen identical unit current sinks (sg13_hv NMOS,
   W/L = 0.5/1.5 µm, I_u = 8 nA, weak inversion) plus a 6-bit binary fine DAC
   (LSB I_u/32) pull current out of `vs`. Each unit moves the trip by 1.6 %
   (48 mV), each fine LSB by 0.05 % (1.5 mV); the full span (0…18 units) is
   28.8 % (H5). The units are mirrored from the PTAT bias generator whose
   current is ΔV_BE/R_gen with R_gen of rhigh: the trip shift I·RT is then a PTAT
   voltage set by a resistor ratio — the same shape as the dominant error it
   corrects (an HBT I_S or ΔV_BE error is PTAT), so a trim at one temperature
   holds over −40…125 °C (H6). Thermometer (not binary) coding of the 16 units
   keeps every unit equal, which the fingerprint needs, and makes the trim
   monotonic whatever the unit mismatch. The 16 units, four spare units used as
   dummies and the fine DAC sit in a common-centroid array with a ring of
   dummies and a guard ring. Each unit's switch is an sg13_hv NMOS in the
   unit's *source*, driven directly from the controller's 1.2 V logic: on, it
   drops well under 1 mV, so the unit current does not depend on vddl (a
   switch in the drain path would set the unit's drain voltage from vddl, and
   with it the PTAT trim term). The reference diodes carry an always-on copy
   of the switch. Each reference diode (the units' and the fine DAC's) is 16
   parallel strings of four units; 9 of the 16 have their own source switch on
   the controller's `cal_n`, on except during enrolment, so that while the
   calibration loop runs every unit and fine current is 16/7 times its trim
   value (item 5).
5. **Calibration loop (fingerprint).** It reuses the trip comparator as the null
   detector and the fine trim DAC as the fine reference, at whatever VDD the
   chip runs (from the rising trip to 3.6 V). The balance then needs between
   about 6 and 29 units (H14: 3.0575 V at 125 °C to 3.6 V at −40 °C, ±3σ of
   the die spread); the first design (two groups of eight, a pedestal of at
   most 8 units) bracketed it only between 2.69 and 3.02 V, so every die read
   the same ID. Now the controller holds `cal_n` low while it measures: the
   reference diodes run on 7 of their 16 strings and every unit and fine
   current is 16/7 times larger; and the 16 units form four groups of four,
   each measured on a pedestal of up to 12 units of the other groups. To
   measure group g, the sequencer first finds a pedestal of j units (binary
   search over 0…12, 4 decisions) that brings `vs` near its trip value with
   the fine DAC at 48; then, for each unit k of group g, it switches on
   pedestal + unit k and finds by 6-bit SAR the fine code f_k at which the
   comparator flips. The pedestal, VDD, the scale and the comparator's
   threshold are common to the four measurements, so c_k = f̄_g − f_k (halved
   and rounded to the LSB I_u/16, saturated to ±15) is unit k's current error
   relative to its group mean, independent of VDD to first order. The search
   brackets the balance from 2.82 to 4.14 V at mos_tt, 27 °C, and on each of
   the 20 Monte Carlo dies of the short campaign at least from 2.934 V to
   3.872 V at 27 °C (rows `enrol_vdd_range_lo`/`_hi`). A search that ends at j = 0 or 12, or more
   than one saturated cell, clears `id_ok` in the serial frame: the ID is then
   not a fingerprint. 112 decisions in all; 16 clock periods each (400 µs,
   plus one synchroniser period) → 48 ms (H14). A decision within a fraction
   of an LSB of the balance does not always settle in 400 µs (the
   comparator's open-loop time constant is of the same order, H14): in the
   enrolments of two Monte Carlo dies at transistor level 1 and 4 of their
   112 decisions saw `cmp` change in the period after it was sampled, and
   their codes agree with the same dies' codes found by operating points
   (settled decisions) to within one LSB (rows `enrol_code_diff`,
   `enrol_code_vdd`; docs/benches.md, "Enrolment at transistor level"). The glitch filter and hysteresis are bypassed during the
   measurement, and reset is held asserted throughout, so the block
   never runs unsupervised.
6. **Encoding and ID.** Each 5-bit signed code c_k ∈ [−15, 15] is mapped by a
   modified Gray code: Gray codewords permuted so that each bit is one in about
   half of the dies under the predicted Gaussian of the codes (σ ≈ 3.2 LSB,
   H15), neighbours differing in one bit except a few in two (the paper's
   construction, section IV-B-2). 16 × 5 = 80 bits. The table is generated by
   a script and included in the RTL.
7. **Timebase.** A relaxation oscillator in the vddl domain: a current
   I = V_x/R_osc (rppd, TC +150…+200 ppm/K) charges a cmim capacitor to a
   threshold proportional to the same V_x, so f ≈ 1/(k·R·C) is independent of the
   supply and of V_x; 40 kHz typical. It runs only while the stretch or the
   enrolment runs (H13).
8. **Power-on path.** The `rst_n` pull-down is a wide sg13_hv NMOS whose gate is
   pulled to VDD by an always-on long PMOS and released only by the
   controller's level-shifted `rst_rel`. Below the point where any logic works,
   that gate follows VDD and the NMOS holds `rst_n` low from VDD ≈ V_TN ≈ 0.6 V
   (H12). A vddl power-good detector keeps the controller in reset until vddl is
   valid.
9. **Controller and its supply.** Synthesizable Verilog, hardened with the
   kit's 1.2 V standard cells, powered from `vddl`, an internal ≈1.2 V rail made
   by an sg13_hv NMOS source follower whose gate sits on a stack of HBT/MOS
   diodes biased from the PTAT generator. It does: asynchronous reset assertion
   on the filtered brown-out, the 8000-period reset stretch (200 ms), the
   calibration sequencer, the trim store (serial load or trim search), the
   modified Gray encoder and the serial ID readout. Clock-less when idle.
10. **Readout.** `scs_n`/`sclk`/`sdi`/`sdo`: a 93-bit frame {id_valid, id_ok,
    11 trim bits, 80 ID bits} shifted out MSB first, clocked by the host; a
    12-bit write (command bit 1 + 11 trim bits) stores a trim code. The protocol
    is in the header of `blocks/purse_sup3v3/rtl/purse_sup3v3_ctrl.v`;
    `id_valid` tells when the enrolment has ended, `id_ok` whether its ID is a
    measurement (0: a pedestal search at a limit or more than one saturated
    cell; the ID is then not a fingerprint).

## Choices and the alternatives rejected

| choice | rejected alternative | why |
|---|---|---|
| bandgap comparator (Brokaw) on the divided rail | bandgap reference + separate comparator | a reference needs an amplifier and a buffer, each with its own offset and current; the comparator cell is one branch pair at 100 nA each and has a single offset (ΔV_BE) to trim |
| 7 off HBTs on the single side's collector of each 1:8 pair | leakage left unmatched | the 8-unit side lost 7 collector leakages: ΔV_BE rose above PTAT above 100 °C and with it the trimmed trip at 125 °C (H3) |
| 1:8 ratio, 8 separate unit HBTs in a 3×3 centroid | one Nx=8 device; ratio 24 | 3×3 gives the centroid; separate units average gradients; the kit's npn13G2 mismatch is a fixed 10 % area σ *per instance, independent of Nx*, so 8 instances (σ/√8) model better than Nx=8 (H4) |
| sg13_hv NMOS cascodes with gate at vs + V_GS | collectors straight to the mirror | without them V_CE ≈ VDD − V_SG ≈ 2.8 V at 3.6 V, above BV_CEO = 1.6 V |
| rhigh everywhere | rppd | 1360 Ω/sq keeps 15 MΩ of resistors in ~0.02 mm²; ratios cancel its TC |
| current-sink trim DAC at vs (PTAT units) | tapped divider with a resistor mux | the fingerprint needs unit current cells whose mismatch the calibration loop measures, and the trim DAC provides them; a PTAT unit current corrects the PTAT error over temperature, which a constant step would not |
| 16 unit thermometer + 6-bit binary fine | 8-bit binary | equal units are the PUF cells; thermometer is monotonic whatever the mismatch |
| unit cell hv NMOS 0.5/1.5 µm in weak inversion (σ ≈ 20 %) | large, well-matched cells | the units must differ measurably (PUF); the trim is closed-loop, so at 27 °C unit mismatch only adds DNL (covered by the fine DAC's two-unit range). The price is over temperature: a weak-inversion offset is a constant error current that the PTAT trim cancels only at 27 °C, which keeps the Monte Carlo outside the ±0.75 % trip accuracy (H6, "Open"; on the unmet list) |
| trim search: cell count T by SAR at fine 0, then fine F (0…63) by SAR at T; store {T, F} | one SAR over a linear code 32·T + F, F < 32 | with a unit larger than one unit the linear code has a gap at the thermometer step; the two-phase search lands about one fine LSB or less below the target on every die (the short campaign's 20-die Monte Carlo, base seed 1: −0.055…−0.001 % at 27 °C, `docs/benches.md`) |
| reuse of the trip comparator and the fine DAC for calibration | a separate current comparator and reference | no added offset or area; the pedestal makes the measurement differential, so VDD and the threshold cancel |
| four groups of four, codes relative to the group mean, each group on a pedestal of up to 12 other units with every current 16/7 times larger while measuring | two groups of eight on a pedestal of up to 8 units at the trim scale (the first design); codes relative to one reference cell | the first design's search reached the balance only between 2.69 and 3.02 V, below every supply it runs at; a smaller group leaves a larger pedestal, and the scale stretches the search to 2.82…4.14 V (H14). A reference cell's own error would bias all 16 codes alike (correlated bits); a group mean averages it (over 4 cells the codes shrink by √(3/4) and each group's four codes sum to zero) |
| analog glitch filter (current-starved integrator, ≈8 µs) | digital filter in the controller | the 40 kHz clock (25 µs) cannot resolve a 2…20 µs window; a fast clock costs current |
| controller on internal vddl from standard cells | hand-drawn 3.3 V hv logic; a second 1.2 V supply pin | a few hundred flip-flops (the ID alone holds 80 bits) are impractical by hand; a second supply would make the reset depend on another rail; vddl costs ~50 nA |
| calibration at every power-up, inside the first stretch | once at test, stored | a weak PUF regenerates its key from the silicon; storing it would make it a stored secret |
| RC timebase with rppd and cmim | PTAT current into a cap with a V_BE threshold | that frequency moves ×0.6…×2.3 over temperature (rhigh TC and V_BE(T)); rppd·cmim moves ±2 % |
