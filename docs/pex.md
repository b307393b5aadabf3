# Parasitic extraction (issue 8)

`make pex` extracts `purse_sup3v3_core` (the trip-setting core) from its
generated layout and writes a drop-in subcircuit
`build/pex/purse_sup3v3_core_pex.spice`. `PEX_CELLS="core ana"` adds the analog
top: 1390 devices, 6701 caps (11.4 pF), 9 min. The DC trip bench runs on the
extracted core with
`python -m purse.bench_dc --corner mos_tt --netlist-override build/pex/purse_sup3v3_core_pex.spice`.
Code: `py/purse/pex.py`; tests: `tests/test_pex.py`.

## Choice of extractor: klayout-pex (kpex) 0.6.12, 2.5D engine, C only

| | kpex (chosen) | Magic |
|---|---|---|
| device recognition | the kit's KLayout LVS deck (same rules as our sign-off LVS) | Magic's own extraction rules |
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
     shorted. Kept in, the 16 shorted VBIC dummies made the DC sweep matrix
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

## Figures (purse_sup3v3_core, this machine, load ≈ 40 on 8 cores)

- Devices: kpex finds 1186 kit devices, equal to the layout CDL; 50 of them
  are all-`vss` dummies, which are dropped, leaving 1136 in the netlist. Of
  the 1186:
  - 786 MOS (726 hv nmos, 56 hv pmos, 2 lv nmos, 2 lv pmos);
  - 35 npn13G2 (16 of them dummies);
  - 361 rhigh: the CDL's 329, with each of the four 846 µm bias resistors
    drawn as 9 segments in series;
  - 4 cmim.
- Parasitic capacitors: 4863, 7006 fF in total:
  - about 2830 fF to the substrate (489 caps, to `vss`);
  - the rest is coupling, including to `vss` metal.
  - The `vss`–substrate cap (1188 fF) is a short and is dropped.
- Probed nodes: `vs` (the divider tap, the comparator's input) 485 fF over
  154 caps; `xbg.n1` (the comparator's high-gain node) 26 fF.
- Runtime: flatten + 2 × LVS + labels 27 s; kpex 2.5D 447 s; 7 min 54 s in
  total. The 2.5D engine runs on one core, and the machine was loaded. The
  small `purse_sup3v3_lsdn` cell, used by the test, takes about 20 s.
- `purse_sup3v3_ana` (`PEX_CELLS="core ana"`):
  - 1440 devices found, equal to its CDL (MOS compared per finger: kpex
    writes an ng = 4 device as 4 devices); 1390 remain after 50 dummies are
    dropped;
  - 6701 caps, 11.4 pF in total;
  - 8 min 57 s (kpex 500 s).
  - It is not simulated yet: no bench instantiates `purse_sup3v3_ana` alone.

## Hand estimate: the missing wire resistance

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

The extracted run (final netlist: dummies dropped, selft=0) completed in
7 min 20 s, against 2 min 14 s for the schematic run, on a machine at load
≈ 40.

| figure | schematic | extracted |
|---|---|---|
| SAR trim code (at 3.000 V) | 274 | 275 |
| trip_fall untrimmed, code 288 (V) | 3.0230 | 3.0230 |
| trip at code 0 / code 575 (V) | 2.5625 / 3.4775 | 2.5625 / 3.4725 |
| trim span (% of 3 V) | 30.50 | 30.33 |
| trip_fall trimmed (V) | 2.9990 | 2.9990 |
| trip_rise trimmed (V) | 3.0890 | 3.0910 |
| hysteresis (mV) | 90 | 92 |
| noise gain to xbg.n1 (DC) | 970 | 957 |
| comparator f3dB (Hz) | 72.3 | 63.9 |
| noise, VDD-referred rms (µV) | 256 | 252 |
| noise at 10 Hz / 1 kHz (µV/√Hz) | 36.9 / 5.12 | 36.8 / 5.12 |
| V_CE max, every sweep (V) | 0.637 | **0.881** |
| V_CE max, 3.6 → 0 V sweep (V) | 0.607 | 0.568 |

The 2 mV step of the trip sweep limits the trip resolution (the crossing is
interpolated), so DC differences of ≤ 2 mV are at the bench's resolution.
The parasitic C lowers the comparator's pole by 12 % (72 → 64 Hz: about
26 fF of wiring C on the high-gain node `xbg.n1`). That
changes the noise bandwidth but hardly the integrated noise.

## Left to do

- **V_CE max differs**: 0.881 V extracted against 0.637 V schematic, in the
  trim/trip sweeps (not the 3.6 → 0 V sweep). Not investigated yet. The
  extracted netlist has the 846 µm bias resistors as 9 segments and
  layout-true as/ad; find which HBT it is from the `vce<i>` vectors. It is
  still below the model's vce_max of 1.6 V.
- Wire R: `--mode RC` once kpex knows layer 33/0 (the estimate above says
  it is not needed for DC).
- A transient/ramp bench on the extracted core. The extra pole matters for
  the glitch filter and the trip delay.
- `purse_sup3v3_ana` is extracted but has no bench of its own.
- kpex 2.5D takes 7.5 min for the core on this loaded machine. It used
  about one core, even with `--threads 2`.
