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

check: all unit test-rtl test-cosim
	signoff run signoff/ardpairsram.toml

# MAIN JOB: the whole macro at the typical corner
macro: all
	signoff sim signoff/ardpairsram.toml macro --corner tt

clean:
	rm -rf build
