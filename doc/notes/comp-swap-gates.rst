Comparator swap gates
=====================

With minimum swap gates (W = 0.42 um, L = 0.15 um) the comparator's offset over 20 mismatch samples at typical had a sigma of 17.5 mV, and six of the 20 lay beyond the +/-24 mV search range. The pair's gates sit behind the swap gates, so the kickback charge that the falling tail couples onto them flows through the gates' on-resistance while the latch decides. A mismatch in that resistance turns the large common-mode kick at the gates into a differential one. The same samples without swap gates gave about 5 mV.

The swap gates are now W = 2 um. The same draws give 6.8 mV sigma, which leaves the mixer and comparator offsets together inside the trim span. A hold capacitor of 50 fF on each gate gave 7.2 mV but adds capacitance to the IF node, so it was not kept.

The two swap states route the inputs through different gates, so part of this offset does not change sign with SWAP. Over the same 20 samples half the sum of the two thresholds, which is what the two-pass calibration leaves, had a sigma of 2.1 mV and reached 5.4 mV at 1.8 V and 1.2 V common mode.

This residual was removed by weakening the tail (W = 0.42 um, L = 4 um instead of W = 0.5 um, L = 0.15 um). The pair's sources now fall over several nanoseconds, so the gate charge moves more slowly while the pair integrates, and the latch decides about 5 ns after the clock edge instead of 1.6 ns at typical. The error that the swap gates' resistance adds is a product of kick current and resistance mismatch, and the pair averages it over a longer integration time. Over the same 20 samples the residual is now 0.14 mV sigma and 0.38 mV worst (0.53 mV and 1.36 mV at 1.62 V and 1.0 V common mode, 0.08 mV and 0.19 mV at 1.98 V and 1.45 V), and the comparator's offset falls from 6.8 mV to 4.9 mV sigma. The decision takes at most 8.7 ns (slow, 1.62 V, -40 C), well inside the 125 ns evaluate phase, and the input capacitance is unchanged.

These gates were later replaced by lvt pfets, because they barely conduct at the slow_cold common mode (see the note on the comparator swap at low common mode).
