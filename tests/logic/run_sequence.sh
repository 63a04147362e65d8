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

# Each case with the number of result lines that it prints
cases=("nominal part:1" "second enable:1" "fast part:1" "slow part:1"
       "very fast part:1" "pump too weak:1" "comparator stuck high:1"
       "enable offsets:10" "clock stopped:1")

for entry in "${cases[@]}"; do
    case=${entry%:*}
    expected=${entry##*:}
    results=$(grep -c "^$case: \([0-9]* ns: \)\?ready " "$log" || true)
    [ "$results" -eq "$expected" ] || {
        echo "sequence test: $results of $expected results for the case '$case'"
        exit 1
    }
    failures=$(grep -c "^FAIL $case: " "$log" || true)
    echo "${case// /_}_failures = $failures"
done
