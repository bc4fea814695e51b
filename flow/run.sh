#!/bin/sh
# sram_sequencer through the stock ORFS flow
set -u
cd "$(dirname "$0")/.." || exit 1
root=$(pwd)
build=${SEQUENCER_FLOW_BUILD:-build/flow}
results=$build/results/ihp-sg13g2/sram_sequencer/base
logs=$build/logs/ihp-sg13g2/sram_sequencer/base
kit_lib=${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "Error: sequencer_flow: $*"
  exit 1
}

# Read one figure of a timing log into value, or fail
figure() {
  value=$(sed -n "s/^$2 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$1" | tail -n 1)
  [ -n "$value" ] || fail "no $2 in $1"
}

least() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'
}

# Start from an empty build folder
rm -rf "$build"
mkdir -p "$build"

# Run the flow on two cores
echo "sequencer_flow: ORFS on rtl/sram_sequencer.sv in $build"
start=$(date +%s)
if ! make -C "${FLOW_HOME:?}" DESIGN_CONFIG="$root/flow/config.mk" PROJECT="$root" \
    WORK_HOME="$root/$build" NUM_CORES=2 >"$build/flow.log" 2>&1; then
  tail -n 20 "$build/flow.log"
  fail "the flow stopped, see $build/flow.log"
fi
flow_s=$(($(date +%s) - start))
for file in 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $results/$file"
done

# Time the routed design at the slow and the fast corner
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  echo "sequencer_flow: OpenSTA on the routed netlist, $corner Liberty"
  if ! SEQUENCER_RESULTS=$results SEQUENCER_LIBERTY=$kit_lib/sg13g2_stdcell_$corner.lib \
      sta -no_init -no_splash -exit flow/timing.tcl >"$build/timing_$corner.log" 2>&1; then
    tail -n 5 "$build/timing_$corner.log"
    fail "OpenSTA stopped, see $build/timing_$corner.log"
  fi
done

# Read the figures
slow=$build/timing_slow_1p08V_125C.log
fast=$build/timing_fast_1p32V_m40C.log
figure "$slow" setup_slack_ns && setup_slow=$value
figure "$slow" hold_slack_ns && hold_slow=$value
figure "$slow" skew_ns && skew_slow=$value
figure "$fast" setup_slack_ns && setup_fast=$value
figure "$fast" hold_slack_ns && hold_fast=$value
figure "$fast" skew_ns && skew_fast=$value
metrics=$(python3 -c '
import json, sys
route = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
final = json.load(open(sys.argv[2]))
print(int(route), int(final["finish__design__instance__count__stdcell"]),
      float(final["finish__design__instance__area__stdcell"]))
' "$logs/5_2_route.json" "$logs/6_report.json") || fail "no route or cell figures in $logs"
set -- $metrics

echo "slack_slow_ns = $(least "$setup_slow" "$hold_slow")"
echo "slack_fast_ns = $(least "$setup_fast" "$hold_fast")"
echo "route_violations = $1"
echo "skew_slow_ns = $skew_slow"
echo "skew_fast_ns = $skew_fast"
echo "cells = $2"
echo "area_um2 = $3"
echo "flow_s = $flow_s"
