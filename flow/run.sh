#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit_liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$kit_liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$kit_liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
results=$work/results/sky130hd/gurbq_seq/base

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 finish) > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "the flow failed: build/flow/flow.log" >&2
  exit 1
fi

# TIMING AT BOTH CORNERS
if ! ROUTED_DB=$results/6_final.odb ROUTED_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/gurbq_seq.sdc \
    openroad -no_init -threads 1 -exit flow/timing.tcl > "$work/timing.rpt" 2>&1; then
  tail -n 20 "$work/timing.rpt" >&2
  echo "timing failed: build/flow/timing.rpt" >&2
  exit 1
fi

# FIGURES
python3 flow/read_reports.py "$work/timing.rpt" "$work/reports/sky130hd/gurbq_seq/base/5_route_drc.rpt" \
  "$work/logs/sky130hd/gurbq_seq/base/5_2_route.log"
