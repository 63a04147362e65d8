# ==============================================================================
# Makefile : Mikap build, simulation and checks
# ==============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/mikap.toml
BUILD   := build

RTL     := rtl/mikap_cal.sv
VVP     := $(BUILD)/rtl/mikap_cal_cosim.vvp

.PHONY: all rtl gds extracted layout-png run check check-pump-core logic-reset logic-sequence \
        test-model test-logic flow flow-png logic-bench venv datasheet clean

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

test-logic:
	python3 -m unittest discover -s tests/logic -p 'test_*.py'

# ------------------------------------------------------------------------------
# Logic flow
# ------------------------------------------------------------------------------
# The stock flow runs in build/logic_flow and leaves $(FLOW_HOME) untouched.

FLOW_RESULTS := $(BUILD)/logic_flow/flow/results/sky130hd/mikap_cal/base

flow:
	python3 scripts/logic_flow.py

flow-png: flow
	klayout -zz -r layout/layout_png.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
	    -rd png=doc/mikap_cal_layout.png -rd bar_um=10 -rd width=600 -rd height=600

# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------

logic-bench: $(BUILD)/venv/installed
	$(BUILD)/venv/bin/python tests/logic/cocotb/run_bench.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS     := $(BUILD)/gds/pump_core.gds

gds: $(GDS)

$(GDS): layout/pump_core.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl > $(BUILD)/gds/magic.log 2>&1
	@grep "Magic DRC count" $(BUILD)/gds/magic.log

layout-png: $(GDS)
	klayout -zz -r layout/layout_png.py -rd gds=$(GDS) -rd png=doc/pump_core_layout.png -rd bar_um=50

# Magic's netlist through signoff, then the pump diodes' sidewalls as linear
# capacitors for ngspice
EXTRACTED := $(BUILD)/extracted/pump_core_own.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) cells/pump_core.spice scripts/pump_core_netlist.py
	$(SIGNOFF) extract -D simulated="" --out $(BUILD)/signoff/pump_core.extract \
	    signoff/pump_core.toml pump_core
	python3 scripts/pump_core_netlist.py $(BUILD)/extracted/pump_core.spice $@

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

RUN_DIR := $(BUILD)/signoff/mikap.sim.regulation/spec/regulation/tt
VENV    := $(BUILD)/venv

run: rtl extracted $(VENV)/installed
	$(SIGNOFF) sim $(CONFIG) regulation --corner tt
	mkdir -p $(BUILD)/run
	$(VENV)/bin/python scripts/plot_regulation.py \
	    $(RUN_DIR)/regulation_waves.txt $(BUILD)/run/regulation_tt.png \
	    --title "Regulation bench at tt, extracted pump core, make run at $$(git rev-parse --short HEAD)"

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: rtl extracted venv test-model test-logic check-pump-core
	$(SIGNOFF) run $(CONFIG)

check-pump-core: extracted
	$(SIGNOFF) run signoff/pump_core.toml

test-model:
	python3 -m unittest discover -s tests/model
	python3 -m unittest discover -s tests/doc

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Tables and plots from the last sign-off run of the macro (make check).

SIGNOFF_RUN := $(BUILD)/signoff/mikap
RUN_NAME    ?= the last make check

datasheet: $(VENV)/installed
	python3 scripts/datasheet_tables.py $(CONFIG) $(SIGNOFF_RUN)/spec/values.csv \
	    "$(RUN_NAME)" > doc/datasheet_characteristics.rst
	$(VENV)/bin/python scripts/datasheet_plots.py $(SIGNOFF_RUN) doc "$(RUN_NAME)"

clean:
	rm -rf $(BUILD)
