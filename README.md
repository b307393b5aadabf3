# Purse

Purse is one hard block for the open IHP SG13G2 process: **`purse_sup3v3`**, a
supervisor for a 3.3 V rail — power-on reset, brown-out detection with
hysteresis, and a trim DAC that sets the trip point — which also gives each chip
its own identity. A calibration loop measures the mismatch of every unit cell of
the trim DAC; the digitised mismatch, encoded with a modified Gray code, is the
chip's 80-bit fingerprint: the weak-PUF method of Herkle, Becker, Ortmanns,
"Exploiting Weak PUFs from Data Converter Non-Linearity — E.g. A multibit CT ΔΣ
Modulator" (mismatch of the unit elements measured by the converter's own
correction loop, section III-B; the customized Gray code, section IV-B-2).
Next release: `purse_mon1v2`, a 1.2 V core-rail monitor.

## The two commands

```sh
make          # characterise purse_sup3v3 and write docs/purse_sup3v3_datasheet.md
make test     # run the test suite (what CI runs: .ci/run calls `make test`)
```

Both set themselves up on a fresh machine: the Python packages the project
imports (`requirements.txt`: PyYAML, NumPy, Matplotlib, pytest) go into a
virtual environment under `build/venv`, created on first use from PyPI
(`make test` also builds `build/venv312` with klayout-pex, and mirrors the
reference documents with `make refs` from `../shared/references`, which must
exist beside the repository). `make help` lists every documented target. Everything generated lands in `build/`
(the datasheet, a committed view, in `docs/`).

### What they cost, and running less

Every CPU figure of the project is also given in **units**: the CPU time of one
fixed deck, `py/purse/speedref.cir` (a frozen copy of the oscillator bench at
mos_tt, 4 ms, one ngspice thread), run alone. This machine's speed per core
moves by up to about 3.3 times between days for the same deck and time points,
so CPU seconds of two days compare only through units. `make test` runs the
deck alone before the suite and again after it (one reading moved by a third
within a day), and ends with the run's CPU account (`python -m purse.speedref
report`): the unit is the mean of the two readings; every bench, build step and
test in CPU-s and units, the largest first, and the whole suite's total (also
with either reading alone). The one budget of `make test`
(CI): **at most 100 units in all and 20 units for any single step** (a bench, the
controller's flow, a DRC, an extraction, one test), and within 60 minutes of
wall on this 8-core machine whatever its day, and on two cores. It is a
benchmark, recorded with each run in `docs/benches.md`, not a timed test: the
account says OVER where a figure is over, and fails only when a record it needs
is missing. The clean-clone run of 086ad48 (8 cores, alone, 21 Dec) took 92.3
units (a unit of 132.7 CPU-s: 88.5–96.5 with either reading alone), largest step
the rise bench of mos_ff at 11.31 units, 36:01 of wall, and 100.6 units in the next
run of the same code; runs of nearly the same benches took 87.9 to 108.6 units that evening, since a bench's CPU moves against the
reference deck's by up to a fifth from run to run, so the budget holds without a
margin for that spread. On two cores
(`taskset -c 0,1`) 06d54e0 took 2:16:46 of wall and 91.7 units on a day of a 167.5 CPU-s unit,
about 46–49 minutes in the fast state.
`docs/benches.md` ("CI's cost in units") has every step of the run, what was cut and what
was tried and dropped.

`make` runs the full form: 104 benches (the DC trip bench at the five MOS corners
at −40, 27 and 125 °C; the full-block transients, co-simulated start-up,
oscillator and supply-profile benches at each corner, the rise bench with its
bisection and a 100 ms ramp, the direct 8000-period stretch as a bench of its
own; 60 Monte Carlo dies; dies 0 and 1 enrolled at transistor level and by
the DC method, die 0 also at 3.15 and 3.6 V), then the datasheet and the full
form's reconcile. The make of 177e921 (21 Dec, a clean clone started as CI starts it, on this
8-core machine; `tests/fixtures/full_form` holds its results) ran all 104 benches in **71,869
CPU-s** of benches (the campaign's account, `cpu.json`), none failed and no result NaN. It ran
in two parts: from 16:39 on six bench jobs until it was stopped at 19:58 with 26 benches
written, then resumed in the same folder on eight jobs (1:05:59 of wall, 12,149 CPU-s by GNU
time for the 78 left): about **4 h 25 min of wall** in all, on a day when a unit (the speed
reference) took 141.6–183.9 CPU-s (the two readings of CI's run of e9b53d0 that afternoon, one
alone at 21:29), about three times the fast state's.
Its largest step, the rise bench of mos_ff (the bisection and the 100 ms ramp), took 8,933
CPU-s (49–63 units); the rise benches 32,874 CPU-s in all, the 8000-period stretch benches
18,958, the four enrolment co-simulations 9,618, the 60 dies 3,259. An earlier make, of
b398c0c (20 Dec, on six cores with CI runs beside it, a unit 89–148 CPU-s), ran in one piece in
2:27:02 of wall and 44,425 CPU-s. On 1e668f0 (the Iq rows count the controller) its full-block and start-up benches ran
again in that folder (5,104 CPU-s; `tests/fixtures/full_form/README.md`); the reconcile of the
result passes: its misses are on the unmet list as full-form entries. `make` **resumes after a stop**: the
benches' results are kept in `build/purse_sup3v3/benches`, each written whole or
not at all, and `make` again runs only the benches whose inputs changed or
whose results are missing (`purse.campaign`, `DEPS`), then the datasheet and the
reconcile.

Less than the whole, one bench at one corner (`PYTHONPATH=py PDK=ihp-sg13g2
build/venv/bin/python -m ...`; each writes one JSON, into `--out`: the DC, full-block and
Monte Carlo benches default to `build/purse_sup3v3/benches`, the others to
`build/purse_sup3v3/short`):

```sh
make benches-short                                   # CI's form (below): the campaign's account in build/purse_sup3v3/short/cpu.json
python -m purse.bench_dc --corner mos_sf --full      # DC trip, V_CE, noise at -40/27/125 C (98-130 CPU-s alone, 19 Dec)
python -m purse.bench_full --corner mos_sf           # full-block transients
python -m purse.bench_startup --corner mos_sf        # co-simulated start-up, own oscillator
python -m purse.bench_osc --corner mos_sf            # the oscillator alone
python -m purse.bench_ramp --corner mos_sf --bench rise [--full]   # ramps, composed stretch (--full: bisection, 100 ms)
python -m purse.bench_ramp --corner mos_sf --bench stretch --full # the direct 8000-period stretch (make only)
python -m purse.bench_ramp --corner mos_sf --bench glitch          # dips on the bench clock
python -m purse.bench_mc --dies 20 --seed 1          # Monte Carlo trip over dies
```

## What must be on PATH (from the machine, not installed by the project)

| tool | used for |
|---|---|
| `ngspice` (45, with OSDI and XSPICE `d_cosim`) | every bench, kit facts |
| `verilator` | controller co-simulation through `d_cosim` (`vlnggen`) |
| `iverilog` / `vvp` | stand-alone RTL tests |
| `klayout` (and `/usr/bin/python3` with the `klayout` module) | layout generators, kit DRC/LVS |
| `magic` | required by `make tools`; no target uses it today (extraction is klayout-pex, the LEF is written with KLayout) |
| `openroad`, `yosys`, OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) | hardening the controller, LEF check |
| `g++` | the controller's Verilator model for `d_cosim` |
| `python3` (≥ 3.10) | orchestration; creates `build/venv` |
| Python 3.12 (found by running it: `python3.12`, `$PYENV_ROOT/versions/3.12*`) | `build/venv312` with klayout-pex (extraction) |
| `$PDK_ROOT/ihp-sg13g2` | the IHP SG13G2 kit (models, PCells, DRC/LVS decks) |

`make tools` fails with a one-line message naming whatever is missing. The
Makefile exports `PDK=ihp-sg13g2` (the machine presets `sky130A`); no install
folder of the kit is assumed: `PDK_ROOT` must be set, and every kit lookup
(`py/purse/kit.py`) fails at once with one line when it is not, when it holds no
`ihp-sg13g2`, or when `PDK` names another kit (`make tools PDK=nokit`). `.ci/run`
installs GNU `time` and `patch` (the tests plant their faults on copies with it) with apt when the machine lacks them and reports the run's
wall and CPU time with it.

## Packages not served

Every package the project imports is served by PyPI. One caveat: `pypuf`
(3.2.1, used only by the PUF-metrics cross-check test) declares
`tensorflow~=2.4`, which has no build for this Python; its metrics module needs
only NumPy and SciPy, so `make venv` installs `pypuf` and `scipy` with
`--no-deps`.

## Generated files and the interpreter

A committed file that a generator writes must not depend on which Python ran it.
`tests/test_rtl.py` regenerates the modified Gray table (`gen_mgray.py`, exact
integer costs) with the venv's Python, the distribution's `python3` and
`build/venv312`'s 3.12 (each required; a missing one fails with its name) and
every other Python ≥ 3.10 it finds (`$PYTHON_EXE`, pyenv's versions). The other
generators of committed files were run by hand under 3.11 and 3.13 (18 Dec 2026)
and gave identical files: `netlist/gen_divider.py` and `netlist/gen_trimdac.py -`
(also 3.10.13 and 3.12.1; equal to the committed netlists),
`analysis/hand_calc.py` (printed figures; also 3.10.13 and 3.12.1),
`views/gen_model_params.py` (with `--spec-only`, equal to the committed
`purse_sup3v3_params.vh`, and with a short campaign's results; 3.11.7 and
3.13.5), and the LEF writer (`python -m purse.lef_view write`, under the
distribution's 3.13.5 with klayout 0.30.8 and `$PYTHON_EXE`'s 3.11.7 with klayout
0.30.12, from one top-cell GDS). The layout generators run inside KLayout, whose
Python (3.13.5 here) is the only one they run under; their GDS is not committed.

## Layout of the repository

| path | what |
|---|---|
| `spec/purse_sup3v3.yaml` | the specification table: every check reads it |
| `spec/purse_sup3v3_unmet.yaml` | the one list of what is not yet met or built (`make unmet`) |
| `docs/architecture.md` | block diagram, signal flow, choices and rejected alternatives |
| `docs/hand_analysis.md` | hand analysis; sections H1…H16 are the derivations the spec rows cite |
| `analysis/hand_calc.py` | computes the hand-analysis figures (`make hand`); `docs/hand_analysis.md` marks which of its numbers these are and which are simulation results |
| `analysis/kit_facts/` | ngspice decks that measure the kit facts the analysis quotes (`make kit-facts`) |
| `docs/references/` | the reference documents under readable file names, mirrored by `make refs` from `../shared/references` (copied unchanged, stale ones removed); `INDEX.md` gives each one's title. The docs cite them by title and section |
| `blocks/purse_sup3v3/netlist/` | the block's subcircuits (kit devices only; `purse_sup3v3_ana` is the analog top, `purse_sup3v3_core` its trip-setting core); `gen_*.py` write the generated ones |
| `blocks/purse_sup3v3/rtl/` | the controller (`purse_sup3v3_ctrl.v`), the modified Gray table generator, Icarus testbenches (`make rtl-test`) |
| `blocks/purse_sup3v3/bench/` | benches: `unit/` per-subcircuit drivers, `full/` the full-block transient deck, `cosim/` controller in ngspice (d_cosim), `enrol/` a Monte Carlo die's enrolment at transistor level and by the DC method, `proto/` the comparator prototype |
| `blocks/purse_sup3v3/layout/`, `ctrl_flow/`, `views/` | layout generators (`docs/layout.md`), the controller's ORFS set-up and the LEF view (`docs/hard_block.md`), the behavioural Verilog model, the controller's census (`purse_sup3v3_ctrl_cells.json`: the hardened netlist's cell types and counts, whose leakage the Iq benches put on vddl) |
| `py/purse/` | Python: spec loader and checker, results merge, datasheet writer, ngspice runner, Monte Carlo die models (`die.py`), co-simulation build (`cosim.py`), netlist rules, a hardened netlist's leakage cell by cell (`stdcell_leak.py`) |
| `purse` | command line: `./purse check RESULTS.json`, `./purse spec`, `./purse ramp`, `./purse puf` |
| `tests/` | pytest suite; inputs written for the project in `tests/cases/`, files from elsewhere and recorded reference runs in `tests/fixtures/` |

## Benches, faults, layout

```sh
make benches-short   # the short form: DC trip + noise at all five MOS corners and -40/27/125 C;
                     # full-block transients, co-simulated start-up, the oscillator
                     # alone, the supply-profile benches on the bench clock (ramps, brown-out
                     # stretch, enrolment, dips) at mos_tt/ss/ff, every tests/cases profile on
                     # the bench clock, 20-die Monte Carlo (base seed 1), dies 0 and 1 of it
                     # enrolled at transistor level and by the DC method, the circuit faults' DC
                     # runs -> build/purse_sup3v3/short
make unmet           # the list of what is not yet met or built
make                 # the full form: every bench at all five MOS corners (DC at -40/27/125 C, the
                     # transients at each corner's temperature), 60 dies, die 0 also enrolled at
                     # 3.15 and 3.6 V; then the datasheet and the full form's reconcile (below)
make faults          # the fixed list of planted faults (tests/faults/*.patch, each applied to a
                     # copy): each must be caught by its check, whose report names what was
                     # planted, while the clean design passes (docs/layout.md, Faults)
make bench-test      # the tests that hold the short campaign's results (benches, Monte Carlo, circuit faults)
make layout drc lvs  # generate the layouts (build/layout), kit DRC (full deck) and LVS
./purse ramp --pwl tests/cases/ramp_fast_10us.csv --json out.json [--plot out.png]
./purse ramp --clock bench --pwl tests/cases/ramp_slow_1ms.csv --json out.json   # long windows
make cosim-equiv     # every tests/cases profile co-simulated and held against its tight-settings fixture
# one die's enrolment: the analog top with the controller RTL (d_cosim), the ID read through the
# serial port; and the same die's codes from an operating point at the comparator's threshold
# (docs/benches.md, "Enrolment at transistor level")
PDK=ihp-sg13g2 build/venv/bin/python blocks/purse_sup3v3/bench/enrol/enrol.py cosim --seed 1 --die 0 [--vdd 3.3]
PDK=ihp-sg13g2 build/venv/bin/python blocks/purse_sup3v3/bench/enrol/enrol.py dc --seed 1 --die 0 [--vdd 3.3]
./purse puf RESPONSES.json --out DIR
```

`make test` prints the unmet list, runs the speed reference alone, then runs
three lines side by side on the machine's cores (`nproc`: the benches get all
but two jobs and never fewer than two, ORFS 2 threads at most (1 on fewer than
4 cores), the top cell's DRC and the extraction 1 each): the controller's
hardening (ORFS), the top cell's kit DRC (`make top-drc`) and the core's
extraction (`make pex`, in `build/venv312`, Python 3.12), then the layout tests;
`make benches-short`, then the tests that hold its results; the co-simulation
tests. Each pytest process writes `build/pytest_*.log`, printed when it ends.
Then the CPU account in units and the unmet list again. Die 1's enrolment
(co-simulation and DC method) runs in `make` only: CI co-simulates die 0. What
a run costs, step by step, is in `docs/benches.md` ("CI's cost in units"). The tests
hold every short-bench row at mos_tt/ss/ff and the 20-die Monte Carlo against
the spec and the unmet list, run the circuit faults on the campaign's results
(a bench that failed is reported, never run again), the layout, top-cell
DRC/LVS, LEF, extraction and co-simulation checks. Nothing is
skipped: a missing tool or build product fails its test with the reason, and a
skipped test fails the run. No tool run has a time limit in seconds: the work
is bounded by counts (ngspice `itl1`/`itl2`, retries, steps, samples). Every
Monte Carlo die is held at −40, 27 and 125 °C after its own 27 °C trim.
`make drift-families` (`analysis/drift_families.py`, not part of `make test`)
trims mismatch-only dies with one device family's mismatch at a time:
the committed form of the experiment behind the trip-accuracy budget
(`docs/hand_analysis.md`, H6; not yet run in this form).

## Not yet met or built

`spec/purse_sup3v3_unmet.yaml` is the one list of what is not yet met or built.
`make unmet` prints it; CI prints it at the start and the end of every run.

- **Figures** (`unmet:`): one entry per (row, corner, view, form) that misses or is
  not measured, with the best value a run has printed (or `not measured`) and
  the issue or reason. The form names the campaign whose results the entry
  holds: `short` (CI's, `make test`), `full` (`make`'s: five MOS corners, 60
  dies; such an entry also names the run that measured it) or `both`. CI
  holds the short form's results against the list, and `make` ends by holding
  the full form's against it (`python -m purse.unmet reconcile --form full
  build/purse_sup3v3/results.json`). Either fails on a figure that misses and is not listed, on a
  listed one that now passes (take it off), and on a listed one whose value
  moves by more than the row's `resolution` (a spec field): worse is a
  regression and prints both values; better asks for the entry to be updated,
  so the listed best never drifts back.
- **Items** (`not_built:`): every block, cell, view, bench, fault and row of
  the mission not yet built (today among them `purse_mon1v2`, the Liberty view
  and the repeat-read `trnoise` bench), each with the file or spec row whose
  existence means it is built: CI fails while a listed item exists.
- **Check inputs** (`cases:`): an input of a check that fails it today (`check/input`,
  e.g. a `tests/cases` profile on which the bench clock is not equivalent to the
  full block), with what the check found: the check fails on a failing input not
  listed and on a listed one that passes.

The list is empty only when everything is built and met. `make release
VERSION=x.y` (datasheet stamp and tag) refuses while any entry stands, except a
figure marked `out_of_reach`, which needs its analysis (a section of
`docs/hand_analysis.md`), three recorded attempts (each naming the commit and
the run that measured it) and the best of them as its value.

No limit of the spec is ever eased: `tests/cases/spec_limits_held.yaml` holds
every limit of every row, corner overrides included, as first committed or
since tightened, and `tests/test_spec.py` fails on any looser one.

What each bench measures, and how the comparator noise that is to size the
repeat-read `trnoise` is obtained: `docs/benches.md`. Layout floorplan:
`docs/layout.md`.

## Checking results against the spec

```sh
./purse check build/purse_sup3v3/results.json [--rows trip_fall,hysteresis]
```

prints one table — row | target/paper (the row's `target`, or the paper's
figure where it has none) | limit | corner | n | measured (min..max over every
sample) | margin | result — and exits 0 only if every row
is measured at every required corner and every sample is inside its limit; 1
if any fails or is missing; 2 with a one-line message for an unknown row, unit
or corner or a malformed file. Results format: `{"block": "purse_sup3v3",
"measurements": [{"row", "corner", "value", "unit", "bench"?, "conditions"?}]}`.
Corners are named as the kit's MOS sections (`mos_tt`, `mos_ss`, `mos_ff`,
`mos_sf`, `mos_fs`) and bind the HBT/RES/CAP sections and temperature in the
spec; `mc_die` is one Monte Carlo die of the project's own `purse_die` section.
