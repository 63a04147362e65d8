#!/usr/bin/env bash
# ==============================================================================
# run_sequence.sh : compile and run the Icarus sequence test
# ==============================================================================
# Prints, for each case of tests/logic/sequence_tb.sv, the number of its checks
# that failed, as "CASE_failures = N". A case whose result line is missing, or
# a log with no summary line, fails the script: a test that did not finish is
# never a zero.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_sequence}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/sequence_tb.vvp" \
    "$root/rtl/mikap_cal.sv" "$root/tests/logic/sequence_tb.sv"
vvp -n "$work/sequence_tb.vvp" > "$work/sequence_tb.log"
cat "$work/sequence_tb.log"

grep -qE '^[0-9]+ passed, [0-9]+ failed$' "$work/sequence_tb.log" || {
    echo "sequence test: no summary line"
    exit 1
}

for case in "nominal part" "second enable" "fast part" "slow part" \
            "very fast part" "pump too weak" "comparator stuck high"; do
    grep -q "^$case: ready " "$work/sequence_tb.log" || {
        echo "sequence test: no result for the case '$case'"
        exit 1
    }
    failures=$(grep -c "^FAIL $case: " "$work/sequence_tb.log" || true)
    echo "${case// /_}_failures = $failures"
done
