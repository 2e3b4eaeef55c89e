Slow bias start-up
==================

The first gain bench ramped the supply and IREF over 100 ns and measured the IF over the last 1 us of a 2.5 us transient. It gave 10.2 dB at tt, against 12.5 dB from the operating point, because the bias had not settled. The reference current of 2 uA charges about 7 pF of long-channel gates on the IREF node, so the tails settle within 1% only about 3 us after the ramp. The DAC reference takes longer still, 11 to 18 us, because VBP carries about 15 pF of unit gates and is pulled down by a single 0.5 uA sink.

The transient benches now start from the DC operating point at full supply, so that every record measures the settled circuit and no simulation time is spent on the ramp. The start-up itself is not yet a bench. Until a faster start-up is designed, CAL_EN must rise at least 20 us after the supply and IREF are up, so that the trim step has its final size during the search.
