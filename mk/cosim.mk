VERILATOR ?= verilator
NGSPICE ?= ngspice
LOGIC_FLAGS := --timing --timescale 1ns/1ps -j 1

COSIM_DIR := build/cosim
COSIM_LIBRARIES := $(COSIM_DIR)/trim_search_cosim.so $(COSIM_DIR)/macro_cosim.so \
	$(COSIM_DIR)/supply/macro_cosim.so
RTL_TESTS := build/rtl/trim_search_tb/Vtrim_search_tb build/rtl/macro_sequencer_tb/Vmacro_sequencer_tb

.PHONY: cosim test-rtl test-cosim

# COSIMULATION LIBRARIES
cosim: $(COSIM_LIBRARIES)

# vlnggen builds in the current folder and names the library after the first
# .v file. Its exit status is always 0, so the library and the port order of
# its generated tables are checked instead. Arguments: top, inputs, outputs,
# more Verilator flags.
define vlnggen
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/$(1)_obj_dir
	cd $(@D) && $(NGSPICE) vlnggen -- $(LOGIC_FLAGS) $(4) --top-module $(1) \
		$(addprefix $(CURDIR)/,$^) > $(1).log 2>&1
	@test -s $@ || { cat $(@D)/$(1).log; echo "vlnggen wrote no $@"; exit 1; }
	@for table in inputs:"$(2)" outputs:"$(3)"; do \
		file=$(@D)/$(1)_obj_dir/$${table%%:*}.h; \
		found=$$(sed -n 's/^VL_DATA([0-9]*,\([A-Za-z0-9_]*\),.*/\1/p' $$file | xargs); \
		test "$$found" = "$${table#*:}" || { \
			echo "$$file lists '$$found', expected '$${table#*:}'"; rm -f $@; exit 1; }; \
	done
endef

$(COSIM_DIR)/trim_search_cosim.so: rtl/trim_search_cosim.v rtl/trim_search.sv
	$(call vlnggen,trim_search_cosim,control read_word,pins)

$(COSIM_DIR)/macro_cosim.so: bench/macro_cosim.v bench/macro_sequencer.sv rtl/trim_search.sv
	$(call vlnggen,macro_cosim,clk q_levels,status pins)

# the supply-current run's schedule
$(COSIM_DIR)/supply/macro_cosim.so: bench/macro_cosim.v bench/macro_sequencer.sv rtl/trim_search.sv
	$(call vlnggen,macro_cosim,clk q_levels,status pins,-GSUPPLY_RUN=1)

# LOGIC TESTBENCHES
test-rtl: $(RTL_TESTS)
	@for test in $^; do $$test || exit 1; done

define verilate
	@mkdir -p build/rtl
	$(VERILATOR) --binary $(LOGIC_FLAGS) --top-module $(1) --Mdir build/rtl/$(1) $^ \
		> build/rtl/$(1).log 2>&1 || { cat build/rtl/$(1).log; exit 1; }
endef

build/rtl/trim_search_tb/Vtrim_search_tb: tests/rtl/memory_model.sv tests/rtl/trim_search_tb.sv \
		rtl/trim_search.sv
	$(call verilate,trim_search_tb)

build/rtl/macro_sequencer_tb/Vmacro_sequencer_tb: tests/rtl/memory_model.sv \
		tests/rtl/macro_sequencer_tb.sv bench/macro_sequencer.sv rtl/trim_search.sv
	$(call verilate,macro_sequencer_tb)

# COSIMULATION IN NGSPICE
test-cosim: $(COSIM_DIR)/macro_cosim.so
	$(NGSPICE) -b tests/rtl/macro_cosim_load.sp > $(COSIM_DIR)/macro_cosim_load.log 2>&1
	@grep -E '^(t_[a-z0-9_]*_ns|good_reads|fuse_code|done|fail) = ' $(COSIM_DIR)/macro_cosim_load.log
	@grep -q '^cosim_check = 1' $(COSIM_DIR)/macro_cosim_load.log \
		|| { echo "macro_cosim in ngspice: check failed"; exit 1; }
