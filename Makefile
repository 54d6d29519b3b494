PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist unit check macro clean
all: netlist cosim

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

# A macro-level ngspice run holds 3 to 4 GB: the kit's continuous models give every device its
# own copy of the binned model cards. signoff starts one run a core, so the run count is capped
# at what the free memory holds, 5 GB a run.
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ {n = int($$2 / (5 * 1024 * 1024)); if (n > cores) n = cores; if (n < 1) n = 1; print n}' /proc/meminfo)

check: all unit test-rtl test-cosim
	signoff run signoff/ardpairsram.toml -j $(SIGNOFF_JOBS)

# MAIN JOB: the whole macro at the typical corner
macro: all
	signoff sim signoff/ardpairsram.toml macro --corner tt

clean:
	rm -rf build
