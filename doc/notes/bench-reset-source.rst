Reset and enable sources of the transient benches
=================================================

The co-simulated flops reset only on a falling edge of RST_N, so every transient bench drives RST_N high at time zero and low from 10 ns to 200 ns. The first version used 2 ns edges, and the gain bench stopped at 200 ns with "Timestep too small" on the clock source's branch, where the rising RST_N edge met the logic's event. Edges of 10 ns ran.

With the core extracted, two of 20 mismatch samples of the cal bench at slow_cold (samples 1 and 17) then stopped at 3.625 us with "Timestep too small" on the branch of the RST_N source, at a rising CLK edge long after the reset. The source was ideal and tied straight to the comparator's reset buffer and the logic's input bridge, so the gate currents that the switching comparator couples onto RST_N appeared as steps in the source's branch current. RST_N and CAL_EN now reach the circuit through 1 kOhm, as a driver's output resistance would, and both samples run to the end (codes 34 and 29, 0.02 mV and 1.06 mV after trim).
