# Gavrel: build, one conversion at typical, and the whole check

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_27C_1v80
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/gavrel_control.sv rtl/gavrel_control_cosim.sv

.PHONY: all build convert test pytest signoff tables clean

all: convert

build: build/rtl/gavrel_control.vvp build/flow/gavrel_control_cells.spice

# control for d_cosim, compiled with 1 ps precision
build/rtl/gavrel_control.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s gavrel_control_cosim $(RTL)

# control on the kit's cells, for the supply bench
build/flow/gavrel_control_cells.spice: rtl/gavrel_control.sv flow/synth.tcl flow/netlist_to_spice.py
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log -c flow/synth.tcl
	$(PYTHON) flow/netlist_to_spice.py build/flow/gavrel_control.json $@

convert: build
	$(SIGNOFF) sim signoff/gavrel.toml convert --corner $(CORNER)

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# gm/ID tables, committed; rerun after a kit update
tables:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
