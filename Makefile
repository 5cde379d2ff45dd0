# Gavrel: build, one conversion at typical, and the whole check

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_27C_1v80
VIEW ?= schematic
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/gavrel_control.sv rtl/gavrel_control_cosim.sv

.PHONY: all build convert test pytest signoff tables corners layout layout-caps offset-budget clean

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

signoff: build layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# crossed corners, outside CI; results go to build/corners/results.txt
corners: build layout
	$(PYTHON) corners/run.py bias core comparator autozero stretch convert

# drawn core from the kit's generated devices
layout: build/layout/gavrel_core.gds

build/layout/gavrel_core.gds: layout/gavrel_core.py layout/draw_devices.tcl
	$(PYTHON) layout/gavrel_core.py

# wiring capacitance of the charge nets, after `signoff extract signoff/core.toml gavrel_core`
layout-caps:
	$(PYTHON) layout/core_caps.py build/extracted/gavrel_core.spice build/layout/cells

# gm/ID tables, committed; rerun after a kit update
tables:
	$(PYTHON) sizing/gmid.py

# offset sensitivity budget at typical (VIEW=extracted takes the drawn core)
offset-budget:
	$(PYTHON) sizing/offset_budget.py --view $(VIEW)$(if $(REFERENCE), --reference $(REFERENCE))

clean:
	rm -rf build
