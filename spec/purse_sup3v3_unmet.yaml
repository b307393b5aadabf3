# Figures of purse_sup3v3 not yet met: the one list. CI prints it at the start and the end
# of every run and fails on a figure that misses and is not here, and on one listed here
# that now passes (take it off). `make release` refuses while it holds a row.
# One entry per (row, corner, view); view defaults to schematic. measured: the value the
# last run printed (a number or lo..hi over every sample), or "not measured"; why: the
# issue that brings the figure, or the reason it misses.
block: purse_sup3v3
unmet:
  - {row: trip_fall, corner: mc_die, measured: "2.97485..3.03139", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6)"}
  - {row: trip_rise, corner: mc_die, measured: "3.0668..3.12511", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6)"}
  - {row: trip_accuracy, corner: mc_die, measured: "-0.838333..1.04633", why: "issue 19: after the single 27 C trim, weak-inversion mismatch of the unit cells and the DAC reference leaves an error constant over T, trimmed with a PTAT current (H6)"}
  - {row: good_rise_vdd, corner: mos_tt, measured: "1.1938..3.6", why: "issue 17: a false power-good on the way up: good rises at VDD 1.19-2.06 V (1 ms and 10 ms ramps, the start of the dip bench) while the bias starts, and falls again near 1.8-2.4 V"}
  - {row: good_rise_vdd, corner: mos_ss, measured: "1.2659..3.6", why: "issue 17: a false power-good on the way up: good rises at VDD 1.19-2.06 V (1 ms and 10 ms ramps, the start of the dip bench) while the bias starts, and falls again near 1.8-2.4 V"}
  - {row: good_rise_vdd, corner: mos_ff, measured: "2.0552..3.6", why: "issue 17: a false power-good on the way up: good rises at VDD 1.19-2.06 V (1 ms and 10 ms ramps, the start of the dip bench) while the bias starts, and falls again near 1.8-2.4 V"}
  - {row: good_fall_vdd, corner: mos_tt, measured: "0.3438..3.3", why: "issue 17: a false brown-out after start-up: in the co-simulated 10 us ramp good falls at VDD 3.3 V 8-13 us after power-good (bias still settling) and rises again 8 us later"}
  - {row: good_fall_vdd, corner: mos_ff, measured: "0.297..3.3", why: "issue 17: a false brown-out after start-up: in the co-simulated 10 us ramp good falls at VDD 3.3 V 8-13 us after power-good (bias still settling) and rises again 8 us later"}
  - {row: vdd_rst_hold, corner: mos_ss, measured: "0..0.8961", why: "no issue yet (nearest: issue 17): on the 10 us ramp at mos_ss -40 C rst_n rises to 0.355 V at VDD 0.78-0.89 V before its pull-down holds it; the 1 MOhm slow-ramp bench reads 0.719 V"}
  - {row: ramp_rise_fast, corner: mos_tt, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: ramp_rise_fast, corner: mos_ss, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: ramp_rise_fast, corner: mos_ff, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: ramp_rise_slow, corner: mos_tt, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: ramp_rise_slow, corner: mos_ss, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: ramp_rise_slow, corner: mos_ff, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: glitch_filter_time, corner: mos_tt, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: glitch_filter_time, corner: mos_ss, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: glitch_filter_time, corner: mos_ff, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: reset_stretch, corner: mos_tt, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: reset_stretch, corner: mos_ss, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: reset_stretch, corner: mos_ff, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: enrol_time, corner: mos_tt, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: enrol_time, corner: mos_ss, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: enrol_time, corner: mos_ff, measured: not measured, why: "issue 16: the co-simulation of the block with its controller is too slow for CI (250-770 CPU-s per simulated ms at the settings that complete, docs/benches.md)"}
  - {row: iq_run_3v3, corner: mos_tt, measured: not measured, why: "issues 16 and 23: the running current needs the controller in the transistor-level co-simulation"}
  - {row: iq_run_3v3, corner: mos_ss, measured: not measured, why: "issues 16 and 23: the running current needs the controller in the transistor-level co-simulation"}
  - {row: iq_run_3v3, corner: mos_ff, measured: not measured, why: "issues 16 and 23: the running current needs the controller in the transistor-level co-simulation"}
  - {row: fingerprint_bits, corner: mc_die, measured: not measured, why: "issue 18: no Monte Carlo die is enrolled at transistor level yet"}
  - {row: hd_inter, corner: mc_die, measured: not measured, why: "issue 18: no Monte Carlo die is enrolled at transistor level yet"}
  - {row: hd_repeat, corner: mc_die, measured: not measured, why: "issue 18: no Monte Carlo die is enrolled at transistor level yet"}
  - {row: bit_bias, corner: mc_die, measured: not measured, why: "issue 18: no Monte Carlo die is enrolled at transistor level yet"}
  - {row: trip_fall, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_fall, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_fall, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_rise, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_rise, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_rise, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_accuracy, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_accuracy, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_accuracy, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_fall_untrimmed, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_fall_untrimmed, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_fall_untrimmed, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_fall_untrimmed_process, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_fall_untrimmed_process, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trip_fall_untrimmed_process, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trim_span, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trim_span, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: trim_span, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: hysteresis, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: hysteresis, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: hysteresis, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: good_rise_vdd, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: good_rise_vdd, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: good_rise_vdd, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: good_fall_vdd, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: good_fall_vdd, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: good_fall_vdd, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_3v3, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_3v3, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_3v3, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_3v6, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_3v6, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_3v6, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_run_3v3, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_run_3v3, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: iq_run_3v3, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: ramp_rise_fast, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: ramp_rise_fast, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: ramp_rise_fast, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: ramp_rise_slow, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: ramp_rise_slow, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: ramp_rise_slow, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: glitch_filter_time, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: glitch_filter_time, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: glitch_filter_time, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: vce_max, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: vce_max, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: vce_max, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: vdd_rst_hold, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: vdd_rst_hold, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: vdd_rst_hold, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: reset_stretch, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: reset_stretch, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: reset_stretch, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: enrol_time, corner: mos_tt, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: enrol_time, corner: mos_ss, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
  - {row: enrol_time, corner: mos_ff, view: extracted, measured: not measured, why: "issue 21: no bench runs on the extracted netlist in CI"}
