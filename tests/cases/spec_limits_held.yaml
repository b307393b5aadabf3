# Every limit of every spec row (spec/purse_sup3v3.yaml), corner overrides included, as first
# committed or since tightened. tests/test_spec.py fails on any limit of the spec that is looser
# than this (a min lowered, a max raised, a limit or an override removed, a looser override
# added, a row removed) and on a spec row missing here: a row is held from the change that adds
# it, and a tightening is written here in the same change. No limit is ever eased.
# Rows of milestone 1 keep their first limits; the mos_ff Iq overrides were tightened from
# 4.0 / 4.3 / 5.0 uA to 3.0 / 3.4 / 4.0 uA.
rows:
  trip_fall: {min: 2.9775, max: 3.0225}
  trip_rise: {min: 3.0575, max: 3.1225}
  trip_accuracy: {min: -0.75, max: 0.75}
  trip_fall_untrimmed: {min: 2.64, max: 3.36}
  trip_fall_untrimmed_process: {min: 2.94, max: 3.06}   # added with the campaign in make test (design centring)
  trim_span: {min: 22.0, max: 36.0}
  hysteresis: {min: 80, max: 100}
  good_rise_vdd: {min: 3.02, max: null}   # added with the unmet list
  good_fall_vdd: {min: null, max: 3.06}   # added with the co-simulated start-up bench
  iq_3v3: {min: null, max: 1.5, corner_limits: {mos_ff: {max: 3.0}}}
  iq_3v6: {min: null, max: 1.7, corner_limits: {mos_ff: {max: 3.4}}}
  iq_run_3v3: {min: null, max: 2.0, corner_limits: {mos_ff: {max: 4.0}}}
  ramp_rise_fast: {min: null, max: 10}
  ramp_rise_slow: {min: 100, max: null}
  glitch_filter_time: {min: 2, max: 20}
  vce_max: {min: null, max: 1.2}
  vdd_rst_hold: {min: null, max: 0.8}
  reset_stretch: {min: 140, max: 280}
  osc_period: {min: 17.5, max: 35}   # added with the oscillator bench
  osc_period_vdd: {min: null, max: 0.5}   # added with the oscillator bench
  enrol_time: {min: null, max: 100}
  enrol_vdd_range_lo: {min: null, max: 3.0575}   # added with the enrolment reach check
  enrol_vdd_range_hi: {min: 3.6, max: null}   # added with the enrolment reach check
  enrol_code_diff: {min: null, max: 1}   # added with the two-die enrolment at transistor level
  enrol_code_vdd: {min: null, max: 1}   # added with the two-die enrolment at transistor level
  fingerprint_bits: {min: 80, max: null}
  hd_inter: {min: 47.0, max: 53.0}
  hd_repeat: {min: 0.0, max: 2.0}
  bit_bias: {min: 0.05, max: 0.95}
