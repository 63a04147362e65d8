# ==============================================================================
# constraint.sdc : timing constraints of mikap_cal
# ==============================================================================

current_design mikap_cal

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set synchronous [get_ports {rst_n reached verify zap width[*]}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n enable reached verify zap width[*]}]
set_load 0.01 $outputs

# rst_n asserts the flops asynchronously, but the bench releases it from clk,
# so its release keeps recovery and removal checks like a data input. width
# is held by the trim platform from before zap rises until the pulse ends.
set_input_delay  -clock clk -max 20.0 $synchronous
set_input_delay  -clock clk -min  2.0 $synchronous
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs

# ------------------------------------------------------------------------------
# Enable pin
# ------------------------------------------------------------------------------
# enable is asynchronous to clk, so it is timed from a virtual clock of its
# own. Its fall must take pump_en, replica_en, fire and ready down through the
# AND gates even with clk stopped, so that path is held to 5 ns pin to pin.

create_clock -name enable_pin -period $period

set gated_outputs [get_ports {pump_en replica_en fire ready}]

set_input_delay  -clock enable_pin 0.0 [get_ports enable]
set_output_delay -clock enable_pin 0.0 -add_delay $gated_outputs

set_max_delay 5.0 -from [get_clocks enable_pin] -to [get_clocks enable_pin]

# ------------------------------------------------------------------------------
# Asynchronous crossings
# ------------------------------------------------------------------------------

# enable clears the enable synchroniser through rst_n & enable, and its
# release is resynchronised by the same two flops. The crossing keeps a bound
# of one period, and its removal check means nothing.
set_max_delay $period -ignore_clock_latency -from [get_clocks enable_pin] -to [get_clocks clk]
set_false_path -hold -from [get_clocks enable_pin] -to [get_clocks clk]

# The registered halves of the gated outputs are clocked by clk and are
# already held by their output delay against clk.
set_false_path -from [get_clocks clk] -to [get_clocks enable_pin]

# reached comes from the analog latch, and verify and zap from the trim
# platform, at any time, and each passes its own two-flop synchroniser, so
# the first flop's hold check means nothing.
set_false_path -hold -from [get_ports {reached verify zap}]
