Flow constraints after the reset gates
======================================

The logic's outputs were gated by RST_N so that they are known while it is held low from power-up. The flow then stopped in its first OpenROAD step with STA-0128 (to_pin must be a single port or pin), because the gate behind compare_clock now has two enable pins, RST_N and the calibration state, and set_data_check takes one pin. The SDC now sets the two data checks on each enable pin.

The next run routed cleanly but gave -115.9 ns of setup slack. The 10 ns bound from rst_n, meant for the flops' reset pins, now also covered the gated paths from rst_n to the outputs, where the output delay of up to 125 ns was subtracted from it. Those paths act only while RST_N is low, and the release changes no output, so they are a false path with that reason. The flow bench then gave 1.471 ns of setup slack and 0.120 ns of hold slack.
