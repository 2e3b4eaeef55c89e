Comparator select leakage
=========================

The first input select gave the four gates on INAP/INAN the size of the four on INP/INN, pfet_01v8_lvt of W = 4 um and L = 0.35 um. In the default mode the amplifier is off, so INAP/INAN sit at VDD behind its loads, and each off gate has VDD on its source and on its gate and the selected pair's gate node, at the IF common mode, on its drain. At fast_hot, with 1.98 V on source and gate and 1.49 V on the drain, such a gate leaks 0.36 uA: the lvt threshold falls steeply below L = 0.5 um. Two gates leak into each gate node, and through the gate that is on the current reaches IFP or IFN. It raised the IF common mode by 19 mV at fast_hot, and over 10 mismatch samples the IF difference at rest ran from -8.2 to 2.9 mV (3.35 mV sigma) against 0.37 mV sigma with the release-1 comparator, whose spread is the loads' own mismatch.

The comparator bench's threshold is measured at the pins, so the swap residual did not show it (0.023 mV worst). The calibration does not remove it either: the leakage of each gate node reaches the other IF output when SWAP is set, so the mean of the two passes leaves the IF offset that it causes with SWAP low, where the comparator stays after calibration.

The leakage at that bias against length, and the on-resistance at slow_cold with the source at 1.2 V, for one gate:

.. list-table::
   :header-rows: 1

   * - gate
     - leakage at fast_hot
     - on-resistance at slow_cold, 1.2 V
   * - pfet_01v8_lvt W = 4 um, L = 0.35 um
     - 361 nA
     - 2.0 kOhm
   * - pfet_01v8_lvt W = 4 um, L = 0.5 um
     - 40 nA
     - 3.1 kOhm
   * - pfet_01v8_lvt W = 4 um, L = 0.8 um
     - 8.0 nA
     - 5.1 kOhm
   * - pfet_01v8_lvt W = 8 um, L = 1 um
     - 5.9 nA
     - 3.0 kOhm
   * - pfet_01v8 W = 4 um, L = 0.35 um
     - 0.002 nA
     - 30 kOhm

A plain pfet_01v8 would not leak but barely conducts at the amplifier's lowest common mode. Over 10 samples at each corner in the amplifier mode, the swap residual was at most 0.064 mV with L = 0.35 um, 0.14 mV with W = 4 um and L = 0.8 um, and 0.043 mV with W = 8 um and L = 1 um, and the capacitance that each amplifier output sees in the amplifier mode is 49, 67 and 122 fF at tt. The amplifier gates are now W = 4 um and L = 0.8 um. The IF difference at rest at fast_hot is back to 0.34 mV sigma, and the comparator bench prints the differential current that the comparator draws from the selected pair at rest, rest_current_na, at most 5.7 nA over those samples.
