# CATRAC: `make` runs a short whole-circuit conversion at typical, `make test` runs the tests and sign-off.

PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

.PHONY: all demo setup logic test unit-tests signoff clean
all: demo

# SET-UP
setup: build/setup.stamp
build/setup.stamp:
	@mkdir -p build
	@for tool in ngspice yosys iverilog tclsh $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed (see README)"; exit 1; }; done
	$(PYTHON) -c "import numpy, scipy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy matplotlib
	@touch $@

# LOGIC NETLIST
logic: setup build/logic/catrac_logic.spice

# SHORT CONVERSION
demo: setup logic
	tclsh tools/ngsim.tcl benches/demo.sp tt --cells
	$(PYTHON) tools/plot_record.py build/dev/demo-tt/record.txt doc/demo_record.png

# TESTS AND SIGN-OFF
test: setup logic unit-tests signoff

unit-tests:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run signoff/catrac.toml

clean:
	rm -rf build
