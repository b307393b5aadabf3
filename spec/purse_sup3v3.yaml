# Specification table of purse_sup3v3 — the one file every check reads.
#
# Each row: description, unit, resolution (the smallest change of a measured value the
# benches resolve: a listed unmet figure that gets worse by more than this fails CI),
# min/typ/max (null = no limit on that side), conditions, required corners (must be
# measured), optional corners (accepted when measured), the hand-analysis section it
# comes from (docs/hand_analysis.md, anchor Hn), the row's target and the figure of
# Herkle, Becker, Ortmanns, "Exploiting Weak PUFs from Data Converter Non-Linearity"
# where one exists (for comparison, not pass marks), and `revised:` (null, or the
# written engineering reason of a change that eases no limit: a typ moved, a limit
# tightened). No limit is ever eased: tests/cases/spec_limits_held.yaml holds every
# limit as first committed or since tightened.
#
# corner_limits overrides a limit at one corner only, with its reason beside it.

block: purse_sup3v3
version: 1
hand_analysis: docs/hand_analysis.md

units: [V, mV, uA, us, ms, "%", bit, frac, LSB]

# Corners are named exactly as the kit names the MOS section; each binds the
# HBT, resistor and capacitor sections and the nominal temperature. Rows that
# sweep temperature say so in their conditions.
corners:
  mos_tt: {mos: mos_tt, hbt: hbt_typ, res: res_typ, cap: cap_typ, temp_C: 27,  role: typical}
  mos_ss: {mos: mos_ss, hbt: hbt_wcs, res: res_wcs, cap: cap_wcs, temp_C: -40, role: extreme}
  mos_ff: {mos: mos_ff, hbt: hbt_bcs, res: res_bcs, cap: cap_bcs, temp_C: 125, role: extreme}
  mos_sf: {mos: mos_sf, hbt: hbt_typ, res: res_typ, cap: cap_typ, temp_C: 27,  role: cross}
  mos_fs: {mos: mos_fs, hbt: hbt_typ, res: res_typ, cap: cap_typ, temp_C: 27,  role: cross}
  # One Monte Carlo die: the project's own library section purse_die, which
  # includes the kit's global (mos_tt_stat and the HBT/RES/CAP stat files) and
  # local (mismatch) variation together; die k seeded from a base seed and k.
  mc_die: {mos: purse_die, hbt: purse_die, res: purse_die, cap: purse_die, temp_C: 27, role: montecarlo}

# Views the rows are held in (purse.unmet): the schematic netlists at every corner of a
# row, and the extracted netlist at the row's required corners among these.
views:
  extracted: [mos_tt, mos_ss, mos_ff]

rows:
  trip_fall:
    description: "falling trip voltage (brown-out threshold) after trim"
    unit: V
    resolution: 0.0005
    min: 2.9775
    typ: 3.000
    max: 3.0225
    conditions: "trimmed at 27 C, 3.000 V on each corner/die; DC trip of the core by a closed-loop operating point (a bench source servoes VDD onto the comparator threshold, hysteresis switch in its falling-trip state); T = -40, 27, 125 C"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs, mc_die]
    derivation: H3, H6
    target: "3.000 V +/-0.5 %"
    paper: null
    revised: null

  trip_rise:
    description: "rising trip voltage after trim (falling trip + hysteresis)"
    unit: V
    resolution: 0.0005
    min: 3.0575
    typ: 3.090
    max: 3.1225
    conditions: "as trip_fall, hysteresis switch in its rising-trip state"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs, mc_die]
    derivation: H3, H7
    target: null
    paper: null
    revised: null

  trip_accuracy:
    description: "trip accuracy after trim over process, VDD, temperature (-40..125 C) and mismatch"
    unit: "%"
    resolution: 0.02
    min: -0.75
    typ: 0.0
    max: 0.75
    conditions: "100*(V_trip_fall - 3.000 V)/3.000 V; trim found at 27 C; every temperature -40, 27, 125 C; every die of the Monte Carlo"
    corners: [mos_tt, mos_ss, mos_ff, mc_die]
    optional_corners: [mos_sf, mos_fs]
    derivation: H6
    target: "+/-0.5 % (commercial supervisors +/-1 % max)"
    paper: null
    # The milestone-1 limit. Over mismatch it is not met today (unmet list): weak-inversion
    # mismatch in the unit cells and the DAC reference is an error current constant over T,
    # which the single 27 C trim cancels with a PTAT current (H6, "Open").
    revised: null

  trip_fall_untrimmed:
    description: "falling trip voltage at the mid trim code (spread the trim must cover)"
    unit: V
    resolution: 0.0005
    min: 2.64
    typ: 3.000
    max: 3.36
    conditions: "trim code mid (T=8, F=32), 27 C"
    corners: [mos_tt, mos_ss, mos_ff, mc_die]
    optional_corners: [mos_sf, mos_fs]
    derivation: H4
    target: null
    paper: null
    revised: null

  trip_fall_untrimmed_process:
    description: "falling trip at the mid trim code at the process corners (no mismatch): design centring"
    unit: V
    resolution: 0.0005
    min: 2.94
    typ: 3.000
    max: 3.06
    conditions: "trim code mid (T=8, F=32), 27 C, corner models only (no mismatch)"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H4
    target: null
    paper: null
    revised: null

  trim_span:
    description: "trip span from trim code 0 to the full-scale code, relative to 3.000 V"
    unit: "%"
    resolution: 0.05
    min: 22.0
    typ: 28.8
    max: 36.0
    conditions: "100*(V_trip(code max) - V_trip(code 0))/3.000 V, 27 C"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs, mc_die]
    derivation: H5
    target: null
    paper: null
    revised: null

  hysteresis:
    description: "hysteresis, rising minus falling trip"
    unit: mV
    resolution: 0.5
    min: 80
    typ: 90
    max: 100
    conditions: "after trim; T = -40, 27, 125 C"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs, mc_die]
    derivation: H7
    target: "about 3 % of the trip (90 mV)"
    paper: null
    revised: null

  good_rise_vdd:
    description: "VDD at every rising edge of the power-good output (no false 'good' below the rising trip)"
    unit: V
    resolution: 0.01
    min: 3.02
    typ: 3.090
    max: null
    conditions: "full-block transients at the mid trim code (T=8, F=32): VDD 0 -> 3.6 V in 10 us, 1 ms and 10 ms, 0 -> 3.3 V in 100 us with a dip to 0 V, 0 -> 2.5 V in 1 ms, 3.3 -> 3.6 V step; and the co-simulation with the controller of tests/cases/ramp_fast_10us.csv at each corner of the row; every rising edge of good through VL/2 = 0.6 V; min = lowest rising trip of a mid-code die at a process corner (trip_fall_untrimmed_process min + hysteresis min)"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H4, H7
    target: null
    paper: null
    revised: null

  good_fall_vdd:
    description: "VDD at every falling edge of the power-good output (no false brown-out above the falling trip)"
    unit: V
    resolution: 0.01
    min: null
    typ: 3.000
    max: 3.06
    conditions: "the transients of good_rise_vdd; every falling edge of good through VL/2 = 0.6 V; max = highest falling trip of a mid-code die at a process corner (trip_fall_untrimmed_process max); a dip falls later, at a lower VDD"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H4, H11
    target: null
    paper: null
    revised: null

  iq_3v3:
    description: "quiescent current at 3.3 V, static (oscillator stopped, reset released)"
    unit: uA
    resolution: 0.01
    min: null
    typ: 1.0
    max: 1.5
    corner_limits:
      mos_ff: {max: 3.0, reason: "at 125 C the controller's standard-cell leakage grows about 14x (liberty: dfrbp_1 0.47 nA at 25 C, 2.4 nA slow/125 C); H8 estimates 1.4 uA of logic leakage plus 1.3 uA analog; capped at 2x the row limit"}
    conditions: "VDD = 3.3 V DC, rst_n released, ID valid, nominal temperature of the corner"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H8
    target: "<= 2 uA"
    paper: null
    revised: null

  iq_3v6:
    description: "quiescent current at 3.6 V, static"
    unit: uA
    resolution: 0.01
    min: null
    typ: 1.1
    max: 1.7
    corner_limits:
      mos_ff: {max: 3.4, reason: "standard-cell leakage at 125 C, as iq_3v3 (H8); capped at 2x the row limit"}
    conditions: "VDD = 3.6 V DC, rst_n released"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H8
    target: null
    paper: null
    revised: null

  iq_run_3v3:
    description: "supply current averaged over the reset stretch (oscillator and controller running)"
    unit: uA
    resolution: 0.01
    min: null
    typ: 1.4
    max: 2.0
    corner_limits:
      mos_ff: {max: 4.0, reason: "standard-cell leakage at 125 C, as iq_3v3 (H8); capped at 2x the row limit"}
    conditions: "VDD = 3.3 V, averaged over >= 20 whole periods of the block's own oscillator during the stretch"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H8
    target: "<= 2 uA"
    paper: null
    revised: null

  ramp_rise_fast:
    description: "fastest VDD rise time (0 -> 3.3 V) with correct reset behaviour"
    unit: us
    resolution: 0.5
    min: null
    typ: 3
    max: 10
    conditions: "linear ramp 0 -> 3.3 V, the controller on the bench clock; correct = rst_n <= 0.3 V until one release at VDD > trip_rise min, one stretch (+-1 period) after good rises (CI: STRETCH_CYCLES 300, DEC_CYCLES 1); value = fastest tested rise time that is correct with no failing one slower (CI tests 10 us; make bisects to 1 us)"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H10
    target: "10 us to 100 ms rise times"
    paper: null
    revised: null

  ramp_rise_slow:
    description: "slowest VDD rise time (0 -> 3.3 V) with correct reset behaviour"
    unit: ms
    resolution: 1
    min: 100
    typ: null
    max: null
    conditions: "as ramp_rise_fast; value = slowest tested rise time that is correct with no failing one faster (CI tests 10 us and 10 ms; make 100 ms)"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H10
    target: "10 us to 100 ms rise times"
    paper: null
    revised: null

  glitch_filter_time:
    description: "glitch immunity: dip width at which a brown-out is first caught"
    unit: us
    resolution: 0.5
    min: 2
    typ: 8
    max: 20
    conditions: "rectangular dip from 3.3 V to 5 % below trip_fall (2.85 V), 100 ns edges; a train of widths, then a finer one inside the bracket; caught = the power-good falls (rst_rel drops with it and rst_n follows through the output stage); value = middle of the last bracket: narrower dips are ignored, wider ones caught"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H11
    target: "< ~2 us ignored, > ~20 us always caught"
    paper: null
    revised: null

  vce_max:
    description: "largest HBT collector-emitter voltage in any bench (BV_CEO 1.6 V)"
    unit: V
    resolution: 0.005
    min: null
    typ: 0.8
    max: 1.2
    conditions: "every npn13G2 instance, every DC sweep 0..3.6 V and every transient including 10 us ramps and dips"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs, mc_die]
    derivation: H9
    target: "every HBT V_CE <= 1.2 V"
    paper: null
    revised: null

  vdd_rst_hold:
    description: "lowest VDD from which rst_n is held asserted"
    unit: V
    resolution: 0.005
    min: null
    typ: 0.6
    max: 0.8
    conditions: "VDD slow ramp 0 -> 2.5 V, rst_n with 1 MOhm to VDD (open-load worst case for a pull-down); value = lowest VDD above which rst_n <= 0.3 V or <= 0.2*VDD up to the trip; also every full-block transient with reset asserted (10 us, 1 ms, 10 ms ramps, the dip to 0 V), no load"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H12
    target: "<= 0.8 V"
    paper: null
    revised: null

  reset_stretch:
    description: "reset stretch: VDD crossing trip_rise to rst_n release (ID already valid)"
    unit: ms
    resolution: 0.5
    min: 140
    typ: 200
    max: 280
    conditions: "after a brown-out (300 us at 2.85 V), the controller on the bench clock; 8000 clock periods of the timebase (CI: a 300-period stretch measured + 7700 periods of the oscillator bench's period; make: 8000 directly)"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H13
    target: null
    paper: null
    revised: null

  osc_period:
    description: "period of the timebase purse_sup3v3_osc"
    unit: us
    resolution: 0.05
    min: 17.5
    typ: 25
    max: 35
    conditions: "purse_sup3v3_osc on the block's own bias and vddl (purse_sup3v3_bias), en 0 -> 1.2 V; mean of 20 periods after the first; VDD 3.1, 3.3, 3.6 V; the limits are the periods that keep 8000 of them inside reset_stretch 140 .. 280 ms"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H13
    target: null
    paper: null
    revised: null

  osc_period_vdd:
    description: "supply sensitivity of the timebase: largest change of its period over VDD 3.1 .. 3.6 V"
    unit: "%"
    resolution: 0.01
    min: null
    typ: 0.1
    max: 0.5
    conditions: "as osc_period; value = largest |T(VDD) / T(3.3 V) - 1| over VDD 3.1, 3.3, 3.6 V"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H13
    target: null
    paper: null
    revised: null

  enrol_time:
    description: "calibration (enrolment) time: measure all 16 unit cells, encode, store"
    unit: ms
    resolution: 0.5
    min: null
    typ: 48
    max: 100
    conditions: "runs inside the first reset stretch after power-up; 112 comparator decisions, 17 clock periods each; good rising above trip_rise min to id_valid (CI: the controller's 1937 periods x the oscillator bench's period, after a DEC_CYCLES 1 run counted its own enrolment; make: DEC_CYCLES 16 directly)"
    corners: [mos_tt, mos_ss, mos_ff]
    optional_corners: [mos_sf, mos_fs]
    derivation: H14
    target: null
    paper: null
    revised: "typ 42 -> 44 ms (limit unchanged): each decision takes 17 clock periods, 16 to settle plus 1 for the synchroniser on cmp, so 104 x 17 / 40 kHz = 44.2 ms (H14); typ 44 -> 48 ms (limit unchanged): the calibration loop measures four groups of four cells, each on a pedestal of the other twelve, 112 decisions, 112 x 17 / 40 kHz = 47.6 ms (H14)"

  enrol_vdd_range_lo:
    description: "low end of the supply range over which the enrolment's pedestal search brackets the comparator's balance with one unit of margin (pedestal j >= 1), the largest over the four groups"
    unit: V
    resolution: 0.0005
    min: null
    typ: null
    max: 3.0575
    conditions: "falling trip (closed-loop op) of the enrolment state with one pedestal cell at fine 48, cal_n = 0 (unit and fine currents 16/7 times their trim value) and the hysteresis switch in its rail-good state, as during enrolment; at 27 C and the corner's temperature (Monte Carlo dies: 27 C); limit = trip_rise min, the lowest supply an enrolment starts at"
    corners: [mos_tt, mos_ss, mos_ff, mc_die]
    optional_corners: [mos_sf, mos_fs]
    derivation: H14
    target: null
    paper: null
    revised: null

  enrol_vdd_range_hi:
    description: "high end of the supply range over which the enrolment's pedestal search brackets the comparator's balance with one unit of margin (pedestal j <= 11), the smallest over the four groups"
    unit: V
    resolution: 0.0005
    min: 3.6
    typ: null
    max: null
    conditions: "falling trip (closed-loop op) of the enrolment state with the full pedestal (the 12 cells of the other groups) at fine 48, cal_n = 0 and the hysteresis switch in its rail-good state, as during enrolment; at 27 C and the corner's temperature (Monte Carlo dies: 27 C); limit = the highest operating supply"
    corners: [mos_tt, mos_ss, mos_ff, mc_die]
    optional_corners: [mos_sf, mos_fs]
    derivation: H14
    target: null
    paper: null
    revised: null

  enrol_code_diff:
    description: "agreement of a die's enrolment, run through the controller at transistor level, with the same die's codes found by operating points: the largest |code (co-simulation) - code (DC method)| over the 16 cells"
    unit: LSB
    resolution: 1
    min: null
    typ: 0
    max: 1
    conditions: "per Monte Carlo die (base seed 1: die 0 in CI, dies 0 and 1 in make), VDD 3.3 V, 27 C; co-simulation: the analog top at transistor level with the controller RTL in d_cosim (DEC_CYCLES 16), bench clock of mos_tt, the ID read through the serial port; DC method: closed-loop operating points of the core (VDD servoed to the comparator's threshold), each state's cmp = 1 when its falling trip is below 3.3 V; each pedestal and fine code is the last one whose trip is below 3.3 V (a first guess from two trips, then a walk one code at a time), the codes computed as the controller's header defines them"
    corners: [mc_die]
    optional_corners: []
    derivation: H14
    target: null
    paper: null
    revised: null

  enrol_code_vdd:
    description: "supply dependence of a die's codes: the largest |code at VDD - code at 3.3 V| over the 16 cells, at VDD 3.15 V and 3.6 V"
    unit: LSB
    resolution: 1
    min: null
    typ: 0
    max: 1
    conditions: "per Monte Carlo die and supply (base seed 1, die 0), 27 C; the method is named in each record: CI by the DC method of enrol_code_diff at both supplies, make also by the co-simulated enrolment at both supplies"
    corners: [mc_die]
    optional_corners: []
    derivation: H14
    target: null
    paper: null
    revised: null

  fingerprint_bits:
    description: "fingerprint length"
    unit: bit
    resolution: 1
    min: 80
    typ: 80
    max: null
    conditions: "16 unit cells x 5-bit modified Gray code"
    corners: [mc_die]
    optional_corners: []
    derivation: H15
    target: ">= 80 bits"
    paper: "80 bits (modified Gray; Herkle, Becker, Ortmanns, \"Exploiting Weak PUFs from Data Converter Non-Linearity\", Table II)"
    revised: null

  hd_inter:
    description: "inter-die Hamming distance, mean over all die pairs"
    unit: "%"
    resolution: 0.1
    min: 47.0
    typ: 50.0
    max: 53.0
    conditions: ">= 20 Monte Carlo dies, reference reads at 27 C, 3.3 V"
    corners: [mc_die]
    optional_corners: []
    derivation: H16
    target: "50 +/- 3 %"
    paper: "50.42 % (modified Gray, 20 devices; Herkle, Becker, Ortmanns, \"Exploiting Weak PUFs from Data Converter Non-Linearity\", Table II)"
    revised: null

  hd_repeat:
    description: "repeat-read (intra-die) Hamming distance, mean over dies and reads"
    unit: "%"
    resolution: 0.05
    min: 0.0
    typ: 1.5
    max: 2.0
    conditions: "same die, M reads with trnoise sized from .noise, 27 C, 3.3 V"
    corners: [mc_die]
    optional_corners: []
    derivation: H16
    target: "<= 2 %"
    paper: "1.91 % (modified Gray; Herkle, Becker, Ortmanns, \"Exploiting Weak PUFs from Data Converter Non-Linearity\", Table II)"
    revised: null

  bit_bias:
    description: "per-bit bias: fraction of dies with a one, every bit held"
    unit: frac
    resolution: 0.01
    min: 0.05
    typ: 0.50
    max: 0.95
    conditions: "every one of the 80 bits over >= 20 dies; the band is the 99 % binomial band for 20 dies around the code's design bias (H16)"
    corners: [mc_die]
    optional_corners: []
    derivation: H16
    target: null
    paper: "0.48-0.56 per bit (modified Gray; Herkle, Becker, Ortmanns, \"Exploiting Weak PUFs from Data Converter Non-Linearity\", section IV-B)"
    revised: null
