foreach file $::env(LIBERTY) {
  read_liberty $file
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

report_design_area

# The clock toggles twice per period in both cases. During calibration every data input is given OpenSTA's
# default of 0.1 transitions per clock period, propagated through the logic. Once calibrated with the clock
# left running, every data input is held.
puts "power during calibration"
set_power_activity -input -activity 0.1
report_power -digits 4

puts "power when calibrated"
set_power_activity -input -activity 0
report_power -digits 4
