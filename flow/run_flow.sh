#!/usr/bin/env bash
# bk_ctrl through the stock ORFS flow on sky130hd, then its slack at each corner and the router's violations
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp
export BOBKEY_ROOT=$root

work=$root/build/flow
results=$work/results/sky130hd/bk_ctrl/base
logs=$work/logs/sky130hd/bk_ctrl/base
reports=$work/reports/sky130hd/bk_ctrl/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Start clean, so that no report from an earlier run can stand in for a missing one.
rm -rf "$work"
mkdir -p "$work"

# flow to the routed design
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 route \
  > "$work/flow.log" 2>&1 || { echo "flow: ORFS failed, see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }

odb=$results/5_route.odb
[ -s "$odb" ] || { echo "flow: $odb is missing" >&2; exit 1; }

# detailed router's count
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || { echo "flow: $route_log is missing" >&2; exit 1; }
violations=$(sed -n 's/.*Total number of violations = *\([0-9][0-9]*\).*/\1/p; s/.*Number of violations = *\([0-9][0-9]*\).*/\1/p' "$route_log" | tail -1)
[ -n "$violations" ] || { echo "flow: no violation count in $route_log" >&2; exit 1; }

# slack, one corner loaded at a time
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  report=$work/slack_$corner.log
  BK_ODB=$odb BK_LIB=$lib BK_SDC=$root/flow/bk_ctrl.sdc BK_SPEF=$work/bk_ctrl_$corner.spef \
    RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
    openroad -no_init -no_splash -exit "$root/flow/report_slack.tcl" > "$report" 2>&1 \
    || { echo "flow: slack report at the $corner corner failed, see $report" >&2; exit 1; }
  for check in setup hold; do
    value=$(sed -n "s/^${check}_slack_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)\$/\1/p" "$report")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] \
      || { echo "flow: no single $check slack in $report" >&2; exit 1; }
    slack[${check}_$corner]=$value
  done
done

echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
