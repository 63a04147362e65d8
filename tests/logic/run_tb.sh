# ==============================================================================
# run_tb.sh : compile and run one Icarus test of mikap_cal (sourced)
# ==============================================================================
# run_tb NAME compiles rtl/mikap_cal.sv with tests/logic/NAME_tb.sv and runs it
# in $SIGNOFF_DIR, or build/logic_NAME outside signoff. The log goes to
# standard output and to the file that $log names afterwards.

run_tb() {
    local name=$1
    local root work
    root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
    work=${SIGNOFF_DIR:-$root/build/logic_$name}
    mkdir -p "$work"

    iverilog -g2012 -Wall -o "$work/${name}_tb.vvp" \
        "$root/rtl/mikap_cal.sv" "$root/tests/logic/${name}_tb.sv"
    log=$work/${name}_tb.log
    vvp -n "$work/${name}_tb.vvp" | tee "$log"
}
