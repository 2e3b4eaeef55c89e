Comparator swap gates
=====================

With minimum swap gates (W = 0.42 um, L = 0.15 um) the comparator's offset over 20 mismatch samples at typical had a sigma of 17.5 mV, and six of the 20 lay beyond the +/-24 mV search range. The pair's gates sit behind the swap gates, so the kickback charge that the falling tail couples onto them flows through the gates' on-resistance while the latch decides. A mismatch in that resistance turns the large common-mode kick at the gates into a differential one. The same samples without swap gates gave about 5 mV.

The swap gates are now W = 2 um. The same draws give 6.8 mV sigma, which leaves the mixer and comparator offsets together inside the trim span. A hold capacitor of 50 fF on each gate gave 7.2 mV but adds capacitance to the IF node, so it was not kept.

The two swap states route the inputs through different gates, so part of this offset does not change sign with SWAP. Over the same 20 samples half the sum of the two thresholds, which is what the two-pass calibration leaves, has a sigma of 2.2 mV and reaches 5.4 mV. It is not yet fixed.
