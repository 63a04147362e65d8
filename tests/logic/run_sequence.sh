#!/usr/bin/env bash
# ==============================================================================
# run_sequence.sh : compile and run the Icarus sequence test
# ==============================================================================
# Prints, for each case of tests/logic/sequence_tb.sv, the number of its checks
# that failed, as "CASE_failures = N". A case whose result line is missing, or
# a log with no summary line, fails the script: a test that did not finish is
# never a zero.
set -euo pipefail

source "$(dirname "$0")/run_tb.sh"

run_tb sequence

grep -qE '^[0-9]+ passed, [0-9]+ failed$' "$log" || {
    echo "sequence test: no summary line"
    exit 1
}

for case in "nominal part" "second enable" "fast part" "slow part" \
            "very fast part" "pump too weak" "comparator stuck high"; do
    grep -q "^$case: ready " "$log" || {
        echo "sequence test: no result for the case '$case'"
        exit 1
    }
    failures=$(grep -c "^FAIL $case: " "$log" || true)
    echo "${case// /_}_failures = $failures"
done
