FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = trim_search
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_search.sv
export SDC_FILE = $(FLOW_DIR)/trim_search.sdc
export TRIM_SEARCH_SDC = $(SDC_FILE)

# The SDC sets its period through a Tcl variable, which the flow's own reading misses.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# The cold slow library is the slower one at 1.6 V, and the cold fast one the faster at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

export NUM_CORES = 1
