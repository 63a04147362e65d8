# ==============================================================================
# Makefile : Mikap build, simulation and checks
# ==============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/mikap.toml
BUILD   := build

RTL     := rtl/mikap_cal.sv
VVP     := $(BUILD)/rtl/mikap_cal_cosim.vvp

.PHONY: all rtl run check logic-reset logic-sequence clean

all: rtl

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): $(RTL) rtl/mikap_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

logic-reset:
	@bash tests/logic/run_reset.sh

logic-sequence:
	@bash tests/logic/run_sequence.sh

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

RUN_DIR := $(BUILD)/signoff/mikap.sim.regulation/spec/regulation/tt
VENV    := $(BUILD)/venv

run: rtl $(VENV)/installed
	$(SIGNOFF) sim $(CONFIG) regulation --corner tt
	mkdir -p $(BUILD)/run
	$(VENV)/bin/python scripts/plot_regulation.py \
	    $(RUN_DIR)/regulation_waves.txt $(BUILD)/run/regulation_tt.png

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
