#!/usr/bin/env bash
# ==============================================================================
# run_reset.sh : compile and run the Icarus reset test
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/reset_tb.vvp" \
    "$root/rtl/mikap_cal.sv" "$root/tests/logic/reset_tb.sv"
vvp -n "$work/reset_tb.vvp" | tee "$work/reset_tb.log"

# A run that never reached its summary is a failure, never a zero
grep -q '^unknown_outputs = [0-9]*$' "$work/reset_tb.log"
