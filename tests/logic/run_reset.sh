#!/usr/bin/env bash
# ==============================================================================
# run_reset.sh : compile and run the Icarus reset test
# ==============================================================================
set -euo pipefail
source "$(dirname "$0")/run_tb.sh"

run_tb reset

# A run that never reached its summary is a failure, never a zero
grep -q '^unknown_outputs = [0-9]*$' "$log"
