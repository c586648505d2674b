#!/usr/bin/env bash
# Model against the extracted detector over one window
set -euo pipefail
source "$(dirname "$0")/cpu_seconds.sh"
python3 benches/model_agree.py "$@"
