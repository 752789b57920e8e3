# toptrimthermometer build and checks

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
BUILD  := build
JOBS   ?= $(shell nproc)
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all deps tables plots size rtl steps layout logic flow test signoff conversion crossings clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: deps tables rtl steps layout

# packages for a fresh machine
deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt scripts/setup
	scripts/setup
	mkdir -p $(BUILD)
	touch $@

# gm/ID tables from ngspice sweeps of the kit devices
tables: $(BUILD)/gmid/.done

$(BUILD)/gmid/.done: $(wildcard gmid/*.py) | deps
	$(PYTHON) -m gmid sweep --out $(BUILD)/gmid --jobs $(JOBS)
	touch $@

# datasheet curves, committed with their generators
plots: tables layout
	$(PYTHON) -m gmid plot --out doc/img
	$(PYTHON) doc/plot_trim.py --out doc/img
	$(LAYOUT_PYTHON) layout/plot.py --gds $(BUILD)/layout/core.gds --out doc/img/core_layout.png
	$(PYTHON) doc/plot_model.py --run $(BUILD)/signoff/thermometer/spec/model --out doc/img

# rewrite W and L from the sizing targets beside each device
size: tables
	$(PYTHON) -m gmid size cells/*.spice

# counter for the d_cosim benches
rtl: $(BUILD)/rtl/control.vvp

$(BUILD)/rtl/control.vvp: rtl/control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# self-checking bench of the counter in Icarus
logic:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/control_tb.vvp benches/control_tb.sv rtl/control.sv
	vvp -n $(BUILD)/logic/control_tb.vvp

# the counter through the kit's OpenROAD flow, with its slack, violations and current
flow:
	flow/run.sh

# time-step hints, charge stream and nominal line for the benches
steps: $(BUILD)/benches/decision_steps.inc $(BUILD)/benches/charge_stream.inc $(BUILD)/benches/nominal_line.inc

$(BUILD)/benches/decision_steps.inc: benches/decision_steps.py
	mkdir -p $(dir $@)
	$(PYTHON) $< --out $@

$(BUILD)/benches/charge_stream.inc: benches/charge_stream.py
	mkdir -p $(dir $@)
	$(PYTHON) $< --out $@

$(BUILD)/benches/nominal_line.inc: benches/nominal_line.py trim/procedure.py trim/steps_tt.csv
	mkdir -p $(dir $@)
	$(PYTHON) $< --out $@

# core layout, drawn from its netlist
layout:
	$(LAYOUT_PYTHON) layout/core.py --out $(BUILD)/layout/core.gds

# unit tests, then every sign-off configuration in full
test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m gmid size --check cells/*.spice
	$(MAKE) signoff

# The configurations run side by side, each into its own log, printed as it ends.
signoff: all
	@mkdir -p $(BUILD)/logs; \
	for config in $(CONFIGS); do \
		signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & \
		echo "$$!" > $(BUILD)/logs/$$(basename $$config .toml).pid; \
	done; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat $(BUILD)/logs/$$name.pid) || status=1; \
		cat $(BUILD)/logs/$$name.log; \
	done; \
	exit $$status

# one 128-cycle conversion at the typical corner
conversion: all
	signoff sim signoff/thermometer.toml conversion --corner tt

# each block's shortest bench at the crossed corners, outside CI
CROSSINGS := ss_hot ff_cold_low_supply ff_hot_high_rc ss_cold_low_rc
CROSSING_BENCHES := bias core ota settling preset

crossings: all
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner failed"; \
	  grep -E '^(row|$$bench $$corner:)' $(BUILD)/crossings/$$bench.$$corner.log || true; \
	done; done

clean:
	rm -rf $(BUILD)
