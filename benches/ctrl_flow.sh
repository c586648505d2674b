#!/usr/bin/env bash
# Trim logic through the stock OpenROAD flow; prints route_violations and worst_slack_ns
set -euo pipefail
source "$(dirname "$0")/cpu_seconds.sh"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_flow}/flow
rm -rf "$work"
mkdir -p "$work"
export TITRIM_ROOT=$root
export CTRL_FLOW_WORK=$work
export TMPDIR=/tmp
# CTRL_FLOW_CORES limits the flow's threads on a shared machine
cores=${CTRL_FLOW_CORES:-$(nproc)}
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }
openroad -exit -no_init "$root/flow/ctrl_slack.tcl" -threads 1 \
    >"$work/slack.log" 2>&1 || { tail -40 "$work/slack.log"; exit 1; }
grep -E '^(slack_|worst_slack_ns)' "$work/slack.log"
grep -q '^worst_slack_ns = ' "$work/slack.log"
python3 "$root/benches/flow_metrics.py" "$work/logs/ihp-sg13g2/titrim_ctrl/base/5_2_route.json"
