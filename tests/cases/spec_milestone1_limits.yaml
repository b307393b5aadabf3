# Limits of every spec row at milestone 1 (spec/purse_sup3v3.yaml as first committed),
# the reference tests/test_spec.py holds the spec against: a limit may change once, with
# a written reason (revised:), by a factor of 2 at most.
rows:
  trip_fall: {min: 2.9775, max: 3.0225}
  trip_rise: {min: 3.0575, max: 3.1225}
  trip_accuracy: {min: -0.75, max: 0.75}
  trip_fall_untrimmed: {min: 2.64, max: 3.36}
  trim_span: {min: 22.0, max: 36.0}
  hysteresis: {min: 80, max: 100}
  iq_3v3: {min: null, max: 1.5}
  iq_3v6: {min: null, max: 1.7}
  iq_run_3v3: {min: null, max: 2.0}
  ramp_rise_fast: {min: null, max: 10}
  ramp_rise_slow: {min: 100, max: null}
  glitch_filter_time: {min: 2, max: 20}
  vce_max: {min: null, max: 1.2}
  vdd_rst_hold: {min: null, max: 0.8}
  reset_stretch: {min: 140, max: 280}
  enrol_time: {min: null, max: 100}
  fingerprint_bits: {min: 80, max: null}
  hd_inter: {min: 47.0, max: 53.0}
  hd_repeat: {min: 0.0, max: 2.0}
  bit_bias: {min: 0.05, max: 0.95}
