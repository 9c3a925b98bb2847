#!/bin/bash
# rail_ctrl through the ORFS flow and sign-off timing

set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/ctrl/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$work/results/ihp-sg13g2/rail_ctrl/base
mkdir -p "$work"

# Run the flow from synthesis to the final database
echo "ctrl_flow: ORFS in $work"
start=$(date +%s)
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  RAIL_ROOT="$root" NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log" >&2
  echo "ctrl_flow: flow failed, log in $work/flow.log" >&2
  exit 1
}
echo "ctrl_flow: flow took $(( $(date +%s) - start )) s"

# Time the final design at each corner alone
for corner in slow fast; do
  echo "ctrl_flow: timing at the $corner corner"
  FLOW_HOME=$flow_home RAIL_CORNER=$corner RAIL_RESULTS=$results RAIL_ROOT=$root \
    openroad -exit -no_init "$root/flow/ctrl_sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
    tail -20 "$work/sta_$corner.log" >&2
    echo "ctrl_flow: timing at the $corner corner failed" >&2
    exit 1
  }
done

setup=$(sed -n 's/^worst setup slack \(-\?[0-9.]*\)$/\1/p' "$work/sta_slow.log")
hold=$(sed -n 's/^worst hold slack \(-\?[0-9.]*\)$/\1/p' "$work/sta_fast.log")

# Read the router's violation count
metrics=$work/logs/ihp-sg13g2/rail_ctrl/base/5_2_route.json
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$metrics" || true)

if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$violations" ]; then
  echo "ctrl_flow: a report is missing (setup '$setup', hold '$hold', violations '$violations')" >&2
  exit 1
fi

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
