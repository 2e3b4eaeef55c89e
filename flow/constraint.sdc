current_design hamix_cal

set period 250.0
set half_period [expr {$period / 2}]

# clock
# The setup uncertainty covers the jitter of the 4 MHz source, and the hold uncertainty the tree's skew after extraction.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_propagated_clock [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# compare comes from the comparator's output inverter (0.84 um over 0.42 um), and inv_1 is the nearest library inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cal_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports compare]

# loads
# A minimum inverter of the comparator or the trim DAC is about 1.5 fF, and the line to it brings the rest.
set_load 0.005 [get_ports {trim[*] swap compare_clock}]
set_load 0.010 [get_ports {cal_done cal_sat}]

# comparator decision
# The latch can change only after compare_clock rises, half a period after the rising edge of clk.
# It has decided at most 25 ns later, and compare_clock itself may lag the falling edge by 5 ns (its budget below).
set_input_delay -clock clk -max [expr {$half_period + 5 + 25}] [get_ports compare]
set_input_delay -clock clk -min $half_period [get_ports compare]

# trim code and swap
# The comparator samples the IF at the falling edge, so the DAC and the swap gates settle while clk is high.
# The logic gets 5 ns of the 125 ns, which leaves 4.6 time constants of the IF at slow_cold.
# They must hold until the decision is made, 25 ns after the falling edge.
set_output_delay -clock clk -clock_fall -max [expr {$half_period - 5}] [get_ports {trim[*] swap}]
set_output_delay -clock clk -clock_fall -min -25 [get_ports {trim[*] swap}]

# status
# cal_done and cal_sat are read through the controller's own synchroniser, so half a period is ample.
set_output_delay -clock clk -max $half_period [get_ports {cal_done cal_sat}]
set_output_delay -clock clk -min 0 [get_ports {cal_done cal_sat}]

# comparator clock
# compare_clock is ~clk gated by the calibration state, so its delay from clk counts against the decision.
set_max_delay 5 -from [get_ports clk] -to [get_ports compare_clock]

# clock gate
# OpenSTA infers no gating check on a gate that drives only a port, so the checks are set by hand.
# The enable may change only while clk is high at the gate, where the output is held low.
# The gate is found behind the port's buffers, so the constraint follows the netlist through the flow.
proc hamix_compare_clock_gate {} {
  set driver [get_pins -of_objects [get_nets compare_clock] -filter "direction == output"]
  while {[llength $driver] == 1} {
    set cell [get_cells -of_objects $driver]
    set inputs [get_pins -of_objects $cell -filter "direction == input"]
    if {[llength $inputs] > 1} {
      return $cell
    }
    set driver [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction == output"]
  }
  error "no clock gate found behind compare_clock"
}

proc hamix_compare_clock_pins {} {
  set clock_pins {}
  set enable_pins {}
  foreach pin [get_pins -of_objects [hamix_compare_clock_gate] -filter "direction == input"] {
    if {[llength [get_property $pin clocks]] > 0} {
      lappend clock_pins $pin
    } else {
      lappend enable_pins $pin
    }
  }
  if {[llength $clock_pins] != 1 || [llength $enable_pins] == 0} {
    error "the compare_clock gate has [llength $clock_pins] clock inputs and [llength $enable_pins] enables"
  }
  return [list $clock_pins $enable_pins]
}

# one check for each enable pin, since set_data_check takes a single pin; RST_N is one of them
lassign [hamix_compare_clock_pins] gate_clock gate_enables
foreach gate_enable $gate_enables {
  set_data_check -fall_from $gate_clock -to $gate_enable -setup 0
  set_data_check -rise_from $gate_clock -to $gate_enable -hold 0
}

# OpenSTA pairs a data check's launch with the reference edge before it. These move setup to the falling edge
# after the launch and hold to the rising edge of the launch. Both print STA-1551, because the pin becomes an
# endpoint only once the graph is built, and both take effect (the flow's timing log shows the edges).
set_multicycle_path -setup 1 -to $gate_enables
set_multicycle_path -hold -1 -to $gate_enables

# enable synchroniser
# cal_en is asynchronous. The bound keeps the line to the first flop short, which leaves the synchroniser
# nearly the whole period to resolve. A hold check has no meaning there.
set_input_delay -clock clk 0 [get_ports cal_en]
set_max_delay 10 -ignore_clock_latency -from [get_ports cal_en]
set_false_path -hold -from [get_ports cal_en]

# reset
# rst_n is released asynchronously, so recovery and removal against clk cannot be met in general. The release is
# safe without them, because with cal_en low every flop's next state equals its reset state, and with cal_en high
# only the synchroniser's first flop differs. The bound keeps the reset's spread across the flops short, and
# removal is not checked.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# rst_n also forces the outputs to their reset values through gates, so that they are known while it is low
# before any flop has seen an edge. That path acts only while rst_n is held low, at least one clock period,
# and its release changes no output, because the flops behind the gates hold the same reset values by then.
set_false_path -from [get_ports rst_n] -to [get_ports {trim[*] swap cal_done cal_sat compare_clock}]
