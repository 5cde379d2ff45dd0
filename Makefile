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
RTL := rtl/gavrel_clock_gate.sv rtl/gavrel_control.sv rtl/gavrel_control_cosim.sv
PINGPONG_RTL := rtl/gavrel_clock_gate.sv rtl/gavrel_control.sv rtl/gavrel_pingpong.sv rtl/gavrel_pingpong_cosim.sv

.PHONY: all build convert test pytest checks signoff flow routed-control front-end aperture aperture-sweep hold memory crosstalk density recovery startup supply-reltol plots tables corners layout layout-caps offset-budget clean

all: convert

build: build/rtl/gavrel_control.vvp build/rtl/gavrel_pingpong.vvp

# controls for d_cosim, compiled with 1 ps precision
build/rtl/gavrel_control.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s gavrel_control_cosim $(RTL)

build/rtl/gavrel_pingpong.vvp: $(PINGPONG_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s gavrel_pingpong_cosim $(PINGPONG_RTL)

convert: build
	$(SIGNOFF) sim signoff/gavrel.toml convert --corner $(CORNER)

# The benches outside the rows run beside the sign-off, each in its own folder, at a lower
# priority, so that the sign-off's supply decks, the longest, keep their cores.
test: build pytest
	$(MAKE) --no-print-directory -j6 --output-sync=target SIDE="nice -n 10" checks

SIDE ?=

# The sign-off's flow bench routes the control and runs the aperture bench on it.
checks: signoff hold memory-tt_27C_1v80 crosstalk-tt_27C_1v80

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole. The supply bench of signoff/gavrel.toml simulates the routed
# control, so that configuration waits for the flow; the core's does not.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff: $(SIGNOFF_RUNS)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }

signoff-gavrel: routed-control

signoff-%: build layout
	$(SIGNOFF) run signoff/$*.toml

# control through the stock ORFS flow on sky130hd, into build/flow/orfs
FLOW_REPORT := build/flow/orfs/logs/sky130hd/gavrel_pingpong/base/6_report.json
FLOW_SOURCES := rtl/gavrel_clock_gate.sv rtl/gavrel_control.sv rtl/gavrel_pingpong.sv flow/run_flow.sh flow/config.mk flow/constraint.sdc \
	flow/post_cts.tcl flow/padding.tcl flow/corner_report.tcl

flow: $(FLOW_REPORT)

$(FLOW_REPORT): $(FLOW_SOURCES)
	flow/run_flow.sh

# the routed control with its wire capacitance, for the supply bench
routed-control: build/flow/gavrel_pingpong_routed.spice

build/flow/gavrel_pingpong_routed.spice: $(FLOW_REPORT) flow/routed_to_spice.py flow/front_end_to_spice.py
	$(PYTHON) flow/routed_to_spice.py build/flow/orfs $@

# routed clock and hit front end for the aperture bench, and its delays
front-end: build/flow/front_end.spice

build/flow/front_end.spice build/flow/front_end_delays.txt &: $(FLOW_REPORT) flow/front_end_to_spice.py flow/front_end_delays.tcl
	$(PYTHON) flow/front_end_to_spice.py build/flow/orfs build/flow

# edges counted for hits 0.05 and 0.9 ns either side of a clock edge, at every locked corner
LOCKED_CORNERS := tt_27C_1v80 ss_n40C_1v62 ff_125C_1v98

aperture: build/flow/front_end.spice
	$(SIDE) $(PYTHON) benches/aperture.py $(LOCKED_CORNERS)

# where the first counted edge is decided, in 10 ps steps, at every locked corner
aperture-sweep: build/flow/front_end.spice
	@failed=0; for corner in $(LOCKED_CORNERS); do \
		$(SIGNOFF) sim signoff/gavrel.toml aperture_sweep --corner $$corner --out build/aperture_sweep/$$corner || failed=1; \
	done; exit $$failed

# a hit after the longest hold while armed, with and without a refresh, at ff_125C_1v98
hold: build layout
	$(SIDE) $(SIGNOFF) sim signoff/gavrel.toml hold --corner ff_125C_1v98 --out build/hold

# a 15 ns conversion after reset, after 10.05 and 19.95 ns and after a refresh, one corner a target
memory-%: build layout
	$(SIDE) $(SIGNOFF) sim signoff/gavrel.toml memory --corner $* --out build/memory/$*

memory:
	$(MAKE) --no-print-directory -j3 --output-sync=target -k $(addprefix memory-,$(LOCKED_CORNERS))

# channel B at T = 15 ns alone and with channel A's hit swept across its conversion, one
# corner a target; each runs its decks two at a time
crosstalk-%: build layout
	GAVREL_JOBS=$(CROSSTALK_JOBS) $(SIDE) $(SIGNOFF) sim signoff/gavrel.toml crosstalk --corner $* --out build/crosstalk/$*

CROSSTALK_JOBS ?= 4

crosstalk:
	$(MAKE) --no-print-directory -j3 --output-sync=target -k CROSSTALK_JOBS=2 $(addprefix crosstalk-,$(LOCKED_CORNERS))

# code density of the model over 10^6 random hits, from the model bench at each locked corner
density: build layout
	@for corner in $(LOCKED_CORNERS); do \
		$(SIGNOFF) sim signoff/gavrel.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) -m model.density --hits 1000000 --seed 1 --out build/density \
		--runs $(foreach corner,$(LOCKED_CORNERS),build/model/$(corner)/spec/model/$(corner)/block_runs.txt)

# a conversion with no trip, an ignored hit 1 us later, then hits 2 us and 3 us after it,
# one corner a target
recovery-%: build layout
	$(SIGNOFF) sim signoff/gavrel.toml recovery --corner $* --out build/recovery/$*

recovery:
	$(MAKE) --no-print-directory -j3 --output-sync=target -k $(addprefix recovery-,$(LOCKED_CORNERS))

# the macro held in reset from a 100 ns supply ramp: time until the bias settles, one corner
# a target
startup-%: layout
	$(SIGNOFF) sim signoff/gavrel.toml startup --corner $* --out build/startup/$*

startup:
	$(MAKE) --no-print-directory -j3 --output-sync=target -k $(addprefix startup-,$(LOCKED_CORNERS))

# the supply bench's windows at a relative tolerance of 3e-4 against its own 1e-3, tt_27C_1v80
supply-reltol: build layout routed-control
	$(SIGNOFF) sim signoff/gavrel.toml supply_reltol --corner tt_27C_1v80 --out build/supply_reltol

# datasheet curves from the sign-off run, `make corners` and `make density`
plots:
	$(PYTHON) doc/plots.py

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
