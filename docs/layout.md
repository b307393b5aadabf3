# purse_sup3v3 analog layout (issue 7, first part)

![purse_sup3v3_ana](purse_sup3v3_layout.png)

`purse_sup3v3_ana` as generated (not area-optimised). Everything is generated
from the netlists in `blocks/purse_sup3v3/netlist/`: sizes, device counts and
instance parameter overrides (e.g. `Xbg ... lr2=29.1u` in the core) are read,
never hard-coded. GDS and CDL go to `build/layout/`.

## How it is built

| file | role |
|---|---|
| `py/purse/cdl.py` | parses the subckt files (parameters, `{expr}`, `+` lines), writes the LVS reference CDL (kit forms: `M… W= L= ng=`, `Q… c b e s npn13G2 Nx le we`, `R… p m sub rhigh w l b`, `C… cap_cmim w l`); `m=k` → k lines; layout views: `split_ng` (ng fingers → parallel devices), `split_long_res` (> 100 µm → series segments; the kit LVS merges series/parallel parts back) |
| `blocks/purse_sup3v3/layout/pl_devices.py` | one wrapper per kit PCell (`nmosHV`, `pmosHV`, `nmos`, `pmos`, `npn13G2`, `rhigh`/`rppd`, `cmim`): gate contact, body tie (L-shaped, along the device for latch-up), all terminals brought to Metal2 pins reachable straight up |
| `…/pl_route.py` | rows of devices; every pin rises on Metal2 into the channel above its row, one Metal3 track per net (left-edge packing); nets in several channels and all ports get a Metal2 spine on the left; p+ guard ring tied to vss; Metal3 labels on ports; ports end on top of the cell so the cell can be a child |
| `…/pl_plans.py` | floorplans (below) and the default row packing |
| `…/gen_layout.py` | builds children first (hierarchical cells named after the subckt, `_<param><value>` for overridden variants), writes GDS + CDL (+ a small json of facts) |
| `…/png_layout.py` | PNG rendering |
| `py/purse/layout_checks.py` | `generate`, `patched_generators`, `run_drc`, `run_lvs` (structured `Result`) and a CLI |

## Floorplans

Cell sizes (width × height) as generated from the current netlists by
`python -m purse.layout_checks gen <cell> --out DIR` (the step `make layout` and
`make pex` run; each cell writes them to `<cell>.layout.json`), rounded to
0.1 µm: bgcomp 217.8 × 166.9 µm (commit 77845b4), trimdac 250.5 × 332.0 µm,
core 604.1 × 532.6 µm, ana 642.7 × 1063.7 µm (generated on 17 Dec 2026 from the
netlists with the reference diodes split for the enrolment scale, issue 29;
the default row packing of the split diodes and their wider switches made the
trimdac 4.1 × 6.7 µm larger). The whole block with the controller: the `SIZE`
of the committed LEF view `blocks/purse_sup3v3/views/purse_sup3v3.lef`
(`tests/test_lef.py` holds it to the generated GDS), and the datasheet's
layout section when `make top-layout` has run.

* **bgcomp**: 5 × 5 npn13G2 array — Q1 in the centre, the eight Q2 units
  around it; in the ring of 16 outside, the seven off HBTs of the leakage match
  (`QL*`, base = emitter, collector on Q1's; netlist devices, sides first) and
  nine layout dummies (C = B = E = vss). One row of rhigh segments: R2 R2 R1
  R2 … with the four R1 segments at positions 2, 7, 12, 17 (counted from 0) of
  20 (same centroid as R2), one dummy segment (vss) at each end. Then NMOS,
  PMOS and the MIM caps (default packing).
* **trimdac**: the 16 unit sinks XU0…XU15 in a 4 × 4 array, cell
  k and cell 15−k point-symmetric about the centre (nearest pairs first); a
  ring of 20 dummy sinks (the netlist's 4 XUD at the corners + 16 layout
  dummies). All 16 drains share one `vs` track per channel. Switches, pull-ups,
  reference diodes and the fine DAC follow in rows.
* **divider, bias, osc, filt, out, lsup, lsdn, or2**: default packing (HBTs,
  resistors, NMOS, PMOS, caps; rows ≤ 160 µm).
* **core** and **ana**: child cells in rows (tallest first).

Layout-only dummies are declared by the plan and listed at the end of the CDL
under "layout dummies". The bgcomp netlist holds no dummy HBTs or resistors
(its `QL*` HBTs are circuit devices: they carry leakage), so the plan adds them;
dummies that enter the netlist should be taken from there instead.

## Checks

`make layout drc lvs` (incremental; `LAYOUT_CELLS=` selects cells). DRC =
kit `run_drc.py`, full deck, `--no_density`; any lyrdb item fails and is printed
as `DRC <rule> at (x, y) in <cell>`. A DRC run counts only when it finished
(`drc_verdict`): exit 0 with the runner's pass line or exit 1 with its violation
line, then its closing run-time line; every rule table asked for (one per
`rule_decks/` table file with `--procs` above 1, the whole deck as `main` with 1;
`sg13g2_maximal` either way; or, with `run_drc(tables=...)` and `--procs` above 1, exactly
the tables named, passed as the runner's `--table`, which then runs no `sg13g2_maximal`;
a name that is not a table of the deck is refused) logged its completion; every line of the runner's
output parsed, with no exception or other error reported; one merged report,
complete, holding exactly the rules the runner named. Anything else fails as
`DRC run: <reason>`: in `--mp` mode the kit runner logs a rule table's exception,
merges what the other tables wrote and reports a pass, which the check once took
as clean. `tests/test_drc_verdict.py` damages a finished run one way at a time
(and runs a stub runner that exits 1 after an empty report);
`tests/faults/drc_table_crash.patch`, applied by `patched_kit_drc` to a copy of
the kit's DRC folder, makes the metal1 table's run raise in an `--mp 2` run of three
named tables (activ, metal1, pin), which `tests/test_layout.py` must see fail naming
metal1 alone while the other two complete; `test_drc_full_table_list_is_the_runners`
holds the full `--mp` table list of the check against the kit runner's own list. LVS = kit `run_lvs.py --run_mode=deep`,
requires "Netlists match" and no non-`Match` pair in the lvsdb cross reference
(read with KLayout's own reader), so a `MatchWithWarning` (size mismatch) fails.

A run that ended abnormally is never clean: `run_lvs` also requires the runner's exit 0,
a verdict line in its log and a readable lvsdb (`Result.ran`); `tests/faults/lvs_crash.patch`,
applied by `patched_kit_lvs` to a copy of the kit's LVS folder, replaces the KLayout run by
one that dies by SIGSEGV, and the fault check must count the fault it was to catch as missed.

LVS tolerance. The kit's LVS deck sets a parameter tolerance only for inductors (5 %) and
diodes (1 %); MOS, npn13G2, rhigh and cmim use KLayout's default for primary parameters,
a relative 1e-6. Measured on purse_sup3v3_bgcomp (its reference CDL edited, the layout
unchanged): MOS W and L, npn le and we, rhigh w and the merged length of R1, cmim w and l
each match at × (1 + 1e-6) and fail at × (1 + 2e-6). No layout change is inside that
tolerance: the smallest, one 5 nm grid step, is 0.25–0.5 % of these devices.
`tests/test_layout.py` holds the twins on MC1's W (× (1 + 5e-7) matches, × (1 + 2e-6) fails
naming MC1). DRC's twins: `tests/cases/drc_grid_steps.py` draws a Metal1 width (M1.a), a
Metal1 spacing (M1.b) and a Metal1 enclosure of Via1 (V1.c) each one 5 nm grid step under
the rule, and each beside its twin exactly at the rule; the kit DRC must report the three
(and V1.c1, whose endcap check also holds 0.01 µm on every side) and nothing at the twins.

Faults: the generators hold none. Each planted fault is a patch in `tests/faults/` (its
first lines say it is a deliberate test bug) that `purse.patches.patched_copy` applies,
exactly (no fuzz), to a copy: of `blocks/purse_sup3v3/layout/` (the LVS reference stays the
true netlist's CDL) or of the CDL the generator writes. `py/purse/faults.py` holds the fixed
list and runs each fault's check; a fault counts as caught only when the check ran to its
end, its report names what was planted, and the unfaulted cell passes the same check:

| fault | cell | what the patch plants | caught by, naming |
|---|---|---|---|
| `lay_size` | bgcomp | MC1 drawn W × 1.5 | LVS, device MC1 |
| `lay_open` | bgcomp | pin 1 of Q1 left unconnected | LVS, device Q1 |
| `lay_short` | bgcomp | vdd bridged to vss on Metal3 | LVS, the merged net vdd,vss |
| `lay_spacing` | lsdn | a Metal2 shape 0.205 µm from the vss spine (M2.b: 0.21 µm) | DRC, rule M2.b |
| `lvs_wl_past_tolerance` | filt | MND drawn one 5 nm grid step wider (W 1.005 µm; L + 5 nm puts the PCell's contacts off grid) | LVS alone, device MND |
| `lvs_ports_swapped` | filt | ports a and y swapped in the `.SUBCKT` line of purse_sup3v3_lsup in the reference | LVS alone, nets CMPH and CMP |
| `lay_top_open` | purse_sup3v3 | the controller's clk connection left out | LVS, pin CLK |

The two LVS-alone faults also pass DRC on the same layout, and leave the netlists that the
spec check simulates untouched. The swap is planted in a child's `.SUBCKT` line because the
kit LVS pairs the checked cell's own pins by name: the same swap in the top line of the
reference still matches (toolchain notes). `tests/test_layout.py` and
`tests/test_top_layout.py` run each; a patch that does not apply fails its test.
