Clock gate latch at power-up
============================

Once the RST_N gates on the outputs were removed and the comparator clock moved to the kit's latch clock gate, with ~clk on the gate's clock input, the reset test counted compare_clock unknown in the two windows where CLK stands low from power-up (power_up_clock_low_static, and the release window with CLK static low). Every flop had reset on the RST_N edge at time zero. The gate's latch is open only while its clock input is low, that is while CLK is high, and it has no reset, so with CLK low since power-up it keeps its power-up state, and its output is that state while CLK is low. Silicon behaves the same way, so the unknown is real: the comparator may sit in its evaluate phase until CLK is first high.

The gate's clock input is now ~clk AND rst_n. Through a reset the latch is open and takes the enable, which is low because every flop is reset, and compare_clock is low whatever CLK does. At the release the latch closes on that low enable, so compare_clock stays low and no pulse is cut or added. rst_n reaches the clock network only at that gate, under the same 10 ns bound as the reset pins. The reset test then shows no unknown in any window, and the test patch tests/cases/logic/gate_latch_without_reset.patch keeps the failing case.
