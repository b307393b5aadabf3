# OpenROAD-flow-scripts design config of the purse_sup3v3 controller (IHP SG13G2).
# Run through ./run_flow.sh (or `make ctrl-flow` at the repo top); all output goes to
# $(WORK_HOME) = build/ctrl_flow, never into the ORFS tree.
CTRL_FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
CTRL_RTL      := $(abspath $(CTRL_FLOW_DIR)/../rtl)

export DESIGN_NAME     = purse_sup3v3_ctrl
export DESIGN_NICKNAME = purse_sup3v3_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(CTRL_RTL)/purse_sup3v3_ctrl.v $(CTRL_RTL)/purse_sup3v3_enc.v
export VERILOG_INCLUDE_DIRS = $(CTRL_RTL)
export SDC_FILE             = $(abspath $(CTRL_FLOW_DIR))/constraint.sdc

# Floorplan: small die, all signal pins on the south edge (Metal2), facing the
# analog top's port spines; power ring on Metal4/Metal5 (own pdn.tcl, no TopMetal).
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 0.6
export CORE_MARGIN       = 8
# Cells spread at 0.50 (0.65 before, on the same 45 % core): in one session of 20 Dec, both runs side
# by side at NUM_CORES=2, the flow took 932 CPU-s at 0.50 against 1,258 at 0.65 (detailed route
# 5:42 against 13:14 CPU-minutes: 873 violations after its first pass against 947, none after the
# fourth instead of a fifth pass and a stubborn-tiles pass); both met timing with 0 route DRC
# violations and no antenna fault (docs/benches.md, issue 55)
export PLACE_DENSITY     = 0.50
export PDN_TCL           = $(abspath $(CTRL_FLOW_DIR))/pdn.tcl
# Pin access once: global route's pin_access stores the access points in the odb, and detailed
# route's first call reuses them (drt_reuse_pa.tcl). In one session of 20 Dec, at NUM_CORES=1 and
# side by side: 660.6 CPU-s against 920.0 (detailed route 385.8 against 625.4; pin access about
# 215 s of it), with the DEF, the gate and powered netlists, the CDL and the pins file byte for byte
# those of the default, the GDS equal under strmcmp, 0 route DRC violations, no antenna fault,
# timing met (docs/benches.md, issue 55)
export PRE_DETAIL_ROUTE_TCL = $(abspath $(CTRL_FLOW_DIR))/drt_reuse_pa.tcl
# Routing tracks on the placement grid (tracks.tcl: one offset of every site to the tracks, so pin
# access analyses 70 unique instances instead of 839)
export MAKE_TRACKS       = $(abspath $(CTRL_FLOW_DIR))/tracks.tcl
export IO_CONSTRAINTS    = $(abspath $(CTRL_FLOW_DIR))/io.tcl
export MAX_ROUTING_LAYER = Metal5

# no metal fill (the block is checked with --no_density), no TopMetal
export USE_FILL = 0
export TNS_END_PERCENT = 100
