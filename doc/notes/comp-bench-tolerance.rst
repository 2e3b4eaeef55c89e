Comparator bench tolerance
==========================

The first comparator bench ran at reltol = 1e-4. At fast_hot the decision-time measure failed in 5 of 10 mismatch samples, because the output did not follow an input stepped 0.1 mV to either side of the threshold that the search had found. Held at one input, the same sample decided low, high, low, high, high, low, low on seven successive cycles, and decisions were erratic over a band from about 0.45 to 0.8 mV. The latch amplifies the solver's error as it would noise, and at reltol = 1e-4 that error is about 0.15 mV on a 1.5 V node.

At reltol = 1e-5 and at 1e-6 the decisions were repeatable from cycle to cycle and monotonic in the input, with the threshold between 0.58 and 0.67 mV. Over 10 samples at slow_cold the swap residual agreed within 0.011 mV between the two settings, which is one step of the search. The bench now runs at reltol = 1e-5 with a 0.5 ns time step. At the default reltol, a 1 ns time step had moved a threshold by 0.4 mV against 0.1 ns.
