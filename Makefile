# almgain build, benches and sign-off

CONFIG ?= signoff/almgain.toml
CORNER ?= tt
BENCHES := cal ac wake supply startup loop logic flow

.PHONY: all setup rtl test signoff pending clean $(BENCHES)

all: rtl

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

# Run the measurement-code tests
test: setup rtl
	python3 -m pytest -q tests

# Run one bench at one corner, e.g. make ac CORNER=slow_cold
$(BENCHES): setup rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the whole sign-off
signoff: setup rtl
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
