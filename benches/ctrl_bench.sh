#!/usr/bin/env bash
# Trim logic bench in Icarus; prints failures and unknown_after_reset
set -euo pipefail
source "$(dirname "$0")/cpu_seconds.sh"
root=$(pwd)
work=${SIGNOFF_DIR:-build/ctrl_bench}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/ctrl_bench.vvp" "$root/benches/ctrl_bench.sv" "$root/rtl/titrim_ctrl.sv"
vvp -n "$work/ctrl_bench.vvp" +seed=7 | tee "$work/ctrl_bench.log"
grep -q '^failures = ' "$work/ctrl_bench.log"
grep -q '^unknown_after_reset = ' "$work/ctrl_bench.log"
