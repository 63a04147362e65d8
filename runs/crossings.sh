#!/usr/bin/env bash
# ==============================================================================
# crossings.sh : block benches at the crossing corners
# ==============================================================================
# Usage: runs/crossings.sh [BENCH ...]. Each bench's record goes to
# runs/crossings/BENCH.txt. A run that fails is recorded as failed and the
# script exits non-zero at the end. Each crossing runs one part without
# mismatch (--samples 0), because the mismatch runs belong to the sign-off
# corners.
set -uo pipefail
cd "$(dirname "$0")/.."

benches=${*:-level_up oscillator pump pump_enable comparator regulator replica divider overvoltage_peak}
corners="slow_cold_high_supply fast_hot_low_supply slow_cold_passives_fast fast_hot_passives_slow
         fast_hot_low_supply_passives_slow"
status=0

mkdir -p runs/crossings
for bench in $benches; do
    record=runs/crossings/$bench.txt
    {
        echo "# Recorded by runs/crossings.sh on $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells benches || echo ' with uncommitted changes')"
        for corner in $corners; do
            command="signoff sim runs/crossings.toml $bench --corner $corner --samples 0"
            echo "\$ $command"
            nice -n 19 $command --out "build/crossings/$bench/$corner" 2>&1 | grep -v '^\s*$'
            code=${PIPESTATUS[0]}
            if [ "$code" != 0 ]; then
                echo "$bench $corner: run failed, exit $code"
                status=1
            fi
        done
    } > "$record"
    echo "$record written"
done
exit $status
