#!/usr/bin/env bash
# faitrim_cal from RTL to a finished layout in build/flow, then its slack at each corner
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow")
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold ihp-sg13g2}"

orfs=(
  make -f "$FLOW_HOME/Makefile"
  DESIGN_CONFIG="$flow/config.mk"
  WORK_HOME="$work"
  RESULTS_DIR="$work/results"
  LOG_DIR="$work/logs"
  REPORTS_DIR="$work/reports"
  OBJECTS_DIR="$work/objects"
  NUM_CORES="${NUM_CORES:-2}"
)

# Called from make (make test, then signoff), the outer make's flags and jobserver would
# reach the flow's own make, so they are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# Start from nothing: make would keep any stage whose inputs it does not track, such as the kit.
rm -rf "$work"
mkdir -p "$work"

# The flow leaves a few files in the folder it runs from.
cd "$work"
"${orfs[@]}" finish

for corner in slow fast; do
  TIMING_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$flow/corner.tcl" RUN_LOG_NAME_STEM="6_corner_$corner"
done
