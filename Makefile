# almgain build, benches and sign-off

CONFIG ?= signoff/almgain.toml
CORNER ?= tt
BENCHES := cal ac wake headroom supply startup loop logic flow
BLOCK_BENCHES := converter detector noise selfheat logic_power unit_cell_1 unit_cell_2
CROSSING_BENCHES := startup loop supply converter detector unit_cell_1 unit_cell_2
CROSSINGS := slow_hot,fast_cold,fast_hot_low,passive_slow,passive_fast
JOBS ?= 2
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all setup rtl layout layout-png test signoff pending crossings clean $(BENCHES) $(BLOCK_BENCHES)

all: rtl layout

# Install the Python packages that the benches and tests import
setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Build the cosimulated logic for ngspice
rtl: build/rtl/cal_logic_cosim.vvp

build/rtl/cal_logic_cosim.vvp: rtl/cal_logic.sv rtl/cal_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s cal_logic_cosim rtl/cal_logic_cosim.sv rtl/cal_logic.sv

# Draw the unit cells into build/gds, with their schematics less the estimated wire loads for LVS
layout: build/gds/unit_cell_1.gds build/schematic/unit_cell_1.spice build/schematic/unit_cell_2.spice

build/gds/unit_cell_1.gds: layout/unit_cells.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/unit_cells.py

# Redraw the layout pictures in doc/
layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot_layouts.py

build/schematic/%.spice: circuits/%.spice
	mkdir -p build/schematic
	grep -v cparasitic $< > $@

# Run the measurement-code tests
test: setup rtl
	python3 -m pytest -q tests

# Run one bench at one corner, e.g. make ac CORNER=slow_cold
$(BENCHES): setup rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run one block bench, e.g. make detector CORNER=fast_hot
$(BLOCK_BENCHES): setup rtl
	signoff sim benches/blocks.toml $@ --corner $(CORNER) --out build/blocks/$@

# Run each block's shortest bench at the crossings of the specification's ranges
crossings: setup rtl
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/blocks.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/$$bench || exit 1; \
	done

# Run the whole sign-off
signoff: setup rtl layout
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
