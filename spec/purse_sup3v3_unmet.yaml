# What purse_sup3v3 has not yet met or built: the one list. CI prints it at the start and
# the end of every run (python -m purse.unmet show).
#
# unmet: one entry per (row, corner, view, form) whose figure misses or is not measured; view
# defaults to schematic. form: the campaign whose results the entry holds: short (CI's,
# `make test`: transients at mos_tt/ss/ff, 20 dies), full (`make`: five MOS corners at -40, 27
# and 125 C, 60 dies) or both; `make` reconciles the full form as CI does the short one. run:
# the run that measured a full-form value (the command, the commit and what it covered).
# measured: the best value a run has printed (a number, or lo..hi
# over every sample), or "not measured"; why: the issue that brings the figure, or the
# reason it misses. CI fails on a figure that misses and is not here, on one listed here
# that now passes (take it off), and on a run whose figure is worse or better than the
# listed one by more than the row's resolution (worse: a regression; better: write the
# new best here). An entry may carry out_of_reach: {analysis: Hn, attempts: [{commit,
# run, measured} x 3]} only with the hand analysis and three recorded attempts.
#
# cases: an input of a check (check/input) that fails it today, with what the check found: the
# check fails on a failing input not listed here and on a listed one that passes.
#
# not_built: every block, cell, view, bench, fault and row of the mission not yet built,
# with the file (glob, from the repository's top) or spec row whose existence means it is
# built: CI fails while a listed item exists (take it off).
#
# `make release` refuses while any entry stands other than an out-of-reach figure.
block: purse_sup3v3
unmet:
  - {row: trip_fall, corner: mc_die, form: short, measured: "2.96983..3.03462", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6); the measured range is of the dies of base seed 1 drawn on the netlist with the split reference diodes (issue 29), whose added instances change ngspice's per-instance draws: other dies than the earlier list's -0.838..+1.046 % (trip_accuracy)"}
  - {row: trip_rise, corner: mc_die, form: short, measured: "3.06253..3.12726", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6); the measured range is of the dies of base seed 1 drawn on the netlist with the split reference diodes (issue 29), whose added instances change ngspice's per-instance draws: other dies than the earlier list's -0.838..+1.046 % (trip_accuracy)"}
  - {row: trip_accuracy, corner: mc_die, form: short, measured: "-1.00567..1.154", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6); the measured range is of the dies of base seed 1 drawn on the netlist with the split reference diodes (issue 29), whose added instances change ngspice's per-instance draws: other dies than the earlier list's -0.838..+1.046 % (trip_accuracy)"}
  - {row: good_rise_vdd, corner: mos_tt, form: short, measured: "1.1938..3.6", why: "issue 30: a false power-good on the way up: good rises far below the rising trip (the measured low end, short campaign bench full_<corner>: 1 ms and 10 ms ramps, the start of the dip bench) while the bias starts, and falls again before the trip"}
  - {row: good_rise_vdd, corner: mos_ss, form: short, measured: "1.2659..3.6", why: "issue 30: a false power-good on the way up: good rises far below the rising trip (the measured low end, short campaign bench full_<corner>: 1 ms and 10 ms ramps, the start of the dip bench) while the bias starts, and falls again before the trip"}
  - {row: good_rise_vdd, corner: mos_ff, form: short, measured: "2.0552..3.6", why: "issue 30: a false power-good on the way up: good rises far below the rising trip (the measured low end, short campaign bench full_<corner>: 1 ms and 10 ms ramps, the start of the dip bench) while the bias starts, and falls again before the trip"}
  - {row: good_fall_vdd, corner: mos_tt, form: short, measured: "0.3438..3.3", why: "issue 30: a false brown-out after start-up: in the co-simulated 10 us ramp (short campaign bench startup_<corner>) good falls at VDD 3.3 V a few us after power-good, the bias still settling, and rises again"}
  - {row: good_fall_vdd, corner: mos_ff, form: short, measured: "0.297..3.3", why: "issue 30: a false brown-out after start-up: in the co-simulated 10 us ramp (short campaign bench startup_<corner>) good falls at VDD 3.3 V a few us after power-good, the bias still settling, and rises again"}
  - {row: vdd_rst_hold, corner: mos_ss, form: short, measured: "0..0.8961", why: "issue 30: on the 10 us ramp at mos_ss -40 C (short campaign bench full_mos_ss) rst_n is not held low until VDD reaches the listed value, above the 0.8 V limit"}
  - {row: ramp_rise_slow, corner: mos_tt, form: short, measured: 0.01, why: "issue 30: on the 10 ms ramp (the CI form) good rises at VDD 1.19 V (a false power-good while the bias starts); the enrolment it starts (until VDD 3.08 V) masks the stretch counter's clear, so rst_n is released 300 periods after that false rise, 1.3 ms after VDD reaches 3.3 V, not one stretch after the trip (short campaign, supply_rise_mos_tt); the slowest correct ramp tested is the 10 us one"}
  - {row: ramp_rise_slow, corner: mos_ss, form: short, measured: 0.01, why: "issue 30: on the 10 ms ramp (the CI form) a false power-good far below the trip starts the enrolment and the stretch count, and rst_n is released 163 periods after good's last rise (at VDD 2.71 V, inside the enrolment) instead of 300 (short campaign, supply_rise_mos_ss); the slowest correct ramp tested is the 10 us one"}
  - {row: ramp_rise_slow, corner: mos_ff, form: short, measured: 10, why: "the CI form tests a 10 ms ramp (correct here); the 100 ms ramp the row asks for runs in the full form (make) only: at the 10 ms ramp's cost (about 28,000 time points) it would take some ten times that"}
  - {row: glitch_filter_time, corner: mos_ss, form: short, measured: 21.6667, why: "issue 30: at mos_ss -40 C a 20 us dip to 2.85 V is ignored and a 23.3 us one caught (short campaign, supply_glitch_mos_ss): the bandgap comparator's fall after the step is slower than the row allows"}
  - {row: fingerprint_bits, corner: mc_die, form: both, measured: not measured, why: "issue 31: no fingerprint metric is computed over Monte Carlo dies yet; the enrolment itself works at transistor level (bench enrol: die 0 of base seed 1 enrolled through the RTL and read through the serial port in CI, dies 0 and 1 in make, rows enrol_code_diff and enrol_code_vdd), but no repeat reads, environmental reads or metrics over 20 dies exist"}
  - {row: hd_inter, corner: mc_die, form: both, measured: not measured, why: "issue 31: no fingerprint metric is computed over Monte Carlo dies yet; the enrolment itself works at transistor level (bench enrol: die 0 of base seed 1 enrolled through the RTL and read through the serial port in CI, dies 0 and 1 in make, rows enrol_code_diff and enrol_code_vdd), but no repeat reads, environmental reads or metrics over 20 dies exist"}
  - {row: hd_repeat, corner: mc_die, form: both, measured: not measured, why: "issue 31: no fingerprint metric is computed over Monte Carlo dies yet; the enrolment itself works at transistor level (bench enrol: die 0 of base seed 1 enrolled through the RTL and read through the serial port in CI, dies 0 and 1 in make, rows enrol_code_diff and enrol_code_vdd), but no repeat reads, environmental reads or metrics over 20 dies exist; the plain-binary fault (tests/faults/plain_binary.patch) is caught today by the encoder testbench only, and is to fail this row once it is measured"}
  - {row: bit_bias, corner: mc_die, form: both, measured: not measured, why: "issue 31: no fingerprint metric is computed over Monte Carlo dies yet; the enrolment itself works at transistor level (bench enrol: die 0 of base seed 1 enrolled through the RTL and read through the serial port in CI, dies 0 and 1 in make, rows enrol_code_diff and enrol_code_vdd), but no repeat reads, environmental reads or metrics over 20 dies exist"}
  - {row: enrol_code_vdd, corner: mc_die, form: short, measured: "1..2", why: "die 0 of base seed 1 by the DC method (short campaign, enrol_report.json): 2 LSB at 3.15 V and 1 LSB at 3.6 V against 3.3 V; the 2 LSB are cell 10 alone, whose search ends at f = 0 on every supply (its current exceeds the balance on its pedestal at the lowest fine code: a saturated cell, the one the controller tolerates with id_ok = 1), so its code is set by the three other cells of its group as their f move with the pedestal; every other cell is within 1 LSB. The co-simulated enrolment (make, and one-off runs of enrol.py of 18 Dec) gives the same: 2 LSB at 3.15 V in cell 10, 1 at 3.6 V. The limit is kept; a code of a saturated cell is not a measurement of that cell (issue 40: an ID that holds over temperature and supply)"}
  - {row: iq_3v3, corner: mos_tt, form: both, measured: 2.72787, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state: 2.14 uA at 1.2 V at mos_tt, 0.1 uA in H8's budget; 325 flip-flops and 2,727 decap cells) is more than the row's limit beside the analog top's 1.26 uA (bench full_mos_tt)"}
  - {row: iq_3v3, corner: mos_ff, form: both, measured: 75.5266, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: at mos_ff 125 C the hardened controller leaks 94 uA at 1.2 V (purse.stdcell_leak, worst states; 50 uA in its least state): vddl's regulator gives it 73 uA and vddl falls to 0.95 V (bench full_mos_ff); the limit is 3.0 uA for the whole block"}
  - {row: iq_3v6, corner: mos_tt, form: both, measured: 2.97852, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state: 2.14 uA at 1.2 V at mos_tt, 0.1 uA in H8's budget; 325 flip-flops and 2,727 decap cells) is more than the row's limit beside the analog top's 1.50 uA (bench full_mos_tt)"}
  - {row: iq_3v6, corner: mos_ff, form: both, measured: 76.0473, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: at mos_ff 125 C the hardened controller leaks 94 uA at 1.2 V (purse.stdcell_leak, worst states; 50 uA in its least state): vddl's regulator gives it 73 uA and vddl falls to 0.95 V (bench full_mos_ff); the limit is 3.4 uA for the whole block"}
  - {row: iq_run_3v3, corner: mos_tt, form: both, measured: 2.6482, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state: 2.14 uA at 1.2 V at mos_tt, 0.1 uA in H8's budget; 325 flip-flops and 2,727 decap cells) is more than the row's limit beside the analog top's 1.18 uA (bench startup_mos_tt)"}
  - {row: iq_run_3v3, corner: mos_ff, form: both, measured: 75.4932, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: at mos_ff 125 C the hardened controller leaks 94 uA at 1.2 V (purse.stdcell_leak, worst states; 50 uA in its least state): vddl's regulator gives it 73 uA and vddl falls to 0.95 V (bench startup_mos_ff); the limit is 4.0 uA for the whole block"}
  # the full form's misses (make, five MOS corners, 60 dies), each with the run that measured it (tests/fixtures/full_form)
  - {row: trip_fall, corner: mc_die, form: full, measured: "2.9698..3.03462", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6); the range is of the full form's 60 dies of base seed 1 (the short form's 20 among them)"}
  - {row: trip_rise, corner: mc_die, form: full, measured: "3.06084..3.12726", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6); the range is of the full form's 60 dies of base seed 1 (the short form's 20 among them)"}
  - {row: trip_accuracy, corner: mc_die, form: full, measured: "-1.00667..1.154", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6); the range is of the full form's 60 dies of base seed 1 (the short form's 20 among them)"}
  - {row: good_rise_vdd, corner: mos_tt, form: full, measured: "1.1937..3.6", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false power-good on the way up: good rises far below the rising trip while the bias starts (the measured low end, full-form bench full_mos_tt: the 1 ms and 10 ms ramps, the start of the dip bench) and falls again before the trip"}
  - {row: good_rise_vdd, corner: mos_ss, form: full, measured: "1.2656..3.6", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false power-good on the way up: good rises far below the rising trip while the bias starts (the measured low end, full-form bench full_mos_ss: the 1 ms and 10 ms ramps, the start of the dip bench) and falls again before the trip"}
  - {row: good_rise_vdd, corner: mos_ff, form: full, measured: "2.0553..3.6", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false power-good on the way up: good rises far below the rising trip while the bias starts (the measured low end, full-form bench full_mos_ff: the 1 ms and 10 ms ramps, the start of the dip bench) and falls again before the trip"}
  - {row: good_rise_vdd, corner: mos_fs, form: full, measured: "1.1685..3.6", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false power-good on the way up: good rises far below the rising trip while the bias starts (the measured low end, full-form bench full_mos_fs: the 1 ms and 10 ms ramps, the start of the dip bench) and falls again before the trip"}
  - {row: good_rise_vdd, corner: mos_sf, form: full, measured: "1.2183..3.6", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false power-good on the way up: good rises far below the rising trip while the bias starts (the measured low end, full-form bench full_mos_sf: the 1 ms and 10 ms ramps, the start of the dip bench) and falls again before the trip"}
  - {row: good_fall_vdd, corner: mos_tt, form: full, measured: "0.3435..3.3", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false brown-out after start-up: good falls at a VDD above the limit a few us after power-good, the bias still settling, and rises again (the high end; full-form benches full_mos_tt and startup_mos_tt); the low end is the dip bench's fall, far below the trip"}
  - {row: good_fall_vdd, corner: mos_ff, form: full, measured: "0.2957..3.3", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false brown-out after start-up: good falls at a VDD above the limit a few us after power-good, the bias still settling, and rises again (the high end; full-form benches full_mos_ff and startup_mos_ff); the low end is the dip bench's fall, far below the trip"}
  - {row: good_fall_vdd, corner: mos_fs, form: full, measured: "0.3268..3.6", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false brown-out after start-up: good falls at a VDD above the limit a few us after power-good, the bias still settling, and rises again (the high end; full-form benches full_mos_fs and startup_mos_fs); the low end is the dip bench's fall, far below the trip"}
  - {row: good_fall_vdd, corner: mos_sf, form: full, measured: "0.273..3.3", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: a false brown-out after start-up: good falls at a VDD above the limit a few us after power-good, the bias still settling, and rises again (the high end; full-form benches full_mos_sf and startup_mos_sf); the low end is the dip bench's fall, far below the trip"}
  - {row: vdd_rst_hold, corner: mos_ss, form: full, measured: "0..0.8963", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: on the 10 us ramp at mos_ss -40 C (full-form bench full_mos_ss) rst_n is not held low until VDD reaches the listed value, above the 0.8 V limit"}
  - {row: glitch_filter_time, corner: mos_ss, form: full, measured: 21.6667, run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "issue 30: at mos_ss -40 C a 20 us dip to 2.85 V is ignored and a 23.3 us one caught (full-form bench supply_glitch_mos_ss): the bandgap comparator's fall after the step is slower than the row allows"}
  - {row: enrol_code_vdd, corner: mc_die, form: full, measured: "1..2", run: "make on a clean clone of 177e921 (21 Dec 2026; started 16:39, stopped at 19:58 with 25 of 104 benches and resumed at 20:20): all 104 benches of the full form, tests/fixtures/full_form", why: "die 0 of base seed 1 (full form, enrol_report.json: co-simulated and by the DC method at 3.15, 3.3 and 3.6 V): 2 LSB at 3.15 V in cell 10 alone, a saturated cell whose search ends at f = 0 on every supply, so its code is set by the other cells of its group; every other cell within 1 LSB. The limit is kept (issue 40: an ID that holds over temperature and supply)"}
  - {row: iq_3v3, corner: mos_fs, form: full, measured: 3.31288, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state) added to the analog top's at the cross corner mos_fs (27 C), as at mos_tt: more than the row's limit (full-form bench full_mos_fs)"}
  - {row: iq_3v3, corner: mos_sf, form: full, measured: 2.93003, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state) added to the analog top's at the cross corner mos_sf (27 C), as at mos_tt: more than the row's limit (full-form bench full_mos_sf)"}
  - {row: iq_3v6, corner: mos_fs, form: full, measured: 3.57383, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state) added to the analog top's at the cross corner mos_fs (27 C), as at mos_tt: more than the row's limit (full-form bench full_mos_fs)"}
  - {row: iq_3v6, corner: mos_sf, form: full, measured: 3.17079, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state) added to the analog top's at the cross corner mos_sf (27 C), as at mos_tt: more than the row's limit (full-form bench full_mos_sf)"}
  - {row: iq_run_3v3, corner: mos_fs, form: full, measured: 3.2173, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state) added to the analog top's at the cross corner mos_fs (27 C), as at mos_tt: more than the row's limit (full-form bench startup_mos_fs)"}
  - {row: iq_run_3v3, corner: mos_sf, form: full, measured: 2.8637, run: "make's full form at 1e668f0: the make of 177e921 with its full-block and start-up benches run again at the five corners on 1e668f0 (21 Dec 2026), the benches whose decks that commit changed; tests/fixtures/full_form", why: "issue 47: the hardened controller's leakage on vddl (purse.stdcell_leak, every cell in its worst state) added to the analog top's at the cross corner mos_sf (27 C), as at mos_tt: more than the row's limit (full-form bench startup_mos_sf)"}
  - {row: trip_fall, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_fall, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_fall, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_rise, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_rise, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_rise, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_accuracy, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_accuracy, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_accuracy, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_fall_untrimmed, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_fall_untrimmed, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_fall_untrimmed, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_fall_untrimmed_process, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_fall_untrimmed_process, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trip_fall_untrimmed_process, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trim_span, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trim_span, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: trim_span, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: hysteresis, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: hysteresis, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: hysteresis, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: good_rise_vdd, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: good_rise_vdd, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: good_rise_vdd, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: good_fall_vdd, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: good_fall_vdd, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: good_fall_vdd, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_3v3, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_3v3, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_3v3, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_3v6, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_3v6, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_3v6, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_run_3v3, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_run_3v3, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: iq_run_3v3, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: ramp_rise_fast, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: ramp_rise_fast, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: ramp_rise_fast, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: ramp_rise_slow, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: ramp_rise_slow, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: ramp_rise_slow, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: glitch_filter_time, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: glitch_filter_time, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: glitch_filter_time, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: vce_max, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: vce_max, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: vce_max, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: vdd_rst_hold, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: vdd_rst_hold, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: vdd_rst_hold, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: reset_stretch, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: reset_stretch, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: reset_stretch, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_time, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_time, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_time, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_vdd_range_lo, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_vdd_range_lo, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_vdd_range_lo, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_vdd_range_hi, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_vdd_range_hi, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: enrol_vdd_range_hi, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: osc_period, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: osc_period, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: osc_period, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: osc_period_vdd, corner: mos_tt, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: osc_period_vdd, corner: mos_ss, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
  - {row: osc_period_vdd, corner: mos_ff, view: extracted, form: both, measured: not measured, why: "issue 21: no bench of either form runs on the extracted netlist"}
not_built:
  - {item: purse_mon1v2, kind: block, built_when: {file: spec/purse_mon1v2.yaml}, why: "the next release: a 1.2 V core-rail monitor; no spec, netlist, layout or views yet"}
  - {item: liberty, kind: view, built_when: {file: blocks/purse_sup3v3/views/*.lib}, why: "issue 33: no Liberty view of the block's digital pins (rst_n, good, the serial port), so no entry of one is compared with a simulation"}
  - {item: repeat_read_trnoise, kind: bench, built_when: {file: blocks/purse_sup3v3/bench/repeat_read/*}, why: "issue 31: the repeat-read bench (trnoise on the comparator input sized from the .noise analysis of the same die) does not exist; only the noise figure that would size it is measured"}
  - {item: reset_assert_delay, kind: row, built_when: {row: reset_assert_delay}, why: "issue 30: no row holds the delay from VDD 5 % below the falling trip to rst_n below 0.3 V, and deep dips are missed today"}
  - {item: sclk_max, kind: row, built_when: {row: sclk_max}, why: "issue 34: the fastest serial clock through the pad level shifters is unknown: no bench drives the serial port at transistor level"}
  - {item: vddl_min_run, kind: row, built_when: {row: vddl_min_run}, why: "issue 23: the controller's real load on vddl has never been simulated"}
  - {item: vddl_droop, kind: row, built_when: {row: vddl_droop}, why: "issue 23: the controller's real load on vddl has never been simulated"}
cases:
  - {case: tight_fixture/dips_depths.csv, measured: "no tight fixture: the full block with its own oscillator aborts at 485.1 us (timestep too small at xbias.xq1 / pbias, on the 100 ns step from 1.0 to 3.3 V) with ramp.TIGHT, with tmax 0.5 us and with cshunt 1e-15 added", why: "issue 29 (this change) then issue 30: with the enrolment's scale (cal_n low, 7 of 16 reference strings) the tight run of the full block aborts where the dip to 1 V ends; the first design's run completed (43,285 points), and the bench-clock run completes. The fixture of the first design is removed: it is not a record of this design"}
  - {case: bench_clock_equivalence/dips_2v85.csv, measured: "cmp falls at 88.498 us against 90.458 us, good at 92.628 us against 94.571 us", why: "issue 28: with the calibration loop that reaches the balance (issue 29) the enrolment's first trial (applied on a clock edge) turns cmp and good low at about 85 us, so the event sequence now holds the clock's phase there: the bench clock's edges differ from the block's oscillator's by up to 5 us at the start of the enrolment (its first edge and first period are copied from the oscillator bench, the block's oscillator starts with its own bias and vddl settling); with the first design every trial read cmp = 1 at 3.3 V and hid it"}
  - {case: bench_clock_equivalence/dips_depths.csv, measured: "no tight fixture (the full block's tight run aborts at 485.1 us: tight_fixture/dips_depths.csv)", why: "issue 28: with the calibration loop that reaches the balance (issue 29) the enrolment's first trial (applied on a clock edge) turns cmp and good low at about 85 us, so the event sequence now holds the clock's phase there: the bench clock's edges differ from the block's oscillator's by up to 5 us at the start of the enrolment (its first edge and first period are copied from the oscillator bench, the block's oscillator starts with its own bias and vddl settling); with the first design every trial read cmp = 1 at 3.3 V and hid it"}
  - {case: bench_clock_equivalence/ramp_fast_10us.csv, measured: "cmp falls at 88.511 us against 83.348 us, good at 92.643 us against 87.462 us", why: "issue 28: with the calibration loop that reaches the balance (issue 29) the enrolment's first trial (applied on a clock edge) turns cmp and good low at about 85 us, so the event sequence now holds the clock's phase there: the bench clock's edges differ from the block's oscillator's by up to 5 us at the start of the enrolment (its first edge and first period are copied from the oscillator bench, the block's oscillator starts with its own bias and vddl settling); with the first design every trial read cmp = 1 at 3.3 V and hid it"}
  - {case: bench_clock_equivalence/ramp_fast_10us_800us.csv, measured: "cmp falls at 88.511 us against 83.348 us, good at 92.643 us against 87.461 us; cmp rises at 518.445 us against 513.167 us", why: "issue 28: with the calibration loop that reaches the balance (issue 29) the enrolment's first trial (applied on a clock edge) turns cmp and good low at about 85 us, so the event sequence now holds the clock's phase there: the bench clock's edges differ from the block's oscillator's by up to 5 us at the start of the enrolment (its first edge and first period are copied from the oscillator bench, the block's oscillator starts with its own bias and vddl settling); with the first design every trial read cmp = 1 at 3.3 V and hid it"}
  - {case: bench_clock_equivalence/ramp_noise.csv, measured: "good rises at 40.954 us against 39.915 us; cmp falls at 88.168 us against 90.453 us", why: "issue 28: with the calibration loop that reaches the balance (issue 29) the enrolment's first trial (applied on a clock edge) turns cmp and good low at about 85 us, so the event sequence now holds the clock's phase there: the bench clock's edges differ from the block's oscillator's by up to 5 us at the start of the enrolment (its first edge and first period are copied from the oscillator bench, the block's oscillator starts with its own bias and vddl settling); with the first design every trial read cmp = 1 at 3.3 V and hid it"}
  - {case: bench_clock_equivalence/ramp_nonmono.csv, measured: "17 events against the full block's 13; the first difference at event 13", why: "issue 28: with the calibration loop that reaches the balance (issue 29) the enrolment's first trial (applied on a clock edge) turns cmp and good low at about 85 us, so the event sequence now holds the clock's phase there: the bench clock's edges differ from the block's oscillator's by up to 5 us at the start of the enrolment (its first edge and first period are copied from the oscillator bench, the block's oscillator starts with its own bias and vddl settling); with the first design every trial read cmp = 1 at 3.3 V and hid it"}
  - {case: bench_clock_equivalence/ramp_plateau_2v95.csv, measured: "cmp and good rise at 1030.425 / 1030.720 us against 1028.326 / 1028.579 us", why: "issue 28: with the calibration loop that reaches the balance (issue 29) the enrolment's first trial (applied on a clock edge) turns cmp and good low at about 85 us, so the event sequence now holds the clock's phase there: the bench clock's edges differ from the block's oscillator's by up to 5 us at the start of the enrolment (its first edge and first period are copied from the oscillator bench, the block's oscillator starts with its own bias and vddl settling); with the first design every trial read cmp = 1 at 3.3 V and hid it"}
  - {case: bench_clock_equivalence/ramp_slow_1ms.csv, measured: "cmp and good fall at 832.539 / 836.658 us against 830.815 / 834.904 us", why: "issue 28: with the calibration loop that reaches the balance (issue 29) the enrolment's first trial (applied on a clock edge) turns cmp and good low at about 85 us, so the event sequence now holds the clock's phase there: the bench clock's edges differ from the block's oscillator's by up to 5 us at the start of the enrolment (its first edge and first period are copied from the oscillator bench, the block's oscillator starts with its own bias and vddl settling); with the first design every trial read cmp = 1 at 3.3 V and hid it"}
  - {case: model_vs_cosim/dips_depths.csv, measured: "model good edges 19.72 us up, 480.07 us down, 486.19 us up, 585.05 us down, 606.19 us up; the block (bench clock) 20.40 us up, 609.81 us up", why: "issue 30: the behavioural model (blocks/purse_sup3v3/views/purse_sup3v3.v) follows the trip, and the block does not: below the trip the block's power-good differs (its states below the trip are undefined); the model is held against the block once issue 30 defines them"}
