# ==============================================================================
# report.tcl : slack, cells and area of the routed mikap_cal
# ==============================================================================
# Run by scripts/logic_flow.py with MIKAP_ROOT and RESULTS_DIR set.

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design and corners
# ------------------------------------------------------------------------------

# The flow closes at slow and fast. slow_hot is timed here as well, since
# the logic also runs at 90 C.
define_corners slow slow_hot fast
read_liberty -corner slow     $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner slow_hot $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast     $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(MIKAP_ROOT)/flow/constraint.sdc
set_propagated_clock [get_clocks clk]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Constraint check
# ------------------------------------------------------------------------------

puts "== check_setup"
check_setup -verbose
puts "== end"

# ------------------------------------------------------------------------------
# Slack by corner
# ------------------------------------------------------------------------------

foreach corner {slow slow_hot fast} {
    foreach check {max min} {
        puts "== slack $corner $check"
        report_checks -path_delay $check -scenes $corner -format slack_only -digits 3
        puts "== end"
    }
}

# ------------------------------------------------------------------------------
# Cells and core area
# ------------------------------------------------------------------------------
# Fill, tap and decap cells carry no logic and are left out of the count.

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {![regexp {__(fill|tapvpwrvgnd|decap)_} $master]} {
        incr cells
    }
}

set core [$block getCoreArea]
set dbu  [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]

puts "== cells $cells"
puts "== core_area_um2 [format %.1f $area]"
