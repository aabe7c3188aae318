# CATRAC: `make` runs a short whole-circuit conversion at typical, `make test` runs the tests and sign-off.

PYTHON ?= python3
SIGNOFF ?= signoff
SHELL := /bin/bash
export TMPDIR := /tmp
export ROOT := $(CURDIR)

.PHONY: all demo setup logic logic-update cycle-time trim-sweep test unit-tests signoff clean
all: demo

# SET-UP
setup: build/setup.stamp
build/setup.stamp:
	@mkdir -p build
	@for tool in ngspice yosys iverilog tclsh $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed (see README)"; exit 1; }; done
	$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib
	@touch $@

# LOGIC NETLIST
# cells/catrac_logic.spice is the committed copy of build/logic/catrac_logic.spice;
# sign-off checks that the two are equal, and `make logic-update` refreshes it.
logic: setup build/logic/catrac_logic.spice

build/logic/catrac_logic.v: rtl/*.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

build/logic/catrac_logic.spice: build/logic/catrac_logic.v tools/netlist_to_spice.tcl
	tclsh tools/netlist_to_spice.tcl $< $@

logic-update: logic
	cp build/logic/catrac_logic.spice cells/catrac_logic.spice

# SHORT CONVERSION
# ngspice's own progress line shows the simulated time, up to 137 us.
demo: setup logic
	@mkdir -p build/demo
	@rm -f build/demo/record.txt
	@echo "demo: whole circuit at tt for 137 us of simulated time"
	set -o pipefail; stdbuf -o0 ngspice benches/demo.sp < /dev/null 2>&1 | tee build/demo/run.log
	@grep -Eq '^bitstream_mean = [-0-9.]' build/demo/run.log || { echo "demo: ngspice gave no bitstream mean, see build/demo/run.log"; exit 1; }
	$(PYTHON) tools/plot_record.py build/demo/record.txt build/demo_record.png
	@echo "plot: build/demo_record.png"

# SIMULATION COST
cycle-time: setup logic
	tclsh tools/cycle_time.tcl

# TRIM SWEEP
# DAC1's charge per step and range ratio at every trim code, typical corner.
trim-sweep: setup
	@mkdir -p build/trim
	set -o pipefail; ngspice -b benches/trim_sweep.sp < /dev/null 2>&1 | tee build/trim/run.log
	@grep -E '^[0-9]+ [-0-9.e]+ [-0-9.e]+ [-0-9.e]+$$' build/trim/run.log > build/trim/ratio.txt || true
	@test $$(wc -l < build/trim/ratio.txt) -eq 16 || { echo "trim-sweep: ngspice gave no ratio for every code, see build/trim/run.log"; exit 1; }
	@echo "code, charge per step narrow and wide (pC), ratio: build/trim/ratio.txt"

# TESTS AND SIGN-OFF
test: setup logic unit-tests signoff

unit-tests:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run signoff/catrac.toml

clean:
	rm -rf build
