foreach library $::env(FLOW_LIBERTY) { read_liberty $library }
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# SUMMARY
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "## unannotated drivers"
report_parasitic_annotation -report_unannotated

puts "## setup check"
check_setup -verbose

puts "## worst paths"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 4
