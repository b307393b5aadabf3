# purse_sup3v3 benches

Every bench is an ngspice deck whose `.control` block prints named
measurements (`echo "MEAS name=value"`); Python collects them by name
(`py/purse/ngspice.py`). `python -m purse.campaign` runs them all in one
process pool (short form: `make test`; full form `--full`: `make`) and merges
them into one results file that `./purse check` holds against
`spec/purse_sup3v3.yaml`. Benches whose result file is newer than every input
are not rerun.

| bench | module | circuit | short form (CI) | full form (`make`) | spec rows |
|---|---|---|---|---|---|
| DC trip | `bench_dc.py` | `purse_sup3v3_core` | mos_tt, mos_ss, mos_ff at 27 °C and the corner's temperature | five MOS corners at −40, 27, 125 °C | trip_fall, trip_rise, trip_accuracy, hysteresis, trip_fall_untrimmed, trim_span, vce_max |
| noise | `bench_dc.py` (`noise_deck`) | `purse_sup3v3_core` | same corners, 27 °C | same | — (feeds the repeat reads) |
| full-block transients | `bench_full.py` + `bench/full/tran.cir` | `purse_sup3v3_ana` (controller pins driven by bench sources) | mos_tt, mos_ss, mos_ff | five MOS corners | iq_3v3, iq_3v6, vdd_rst_hold, vce_max; start-up record |
| Monte Carlo trip | `bench_mc.py` | `purse_sup3v3_core`, die = `purse_die` (kit global + local variation) | 20 dies, base seed 1, −40/27/125 °C | 60 dies | trip_* rows at corner `mc_die` |
| supply profiles (co-simulation) | `bench_ramp.py`, `./purse ramp` | `purse_sup3v3_ana` + controller (d_cosim) | see issue 4 | | ramp_rise_*, glitch_filter_time, reset_stretch, vce_max |

## DC trip bench

The hysteresis switch is driven by a bench source (`hyst_on` = 1: RH shorted,
falling-trip divider; 0: rising-trip divider), so the comparator is
monostable and a trip is the VDD at which `cmp` crosses vddl/2 in a DC sweep
(2 mV steps, linear interpolation: error < 1 mV = 0.03 %). Every sweep
starts at 3.6 V and steps down: a fresh operating point close to
the trip does not converge (comparator gain ~1000 from VDD to its first
stage), a continuation does. `.option rshunt=1e12` (≤ 3.6 pA per node, below
0.1 % of a unit cell) lets the operating point at 3.6 V converge at every trim
code. `.option itl2=500` (Newton iterations per sweep point; default 50):
with the default, a point that does not converge from the previous one falls
back to gmin/source stepping from scratch and can land on another branch of
the circuit. At mos_ss, −40 °C the bias jumped to a low-current state
between 3.35 and 3.3 V and the "trip" read 3.28 V, while a slow transient ramp
of the same deck stayed on the started branch; with itl2 = 500 the sweep
gives 2.993 V. The op at 3.4 V with the rising-trip divider does not converge
at mos_ss −40 °C, so the rising sweeps start at 3.6 V too. A trip sweep that
finds no crossing is run again from 3.4 V with ngspice's default Newton limits,
then from 3.6 V with the defaults (at mos_ff, 27 °C some sweeps abort at the
comparator's switching point with itl2 = 500; two still fail every try, see
the issue 3 notes).

## Full-block transients: solver options

The first option set is `.option method=gear reltol=1e-4 trtol=1
pivrel=1e-2` with `tran … uic` (every node at 0 V at t = 0, which is the
operating point at VDD = 0). At mos_ss, −40 °C the t = 0 op failed (gmin and
source stepping) and every earlier set aborted with VBIC "timestep too small"
in the bias HBTs at the start-up kick (VDD ≈ 1.14 V) or when the comparator
switched; this set completes every scenario at mos_ss, −40 °C. The older sets
remain as fall-backs; the set used is in each record's conditions.

Trim is found as the controller finds it (RTL: 10-bit SAR for the largest
code with `cmp` = 1 at VDD = 3.000 V, `hyst_dis` = 1, 27 °C): each decision
is the comparator state at the end of a sweep 3.6 → 3.0 V at that code. The
trimmed code is then held at every temperature (the trim store does not
change with temperature).

## Noise at the comparison point (for the repeat reads)

Which node: the comparator's first-stage output `xcore.xbg.n1` (the
high-gain node where the decision is made), referred to **VDD** (the input of
the whole supervisor: divider, trim DAC, bias and comparator noise are all
included).

How: an operating point exactly at the trip does not converge in open loop,
so the noise deck closes a loop for DC only: VDD = vb + 0.01·v(n1) through a
1 GH inductor, while a 1 F capacitor ties VDD to the AC source `Vac`. The op
sits at the balance point; `ac` gives the open-loop gain VDD → n1 and its
−3 dB frequency f3; `noise v(xcore.xbg.n1) Vac` gives the VDD-referred
density. The ideal E, L and C are bench parts only.

Which bandwidth: from f_low = 1 Hz (repeat reads about a second apart see the
1/f noise above that) to the single-pole noise bandwidth π/2·f3.

Result at mos_tt, 27 °C, trimmed code: open-loop gain 971 V/V, f3 = 72 Hz,
noise bandwidth 113 Hz, density 37 µV/√Hz at 10 Hz (1/f dominated) and
5.1 µV/√Hz at 1 kHz; **255 µV rms VDD-referred** (1 Hz … 113 Hz). The hand
analysis (H16) estimated 43 µV rms at vs, i.e. 144 µV at VDD (vs/VDD = 0.298):
the simulation is 1.8× higher, because the 1/f noise of the long hv PMOS
mirror and bias devices dominates below ~100 Hz and H16 took white noise
only.

Where it goes: `noise_vin_rms` in `build/purse_sup3v3/*/dc_<corner>.json`
(`raw`) is the rms of the `trnoise` source placed in series with VDD in the
repeat-read benches of the fingerprint campaign (issue 5), with its time
step set by the noise bandwidth (trnoise NT = 1/(2·π/2·f3)).

## Findings the benches exposed (see the issue notes)

- The comparator's open-loop bandwidth was ~72 Hz (time constant ≈ 2.2 ms),
  while the controller gives each enrolment decision DEC_CYCLES = 16 clocks
  ≈ 400 µs: a decision close to balance did not settle. Its brown-out delay
  (45 mV step below the trip at `vs`) was 68 µs tt and 111 µs mos_ss −40 °C,
  so `glitch_filter_time` read 35–115 µs against 2–20 µs. Session 3 cut the
  capacitance on n1 and sped up the second stage (hand analysis H11): 6.5 µs
  tt, 10.8 µs mos_ss −40 °C; the glitch filter's C_F went from 1 pF to
  0.45 pF.
