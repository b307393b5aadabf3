# purse_sup3v3 benches

Every bench is an ngspice deck whose `.control` block prints named
measurements (`echo "MEAS name=value"`); Python collects them by name
(`py/purse/ngspice.py`). `python -m purse.campaign` runs them all in one
process pool (short form: `make benches-short`, which `make test` runs, into
`build/purse_sup3v3/short/` and `results_short.json`; full form `--full`:
`make`, into `build/purse_sup3v3/benches/` and `results.json`) and merges them
into one results file that `./purse check` holds against
`spec/purse_sup3v3.yaml`. Benches whose result file is newer than every input
are not rerun.

| bench | module | circuit | short form (CI) | full form (`make`) | spec rows |
|---|---|---|---|---|---|
| DC trip | `bench_dc.py` | `purse_sup3v3_core` | five MOS corners at −40, 27, 125 °C (as the full form: a convergence failure at any of them fails CI) | five MOS corners at −40, 27, 125 °C | trip_fall, trip_rise, trip_accuracy, hysteresis, trip_fall_untrimmed, trip_fall_untrimmed_process, trim_span, vce_max |
| noise | `bench_dc.py` (`noise_deck`) | `purse_sup3v3_core` | same corners, 27 °C | same | — (to size the repeat-read bench's `trnoise`; that bench is not built yet) |
| full-block transients | `bench_full.py` + `bench/full/tran.cir` | `purse_sup3v3_ana` (controller pins driven by bench sources; in the iq scenario the controller's leakage on vddl: "The controller in the Iq rows" below) | mos_tt, mos_ss, mos_ff | five MOS corners | iq_3v3, iq_3v6, vdd_rst_hold, vce_max, good_rise_vdd, good_fall_vdd; start-up record |
| co-simulated start-up | `bench_startup.py` (`./purse ramp` on `tests/cases/ramp_fast_10us.csv`) | `purse_sup3v3_ana` + controller RTL (d_cosim) + the controller's leakage on vddl | mos_tt, mos_ss, mos_ff | five MOS corners | good_rise_vdd, good_fall_vdd, vce_max, iq_run_3v3; the model test's reference |
| Monte Carlo trip | `bench_mc.py` | `purse_sup3v3_core`, die = `purse_die` (kit global + local variation) | 20 dies, base seed 1, −40/27/125 °C; the enrolment's reach states at 27 °C | 60 dies | trip_* rows and enrol_vdd_range_lo/_hi (27 °C) at corner `mc_die` |
| circuit faults | `faults.py` (`make faults`; `tests/test_faults.py`) | `purse_sup3v3_core` with one planted fault each | the clean core and each circuit fault at mos_tt, 27 °C (their DC runs share the pool) | — | the rows each fault must fail |
| supply profiles (co-simulation, bench clock) | `bench_ramp.py`, `./purse ramp` | `purse_sup3v3_ana` + controller (d_cosim) | mos_tt, mos_ss, mos_ff: the rise bench (a 10 µs ramp with a brown-out, controller at STRETCH_CYCLES 300 and DEC_CYCLES 1; a 10 ms ramp) and the glitch bench (two dip trains) | five MOS corners: the rise bench with its bisection of fast ramps and a 100 ms ramp, the glitch bench, and the direct 8000-period stretch (make only) | ramp_rise_*, glitch_filter_time, reset_stretch, enrol_time |
| enrolment at transistor level | `blocks/purse_sup3v3/bench/enrol/enrol.py` | `purse_sup3v3_ana` + controller RTL (d_cosim, DEC_CYCLES 16, bench clock of mos_tt), die = `purse_die`; DC method: `purse_sup3v3_core` | die 0 of base seed 1 at 3.3 V, 27 °C, both methods; die 0 by the DC method at 3.15 and 3.6 V; the same-die check | also die 1 at 3.3 V, both methods, and die 0 co-simulated at 3.15 and 3.6 V | enrol_code_diff, enrol_code_vdd |
| co-simulation equivalence | `cosim_equiv.py` | as `./purse ramp` | every valid `tests/cases` profile but the long ones (eight) on the bench clock at mos_tt, held against its tight fixture | `make cosim-equiv`: every `tests/cases` profile | — |

A bench that fails in the campaign makes it exit 1 and is named in the merged
results (`"failed"`); the tests report it and never run it again. Figures that
miss are held by the unmet list (`spec/purse_sup3v3_unmet.yaml`, README).

The power-good's edges (`good_rise_vdd`, `good_fall_vdd`): every crossing of
`good` through VL/2 = 0.6 V (the controller's input threshold, as in
`./purse ramp`'s events) in every full-block transient and in the co-simulated
start-up, with VDD at that instant. The benches run at the mid trim code, so
the limits are the extreme trips of a mid-code die at a process corner: a rise
at VDD ≥ 3.02 V (`trip_fall_untrimmed_process` min + `hysteresis` min), a fall
at VDD ≤ 3.06 V (`trip_fall_untrimmed_process` max; a fast dip is caught later,
at a lower VDD). A rise below is a false "good", a fall above a false
brown-out.

## DC trip bench

The hysteresis switch is driven by a bench source (`hyst_on` = 1: RH shorted,
falling-trip divider; 0: rising-trip divider), so the comparator is
monostable. The trip is measured in **closed loop**: a bench VCVS
sets VDD = V_B − v(o1), where o1 is the comparator's second-stage output
(gain VDD → o1 about 10^5, rising with VDD, as read in one-off runs on an
earlier design; the bounds below follow from it). The operating point then sits on
the comparator's threshold and v(vdd) there is the trip; o1 anywhere in its
linear range (0.1 V … VDD − 0.1 V, checked, else the trip reads NaN) moves the
servoed VDD by less than 40 µV. V_B = 3.9 V for single operating points (the
SAR decisions, untrimmed and span trips: o1 at 0.9 V for a 3.0 V trip) and
4.5 V for the temperature sweeps (o1 at 1.5 V). A circuit whose comparator
never switches in the window (a fault, or a SAR trial far off) sits at VDD =
V_B: at 4.5 V such an op took minutes of stepping and failed, at 3.9 V it
converged in seconds; with o1 at 0.9 V, though, the temperature continuation
ran far slower (one-off runs on an earlier design, not re-measured). The E element is a bench part only.

Why: in open loop an operating point near the trip does not converge (the
comparator's gain), so an earlier bench swept VDD down from 3.6 V, and at −40 °C
the 3.6 V operating point of several Monte Carlo dies failed every stepping
method; at mos_ff two sweeps aborted at the switching point. The closed loop
converges from scratch at 27 °C, and other temperatures are reached by
continuation: `dc temp` from 27 °C to −40 °C and to 125 °C in ~7 K steps,
which also gives the trip-vs-temperature curve (`fall_curve_*`, `rise_curve_*`
in each result's `raw`). On the same deck the closed loop agreed with the old
2 mV sweep within that sweep's resolution (a one-off comparison on an earlier
design, not reproduced by a committed run; its figures are not quoted).

A fresh op of this deck needs thousands of Newton iterations
(direct Newton fails, dynamic gmin stepping succeeds; seen in one-off runs on
an earlier design) and whether it converges is chaotic (an `alter` of a source
to the value it already has turned a converging op into a failing one). Every closed-loop analysis is
therefore retried, when it did not converge, with the loop's base moved
(ops: 4.5 V, then 4.2 V; sweeps: 4.35 V, then 4.65 V), which shifts o1, not
the trip (< 10 µV). An op is sought by the first Newton iteration and gmin
stepping only (`optran 1 1 0 0 0 0`: no source stepping, no transient op). In
the die logs of the 20-die short campaign (17 Dec, design of 89fbb67) all 385
ops that converged did so in dynamic gmin stepping, and source stepping and the
transient op rescued none of the 19 that failed, while taking about 70 of the
84 CPU-s a failed op cost. A transient op stops after a set time, not at an
equilibrium, so a trip read from one would not be a DC figure. The same two
dies (3 and 18) re-run with the change gave every figure of their die files
unchanged, in 144 and 283 CPU-s (242 and 480 in that campaign; one-off runs,
`bench_dc.measure` at seeds 1004 and 1019, with the CI run of 27ff349 beside them). The closed-loop
runs now skip that first Newton iteration (`optran 0 1 0 0 0 0`), which never
converged there and cost `itl1` = 500 iterations per op, and give each gmin step
and sweep point `itl2 = 100` iterations instead of 500: dynamic gmin stepping
gives a step up, and a `dc` sweep solves a point again by a fresh op, only after
`itl2` iterations. On Monte Carlo die 0 (seed 1001) the four SAR trials T = 16,
8, 12, 10 took 15,878 Newton iterations with 500 and 3,881 with 100, and the four
`dc temp` sweeps 22,566 and 3,354, every trip the same to the 6 digits printed
(one-off runs of those decks, 18 Dec). The 20 dies, the three corners' DC benches
and the circuit faults of `make benches-short` (base seed 1, 18 Dec, design of
894f606 with this change) then gave every code and trip of the run before it
within 10 µV, except one point of the enrolment reach at mos_ff, 125 °C (group 0's
full pedestal, 4.60265 → 4.60231 V, inside ngspice's default Newton tolerance
of 0.1 % there; groups 1–3 still read 4.60265 V), in 15.3 CPU-minutes instead of
47 (dies 35.2, DC 9.2, faults 2.8). The open-loop V_CE sweeps keep `itl1 = itl2 =
500` and the first Newton iteration. `.option rshunt=1e13`. The shunt
(1/rshunt from every node to ground) is a measured aid: on the untrimmed falling
trip (code 544, 27 °C, one closed-loop op at mos_tt / ss / ff with `RSHUNT` of
`bench_dc.py` set in turn to each value; one-off runs on the current netlists,
commit 3ece5a8, not a committed command) it moves the trip by +3.55 / +4.40 /
+2.69 mV with rshunt = 1e12 (the earlier setting), +0.35 / +0.44 / +0.27 mV
with 1e13 and +0.03 / +0.04 / +0.03 mV with 1e14, against none. 1e13 stays
under a tenth of the trip's margin (±22.5 mV limits: 2.25 mV); without a shunt
(or with 1e14) the mos_ss op took minutes of stepping instead of seconds. The
same move, 1e12 → 1e13, widened the trip accuracy of the short campaign's
20-die Monte Carlo (`make benches-short`, `mc_die`, base seed 1,
−40/27/125 °C) from −0.723…+0.999 % (the results the datasheet of commit
c510217 was written from) to −0.838…+1.046 % (commit 45f430e's datasheet, and
again in the short campaign of 17 Dec 2026 on the design of commit 77845b4,
below): the 1e12 shunt had flattered that figure by about 0.1 %, more than a
tenth of its margin.

Trim is found as the controller finds it (RTL, `hyst_dis` = 1, 27 °C,
VDD = 3.000 V: a 5-bit SAR for the largest cell count T ≤ 16 with `cmp` = 1 at
fine 0, then a 6-bit SAR for the largest fine code F at T; the code is the
trim store's 64·T + F; cmp = 1 at 3.000 V ⇔ falling trip below 3.000 V). Until 5df61f2 each
decision was one closed-loop op at that code, run as `while` loops in ngspice's control
language; since 54d9cee every decision is weighed from one operating point at VDD = 3.000 V
with every DAC channel on and a bench current servo holding the comparator at its threshold
(`bench_dc.servo_lines`, `sar_code`): a code reads cmp = 1 when its channels' current is below
the balance. With channels that only add current the SAR's code is then the largest code
below the balance. The 20 dies' and 5 corners' codes are those of the closed-loop searches
(section "CI's cost"). An earlier RTL ran one 10-bit SAR over
a linear code 32·T + F with F < 32; a die whose next cell was larger than one
unit was left up to that excess below 3.000 V (two dies of a 20-die run at
about −0.9 and −0.75 % at 27 °C, on that RTL; not reproduced by a committed
run), since the step from (T − 1, 31) to (T, 0) jumped over the target. The
trimmed code is then held at every temperature (the trim store does not change with
temperature). One die is two ngspice runs (the trim search, then the
temperature sweeps). The campaign starts the longest benches first.

**The short campaign named in these docs** is one run of `make benches-short`
(`python -m purse.campaign --jobs 5`) on 17 Dec 2026, on the design of commit
77845b4 (netlists and RTL as in 914617c), on an 8-core machine beside one
`make pex` (its first 15 min): 32 benches (DC, full-block transients and
co-simulated start-up at mos_tt, mos_ss, mos_ff; the 20 Monte Carlo dies,
base seed 1; the clean and two faulted cores), none failed, results in
`build/purse_sup3v3/results_short.json` and `build/purse_sup3v3/short/`. It
reproduced every measured figure of the datasheet of commit 45f430e (written
from an earlier run of the same campaign) except the co-simulations' CPU
times, which move with the machine's load: 172 / 135 / 166 s at mos_tt / ss /
ff against 175 / 126 / 172 s then, with the same time points.
Its cost: 2600 s (43 min) of wall time to the last bench; about 185
CPU-minutes (summed over its process tree from `/proc` every 10 s, so a little
low); a corner's DC bench (trim search, temperature sweeps, V_CE, noise)
ended 387 s (mos_tt), 649 s (mos_ss) and 656 s (mos_ff) after the pool
started; die 18 ended last, 416 s after every other bench.

**Reach of the calibration loop** (rows `enrol_vdd_range_lo` / `_hi`, corner
benches only): the same closed-loop trip of the enrolment states at the ends
of the pedestal search, as the controller applies them: `cal_n` = 0 (every
unit and fine current 16/7 times its trim value), hysteresis switch in its
rail-good state, fine 48, and for each of the four groups the pedestal of
j = 1 and of j = 12 cells of the other groups; at 27 °C by closed-loop op and
at the corner's temperature by `dc temp` continuation, with the loop's base
at 5.0 V (the full pedestal trips above 4.4 V at mos_ff, 125 °C). The row
takes the largest j = 1 trip and the smallest j = 12 trip over the groups:
the supply range in which every group's search ends with one unit of margin.
The first design (two groups of eight, no scale) measured 2.660 … 3.017 V at
mos_tt, 27 °C (one-off run of the bench on that design, 17 Dec); with the
scale and the four groups, one-off closed-loop ops of the two states at each
corner's temperature gave 2.820 … 4.140 V (mos_tt, 27 °C), 2.856 … 3.880 V
(mos_ss, −40 °C) and 2.781 V … above 4.41 V (mos_ff, 125 °C: j = 11 at
4.409 V; j = 12 lay above that run's 4.6 V window); the committed figures are
the campaign's.

V_CE over VDD 0…3.6 V (every temperature of the bench, every corner, both
forms): a DC sweep through a weak bench servo, VDD = VB − 0.01·v(o1), VB from
3.7 V down to 0 V (`bench_dc.VCE_SUPPLY`, `VCE_SWEEP`; 100 Newton iterations a
point). Away from the trip VDD is VB within 37 mV; at the trip the loop (gain
0.01 × ~1e5) turns the comparator's step into a slope Newton follows. Where the
continuation stops below the trip (the bias's start-up region), the rest,
0 V … its lowest VDD + 0.1 V, is read from a quasi-static ramp at 1.8 V/ms
started from the operating point at VDD = 0 (no `uic`), tmax 2 µs halved down to
0.25 µs until the two together cover 0…3.6 V; where the sweep read nothing,
the ramp runs to 3.6 V. The record names both (`vce_dc_lo/hi_T*`, `vce_qs_T*`,
`vce_qs_to_T*` in each `dc_<corner>.json`'s `raw`); a span not covered fails
the row with the session named.

Why (one-off runs of the bench and of its decks at 1a40992, 19 Dec, all five
MOS corners at −40, 27 and 125 °C, `python -m purse.bench_dc --corner C --full`):
the earlier open-loop sweep 3.6 → 0 V (500 iterations a point) failed at 11 of
the 15: at its 3.6 V operating point or one step below it at −40 °C (mos_tt and
mos_ff at the first point; mos_ss, mos_sf, mos_fs at 3.55 V), a Newton failure
at the trip (VDD ≈ 3.05 V, mos_tt 27 °C) or in the bias's start-up region
(stops at 0.55–1.05 V at 27 and 125 °C). Its fallback, a ramp from the all-zero state with
`uic`, aborted at the first time points at mos_tt 125 °C and mos_ff −40 °C with
every tmax ("timestep too small", VBIC of `xbg.xq2a` / `xbias.xq1`), which left
the full form's `vce_max` at those two corners NaN; at mos_sf 125 °C it read
1.134 V. That figure is not the circuit's: it is `xbg.xq1` (the comparator's
Q1, V(xbg.c1) − V(xbg.e)) at t = 2.5 ns, VDD = 4.5 µV, the ramp's first step
from a state that is not a solution; over the rest of that run V_CE stays below
0.434 V, the ramp started from the operating point at VDD = 0 reads 0.4343 V,
and the DC sweep through the servo covers VDD 0…3.663 V at mos_sf 125 °C in one
sweep and reads 0.4343 V. Tried on the failing decks: an upward sweep 0 → 3.6 V
(50 and 10 mV steps: stops at 0.0–1.4 V), a 10 mV downward sweep and source
stepping (the same failures), a fresh operating point every 50 mV from 0.05 to
2 V (21–31 of 40 fail between 0.3 and 1.7 V at mos_tt/ss 27 °C and mos_tt
−40 °C), the servo with gain 0.05 (fails more often than 0.01). With the servo
the sweep passes the trip at 14 of the 15, stops in the start-up region
(0.15–1.75 V) at 9 and covers the whole span at 5;
mos_ss −40 °C fails at its first point (VB 3.7 V; at 3.65 V it stops at the
trip, at 3.75 V after one point), so there the ramp covers 0…3.6 V (tmax
2 µs). The ramp ran at 10 of the 15 and completed at its first tmax (2 µs) at
each; it crosses the trip only at mos_ss −40 °C. (A whole ramp 0 → 3.6 V
without `uic` at −40 °C aborted at the trip with tmax 2 µs at mos_tt, mos_sf and
mos_ff and completed with 0.5 µs; the halving is kept for that.) Results (V_CE worst over 0…3.6 V at −40 / 27 / 125 °C, V): mos_tt
0.7265 / 0.6091 / 0.4343, mos_ss 0.7286 / 0.6121 / 0.4369, mos_ff 0.7270 /
0.6090 / 0.4364, mos_sf 0.6876 / 0.5861 / 0.4343, mos_fs 0.7700 / 0.6516 /
0.4622; the bench's CPU time fell from 165–227 s a corner to 98–130 s.

The bench's `vce_max` also holds every closed-loop operating point, and its
largest figure is one of them: the enrolment's full-pedestal state (12 cells at
fine 48, cal_n = 0) at its balance, VDD = 3.89 V, −40 °C, where the comparator's
Q1 (`xbg.xq1`) reads 0.8186 V at mos_fs (0.7564 V for the one-cell state at
2.853 V; one-off closed-loop ops of group 0's states, 19 Dec). That supply lies
above the 3.6 V the block is specified for; the bench counts it all the same.

## Full-block transients: solver options

The first option set is `.option method=gear reltol=1e-4 trtol=1
pivrel=1e-2` with `tran … uic` (every node at 0 V at t = 0, which is the
operating point at VDD = 0). It replaced sets under which, at mos_ss, −40 °C,
the t = 0 op failed (gmin and source stepping) and VBIC aborted with
"timestep too small" in the bias HBTs at the start-up kick or when the
comparator switched (runs on the design of commit 90db021, not reproduced by a
committed run). `run_tran` tries the first set at the scenario's tmax, /2 and
/4, then the same with the KLU solver (`.option klu …`) at the three tmax,
then the older sets as fall-backs; the set used is in each record's
conditions, and the sets that aborted before it in the bench's
`info.options_failed_first`.

In the short campaign (`full_<corner>.json`): at mos_ss, −40 °C the 10 ms
quasi-static ramp aborted with the plain first set at tmax 2, 1 and 0.5 µs and
with the KLU set at 2 and 1 µs, each time VBIC "timestep too small" in the
generator's Q1 (`xbias.xq1`) at t = 3.2–8.6 ms (VDD 1.2–3.1 V), and completed
with the KLU set at 0.5 µs; the 1 ms ramp needed tmax 0.5 µs. At mos_tt the
quasi-static ramp needed tmax 1 µs and the dip bench 0.1 µs; at mos_ff every
scenario completed with the first set at its own tmax.

## The controller in the Iq rows

The hardened controller (the controller flow's final CDL: 5,709 cells, 41 types, 325
`dfrbpq_1`, 2,297 `decap_8`) draws its leakage from vddl, which the block makes from VDD. The
Iq rows count it: the iq scenario of the full-block bench (`iq_3v3`, `iq_3v6`) and the
co-simulated start-up (`iq_run_3v3`) put on vddl a load that draws the controller's leakage at
vddl's voltage (`stdcell_leak.load_lines`: a behavioural current source, in the bench only,
read through a 0 V source whose current each record carries as its `controller` part).

The load is the census times a table, summed per cell type (`purse.stdcell_leak`). The census
(`blocks/purse_sup3v3/views/purse_sup3v3_ctrl_cells.json`: cell types and counts) is held to
each CI build's CDL by `tests/test_ctrl_leak.py`. The table holds every cell type of the census
in every state of its inputs (a flip-flop also with each value it can store: a clock edge loads
it, RESET_B = 0 clears it), each on its own supply, with the kit's standard-cell SPICE at the
bench's corner and temperature, at VDD 0.2 to 1.32 V: the cells without a stored value by one DC
sweep, the flip-flops by a transient that loads their value and holds each supply step 1 s (the
internal nodes of stacked off devices settle through leakage alone: a read over 150–200 ns gave
1.43 times the settled current at mos_tt). A cell's current is its supply's and its inputs' at
1 (the gate current a driver gives it). The Iq rows take, for each cell type, its worst state:
every cell in its worst state at once, a bound from above that no one state of the logic
reaches. Per corner at 1.2 V, least / mean / worst over the states (µA): mos_tt 27 °C 1.98 /
2.04 / 2.14, mos_ss −40 °C 0.316 / 0.322 / 0.325, mos_ff 125 °C 50.1 / 67.4 / 93.9 (`python -m
purse.stdcell_leak table --corner C --census <view>`, 21 Dec; 17.6–18.3 CPU-s a corner). At
mos_ff the flip-flops alone are 19–31 µA, the 35 `buf_16` of the clock trees 5.9–9.6 µA.

Cross-check: a slice of 60 connected logic cells of the hardened netlist (grown from a
flip-flop through its nets, seed 1; 7 flip-flops and 16 other types), run whole on one supply
with the nets from outside it held at drawn levels; each cell's state read from that run and
looked up in the table. The table's sum and the run agree to 0.01 % at mos_tt (7.6358 nA),
mos_ss (0.6863 nA) and mos_ff (1,185.69 nA); `tests/test_ctrl_leak.py` runs it in CI with a
10 % limit. (Without the inputs' gate current the sum read 0.79–0.89 of the run at mos_ss and
mos_tt.) A whole-netlist operating point of the controller did not converge in 10 CPU-minutes
(shared notes); the slice is the whole-netlist check.

What the load does (the iq scenario, 3.3 V, the mean over 1.4–1.5 ms; one-off runs of
`python -m purse.bench_full --corner C` at this change, 21 Dec): vddl's regulator gives the
controller 1.465 µA at mos_tt with vddl at 1.105 V (1.205 V unloaded), 0.223 µA at mos_ss
(1.113 V against 1.161 V) and 73.3 µA at mos_ff, where vddl falls to 0.949 V (1.244 V unloaded):
the regulator cannot source the controller's 94 µA at 1.2 V. The block then draws 2.728 µA at
mos_tt (1.263 without the controller), 1.130 µA at mos_ss and 75.53 µA at mos_ff: `iq_3v3`
misses at mos_tt and mos_ff, as do `iq_3v6` and `iq_run_3v3` (unmet list). The planted open
supply (`tests/faults/ctrl_supply_open.patch`: the load on a net of its own) drops `iq_3v3` at
mos_ff from 75.53 to 2.239 µA, the analog top's alone, by 73.29 µA against the controller's
73.31 µA; its load drew 0 µA where the table gives 99.2 µA at the unloaded vddl of 1.244 V, and
`tests/test_iq.py` sees it fail the check that the controller is counted (31 CPU-s, the table
read from the campaign's). Not in the figures: the controller's switching
current (d_cosim draws none) and the load in the benches other than these two (the other
scenarios of the full-block bench, the supply-profile benches, the enrolment), where vddl is
loaded by nothing (the Iq issue).

## Co-simulation: speed and robustness, measured

`./purse ramp` (`py/purse/ramp.py`) runs `purse_sup3v3_ana` at transistor level
with the controller RTL in d_cosim. All figures below: mos_tt, 27 °C, trim 544,
one ngspice thread (`set num_threads=1`), CPU time of the ngspice process
(`os.wait4`), on the 8-core machine with other runs beside it.

**Cost at the tight settings.** The tight settings every earlier co-simulation used
(`ramp.TIGHT` = `.option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15`,
`uic`, tmax = min(1 µs, span / 200)) on each `tests/cases` profile; the figures
are the fixtures' own records (`tests/fixtures/cosim_tight/<profile>_mos_tt.json`:
`npts`, `cpu_s_last_set`), written by `python -m purse.cosim_equiv --reference
--jobs 8` (what `make cosim-reference` runs) on 17 Dec 2026 on the netlists and
RTL with the enrolment's scale and four groups (issue 29), eight runs side by
side beside a short campaign and an ORFS run, so the CPU figures are high:

| profile | simulated (ms) | time points | CPU (s) | CPU-s per simulated ms |
|---|---|---|---|---|
| ramp_fast_10us | 0.3 | 7,799 | 135 | 450 |
| ramp_fast_10us_800us | 0.8 | 16,004 | 242 | 302 |
| ramp_noise | 0.4 | 15,292 | 206 | 515 |
| ramp_nonmono | 0.5 | 9,322 | 161 | 323 |
| dips_2v85 | 0.627 | 14,880 | 219 | 349 |
| dips_depths | 0.705 | — | — | — (the run aborts at 485.1 µs: no fixture, below) |
| ramp_plateau_2v95 | 1.3 | 19,865 | 288 | 222 |
| ramp_slow_1ms | 1.3 | 15,436 | 236 | 181 |

dips_depths has no fixture of this design: its tight run aborts at 485.1 µs
("timestep too small" at xbias.xq1, then at pbias with `cshunt=1e-15`), on the
100 ns step from 1.0 V back to 3.3 V, with `ramp.TIGHT`, with tmax 0.5 µs and
with `cshunt=1e-15` added (one-off runs). The first design's fixture (43,285
points, its run completed) is removed, since it does not record this design;
the missing fixture is a listed failing input of the checks that need it
(the unmet list's `cases`). The earlier fixtures (commit 3ece5a8, the first
design) were made with the older tmax rule, min(1 µs, shortest profile
segment / 4, span / 200), which put 37,009 and 43,285 points on the dip
trains.

**Where the time goes** (ramp_fast_10us, tight, with ngspice's `rusage all`
added to the deck: one-off runs on the current netlists, commit 3ece5a8, not
reproduced by a committed command): 10,126 time points tried (2,947
rejected), 31,853 Newton iterations (3.1 per point); device load 122.6 s
(3.8 ms per iteration), factor 18.6 s, solve 6.2 s. The load is the ~280 PSP
transistors: 300 r3_cmc resistor segments alone load in 0.24 ms per
iteration (0.79 µs each), so lumping the divider's 298 segments would save < 10 %.
In steady operation each oscillator pulse (about 330 ns high, edges of about
0.1 ns from a comparator biased at nA) takes about 200 accepted points, the 24 µs
between pulses about 25 (tmax 1 µs): 236 points per 25 µs period with the default
chgtol, 379 with chgtol = 1e-15. With the default chgtol and no `rshunt`, the
operating point at VDD = 0 took dynamic gmin stepping and 88 s of a 178 s run.

**What changed, and what it saved** (same events as the tight fixtures, below):
- `tran … uic`: every node starts at 0 V, which is the unpowered block at
  VDD = 0 (a profile must now start at 0 V). The t = 0 operating point is gone;
  at the tight set (with its shunt) that op was cheap: on ramp_fast_10us the
  same time points with and without it, events within 0.5 ns (one pair of
  one-off runs before the fixtures were made, not reproduced by a committed
  run; the fixtures and the table below use `uic` on both sides).
- tmax no longer follows the profile's shortest segment: a PWL corner is a
  breakpoint, where the solver lands and restarts with a small step anyway. The
  2.85 V dips (100 ns edges) ran at tmax 25 ns for the whole run. In one-off
  runs (commit 3ece5a8, not reproduced by a committed command) tmax 5 µs
  aborted with every option set on ramp_fast_10us and dips_2v85, and 2 µs cost
  the same as 1 µs, so `ramp.TMAX` = 1 µs.

  The tmax rule, every profile at once: one run of `make cosim-equiv` (7
  profiles side by side, mos_tt, 27 °C, trim 544) on commit 3ece5a8's code and
  the current netlists; its output is not stored, the left-hand figures are the
  fixtures':

  | profile | time points (tight → now) | CPU-s per simulated ms (tight → now) |
  |---|---|---|
  | dips_2v85 | 37,009 → 16,558 | 772 → 565 |
  | dips_depths | 43,285 → 20,494 | 735 → 599 |
  | ramp_noise | 13,829 → 13,785 | 648 → 680 |
  | ramp_fast_10us | 7,189 → 7,189 | 576 → 613 |
  | ramp_nonmono | 9,831 → 9,831 | 430 → 463 |
  | ramp_plateau_2v95 | 19,862 → 19,862 | 308 → 327 |
  | ramp_slow_1ms | 15,516 → 15,516 | 248 → 273 |

  Where the time points are the same, the CPU time moved by up to 10 % with the
  machine's load between the two batches: the gain is on the dip profiles only
  (1.2–1.4×), far from the 20× the supply-profile rows need.
- `./purse ramp` prints simulated ms per second and the time to go; its JSON
  holds `cpu_s` (all attempts), `cpu_s_last_set` and `sim_ms_per_cpu_s`; the
  datasheet lists them for each co-simulation of the campaign.

Tried and not kept (one-off runs on the current netlists, commit 3ece5a8, not
reproduced by a committed command): `reltol=1e-3` (with chgtol 1e-15, rshunt
1e12) completed 2 of the 7 profiles (ramp_fast_10us 1.8× faster, dips_depths 1.07×) and aborted
on the other 5, which then ran the tight set anyway; KLU (6 % in an earlier
measurement, aborted where the default solver completed); `trtol=20`; `maxord=1`;
`itl4=100`; `pivrel` 1e-2 and 0.5; `gmin=1e-15`; `abstol=1e-15`; `newtrunc`.

**Equivalence.** `make cosim-equiv` (`purse.cosim_equiv`) runs every
`tests/cases` profile with `./purse ramp`'s settings and holds it against the
tight fixture: the same rst_n / good / cmp / por_n / rst_rel / id_valid
sequence, each edge within 1 µs or 0.5 % of its time, V_CE max within 5 mV
(`make cosim-reference` rewrites the fixtures). CI holds the campaign's
start-up (ramp_fast_10us) against its fixture (`tests/test_cosim_equiv.py`).
The 100 ms ramp has no fixture: at the slow ramps' rate above (about
250 CPU-s per simulated ms) it would take some 7 hours of one core, an
estimate.

**The aborts.** With looser settings the full block aborts with VBIC "timestep
too small" (a bias or comparator npn13G2 named) at regenerative events: the bias
start-up near VDD = 2 V on a 10 µs ramp, a level-shifter latch flipping when
`cmp` falls, an oscillator pulse. Found on a reduced deck (the core's parts with
a 10 µs ramp, reltol 1e-3, uic; one-off decks on the current netlists, commit
3ece5a8, not committed): the bias alone, bias + divider + comparator,
bias + divider + DAC all complete; adding the comparator's level shifter (one hv
inverter on vddl) aborts at 6.05 µs (VDD 2.0 V, the bias start-up). The abort is
chaotic, not a defect of one device: a VCVS buffer in front of that inverter,
10 pF more on vddl, or an NMOS-only stage each make the same deck complete, and
with every VBIC charge, the quasi-saturation (rci), the substrate currents or
rth set to zero in a local copy of the model the abort stays at the same time
point to 5 digits. Before it, long devices inject channel charge into nodes of a
few fF while VDD ramps: the bias node `msw` between the two 100 µm start-up PMOS
reaches −6.8 V (reltol 1e-3; −1.3 V and later VDD + 0.63 V at reltol 1e-4), the
comparator's `vcas` −0.70 V (held by its n-well diode), the start-up node `y`
−0.32 V. No solver setting tried makes these decks robust (the list above); the
ladder `ramp.OPTION_SETS` (tight first) completes every `tests/cases` profile.
The next design step is a circuit that keeps these nodes defined (no floating
node between series devices, a defined start-up state for `vcas` and `y`);
until then the co-simulation costs 248–772 CPU-seconds per simulated ms at the
tight settings (table above) and the supply-profile rows stay on the unmet
list.

## Oscillator bench, bench clock and the supply-profile benches

**Oscillator alone** (`purse.bench_osc`, deck `blocks/purse_sup3v3/bench/osc/osc.cir`,
run by `make benches-short`): `purse_sup3v3_osc` on the block's own bias and vddl
(`purse_sup3v3_bias`), its enable stepped 0 → 1.2 V at 400 µs as the controller's
`osc_en` bridge drives it, VDD 3.1 / 3.3 / 3.6 V at each corner's temperature. It
writes `osc_period` (mean of 20 periods after the first) and `osc_period_vdd`, and,
at 3.3 V, what the bench clock copies: the first edge after `en` (within 10 ns at
mos_tt and mos_ss: `vx` floats to VDD while disabled, so the comparator fires at
once; 22 µs at mos_ff 3.1 and 3.3 V), the first period (longer by ~1.5 µs while `vx`
settles), the period and the pulse width (~0.33 µs at mos_tt). The co-simulated
start-up (`purse.bench_startup`, the block's own oscillator) times the first 20
periods after 100 µs; `tests/test_supply.py` holds them within 1 % of this bench.

**The bench clock** (`./purse ramp --clock bench`, `ramp.BENCH_CLOCK`): the
oscillator stays in the deck, disabled (its `osc_en` pin at 0 V, its `clk` pin
loose), and the controller's clock is a ring of XSPICE digital gates gated by the
controller's own `osc_en` (a NAND whose output feeds back, an AND with the delayed
enable), copying that corner's oscillator bench: first edge, first period, period,
pulse width. Why not a plain bridge of that clock to an analog node: each bridge
edge is a breakpoint after which ngspice restarts with a step of a tenth of the
last one, and a quiet stretch took 2,147 time points per ms with it against 201
without (2 ms at 3.3 V, mos_tt, the controller's `good` tied low; one-off runs of
this change, not reproduced by a committed command). Why not no bridge at all:
d_cosim cannot step back, so when the analog solver rejects a step in which it
has already passed a clock edge, the controller is ahead of it ("XSPICE time is
behind vtime", then "timestep too small"): a 10 ms ramp aborted so with two
option sets in turn (one-off runs). The bench clock therefore lands on its rising edges
(a toggle flip-flop through a dac_bridge to a dummy node that drives nothing) inside
windows the bench gives: the ramp and the enrolment, each brown-out, each release; the
spans between run at tmax 5 µs. `./purse ramp --clock bench` lands on every edge in
every try: landing only near the profile's corners (its first try before 18 Dec) left
the enrolment's edges unlanded, and on `tests/cases/ramp_fast_10us_45ms.csv` that try
aborted at 11.8 ms ("XSPICE time is behind vtime", then "timestep too small"; one-off
run of 18 Dec).

**Landing on the bench clock** costs about 3 time points per edge since 18 Dec,
about 18 before. The dummy node used to swing 1 V in 1 ns; `cshunt` gives every node
1 fF, so the swing's two corners entered the time-step control, and after each edge
ngspice climbed back from 0.02 ns steps to tmax by doubling. The node now swings 1 µV
(`out_high=1e-6`): the dac_bridge still posts its breakpoint at the edge, which is all
the landing needs, and the next step starts at a tenth of the last one. Measured on a
bench of the clock alone (an RC load, tmax 5 µs, 104 periods, one-off runs): 2,401
time points with the 1 V swing (2,523 / 1,958 with 1 µs / 5 µs ramps), 891 with 1 mV,
1 µV or 1 nV, 591 with no landing at all. On the block (mos_tt, the 10 µs ramp held to
10 ms, every edge landed, tmax 5 µs, the first option set; both decks at once on the
8-core machine, one-off runs): 21,796 points and 229 CPU-s against 27,606 and 260 CPU-s,
the same 78 `cmp`/`good`/`hyst_dis`/`osc_en` edges, each within 0.6 µs: the
comparator's edges near the balance, which come tens of µs after their DAC step, moved
by up to 0.6 µs (the controller samples `cmp` 16 periods, about 400 µs, after the
step), the others by 0.01 µs or less. CPU falls less than the points, 12 % against 21 %: the
points saved were cheap ones (the block quiet, 1 to 2 Newton iterations each).

Rows that count periods may use the bench clock: `ramp_rise_fast`,
`ramp_rise_slow`, `reset_stretch`, `enrol_time`, `glitch_filter_time` (the
controller only gates `good` there). Rows that depend on the oscillator's own
current or start-up may not: `iq_run_3v3` (the start-up bench with the block's
own oscillator) and the oscillator rows.

**Equivalence** (`tests/test_cosim_equiv.py`): the short campaign runs every
`tests/cases` profile of the equivalence set with the bench clock
(`equiv_<profile>_mos_tt.json`) and the test holds each against the full
block's tight fixture: the same rst_n / good / cmp / por_n / rst_rel / id_valid
sequence, each edge within 1 µs, with no relative allowance.

**Solver ladder with the bench clock** (`ramp.OPTION_SETS_BENCH`, tmax ladder
`ramp.TMAX_BENCH_LADDER`): `reltol=3e-4` first (on the 2.85 V dips 6,255 time
points against 8,487 at 1e-4, the same events; one-off runs), then the tight set
with `cshunt=1e-15`, then `chgtol=1e-16` with it; the first set at tmax 5 µs,
then every set at 1 µs (ramp_slow_1ms and dips_depths aborted with all three
sets at 5 µs in the campaign of this change). The rise bench's run with the
brown-out (`bench_ramp.TMAX_BROWNOUT`) starts at 2 µs instead: at 5 µs the first
set aborted in the brown-out's dip at mos_ss (9.95 ms) and in the power-up at
mos_ff (0.11 ms) in the campaigns of 18 Dec, and the 1 µs reruns took 47,469 and
60,109 time points; at 2 µs the first set ran through with 37,837 and 53,691
(45,912 at mos_tt against 41,461 at 5 µs), every row of the three corners the same
to the digits written (`make benches-short`, 18 Dec, design of bb662ba with this
change, against the campaign before it). `cshunt=1e-15` adds 1 fF from every
node to ground: no DC effect — the mos_tt trim deck of the short campaign
(`dc_mos_tt_02.cir`: falling and rising trip at the trimmed code, V_CE max) gave
2.99993 V, 3.09055 V and 0.612216 V with and without it (a one-off run of that
deck); on the 10 µs ramp with the enrolment at DEC_CYCLES 1 the tight set
aborted at 5.72 ms and ran through with it (one-off runs). A run that exhausts
the ladder fails its rows with the reason (a NaN record in the bench's
`measurements`, which fails the row, with a copy under `not_measured`; the campaign
names the bench as failed); nothing is skipped.

**The supply-profile benches** (`purse.bench_ramp`, `supply_rise_<corner>.json`
and `supply_glitch_<corner>.json`; what each row's conditions say is in the
module's docstring). CI runs the controller built with STRETCH_CYCLES 300 and
DEC_CYCLES 1 (its enrolment, at most 242 periods, ends inside the stretch),
the 10 µs and 10 ms ramps only, and composes `reset_stretch` (the 300-period
stretch measured, + 7700 periods of the oscillator bench's period) and
`enrol_time` (the controller's 1937 periods (1801 with two groups of eight) at DEC_CYCLES 16 × that period,
after the DEC_CYCLES 1 run counted its own enrolment within the controller's
count); `make` runs the bisection of the fast ramp, the 100 ms ramp and the enrolment at
DEC_CYCLES 16 in the rise bench, and the direct 8000-period stretch in a bench of its own
(`supply_stretch_<corner>.json`, beside the rise bench in the pool instead of after its
ramps: the two were one process of 2,769–3,328 CPU-s a corner in the fast state; the rise
bench's `reset_stretch` record composed from its 2,000-period run stays beside the direct
one, and a direct run that fails or aborts fails the row with a NaN record).

With a calibration loop that reaches the balance (issue 29), `good` follows the
comparator while the controller measures, as the controller's header says, and
the controller ignores it over that span. The release is therefore judged from
`good`'s last rise outside the enrolment (from the rise of `hyst_dis` to the
rise of `id_valid`, `bench_ramp.enrol_windows`), `enrol_time` from the rise that
started the enrolment (after the start-up glitch of issue 30 it is the second
rise), and the co-simulated start-up leaves the measurement's edges of `good`
out of `good_rise_vdd` / `good_fall_vdd`. In the first short campaign of this
design the judge without the windows took the rise of `good` at the end of the
enrolment, 6.23 ms at mos_tt, and found the (correct) release 57.9 periods
after it (tests/test_supply.py holds both cases).

**What they cost** (the clean-clone `.ci/run` of commit 89fbb67 on the 8-core machine:
the campaign's `cpu.json`, the bench's worker and the ngspice runs it waited for,
with 6 bench jobs and the layout line beside them; CPU time moves with the load):

| bench | mos_tt | mos_ss | mos_ff |
|---|---|---|---|
| oscillator alone (`osc_<corner>`, 3 VDD) | 81 s | 77 s | 95 s |
| start-up, own oscillator, 800 µs (`startup_<corner>`) | 153 s | 113 s | 175 s |
| rise: 10 µs ramp + brown-out, 10 ms ramp (`supply_rise_<corner>`) | 505 s | 1,049 s | 530 s |
| glitch: two dip trains (`supply_glitch_<corner>`) | 193 s | 174 s | 233 s |

At mos_ss the first option set aborted in both runs of the rise bench (the 10 µs
run at 5 µs and at 1 µs, there at 12 µs in the power-up; the 10 ms run at 5 µs),
so both ran at 1 µs (the 10 µs run with the tight set and `cshunt`): that doubles
its cost.
The bench-clock equivalence (`equiv_<profile>_mos_tt`, 8 profiles, tmax 1 µs):
29–133 s each, 501 s in all. The whole campaign: 162 CPU-minutes of the run's
205; the 20 Monte Carlo dies are 55 of them, the supply-profile benches 45, the
full-block transients 22, the DC trip benches 15.

The clean-clone `.ci/run` of commit 1d153c1 (the calibration loop of issue 29;
nothing else running on the machine; 8 bench jobs): 20.2 min wall, 134.3
CPU-minutes, the campaign 104.5 of them: the supply-profile benches 39.5 (rise
473 / 669 / 821 s at mos_tt / ss / ff: the enrolment now moves the comparator, and
the 10 µs run took 41,461 / 47,469 / 60,109 time points against 22,236 /
42,726 / 22,226 before), the 20 dies 29.1 (DC ops without source stepping and
the transient op), the full-block transients 9.9, the DC trip benches 9.2 (with
the reach of the calibration loop), start-up 6.1, equivalence 5.4, oscillator 2.9,
faults 2.6 (the campaign's `cpu.json`).

The clean-clone `.ci/run` of commit 7f55135 (the interpreter-independent modified
Gray table, the DRC verdict, kit lookups through `PDK_ROOT`; run as a fresh machine
starts it: `env -i`, an empty HOME, the PATH without pyenv's entries; nothing else
running; 6 bench jobs): 27.4 min wall, 186.0 CPU-minutes, the campaign 144 of them:
the supply-profile benches 52.4, the 20 dies 42.6, the full-block transients 13.0,
start-up 10.7, the DC trip benches 10.5, equivalence 8.1, oscillator 3.5 (the
campaign's `cpu.json`). Every co-simulation in the datasheet's table ran the same
number of time points as in the run of 1d153c1 above (for example the 10 µs rise
at mos_ff 60,109, start-up at mos_tt 16,004) and every measured figure of the
datasheet came out the same; the CPU time of each of the 49 benches was 1.08 to
1.9 times that run's (start-up at mos_tt 230 CPU-s against 124). The run of
3b69356 an hour earlier (two tests failing; a few small one-off runs beside it)
took 190 CPU-minutes. One `ramp10u.cir` deck of the full-block bench run alone
took 21.5 CPU-s with the machine's environment and 21.0 with `env -i`, so the environment
is not the cause; the machine's CPU time per time point is. The run of 112a3c4
(the same tree but for docs and a shorter search in one test), an hour later, again
with nothing else running: green, 30.7 min wall, 204.7 CPU-minutes (12,162 s user +
123 s system), the campaign 155 of them with the same time points again (the 10 µs
rise at mos_tt 41,461 points in 500 CPU-s). The budget of 180 CPU-minutes is not met
in these runs.

What the work cost, counted (18 Dec, a campaign of the same design, 115 CPU-minutes
with 6 jobs): the 20 dies 35.2, the supply-profile benches 42.1 (the three rise benches
35 of them), the full-block transients 10.4, the DC trip benches 9.2, start-up 6.8,
equivalence 5.8, oscillator 3.0, faults 2.8. Three changes cut it, each measured
with every figure unchanged (the DC bench section and the solver ladder above): the
closed-loop DC runs skip the first Newton iteration and take 100 Newton iterations
per gmin step and sweep point instead of 500 (dies, DC benches and faults 47 → 15.3
CPU-minutes in one campaign); the rise bench's run with the brown-out starts at tmax
2 µs (no abort and rerun at 1 µs at mos_ss and mos_ff); the top cell's DRC runs its
rule tables in one KLayout process (257 CPU-s against 391 in two, 43 s more wall;
one-off runs of `layout_checks drc --procs 1 / 2` on the same top cell). The
clean-clone `.ci/run` of commit d3ea6d5 (the first and third change; run as a fresh
machine starts it, nothing else running, 6 bench jobs): green, 26.5 min wall, 149.9
CPU-minutes (8,899 s user + 96 s system), the campaign 108.6 of them: supply-profile
benches 54.5, full-block transients 14.4, dies 14.3, start-up 8.4, equivalence 7.9, DC
5.1, oscillator 3.2, faults 0.8; the rest of the run 41.3 (the controller's ORFS run
about 13 of them: pin access 3.6 and detailed routing 9.4 CPU-minutes by its log).
The clean-clone `.ci/run` of commit b45debf (all three; the same way): green, 21.6 min
wall, **123.6 CPU-minutes** (7,328 s user + 89 s system), inside the 180 CI may use;
297 tests passed (co-simulation 34, layout 29, the rest 234), none skipped; the
campaign 86.5 CPU-minutes: supply-profile benches 41.1 (rise 582 / 492 / 920 CPU-s at
mos_tt / ss / ff, glitch 154 / 139 / 176), full-block transients 12.1, dies 9.9,
start-up 7.9, equivalence 6.4, DC 5.3, oscillator 3.2, faults 0.6. The same machine
has taken up to 1.77 times a run's CPU time for the same time points on other days
(134.3 CPU-minutes for the run of 1d153c1, 238.1 for that of 894f606): at that, this
run would take about 219 CPU-minutes, over the budget; it is met on the day measured,
not with a margin for such days. The clean-clone `.ci/run` of commit 8a03047 (the
bench clock's 1 µV landing marker; the same way): green, 21.4 min wall, **128.0
CPU-minutes** (7,589 s user + 94 s system); the same 297 tests, none skipped; the
campaign 87.1: supply-profile benches 39.8 (rise 549 / 447 / 839 CPU-s at mos_tt / ss /
ff with 41,682 / 33,764 / 49,135 points in the 10 µs rise and 16,856 / 16,767 /
42,111 in the 10 ms one, glitch 180 / 215 / 157), full-block transients 11.6, dies
10.2, start-up 8.2, equivalence 6.2, DC 6.1, oscillator 4.6, faults 0.6. Start-up, whose
deck did not change, took 162 / 151 / 177 CPU-s against 176 / 124 / 174 in the run of
b45debf: the day's factor, not the change. The glitch bench at mos_ss took more: its
second dip train's first option set now aborts at 177 µs ("timestep too small" in
`xbg.xq1`) and the train runs again at `reltol=1e-4` (11,475 points against 8,826),
every row the same. The datasheet is written from this run's campaign.

The clean-clone `.ci/run` of 545a6f2, 59982b1 and 84c8d5c (issue 32: faults as patches, the
gates' cases; 708 tests), 18–19 Dec 2026, one after another with nothing else running: green,
27.6, 27.4 and 25.4 min wall, 181.9, 182.1 and 168.9 CPU-minutes (10,795 + 118 s, 10,813 +
112 s, 10,034 + 101 s): the first two over the 180 CI may use, the third inside; campaign
139.1, 142.6 and 131.8. Per bench, 59982b1's run against that of 273a2c3 (their datasheets'
CPU tables, the same time points): 1.25 times in all; the oscillator benches, which run first,
1.00–1.02; the co-simulations 1.2–1.7 (enrolment of die 1 1,347 against 1,060 CPU-s,
equivalence benches 1.4–1.7). The change's own work: the DC bench's V_CE sweep at 27 °C now
reruns as the quasi-static ramp at mos_tt and mos_ss where the dc sweep stopped at the trip
(3.6 → 3.05 V) and was taken as the sweep before; the layout faults' LVS/DRC runs, the LVS and
DRC twins and the LEF cases add about 4 CPU-minutes of tests (layout tests 364–416 s of one
process). Nine copies of one full-block deck (`qs.cir`, mos_tt) side by side on the 8 cores
took 41.9–46.3 CPU-s each against 38.1–41.8 alone. Two settings that do not save CPU (one-off
runs, 18 Dec, idle machine): kpex with `--threads 2` runs one thread (the core: 357 CPU-s in
363 s wall; `--threads 1` 355 in 361), and ORFS at NUM_CORES 1 took 946 CPU-s in 943 s wall
against 1,015 in 555 s at 2. The datasheet is written from the campaign of 84c8d5c's run.

The full form (`make`), recorded: the make of 177e921 (21 Dec 2026, a clean clone started as a
fresh machine starts it, 8 cores; its cost and how it ran in README, its results in
`tests/fixtures/full_form`) ran all 104 benches in 71,869 CPU-s of benches (`cpu.json`), none
failed, none of its 1,362 records NaN. By kind: the rise benches 32,874 CPU-s (mos_ff's 8,933 the
largest: the bisection of fast ramps and the 100 ms ramp), the 8000-period stretch benches
18,958, the four enrolment co-simulations 9,618 (die 1 at 3.3 V 3,912, die 0 at 3.6 V 2,220),
the 60 dies 3,259, the full-block transients 2,425, the start-up co-simulations 1,692, the
glitch benches 1,606, the oscillator 716, the DC trip benches 699 (five corners, three
temperatures each), the same-die check 14 and the enrolments by the DC method 9, on a day when
a unit took 141.6–183.9 CPU-s. Its 15 misses that the short form does not hold (the Monte Carlo
trip rows over 60 dies, the power-good's edges at the five corners, the reset hold and the
glitch filter at mos_ss, the code over the supply) are on the unmet list as full-form entries
naming this run. On 1e668f0 its full-block and start-up benches ran again in the same folder
with the controller's load on vddl (5,104 CPU-s; the fixture's README), adding the Iq rows'
misses at the five corners; the reconcile of the result passes, and `tests/test_unmet.py` holds
the fixture to the list.

Where a co-simulated enrolment's time goes (one-off runs, mos_tt, the controller
at DEC_CYCLES 1, reltol 3e-4 with `cshunt`, the first 6.5 ms of the 10 µs ramp: 36,377
time points accepted and 13,863 rejected, about 3 Newton iterations per point tried): a
period in which the comparator's decision flips costs 430–520 points (the output
inverter's 0.5 ns edge at 10 ps steps, and vddl's dip, up to 50 mV in the 45 ms run
below, and recovery), a period in which
the DAC code changes 120–145, a landed quiet period 21 (8–10 with the 1 µV landing
marker above), an unlanded one 5 (tmax 5
µs). None of these moved the count: the controller's output bridges' edges at 1,
10 or 100 ns (36,377 / 36,598 / 36,572 points); the landing bridge's edge at 1 ns
or 1 µs (41,461 / 41,141 points on the whole 10 µs rise run); `trtol=20` (the same
36,377 points: ngspice sets trtol to 1 in any deck with an XSPICE device, whatever
`.option trtol` says; only `set xtrtol` changes it); `itl4=40` (the same points and
Newton iterations). `reltol=1e-3`,
`chgtol=1e-14` (with either reltol) and `method=trap` aborted in the bias (`xbias.xq1`,
"timestep too small") within the first 88 µs;
`reltol=1e-4` took 49,564 points. Each supply-profile run holds one enrolment, and
its cost is that of the comparator's decisions.

`./purse ramp --clock bench` on its own, mos_tt, every edge landed (18 Dec, the
committed CLI after the landing change, run by
`./purse ramp --clock bench --pwl tests/cases/<profile> --json <out> --quiet`, one
other ngspice run beside it on the 8-core machine):
`tests/cases/ramp_slow_1ms.csv` **47.2 CPU-s** (its first try, at 5 µs, aborted at
829 µs in `xbias.xq1`; the second, at 1 µs, ran 3,007 points; 26.8 CPU-s before the
change with 3,787 points, a first try that aborted at 264 µs, and another day's
machine). `tests/cases/ramp_fast_10us_45ms.csv` (inside the enrolment as built,
DEC_CYCLES 16) **975 CPU-s** in its first try, 90,767 points, more than three times
the 300 CPU-s aimed at. The same profile before the change: 1,093 CPU-s (first try,
landing only near the profile's corners, aborted at 4.0 ms; the second, every edge
landed at 1 µs, 150,767 points), or 920 CPU-s and 116,531 points landing on every
edge at 5 µs from the start (`ramp.simulate` with `windows=None`, alone on the idle
machine of 17 Dec). Before the calibration loop reached the balance (issue 29) it took
331 CPU-s and 22,841 points (commit 89fbb67): every trial then read the same decision,
so the comparator never flipped.

**Why 300 CPU-s for a 45 ms enrolment window is out of reach** with this block in
ngspice: the run of 975 CPU-s above holds 161 flips of `cmp`, and the 12 µs after each
(`cmp`'s edge, the glitch filter's level shifter, `good`'s edge 4 µs later, vddl's
recovery) hold 48,546 of its 90,767 time points, 301 a flip. In the 10 ms A/B run of
the landing section each accepted point cost 4.3 Newton iterations and each iteration
2.45 ms, so the flips alone come to about 510 CPU-s. Their step is set by the
truncation error at ngspice's trtol of 1 for XSPICE decks and reltol 3e-4, and every
looser setting tried aborted at the first flip (88 µs, "timestep too small" in
`xbias.xq1`, one-off runs of the first 3 ms, 18 Dec): `xtrtol` 2, 4 or 7 with the first
option set; `xtrtol=7` with `chgtol=1e-16`, with `reltol=1e-4`, with `gmin=1e-11` or
with `rshunt=1e9`; `xtrtol=3` with `reltol=1e-4 chgtol=1e-16`; `reltol=1e-3`;
`chgtol=1e-14`; `abstol=1e-10 vntol=1e-5`. Two ran through the 3 ms and do not help:
`xtrtol=2` with `cshunt=1e-14` (an edge 38.5 µs away: 10 fF on every node slows the
comparator) and `xtrtol=2` with `reltol=1e-4 chgtol=1e-16` (9,413 points against
6,202). `maxord=1` took 27,507. `method=trap` with the 1 V landing swing ran the 3 ms
through with 6,061 points against 7,853 (18 % fewer Newton iterations); with the 1 µV
marker it aborted at the first flip (88 µs, in `xbg.xq1`), as it had in the enrolment
of earlier runs. Fewer flips would take a different enrolment sequence, not a bench setting.

## Enrolment at transistor level

`blocks/purse_sup3v3/bench/enrol/enrol.py` enrols one Monte Carlo die (die k of base seed S,
the project's `purse_die` models) in two independent ways and compares them code by code.

**Co-simulation.** The analog top `purse_sup3v3_ana` at transistor level with the controller
RTL in `d_cosim` at its product parameters (STRETCH_CYCLES 8000, DEC_CYCLES 16, TRIM_INIT
{8, 32}), the bench clock of mos_tt at 27 °C (`./purse ramp`'s deck, `ramp.simulate(...,
die=seed, pads=..., vecs=...)`). VDD rises 0 → V in 10 µs and stays; the controller enrols
(1937 periods); 20 periods after `id_valid` is due, the host reads the 93-bit frame through
the pads: `scs_n` low, 93 `sclk` pulses of 20 µs at VDD level with 20 ns edges, `sdo`
sampled a quarter period before each rising edge. The ID's 5-bit words are decoded through
the modified Gray table into codes. The DAC waveform (`cell_en`, `fine`, `cmp`, `cal_n`,
`hyst_dis`) gives every decision the controller took: each state held while `cal_n` is low
and `hyst_dis` high, `cmp` read 0.5 µs before the controller's sampling edge (DEC_CYCLES
periods after the state's start); the replay of the searches gives each group's pedestal j
and each cell's f_k, and the test holds the ID's codes equal to the codes of those f_k. A
decision whose `cmp` changes in the period after its sample is counted (`late_flips`).

**DC method.** The same die's core alone (`purse_sup3v3_core`, the analog top's first
instance, so ngspice draws the same mismatch for its devices); a state reads cmp = 1 at V when
its falling trip is below V. j = the largest pedestal count 0..12 at fine 48 below V, f_k the
largest fine code 0..63 below V on that pedestal, with settled decisions only. Until 5df61f2
each state was one closed-loop operating point (VDD servoed to the comparator's threshold as in
the DC trip bench: its v(vdd) the state's trip), found from the trips at two codes and a walk
to the last code below V (67–68 operating points a supply). Since 54d9cee every state is
weighed from one operating point at VDD = V (`bench_dc.servo_lines`: every DAC channel on, a
bench current servo holding the comparator at its threshold; a state is below V when its
channels' current is below the balance), the same j and f_k on die 0 at 3.15, 3.3 and 3.6 V
(section "CI's cost"). The same-die check
(`enrol_same_s1_d000.json`): one state (group 0, 6 pedestal cells, fine 48) trips at
3.31972 V in the analog top, 3.31931 V in the core alone, and at 3.51568 V in die 1's core.
An operating point that does not converge is sought again at up to eight other loop bases;
on die 0 one of 112 ops of the core failed at the first three (15 of 112 with the analog top,
which is why the method runs on the core).

**Results, short campaign** (the clean-clone `.ci/run` of commit 273a2c3, 18 Dec; base seed 1,
VDD 3.3 V, 27 °C; a local campaign of the tree before it gave the same IDs, codes and points):

| die (seed) | ID read through the serial port | id_valid / id_ok | trim | pedestals j | late `cmp` changes | co-sim vs DC |
|---|---|---|---|---|---|---|
| 0 (1001) | `66bf417bb4b862c11b9c` | 1 / 1 | 544 | 5, 4, 6, 5 (both) | 1 of 112 | cell 13: 3 vs 2 (f 36 vs 37); every other code and f equal |
| 1 (1002) | `532d1f284e56235e07c1` | 1 / 1 | 544 | 3, 4, 5, 5 (both) | 4 of 112 | cell 7: −2 vs −1 (f 44 vs 43); f of cells 4, 9, 12 one higher in the co-simulation, their codes equal |

`enrol_code_diff` = 1 LSB on both dies (limit 1). Where the two methods differ, the
co-simulation's f is one above the DC method's: a state just above the balance, applied after
an accepted trial (cmp = 1), leaves the comparator short of its fall when it is sampled 400 µs
later (H14). Die 0's cell 10 ends its search at f = 0 (saturated, the one the controller
tolerates: id_ok = 1).

**Over the supply** (one-off runs of `enrol.py cosim|dc --seed 1 --die 0 --vdd V`, 18 Dec; the
DC runs by the binary search of the first version of the method, which gave the same codes as
the present one on die 1; the DC runs of CI's campaign at 3.15 and 3.6 V give the same codes):

| die 0 at | pedestals | codes against 3.3 V, co-simulation | DC method | co-sim vs DC at that supply |
|---|---|---|---|---|
| 3.15 V | 4, 3, 4, 4 | cell 10: 8 vs 6 (2 LSB); cells 2, 8, 9, 11, 15 by 1 | cell 10: 8 vs 6 (2 LSB); cells 8, 9, 11, 13, 15 by 1 | cell 2 by 1 |
| 3.6 V | 7, 7, 8, 8 | cells 9, 10, 12, 15 by 1 | cells 1, 9, 10, 13, 15 by 1 | cells 1, 12 by 1 |

`enrol_code_vdd` = 2 LSB at 3.15 V by both methods, in cell 10 alone: its search ends at f = 0
on every supply, so its code is set by the three other cells of its group
(⌊(Σf + 4)/8⌋) as their f move with the pedestal; every measured cell is within 1 LSB. CI runs the
DC method at both supplies (`make` also the co-simulation), and the row is on the unmet list
with 1..2 LSB.

**Cost** (CI run of 273a2c3). Co-simulation: die 0 118,740 time points, 692 CPU-s (the first
option set at 1 µs); die 1 168,647 points, 1,058 CPU-s (the first set aborted at 13 µs, the
tight set with `cshunt` completed). The read (2.2 ms, 93 clocks) is about 22,000 of those
points, about 100 at each `sclk` edge (one-off reads of 2.2 ms without the enrolment: 15,218
points with 20 ns edges, 15,683 with 2 ns, 19,557 with 200 ns, 27,252 with 1 µs). The DC
method: 178–201 CPU-s a die and supply, 79–85 operating points (112 by binary search, 265
against 326 CPU-s on die 1 in one-off runs); the same-die check 7 CPU-s; the enrolment benches
42.1 of the campaign's 114.4 CPU-minutes. Before the bench started at 1 µs, the first option
set at 5 µs aborted inside the enrolment in all four enrolments run with it (0.99, 2.3, 4.9,
6.9 ms; `timestep too small` in `xbias.xq1` or `xbias.xqr`); at 1 µs the first set completed
on die 0 at 3.3 and 3.6 V and aborted on die 1 (at 13 µs) and on die 0 at 3.15 V (at 31.6 ms),
where the tight set with `cshunt` completed.

## Planted faults and the gates

`py/purse/faults.py` holds the fixed list of faults that every design must catch; each is a
deliberate test bug under `tests/faults/` that `purse.patches.patched_copy` applies, exactly
(no fuzz), to a copy of the product, never a switch in it. A fault counts as caught only when
its check ran to its end, its report names what was planted, and the unfaulted design passes
the same check; a crash, a missing report or a failure naming something else is a miss.

| fault | applied to | caught by (the report must name) | run by |
|---|---|---|---|
| `bg_ratio` | netlists: Q2 of the bandgap 6 units, not 8 | DC trip bench, `trip_fall_untrimmed_process` a measured miss | short campaign, `tests/test_faults.py` |
| `dac_short_cell` | netlists: unit cell 0 shorted, s0 merged into vs | DC trip bench, `trip_fall_untrimmed` and `_process` measured misses | short campaign, `tests/test_faults.py` |
| `plain_binary` | RTL: the encoder writes c mod 32 | Icarus `tb_enc`, its `FAIL encoder MGRAY` line | `tests/test_faults.py`, `tests/test_rtl.py`, `tests/test_cosim.py` |
| `lay_size`, `lay_open`, `lay_short` | layout generators, bgcomp | kit LVS: device MC1; device Q1; net vdd,vss | `tests/test_layout.py` |
| `lay_spacing` | layout generators, lsdn: Metal2 0.205 µm from the vss spine | kit DRC: M2.b | `tests/test_layout.py` |
| `lvs_wl_past_tolerance` | layout generators, filt: MND 5 nm wider | kit LVS alone: device MND; DRC of the same layout clean | `tests/test_layout.py` |
| `lvs_ports_swapped` | filt's CDL: a and y swapped in purse_sup3v3_lsup's `.SUBCKT` line | kit LVS alone: nets CMPH and CMP; DRC clean | `tests/test_layout.py` |
| `lay_top_open` | layout generators, top: the controller's clk left out | kit LVS: pin CLK | `tests/test_top_layout.py` |

Measured in the short campaign of this change (`make benches-short BENCH_JOBS=7`, mos_tt,
27 °C, 18 Dec 2026): the clean design's trip rows all pass (trip_fall 2.9999 V, untrimmed
2.9935 V); `bg_ratio` reads an untrimmed trip of 2.8695 V (limit 2.94..3.06 V); `dac_short_cell`
3.5278 V at the mid code (limits 2.64..3.36 and 2.94..3.06 V). The shorted cell's trim search
is not held: with cell 0 off its pull-up ties vs to vddl, the search ends on code 0 and no
trip lies in the loop's VDD window there (trip_fall NaN); the fault check of the earlier design
counted exactly such unmeasurable rows as the catch. The layout and LVS faults
(`python -m purse.faults --only lay_size,lay_open,lay_short,lay_spacing,lvs_wl_past_tolerance,lvs_ports_swapped`)
were each caught with the names above in 75 s of wall time on 6 processes (160 CPU-s); `lay_top_open`
in 78 s.

**A check that cannot run fails.** `tests/faults/lvs_crash.patch` on a copy of the kit's LVS
folder makes KLayout die by SIGSEGV: `run_lvs` reports exit 139, no verdict and no lvsdb
(`ran` false), and the fault check counts `lay_size` as missed (`tests/test_layout.py`);
`tests/faults/drc_table_crash.patch` does the same to one DRC rule table. The DC bench reads a
missing V_CE (a simulator error, an HBT not read, a sweep that stopped short of 0..3.6 V) as
NaN, which fails `vce_max`, never as 0; the full-block bench writes a NaN record for every row
an aborted transient feeds; `hd_repeat` without repeat reads fails; a result file the model
generator cannot read stops it.

**LVS tolerance** (`make lvs-tolerance`, `analysis/lvs_tolerance.py`: the layout of
purse_sup3v3_bgcomp as generated, one parameter of its reference scaled by (1 + rel)). The
kit's deck sets parameter tolerances only for inductors (5 %) and diodes (1 %); MOS, npn13G2,
rhigh and cmim fall back on KLayout's default for primary parameters. Measured 18 Dec 2026
(KLayout 0.30.8): MOS W and L of MC1, npn le and we of Q1, rhigh w and the merged length of
R1, cmim w and l of CN1 each match at × (1 + 5e-7) and × (1 + 1e-6) and fail at × (1 + 2e-6),
naming the device: a relative tolerance of 1e-6. The smallest layout change, one 5 nm grid
step, is 0.25–0.5 % of these devices, so no layout change is inside it; `tests/test_layout.py`
holds the twins on MC1's W (× (1 + 5e-7) matches, × (1 + 2e-6) fails naming MC1).

**DRC one grid step under the rule** (`tests/cases/drc_grid_steps.py`, one run of the full
deck on a 60 × 12 µm metal-only cell, 12 s): a Metal1 line 0.155 µm wide (M1.a 0.16), two
Metal1 lines 0.175 µm apart (M1.b 0.18), a Via1 with 0.005 µm of Metal1 on one side (V1.c 0.01)
are each reported at their place (the last also as V1.c1, whose endcap check holds 0.01 µm on
every side), and their twins exactly at the rules are not.

## CI's cost in units of the speed reference

**The unit.** `py/purse/speedref.cir` is a fixed deck, never edited: a frozen copy of the
oscillator bench at mos_tt, 27 °C, 3.3 V, run for 4 ms (53,448 time points, one ngspice
thread). `make test` runs it alone before the suite (`python -m purse.speedref measure`,
`build/cpu/reference.json`) and alone again after it (`measure --at end`,
`build/cpu/reference_end.json`); the mean of the two CPU times is one unit of that run. Every
build step (`purse.speedref step`: ORFS, the top layout, DRC, extraction), every bench (the
campaign's `cpu.json`) and every test (`tests/conftest.py`, `build/cpu/pytest_<group>.json`)
is recorded with the CPU of the processes it waited for, and `make test` ends with the account
(`python -m purse.speedref report`; `--top 0` lists every step). This machine's speed per core
moves between days by up to about 3.3 times for the same deck and time points (the reference
took 78–192 CPU-s on 20–21 Dec) and within an hour by up to a third (160.8 before and 191.7
after the run of 06d54e0 below): a unit is about one CPU-minute of the fast state, and CPU
seconds of two runs compare only through units.

**The budget** (issue 55): at most 100 units for the whole of `make test` and 20 for any one
step, ending within 60 minutes of wall on this 8-core machine whatever its day, and on two
cores. It is a benchmark printed at the end of every run, not a timed test: the account says
OVER where a figure is over and fails only when a record it needs is missing.

**The recorded runs of the present benches** (clean clone, `env -i`, empty HOME, PATH without
pyenv, `bash .ci/run`; GNU time for wall and CPU):

| run | cores | beside it | wall | unit: before / after | suite | units | largest step | result |
|---|---|---|---|---|---|---|---|---|
| 17d26d8 (086ad48's code, docs changed), 22 Dec 00:09 | 8 | nothing | 41:36 | 145.9 / 134.6 = 140.2 | 14,112 | **100.6** (96.7–104.8) | rise mos_ff, 12.65 | green, 794 tests |
| 086ad48 (the Iq rows with the controller), 21 Dec 23:31 | 8 | nothing | 36:01 | 138.4 / 126.9 = 132.7 CPU-s | 12,243 CPU-s | **92.3** (88.5–96.5) | rise mos_ff, 11.31 | green, 794 tests |
| a6a92ed, 21 Dec 22:42 | 8 | nothing | 44:16 | 149.1 / 132.4 = 140.8 | 15,292 | **108.6** (102.6–115.5) | rise mos_ff, 13.33 | 1 of 794 tests failed (the fixed fault list, mended in 086ad48) |
| f9ce357 (the full form on the list), 21 Dec 21:32 | 8 | nothing | 43:18 | 158.8 / 168.3 = 163.6 | 14,370 | **87.9** (85.4–90.5) | rise mos_ff, 10.76 | green, 762 tests |
| e9b53d0, 21 Dec 15:48 | 8 | nothing | 44:19 | 183.3 / 141.6 = 162.5 CPU-s | 14,807 CPU-s | **91.1** (80.8–104.6) | rise mos_ff, 11.25 | green, 762 tests |
| 1155620 (the code of 06d54e0), 21 Dec 01:28 | 8 | nothing | 32:47 | 131.8 / 126.5 = 129.1 | 11,363 | **88.0** (86.2–89.8) | rise mos_ff, 10.43 | green, 760 tests |
| 06d54e0, 21 Dec 09:54 | 8 | up to five one-thread ngspice studies in its last 25 minutes | 51:01 | 160.8 / 191.7 = 176.3 | 17,881 | **101.4** (93.3–111.2) | rise mos_ff, 11.79 | green, 760 tests |
| fcae267, 21 Dec 12:04 | 6 (`taskset -c 2-7`) | the two-core run below | 58:22 | 148.8 / 149.1 = 148.9 | 14,889 | **100.0** (99.9–100.1) | rise mos_ff, 11.80 | green, 762 tests |
| 51bac34 (fcae267's code), 21 Dec 13:15 | 8 | nothing | 49:41 | 159.4 / 152.2 = 155.8 | 17,875 | **114.7** (112.1–117.5) | rise mos_ff, 13.31 | green, 762 tests |
| 06d54e0, 21 Dec 10:57 | 2 (`taskset -c 0,1`) | one-thread studies, then fcae267's run, on the other six cores | 2:16:46 | 179.9 / 155.1 = 167.5 | 15,360 | **91.7** (85.4–99.0) | rise mos_ff, 10.82 | green, 760 tests |

On two cores the wall is the suite's CPU over two. The two-core run's day: a unit of 167.5
CPU-s against some 55–60 in the fast state (18 Dec, the same benches' CPU for the same time
points), a factor of 2.8–3.0, so its 2:16:46 are about 46–49 minutes in the fast state.

**Every step of the run of e9b53d0 (8 cores)** by kind (CPU-s / units of its 162.5 CPU-s unit):

| step | CPU-s | units |
|---|---|---|
| supply-profile rise, 3 corners | 3,852 | 23.7 |
| enrolment co-simulation, die 0 | 1,607 | 9.9 |
| Monte Carlo, 20 dies | 1,256 | 7.7 |
| full-block transients, 3 corners | 1,195 | 7.4 |
| glitch, 3 corners | 1,038 | 6.4 |
| co-simulated start-up, 3 corners | 1,023 | 6.3 |
| DC trip, 5 corners x 3 temperatures | 893 | 5.5 |
| bench-clock equivalence, 8 profiles | 804 | 4.9 |
| extraction of the core (kpex) | 729 | 4.5 |
| tests: layout | 575 | 3.5 |
| ORFS, the controller | 454 | 2.8 |
| top cell's DRC | 425 | 2.6 |
| oscillator, 3 corners | 420 | 2.6 |
| tests: cosim | 272 | 1.7 |
| tests: rest | 178 | 1.1 |
| circuit faults | 28 | 0.2 |
| enrolment DC method and same-die check | 22 | 0.1 |
| layout generation (core, top) | 10 | 0.1 |
| **sum of the steps** | **14,779** | **91.0** |
| **the suite** (`step_suite`: every process it waited for) | **14,807** | **91.1** |

The largest steps of that run:

| step | kind | CPU-s | units |
|---|---|---|---|
| supply_rise_mos_ff | bench | 1,828 | 11.25 |
| enrol_cosim_s1_d000_3v3V | bench | 1,607 | 9.89 |
| supply_rise_mos_tt | bench | 1,129 | 6.95 |
| supply_rise_mos_ss | bench | 895 | 5.51 |
| pex_core | build | 729 | 4.48 |
| full_mos_ss | bench | 507 | 3.12 |
| ctrl_flow | build | 454 | 2.80 |
| drc_purse_sup3v3 | build | 425 | 2.62 |
| startup_mos_ff | bench | 396 | 2.44 |
| supply_glitch_mos_ss | bench | 365 | 2.25 |

**The critical path** on 8 cores is the campaign: its longest benches start first
(`purse.campaign.COST`). In e9b53d0's run the three lines took 37:34 of wall (`step_suite`),
the layout line beside the campaign: the controller's flow (ORFS, two threads, 353 s of wall),
then the top cell's DRC (465 s), beside the core's extraction (815 s), then the layout tests
(9:31). On two cores the wall is the suite's CPU over two.

**Since issue 55 began** (879b7e5, clean clone, 8 cores, 20 Dec: 16,132 CPU-s, 163.6 units of
a 98.6 CPU-s reading, largest step die 1's enrolment co-simulation at 20.2 units) the suite
lost these, each measured side by side against the code before it, one ngspice thread each:
- die 1's enrolment (co-simulation and DC method) runs in `make` only (1,994 + 276 CPU-s in
  879b7e5's run; every short-form record but die 1's unchanged);
- the campaign's pool starts its longest benches first (`campaign.COST`): the last bench ended
  at 1,831 s against 2,093;
- the controller's cells spread at `PLACE_DENSITY` 0.50 (932 against 1,258 CPU-s: detailed
  route converges a pass earlier) and detailed route reuses global route's pin access
  (`ctrl_flow/drt_reuse_pa.tcl`: 660.6 against 920.0 CPU-s; DEF, netlists, CDL and pins byte
  for byte the same, the GDS equal under `strmcmp`); its routing tracks lie on the placement
  grid (`ctrl_flow/tracks.tcl`: pin access analyses 70 unique instances instead of 839; the
  whole flow 532 against 1,098 CPU-s, both at NUM_CORES 2 side by side, 21 Dec; timing met, 0
  route DRC violations and no antenna fault in both, the top cell DRC-clean with it);
- the full-block bench starts the rung of its tmax ladder that completed in every CI run
  (`bench_full.FIRST_DIVISOR`; mos_ss 391 against 540 CPU-s, its 26 records the same); the
  glitch bench's fine train at mos_ss starts at the option set that completes
  (`bench_ramp.GLITCH_FIRST_SET`; the aborted try alone 69.0 CPU-s, 21 Dec);
- the enrolment co-simulation at tmax 2 µs first (`enrol.TMAX`: 91,446 against 118,740 time
  points, 1,080 against 1,257 CPU-s; frame, codes and V_CE the same);
- the trim search, the enrolment's DC method and the dies' reach from the DAC channels'
  currents at the comparator's threshold (`bench_dc.servo_lines`, `sar_code`,
  `enrol.balance_codes`): one operating point a decision set instead of one per DAC state (the
  DC method 231–309 against about 2 CPU-s a supply; every code of the 20 dies, the 5 corners and
  die 0 at three supplies the same); the dies' reach states estimated first and only those
  near a row's extreme measured (two operating points a die instead of eight); the corners'
  reach from one group (identical devices without mismatch);
- the planted DRC table crash runs three named rule tables, not the whole deck (203.0 against
  9.5 CPU-s with the test that now holds the checker's table list to the runner's), and the
  layout tests generate each clean cell once a process;
- the equivalence bench of `ramp_nonmono` starts at the option set that completed in every CI
  run (`cosim_equiv.BENCH_FIRST_SET`: the first set's aborted try took 10.4–14.2 CPU-s in six
  clean-clone runs, 20–21 Dec), and the CLI test of `./purse ramp` runs the fast ramp to 120 µs,
  not 300 (every one of its 15 events is before 88 µs; 89.6 against 126.5 CPU-s side by side,
  21 Dec): together about 50 CPU-s. The Iq rows' controller adds about 120 (in the CI run of
  a6a92ed: the three leakage tables 24.4–25.3 CPU-s each, the planted open supply 29.0, the three
  slice checks 5–7 each), so it is paid for in part. (Running that CLI test on the bench
  clock instead took 240 CPU-s in CI against 163: its clock copies the oscillator bench, which the
  test then ran itself, the campaign's not being written yet.)

**Tried and dropped** (no saving, or results not identical):
- ngspice's `gminfactor` 5 or 3: the dies 10 % cheaper in one batch, the DC method and the
  DC trip benches 7–19 % dearer in another; the CPU follows which analyses fail.
- Loop bases by reach state, node sets from an operating point, continuation between DAC
  states by a `dc` sweep of an index source, KLU: no fewer Newton iterations (KLU changed 1–9
  of 123 printed values of a die's first session).
- Fewer temperature steps in the corners' reach sweeps: the end points moved by up to 0.27 mV
  (the sweep's path selects the solution).
- One ngspice process for a die's two sessions (`reset`): 0.1–0.2 CPU-s a die.
- ORFS on one thread: 873 against 891 CPU-s, 869 against 489 s of wall.
- Fewer jobs beside each other: the reference deck alone 78.1 CPU-s, four at once 88.9, eight
  94.2; the 60 minutes of a slow day need the cores.
- `set xtrtol` 2, 3 or 4 in the co-simulations (ngspice lowers `trtol` from 7 to 1 when a
  circuit holds XSPICE devices) and `chgtol=1e-14`: each aborted at 87.8–88.0 µs of the 10 µs
  rise at mos_tt ("timestep too small" at `xbias.pb` or in `xbias.xq2a`), where the
  enrolment's first trial pulls `good` low; `xtrtol` 7 aborted at 34.5 µs.
- Controller output edges (`ctrl_dac`) of 10 or 50 ns instead of 1 ns: 15,421 and 15,361 time
  points against 15,518 in the first 2.5 ms of that rise.

**Where it stands.** The run of 086ad48 (the present benches: the Iq rows with the controller's
load on vddl) is within the budget: 92.3 units (88.5–96.5 with either reading alone), largest
step 11.31, 36:01 of wall, 794 tests; the same code read 100.6 units (96.7–104.8) in the
next run, just over it. The margin is smaller than the spread between runs: a
bench's CPU moves against the reference deck's by up to a fifth from run to run, so runs of
nearly the same code read 87.9 (f9ce357) and 108.6 units (a6a92ed, whose suite took 922 CPU-s
more than f9ce357's while the reference read 14 % less; the rise benches alone 390 CPU-s
more), and more on 8 busy cores than on 6 or 2 (51bac34 alone on 8 cores 114.7 units, fcae267's
same code on 6 cores 100.0, 06d54e0 on 2 cores 91.7, all on one day).

**What is left.** The co-simulations (rise, glitch, start-up, equivalence and the enrolment)
are 51.2 of the benches' 74.7 units in e9b53d0's run, the full-block transients 7.4. Their time points
follow the circuit: in the 10 µs rise of mos_tt (06d54e0's run: 41,682 points over 16.2 ms)
29,492 lie between 0.3 and 6.2 ms, the enrolment at DEC_CYCLES 1 (181 clusters of steps under
1 ns, 14,063 such steps, most of the clusters two clock periods apart, each followed by a climb
back to tmax: 10,986 steps of 1–200 ns), 7,904 in the 10 ms after it (the release, the brown-out and the stretch
after it, mostly at tmax 2 µs); the enrolment co-simulation of die 0 (91,446 points in fcae267's run) has 72,633 before its
serial read (20,607 of them steps at tmax, 21,912 under 1 ns) and 18,813 in the read of 93 clocks. The closed-loop
operating points of the dies and the DC trip benches cost 1.2–4.8 CPU-s each when they converge
and 10–13 when they fail and are sought again (24–41 % of most dies' CPU).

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

Result (the short campaign named above; `raw` of
`build/purse_sup3v3/short/dc_<corner>.json`, 27 °C, each corner's trimmed
code; the same figures as the datasheet's noise table of commit 45f430e). At
mos_tt (trim code 578): open-loop gain 988 V/V, f3 = 620 Hz, noise bandwidth
974 Hz, density 38.9 µV/√Hz at 10 Hz and 5.32 µV/√Hz at 1 kHz;
**340 µV rms VDD-referred** (1 Hz … 974 Hz). mos_ss and mos_ff: 328 and
316 µV rms, f3 469 and 880 Hz (datasheet). The hand analysis (H16) estimated
43 µV rms at vs over π/2 × 2 kHz, i.e. 144 µV at VDD (vs/VDD = 0.298): the
simulation is 2.4× higher. The density at 10 Hz is 7.3× that at 1 kHz (1/f
noise, which H16 leaves out), and even at 1 kHz the VDD-referred density
(1.59 µV/√Hz at vs) is twice H16's white 0.76 µV/√Hz.

Where it goes: `noise_vin_rms` in `dc_<corner>.json` (`raw`) is to size the
`trnoise` source of the repeat-read bench, with its time step set by the
noise bandwidth (trnoise NT = 1/(2·π/2·f3)); that bench is not built yet
(unmet list, `repeat_read_trnoise`, issue 31). The figure is VDD-referred: a
source at `vs` takes it × vs/VDD.

## Findings the benches exposed (see the issue notes)

- On the first comparator (before commit a045f62) the noise bench's open-loop
  pole was about 72 Hz (time constant ≈ 2.2 ms), while the controller gives
  each enrolment decision DEC_CYCLES = 16 clocks ≈ 400 µs: a decision close
  to balance did not settle. Its brown-out delay (45 mV step below the trip at
  `vs`) was 68 µs tt and 111 µs mos_ss −40 °C, so `glitch_filter_time` read
  35–115 µs against 2–20 µs. A redesign cut the capacitance on n1 and sped up
  the second stage (hand analysis H11): 6.5 µs tt, 10.8 µs mos_ss −40 °C; the
  glitch filter's C_F went from 1 pF to 0.45 pF. These delays and the first
  design's pole come from runs on those earlier designs, not re-measured; no
  bench of the current code measures the brown-out delay. On the
  current design the pole is 469–880 Hz (short campaign, noise above), a time
  constant of 180–340 µs against the 400 µs decision. In the enrolments at
  transistor level (above) 1 and 4 of 112 decisions saw `cmp` change after
  its sample, and the codes stay within one LSB of the settled (DC) ones.
