# rufsar: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all rtl layout sim flow plots test pytest signoff clean

all: rtl

rtl: $(BUILD)/rufsar_ctrl_cosim.vvp

$(BUILD)/rufsar_ctrl_cosim.vvp: rtl/rufsar_ctrl.sv tb/rufsar_ctrl_cosim.sv tb/rufsar_monitor.sv tb/rufsar_log.svh
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -I tb -o $@ -s rufsar_ctrl_cosim $(filter %.sv,$^)

# Unit-capacitor array, drawn by klayout.db
PYTHON_EXE ?= python3

layout: $(BUILD)/rufsar_cdac.gds

$(BUILD)/rufsar_cdac.gds: layout/rufsar_cdac.py
	@mkdir -p $(BUILD)
	$(PYTHON_EXE) layout/rufsar_cdac.py --out $@

# Whole ADC on transistors at the typical corner
sim: rtl layout
	$(SIGNOFF) sim signoff/rufsar.toml adc --corner tt

# Controller through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# The datasheet's curves from the last whole signoff run, labelled with the commit it ran
PLOT_LABEL ?= signoff run of $(shell git log -1 --format='%cs at commit %h')
plots:
	$(PYTHON) -m rufsar.plots --label "$(PLOT_LABEL)"

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, since the converter's runs leave cores idle at their
# start and end. Each log is printed whole once all have ended, and any failure is passed on.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@mkdir -p $(BUILD)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f $(BUILD)/$$name.signoff.status; \
	  ( $(SIGNOFF) run $$config > $(BUILD)/$$name.signoff.log 2>&1; echo $$? > $(BUILD)/$$name.signoff.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat $(BUILD)/$$name.signoff.log; \
	  [ "$$(cat $(BUILD)/$$name.signoff.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: rtl layout pytest signoff

clean:
	rm -rf $(BUILD)

# Crossed corners, outside CI: each block's shortest bench at five crossings of process,
# supply, temperature and passives. The comparator runs last. Failures are kept in the table.
CROSSED := corners/rufsar_crossed.toml
CROSSINGS := ss_hot,ff_low_hot,ff_cold,ss_cold_rc_low,ff_hot_rc_high
CROSSED_BENCHES := sampler dac_settling comparator_speed comparator_offset

.PHONY: crossed
crossed: rtl layout
	@status=0; for bench in $(CROSSED_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSED) $$bench --corner $(CROSSINGS) -j 2 --out $(BUILD)/work_crossed/$$bench || status=1; \
	done; $(PYTHON) corners/crossed_table.py $(BUILD)/work_crossed || status=1; exit $$status
