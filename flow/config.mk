# ==============================================================================
# config.mk : stock flow settings for mikap_cal
# ==============================================================================

export DESIGN_NAME     = mikap_cal
export DESIGN_NICKNAME = mikap_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MIKAP_ROOT)/rtl/mikap_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MIKAP_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow repairs only the corners it is given, so both extremes are loaded
# and hold is repaired with a margin. The kit has no slow Liberty at the slow
# corner's 1.62 V, so its 1.60 V view stands in, and 1.95 V for the fast 1.98 V.

LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA       = 0 0 90 90
export CORE_AREA      = 10 10 80 80
export PLACE_DENSITY  = 0.55
