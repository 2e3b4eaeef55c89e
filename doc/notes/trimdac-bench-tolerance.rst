Trim DAC bench tolerance
========================

The first trim DAC bench swept the code in a DC analysis at the default reltol of 1e-3. At ff, 85 C, 1.62 V with high resistors, 14 of the 63 steps lay between 0.38 and 1.62 LSB and the other 49 within 0.01 LSB of one. The wrong steps came in adjacent pairs that summed to two LSB, so single codes were solved off their true level. Without mismatch this gave a worst step error of 0.62 LSB there, and 0.83 LSB at ss, 85 C, 1.62 V with low resistors. At that tolerance Newton's iteration stops within about 1 mV on the IF nodes near 1 V, which is most of a 1.8 mV step.

The bench now runs at reltol = 1e-6, which gives 0.0004 and 0.0015 LSB at those two corners. A bench that reads a fraction of a millivolt off a node near 1 V needs the same care.
