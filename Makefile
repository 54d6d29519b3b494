PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist unit check macro clean
all: netlist cosim layout

# LEAF NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

-include mk/*.mk

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests

# A macro-level ngspice run holds over 3 GB: the kit's continuous models give every device its
# own copy of the binned model cards. The extracted macro at ss_cold peaked at 3.17 GB (maximum
# resident set of the run, /usr/bin/time). signoff starts one run a core, so the run count is
# capped at what the free memory holds at 3.6 GB a run.
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ {n = int($$2 / (3.6 * 1024 * 1024)); if (n > cores) n = cores; if (n < 1) n = 1; print n}' /proc/meminfo)

# The drawn column alone, then the macro; both run even when the first fails.
check: all unit test-rtl test-cosim
	status=0; \
	signoff run signoff/column.toml -j $(SIGNOFF_JOBS) || status=1; \
	signoff run signoff/ardpairsram.toml -j $(SIGNOFF_JOBS) || status=1; \
	exit $$status

# MAIN JOB: the whole macro at the typical corner
macro: all
	signoff sim signoff/ardpairsram.toml macro --corner tt

clean:
	rm -rf build
