Calibration reset outputs
=========================

The reset test of the logic holds RST_N low from time zero, with no edge on it, and leaves CLK static for 2 us before starting it. With the outputs taken straight from the flops, Icarus left every output unknown in that time: all 10 output bits with CLK low and 9 with CLK high, where the comparator clock gate already gave a 0. The flops use an asynchronous reset, and a simulator evaluates it only on a falling edge of RST_N or a rising edge of CLK. Verilator starts its flops at 0 instead of x, which is how the gain and compression benches once ran at trim code 0 (the design review, row T2). Silicon resets these flops from the level, so the failure is one of simulation, but every co-simulation of the mixer depends on it.

TRIM, SWAP, CAL_DONE, CAL_SAT and the comparator clock now pass through gates that force their reset values (code 32, and 0 for the rest) while RST_N is low. The flops were renamed code, swapped, saturated and done behind the gates, and the search and its timing are unchanged. The power-up windows then show no unknown output, the logic bench passes, and the cal bench at tt gives the same trim code and calibration time as before. Once the clock has run during the reset, the flops themselves are reset, so the benches that release RST_N after 200 ns still start from a reset state.
