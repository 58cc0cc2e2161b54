#!/bin/sh
# Sentank logic through the stock flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the flow to the final layout on two cores
echo "flow: running the stock flow in $work, log in $work/flow.log"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log"; echo "flow: the stock flow failed"; exit 1; }

# Time the routed logic at each corner alone
# The flow's own reports give only the worst of both corners loaded together,
# so each corner is timed here with its own Liberty and the flow's SPEF.
results="$work/results/ihp-sg13g2/sentank_cal/base"
kit="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
mkdir -p "$work/sta"
for corner in slow fast; do
  case $corner in
    slow) liberty="$kit/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$kit/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  echo "flow: timing the routed logic at $corner"
  STA_CORNER=$corner STA_LIBERTY="$liberty" STA_ODB="$results/6_final.odb" \
    STA_SPEF="$results/6_final.spef" STA_SDC="$root/flow/constraint.sdc" \
    STA_REPORT="$work/sta/$corner.rpt" \
    openroad -no_init -exit -threads 2 "$root/flow/sta.tcl" > "$work/sta/$corner.log" 2>&1 \
    || { echo "flow: timing at $corner failed, see $work/sta/$corner.log"; exit 1; }
done
echo "flow: done"
