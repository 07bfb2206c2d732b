#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?run under signoff}
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

design=edge_comb_ctrl
orfs=$work/orfs
results=$orfs/results/sky130hd/$design/base
logs=$orfs/logs/sky130hd/$design/base
reports=$orfs/reports/sky130hd/$design/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "error: $*" >&2; exit 1; }

# the final report's images and KLayout keep state under the home folder unless told otherwise
rm -rf "$orfs" "$work/runtime" "$work/klayout"
mkdir -p -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime KLAYOUT_HOME=$work/klayout

# stock flow, from the run folder, because the final report's extraction writes into its working directory
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$orfs" FLOW_VARIANT=base NUM_CORES=2 finish) > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.json"; do
  [ -s "$file" ] || fail "the flow left no $file"
done
# a clean route leaves this report empty
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow left no $reports/5_route_drc.rpt"

# route violations
metric() {
  python3 - "$1" "$2" <<'EOF' || fail "$1 holds no number under $2"
import json, math, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
    sys.exit(1)
print(value)
EOF
}
route_violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
reported=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
[ "$route_violations" = "$reported" ] \
  || fail "the route metrics give $route_violations violations and 5_route_drc.rpt lists $reported"

# sign-off timing, one corner at a time
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ { value = $3; seen++ } END { if (seen != 1) exit 1; print value }' "$2" \
    || fail "$2 holds no single $1 line"
}
mkdir -p "$work/timing"
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  [ -f "$lib" ] || fail "no Liberty file $lib"
  TIMING_LIB=$lib TIMING_CORNER=$corner TIMING_RESULTS=$results TIMING_SDC=$root/flow/constraint.sdc \
    TIMING_REPORTS=$work/timing openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
    > "$work/timing/$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing/$corner.log" >&2; fail "sign-off timing at $corner stopped, see $work/timing/$corner.log"; }
done
setup_slow=$(figure setup_slack_slow_ns "$work/timing/slow.log")
hold_slow=$(figure hold_slack_slow_ns "$work/timing/slow.log")
setup_fast=$(figure setup_slack_fast_ns "$work/timing/fast.log")
hold_fast=$(figure hold_slack_fast_ns "$work/timing/fast.log")

# flow's own figures
stdcells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)
taps=$(metric "$logs/6_report.json" finish__design__instance__count__class:tap_cell)
core_area=$(metric "$logs/6_report.json" finish__design__core__area)
utilisation=$(metric "$logs/6_report.json" finish__design__instance__utilization)
flow_setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
flow_hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)

echo "route_violations = $route_violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
awk -v cells="$stdcells" -v taps="$taps" -v area="$core_area" -v used="$utilisation" \
  -v setup="$flow_setup" -v hold="$flow_hold" 'BEGIN {
  printf "cells = %d\ncore_area_um2 = %.1f\nutilisation_pct = %.1f\n", cells - taps, area, 100 * used
  printf "flow_setup_slack_ns = %.4f\nflow_hold_slack_ns = %.4f\n", setup, hold
}'
