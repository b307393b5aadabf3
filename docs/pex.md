# Parasitic extraction (issue 8)

`make pex` extracts `purse_sup3v3_core` (the trip-setting core) from its
generated layout and writes a drop-in subcircuit
`build/pex/purse_sup3v3_core_pex.spice`. `PEX_CELLS="core ana"` adds the analog
top (no bench uses its extracted netlist). The DC trip bench runs on the
extracted core with
`python -m purse.bench_dc --corner mos_tt --netlist-override build/pex/purse_sup3v3_core_pex.spice`;
no campaign does so yet, and every row of the extracted view is on the unmet
list as `not measured` (`tests/test_pex.py` holds that). `make test` runs
`make pex` and then the layout tests, `tests/test_pex.py` among them.
Code: `py/purse/pex.py`; tests: `tests/test_pex.py`.

## Choice of extractor: klayout-pex (kpex) 0.6.12, 2.5D engine, C only

| | kpex (chosen) | Magic |
|---|---|---|
| device recognition | the kit's KLayout LVS deck (the rules of the project's sign-off LVS) | Magic's own extraction rules |
| npn13G2 | `Nx`, `le`, `we` correct | swaps `le`/`we`, drops `Nx` |
| cmim | `--blackbox true`: kept as a `cap_cmim w l` device | extracted as a device too |
| device line | `X… sg13_hv_nmos w l as ad ps pd`: close to the kit form | needs more rewriting |
| wire R | `--mode RC` fails on this kit (layer 33/0, HBT emitter window, unknown to kpex) | `extresist` segfaults with ports |
| install | `pip install klayout-pex` into a Python 3.12 venv (`make venv312`, pinned) | system package |

Neither tool gives wire resistance here, so the choice falls to device
recognition: kpex uses the kit LVS rules and gets the npn right, which the
Magic route would need to patch.

## Flow (`purse.pex extract CELL`)

1. **Flatten** the GDS (labels of subcells dropped). kpex on the
   hierarchical GDS writes a hierarchical netlist whose coupling caps sit in
   the top cell but name nets inside subcells (`$10`, …): those caps would
   dangle. Flattening avoids this.
2. **Flatten the CDL** (`build/layout/<cell>.cdl`). Inner nets get their
   ngspice path names (`xbg.n1`, `xdac.nfr`) so the benches' probes
   (`v(xcore.xbg.n1)`, V_CE of every HBT) work unchanged.
3. **Kit LVS** of the flat GDS against the flat CDL. This must match. Layout
   dummies (every terminal on one net) are left out of this CDL copy,
   because the kit deck purges them from the flat layout netlist.
4. **Label every net.** Each matched net gets a text with its schematic name
   on one of its metal shapes (taken from the LVS database). A second kit LVS
   run on the labelled GDS checks that the labels sit on the right nets.
5. **kpex** `--2.5D --mode CC --blackbox true` on the labelled GDS.
6. **Convert** to `.subckt purse_sup3v3_core <schematic pin order>`:
   - kit X-instances: `sg13_*mos w l ng m as ad ps pd pre_layout=0`,
     `npn13G2 Nx le we m`, `rhigh w l m b` (kpex's `ps=0` dropped: rhigh
     has no such parameter), `cap_cmim w l m`;
   - parasitic capacitors `Cp<n>`; kpex's substrate node goes to `vss`;
   - unnamed layout nets become `n<id>_`;
   - labelled inner nets that kpex makes extra ports are kept as inner nodes;
   - layout dummies (every terminal on one net, here all `vss`) are left
     out. They have no electrical effect, since all their capacitances are
     shorted. Kept in, the shorted VBIC dummies made the DC sweep matrix
     singular ("singular matrix: …#baseBP");
   - instance parameters that every schematic `npn13G2` carries with one
     value are added to every extracted one. Today that is `selft=0`
     (self-heating off, as the schematic has it). Without it, the DC bench's
     rising-trip sweep on the extracted core failed: "timestep too small" in
     a bias HBT.

   `pre_layout=0` switches off the kit's pre-layout gate-fringe and overlap
   adders (PSP `cfrw`, `lov`) because the wiring C is now extracted. This
   affects C only, not DC. Check it before any AC sign-off.
7. **Device check.** The converted netlist must hold the same devices as the
   flat layout CDL without its dummies. `purse.cdl` derives that CDL from
   the schematic netlists. The comparison counts MOS `(model, w, l, ng)`, npn
   `(Nx, le, we)` and cmim `(w, l)`, each weighted by m. For resistors it sums
   `l` per `(model, w, b)`, because the layout draws the 846 µm bias resistors
   as 9 × 94 µm in series. Any difference fails `make pex`. `tests/test_pex.py`
   plants a wrong length, a missing npn and a wrong `Nx`.

## What the extraction includes and leaves out

Included:
- devices from the kit rules, with as/ad/ps/pd taken from the layout;
- capacitance of every net to the substrate (area and fringe; the substrate
  is one node, tied to `vss`);
- net-to-net coupling: overlap, side-wall and fringe, within kpex's 2.5D
  halo;
- via and contact capacitance as kpex's tech file models it.

Left out:
- **wire, via and contact resistance** (every net is one node; see the
  estimate below);
- substrate resistance (the substrate is an ideal `vss` node) and well
  capacitances not already in the device models;
- the parasitics of the blackboxed cmim: only its model's C. Whether kpex
  still counts the Metal5 bottom plate's C to the substrate outside the
  device is not checked;
- inductance;
- the kpex 2.5D C error itself (analytic 2.5D, not a field solver).

## Figures (purse_sup3v3_core)

From one run of `make pex` on 17 Dec 2026 on the design of commit 77845b4
(its netlists, layout generators and `purse.pex` differ from 914617c's only in
comments; the layout regenerated by the same run), its log and its output
`build/pex/purse_sup3v3_core_pex.spice`; kpex with `--threads 2`, on an 8-core
machine with the short campaign (`make benches-short`, 5 ngspice jobs) running
beside it. These are figures of the first design: the core of the current one
(issue 29: each reference diode split in two parts, each part with its own source
switch: one kit device fewer in the trim DAC) is extracted by `make pex` in every CI run,
but its figures are not recorded here.

- Devices: 1192 kit devices found, equal to the layout CDL (the device check
  of step 7 passed); 43 of them are layout dummies with every terminal on one
  net and are dropped, leaving 1149 in the netlist: 702 hv nmos, 52 hv pmos,
  2 lv nmos, 2 lv pmos, 33 npn13G2, 354 rhigh segments (each 846 µm bias
  resistor drawn as 9 in series), 4 cmim.
- Parasitic capacitors: 4883, 6994 fF in total; 768 of them, 3595 fF, have one
  end on `vss` (the substrate is merged into `vss`), the rest is coupling
  between signal nets.
- Probed nodes: `vs` (the divider tap, the comparator's input) 457 fF over
  154 caps; `xbg.n1` (the comparator's high-gain node) 19 fF over 13 caps.
- Runtime: flatten + 2 × LVS + labels 50 s; kpex 2.5D 820 s; 870 s in total.

`purse_sup3v3_ana` (`PEX_CELLS="core ana"`) is not extracted on the current
design; figures recorded for an earlier design are not quoted.

## Hand estimate: the missing wire resistance

Not re-measured on the current design: this estimate was made with the
extraction's first version (commit ea55710, mid trim code 288, before the HBT
leakage match and the RB/R2 changes), and its operating point and route
lengths came from one-off runs on that design. Its conclusion rests on orders
of magnitude (nA…µA currents, wires of ≤ 0.3 Ω/µm against MΩ resistors), which
those changes do not alter; its figures are that design's.

Metal sheet resistance (kit `parasitics/itf/sg13g2_typ.itf`):
- Metal1 0.110 Ω/□; Metal2 and Metal3 0.088 Ω/□;
- Via1 and Via2 9 Ω per cut; contact 15–17 Ω.

Every routed wire is 0.29 µm of Metal2 or Metal3 (`pl_geom.WIRE`), so
0.30 Ω/µm. rhigh is 1360 Ω/□.

The route lengths below are the net's metal area ÷ 0.29 µm, measured on the
flat layout through the LVS database. They are upper bounds, because via pads
and stubs count as length.

Currents come from a schematic operating point at mos_tt, 27 °C, VDD 3.05 V,
code 288:
- I_DD = 1.03 µA;
- vs = 0.900 V;
- xbg.e = 0.296 V, xbg.e2 = 0.352 V.

The findings, in order of size:

1. **Ground offset between the divider and the bandgap.** The whole 1.03 µA
   returns on `vss`, and the `vss` tree measures about 13.6 mm (M2 + M3). A
   worst-case series path of 1 mm in a single 0.29 µm track is 300 Ω, which
   gives 0.31 mV between the divider's foot and the bandgap's R2 foot. The
   trip is vs_trip × (R_total / R_bottom), a ratio of 3.0 / 0.90 = 3.3, so
   this is ≤ 1.0 mV at VDD (0.03 %). It is a static offset, so the SAR trim
   at 3.000 V removes it at 27 °C. What remains over temperature is the
   change of I_DD times 300 Ω. Assuming I_DD changes by ±50 % over
   −40…125 °C (not simulated here), that is ≤ 0.5 mV at VDD.
2. **Divider string.** 301 segments of 21.6 □ give 8.8 MΩ in total, carrying
   0.34 µA. The whole divider cell holds 3150 µm² of M2 + M3 (≤ 10.9 mm of
   track) and about 1280 via cuts. Even with all of that in series, the wire
   is 3.3 kΩ + 11.5 kΩ = 15 kΩ, or 1.7e-3 of the string. But it is spread
   along the string, one link per segment, and so cancels in the ratio to
   first order. With 10 % non-uniformity, the ratio error is 1.7e-4, about
   0.5 mV at VDD. This is static, so trimmed out. Its TC residual (metal
   +3.9e-3/K against rhigh) is below 0.2 mV over temperature.
3. **Bandgap resistors.**
   - R1 (4 × 93 □ = 0.51 MΩ) and R2 (16 × 61 □ = 1.33 MΩ) carry the PTAT
     current (2 × 106 nA in R2).
   - Route of `xbg.e`: 217 µm gives ≤ 65 Ω, plus ≈ 4 vias gives ≤ 100 Ω.
     Route of `xbg.e2`: 367 µm gives ≤ 110 Ω, plus vias gives ≤ 150 Ω.
   - Relative to R1, that is 3e-4, so the PTAT current is 0.03 % off. On
     V(e) = 0.30 V that is 90 µV at vs, and × 3.3 gives 0.3 mV at VDD.
   - In the Q2 emitters: 106 nA × 150 Ω = 16 µV, against ΔVbe = 54 mV
     (3e-4), which is the same order.
   - All static, and trimmed at 27 °C; the residual TC is a few tens of µV.
4. **Trim DAC unit cells** (8 nA each, weak inversion). The gate lines
   `xdac.nref` and `xdac.nfr` (6.6 mm) carry no DC current, so they cause no
   error. What matters is the `vss` difference between the reference diodes'
   source switch and each unit cell's source. With the full 1.03 µA on a
   ≤ 200 µm shared stretch, that is 60 Ω and 62 µV, giving
   ΔI/I = ΔV / (n·U_T) = 62 µV / 34 mV = 0.2 % per cell. It is systematic
   and graded along the row. This is well below the cells' intended random
   mismatch (they are PUF cells), and the trim absorbs its mean. Each cell's
   drain sits on the high-impedance `vs`, but wire R in series with a
   current-source output does not change the current.

**Conclusion.** With the trim applied, the missing wire R moves the trip by
≤ 1 mV over temperature and the unit currents by ≤ 0.2 %. Before trim, the
trip moves by ≤ 2.5 mV (< 0.1 %; the four items added), against a trim
span of 30 % (2.56–3.48 V). At these currents (nA to µA), IR drop is
negligible. A real RC extraction (kpex `--mode RC`, once it
handles the emitter-window layer) would confirm this; it is not needed for
the DC trip.

## DC trip, schematic vs extracted core (mos_tt, 27 °C)

Runs:
- schematic: `python -m purse.bench_dc --corner mos_tt`;
- extracted: the same command plus `--netlist-override build/pex/purse_sup3v3_core_pex.spice`
  (the other subcircuits are still read from the schematic files; only the
  core file is replaced).

Not re-measured on the current design. A comparison on the first extracted
design (commit ea55710) found the DC trips equal within the bench's resolution
of that time, a lower comparator pole on the extracted core (wiring C on
`xbg.n1`) with little change of the integrated noise, and a larger V_CE max
on the extracted core in the trim/trip sweeps that was not explained; its
figures are not quoted, since the trim code, the comparator and the bench
(now a closed-loop trip) have changed since.

## Left to do

- The comparison above on the current design, at the short campaign's corners
  (the extracted view's rows on the unmet list, issue 21), with V_CE max read
  per HBT from the `vce<i>` vectors.
- Wire R: `--mode RC` once kpex knows layer 33/0 (the estimate above says
  it is not needed for DC).
- A transient/ramp bench on the extracted core. The extra pole matters for
  the glitch filter and the trip delay.
- `purse_sup3v3_ana` can be extracted (`PEX_CELLS="core ana"`) but has no bench of its own.
- kpex 2.5D takes most of `make pex` (820 s of 870 s above) and uses about one
  core even with `--threads 2` (the whole `make pex` of that run: 15.0 min of
  user CPU in 15.5 min of wall time, Python 3.12 venv creation included).
