foreach file $::env(LIBERTY) {
  read_liberty $file
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

# reports.py fails the flow on any line between these markers
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# design rules
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# antenna rules of the routed design
check_antennas -verbose

# clock gate
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
if {[llength $gates] != 1} {
  error "[llength $gates] latch clock gates in the netlist, not 1"
}
puts "compare_clock gate [get_full_name $gates] [get_property $gates ref_name]"
report_checks -to [get_pins -of_objects $gates -filter "lib_pin_name == GATE"] -path_delay max -digits 3
report_checks -to [get_pins -of_objects $gates -filter "lib_pin_name == GATE"] -path_delay min -digits 3

# worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
