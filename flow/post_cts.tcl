# The port budgets follow the built tree, so the SDC is read again before timing repair.
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)
repair_timing_helper

source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
