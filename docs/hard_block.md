# purse_sup3v3 hard block: controller, top cell, LEF view (issue 7, second part)

## Controller (OpenROAD-flow-scripts)

`blocks/purse_sup3v3/ctrl_flow/`: `config.mk` (platform ihp-sg13g2, RTL from
`rtl/`, 45 % utilisation, aspect 0.6, margin 8 µm), `constraint.sdc` (clk
25 µs = 40 kHz, sclk 1 µs, asynchronous groups), `pdn.tcl` (Metal1 follow-pins,
Metal4 straps every 30 µm, Metal4/Metal5 core ring exported as VDD/VSS pins; no
TopMetal), `io.tcl` (all signal pins on the south edge, Metal2), `tracks.tcl` (routing
tracks on the placement grid: vertical layers at the 0.48 µm site width, horizontal ones at a
ninth of the 3.78 µm row, so that every cell sits at one offset to the tracks), `run_flow.sh`
(runs `make -C $FLOW_HOME` with `WORK_HOME=build/ctrl_flow`, `NUM_CORES`
threads — 2 by default; `make test` gives it 2 on a machine of 4 or more cores,
else 1 — no metal fill) and `export.tcl` (from `6_final.odb`).

`make ctrl-flow` writes `build/ctrl_flow/out/`:

| file | content |
|---|---|
| `purse_sup3v3_ctrl.gds` | final layout (ORFS `6_final.gds`, std cells merged) |
| `purse_sup3v3_ctrl.pwr.v` / `.v` | gate-level Verilog with / without VDD/VSS |
| `purse_sup3v3_ctrl.cdl` | gate-level CDL (masters: the kit's `sg13g2_stdcell.cdl`, referenced) |
| `purse_sup3v3_ctrl.pins.json` | die box, pin boxes/layers, instance count |

The run's own figures are in its output: the die box and the instance count in
`purse_sup3v3_ctrl.pins.json`, cell area, routing DRC and timing in ORFS's
reports and logs under `build/ctrl_flow/` (`flow.log`). None is quoted here:
the figures recorded for the first controller (commit 271de25) were not
re-measured after the RTL changed (the two-phase trim search, commit 4cb9429).
`run_flow.sh` fails when ORFS exits with an error or writes no
`6_final.odb`; no test reads the slack. The controller has no DRC or LVS target of
its own: the top cell's kit DRC (`make top-drc`) and LVS (`make top-lvs`,
`tests/test_top_layout.py`) cover it, its gates through the kit std-cell CDL.

## Top cell purse_sup3v3

`blocks/purse_sup3v3/layout/gen_top.py` (KLayout): builds `purse_sup3v3_ana`
in-process (its port spines end on its top edge), adds a routing channel above
it (one Metal3 track per controller net, Metal2 drops on both sides), places the
controller above the channel, right aligned, and brings vddl/vss up to the
controller's Metal4 ring by 2 µm Metal4 drops (3 stacked Via3 each). The nine
block pins are the ana pad-side spines extended on Metal2 to the block's top
edge (pin shape 10/2, label 10/25). Controller ↔ ana names: `cell_en[k]` ↔
`cell_enk`, `fine[k]` ↔ `finek`, `tm_trim/scs_n/sclk/sdi/sdo/id_valid` ↔
`…_l`, VDD ↔ vddl, VSS ↔ vss.

The LVS reference `build/layout/purse_sup3v3.cdl` is build output: `.INCLUDE` of
the kit std-cell CDL, the ana CDL (from the netlists), the controller CDL and a
two-instance top subckt. `blocks/purse_sup3v3/netlist/` is untouched.

`make top-layout top-drc top-lvs`; facts in `build/layout/purse_sup3v3_facts.json`
(size, area, aspect, pin boxes absolute and relative to the lower-left corner).

## LEF view

`py/purse/lef_view.py write GDS CELL LEF` (under `/usr/bin/python3`, which has
the klayout module) → `blocks/purse_sup3v3/views/purse_sup3v3.lef` (`make lef`):
CLASS BLOCK, SIZE = GDS bounding box, FOREIGN offset, pins from the top-cell
labels (USE POWER vdd, GROUND vss, SIGNAL others; directions from the block's
pin list), one OBS rectangle per used metal (Metal1–5, TopMetal1), on Metal2
stopping 1.5 µm short of the top edge so that the pins stay reachable.
`lef_view check` (`make lef-check`, `tests/test_lef.py`) reads the LEF in
OpenROAD with the kit's `sg13g2_tech.lef` (any warning or error of the read fails) and
compares with the GDS, within half a database unit (0.0005 µm: both sit on a 1 nm
database and the writer copies coordinates, so one nm and one 5 nm grid step fail): the
size, every pin's presence, USE, DIRECTION, layer and rectangles, and the OBS rectangle
of every used metal; the LEF text must also end with `END LIBRARY`.

## Tests

* `tests/test_lef.py`: committed LEF vs freshly generated GDS; planted
  wrong LEFs (pin removed, size one 5 nm grid step over, vdd USE SIGNAL) fail; a LEF
  written from the GDS passes the check. Against a small GDS drawn from the committed
  LEF's own pins and outline (no controller needed), each error alone: the size or one
  pin's edge one grid step (and 1 nm) off on either side fails while its twin inside the
  tolerance passes; a pin on the wrong or an unknown layer, missing, extra, without PORT,
  with the wrong USE or DIRECTION; an OBS rectangle changed, missing, over the pins or on
  an unused metal; garbled LEF text (empty, cut short, an unknown statement, a bad number,
  another macro name, no SIZE) and garbled GDS input.
* `tests/test_top_layout.py`: facts, top LVS clean, top LVS with the
  `clk` drop left open fails; the full-deck DRC of the top is run by
  `make top-drc` (`make test` runs it beside the benches) and its result
  (`build/layout/purse_sup3v3.drc.json`, newer than the GDS, no error) is held
  here.

Both need klayout, openroad, the IHP kit and `build/ctrl_flow/out` (`make
test` builds the controller first). Nothing is skipped: without one of them
the tests fail with the reason, and a skipped test fails the run
(`tests/conftest.py`).
