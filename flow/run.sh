#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
stage=sky130hd/selftest_sequencer/base

# Start from empty flow folders
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/timing
mkdir -p "$work"/timing
cd "$work"

# Run the flow
# Its tools write scratch files into the current folder, so it runs in the work folder.
echo "flow: running ORFS on sky130hd in $work"
TIMEFORMAT='flow: took %R s wall, %U s user and %S s system CPU'
if ! time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: make failed, see $work/flow.log" >&2
  exit 1
fi

# Time the routed design at each corner
for corner in slow fast; do
  case $corner in
    slow) lib=ss_100C_1v60 rc=max ;;
    fast) lib=ff_n40C_1v95 rc=min ;;
  esac
  echo "flow: timing the $corner corner ($lib, $rc RC)"
  if ! TIMING_ODB="$work/results/$stage/6_final.odb" \
      TIMING_LIBERTY="$liberty/sky130_fd_sc_hd__$lib.lib" \
      TIMING_RULES="$rules/rules.openrcx.sky130A.$rc.calibre" \
      TIMING_SDC="$root/flow/constraint.sdc" \
      TIMING_CORNER=$corner TIMING_OUT="$work/timing" \
      openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log"
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# Print the figures
python3 "$root/tools/flow_figures.py" \
  --drc "$work/reports/$stage/5_route_drc.rpt" \
  --route-log "$work/logs/$stage/5_2_route.log" \
  --timing "$work/timing"
