#!/usr/bin/env bash
# The controller (rtl/sram_ctrl.sv) through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME,
# platform sky130hd) to a routed design, then timed in OpenROAD (flow/sta.tcl) at the kit's
# sky130_fd_sc_hd ss_100C_1v60 and ff_n40C_1v95 Liberty, the VDDD domain's slow and fast ends,
# with a 5% derate. Prints violations (the detailed router's DRC count), setup_slack_ns and
# hold_slack_ns (worst over both corners) through flow/figures.py.
#
#   bash flow/run.sh    works in $SIGNOFF_DIR/flow under signoff, else in build/flow
#
# The flow's own `make lvs` fails as installed on this machine (KLayout 0.30.8 stops reading the
# platform's sky130hd.cdl at a pin-count mismatch in sky130_fd_sc_hd__macro_sparecell), so it is
# left out. Any failed step, missing report or unread figure exits non-zero.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then work="$SIGNOFF_DIR/flow"; else work="$root/build/flow"; fi
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
# Two cores: the machine is shared
cores=${NUM_CORES:-2}
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

rm -rf "$work"
mkdir -p "$work/sta"

# Stock flow to the routed, filled design
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed (log: $work/flow.log)" >&2
  exit 1
fi
results="$work/results/sky130hd/sram_ctrl/base"

# Timing at the slow and fast Liberty
if ! RESULTS_DIR="$results" SDC_FILE="$root/flow/sram_ctrl.sdc" \
     LIB_SLOW="$libs/sky130_fd_sc_hd__ss_100C_1v60.lib" \
     LIB_FAST="$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib" REPORTS="$work/sta" \
     openroad -exit -no_init "$root/flow/sta.tcl" > "$work/sta/sta.log" 2>&1; then
  cat "$work/sta/sta.log" >&2
  echo "flow: timing failed" >&2
  exit 1
fi

# Figures
python3 "$root/flow/figures.py" \
  --route-log "$work/logs/sky130hd/sram_ctrl/base/5_2_route.log" \
  --drc-report "$work/reports/sky130hd/sram_ctrl/base/5_route_drc.rpt" \
  --sta "$work/sta"
