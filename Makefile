# rufsar: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all rtl sim test pytest signoff clean

all: rtl

rtl: $(BUILD)/rufsar_ctrl_cosim.vvp

$(BUILD)/rufsar_ctrl_cosim.vvp: rtl/rufsar_ctrl.sv tb/rufsar_ctrl_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s rufsar_ctrl_cosim $^

# Whole ADC on transistors at the typical corner
sim: rtl
	$(SIGNOFF) sim signoff/rufsar.toml adc --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/rufsar.toml

test: rtl pytest signoff

clean:
	rm -rf $(BUILD)
