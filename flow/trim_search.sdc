current_design trim_search

# Port delays count from the mean register clock arrival once the tree is built
# (::clock_tree_built set), so the host register beside the macro shares the tree.
source /opt/signoff/sdc.tcl

set clock_period 20.0
set input_fraction 0.3   ;# q is valid 6 ns after the rise at most (read access limit)
set output_fraction 0.2  ;# the macro's input buffers and flip-flop set-up, with room for wire
set output_hold 0.2      ;# hold of the macro's input flip-flops at the fast corner

# CLOCK
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $inputs
set_load 0.01 [all_outputs]  ;# a macro input pin and its wire, 10 fF

# PORT BUDGETS
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$input_fraction * $clock_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$output_fraction * $clock_period}] [all_outputs]
set_output_delay {*}$outside -min [expr {-$output_hold}] [all_outputs]
