#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work="${FLOW_WORK:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
cores="${NUM_CORES:-2}"

# every run starts from the sources
rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES="$cores" "$work/logs/ihp-sg13g2/pll_ctrl/base/6_report.log"

for corner in slow fast; do
  WORK="$work" CORNER="$corner" FLOW_SDC="$root/flow/constraint.sdc" PLATFORM_DIR="$flow_home/platforms/ihp-sg13g2" \
    openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/timing.tcl" > "$work/timing_$corner.log"
done
