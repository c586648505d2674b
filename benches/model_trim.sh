#!/usr/bin/env bash
# Trim residual from the model, with block runs of this corner
set -euo pipefail
source "$(dirname "$0")/cpu_seconds.sh"
python3 benches/model_trim.py "$@"
