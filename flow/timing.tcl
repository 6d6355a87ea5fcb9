read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_spef $::env(FLOW_SPEF)

# the constraints as committed, with port budgets taken from the built tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

check_antennas
puts "timing done"
