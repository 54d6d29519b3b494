# One corner a session, so a clock's latency never mixes two corners.
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)

# The SPEF is read after the SDC, because a load set after the SPEF is timed wrongly.
read_spef $::env(STA_RESULTS)/6_final.spef

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4

# FIGURES
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
