foreach file $::env(LIBERTY) {
  read_liberty $file
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# clock gate
lassign [hamix_compare_clock_pins] gate_clock gate_enable
puts "compare_clock gate [get_full_name [hamix_compare_clock_gate]] clock [get_full_name $gate_clock]"
report_checks -to $gate_enable -path_delay max -digits 3
report_checks -to $gate_enable -path_delay min -digits 3

# worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
