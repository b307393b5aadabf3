#!/usr/bin/env bash
# Harden purse_sup3v3_ctrl with OpenROAD-flow-scripts; everything lands in
# build/ctrl_flow (WORK_HOME), then export.tcl writes the deliverables to
# build/ctrl_flow/out: GDS, powered Verilog, CDL (kit std-cell masters), pins json.
#   blocks/purse_sup3v3/ctrl_flow/run_flow.sh [ORFS targets...]   (default: finish)
set -euo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../../.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2" >&2; exit 2; }
WORK=${CTRL_WORK:-$ROOT/build/ctrl_flow}
NUM_CORES=${NUM_CORES:-2}
for t in openroad yosys klayout make; do
  command -v $t >/dev/null || { echo "error: $t not on PATH (needed by OpenROAD-flow-scripts)" >&2; exit 2; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: ORFS not found at FLOW_HOME=$FLOW_HOME" >&2; exit 2; }
KITCDL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
[ -f "$KITCDL" ] || { echo "error: kit std-cell CDL not found: $KITCDL (set PDK_ROOT)" >&2; exit 2; }
mkdir -p "$WORK"
ORFS=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$HERE/config.mk"
      WORK_HOME="$WORK" FLOW_VARIANT=base NUM_CORES="$NUM_CORES")
# ORFS is its own make: it must not inherit a parent make's jobserver (make -jN test), whose
# pipe it cannot use and which makes its first stage fail at once.
set +e
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL "${ORFS[@]}" "${@:-finish}" 2>&1 | tee "$WORK/flow.log" \
  | grep --line-buffered -E "^(Error|\[ERROR|Elapsed|Log)"
st=("${PIPESTATUS[@]}")
set -e
[ "${st[0]}" = 0 ] || { echo "error: ORFS exited ${st[0]}, see $WORK/flow.log" >&2; exit 1; }
RES=$WORK/results/ihp-sg13g2/purse_sup3v3_ctrl/base
if [ ! -f "$RES/6_final.odb" ]; then
  case " ${*:-finish} " in
    *" finish "*) echo "error: ORFS wrote no $RES/6_final.odb, see $WORK/flow.log" >&2; exit 1 ;;
    *) exit 0 ;;                       # an earlier target than finish was asked for
  esac
fi
mkdir -p "$WORK/out"
cp "$RES/6_final.gds" "$WORK/out/purse_sup3v3_ctrl.gds"
RES=$RES OUT=$WORK/out KITCDL=$KITCDL openroad -exit -no_init -no_splash "$HERE/export.tcl" \
  > "$WORK/out/export.log" 2>&1 || { echo "error: export failed, see $WORK/out/export.log" >&2; exit 1; }
echo "controller hardened: $WORK/out"
