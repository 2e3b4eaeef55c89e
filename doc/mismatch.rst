Offset over mismatch
====================

The IF offset is trimmed at power-up, so its spread before trim sets how much of the trim DAC's span is used, and its residue after trim is the specification's offset row. This record holds the cal bench over fixed-seed mismatch samples at three corners: 40 at tt and 20 each at slow_cold and fast_hot. It is made by ``make mismatch``, which runs ``signoff sim signoff/hamix.toml cal --corner CORNER --samples N`` for each corner and collects every sample's figures with benches/mismatch.py into doc/mismatch_records.rst. Sample N uses seed N, so samples 1 to 10 are the ones that ``signoff run`` judges. The core in these runs is the one that signoff/hamix.toml simulates (see the README for whether that is the extracted layout). The record was made with the extracted core before two later changes: the trim DAC's unit current was raised by 1.2%, which scales each step by the same amount, and the logic's outputs were gated by RST_N, after which the cal bench at tt gave the same codes in its 10 samples. The CI run named in the datasheet repeats samples 1 to 10 at each corner on the present design.

Offset before trim
------------------

The offset before trim is read with the code at mid-scale (32). Code 32 sends one unit more to IFP than to IFN, so it adds half a step, about +0.75 mV at tt, to every figure before trim.

Mismatch offsets at the IF come from three places. The transconductor pair and the tails carry a DC imbalance that the quad commutates to the LO frequency, so their mismatch appears as LO feedthrough and not as DC. The loads carry the core's DC current, so a load mismatch gives a DC offset. The quad's threshold mismatch shifts the LO crossing of each switching pair and so its duty cycle. With a sinusoidal LO of peak amplitude A (differential) a threshold difference dV moves the duty cycle by dV / (pi A), and each pair's half of the tail current then leaves (I/2) RL 2 dV / (pi A) of DC, which is 0.955 mV at the IF for each mV of threshold difference at A = 0.4 V.

The kit's mismatch gives these device spreads, from 60 independent instances in one operating point at tt: 2.24 mV of threshold sigma for one quad device (nfet_01v8_lvt, W 10 um, L 0.6 um, two fingers) and 0.086% of current sigma for one load of the size drawn before the layout (res_high_po, W 2 um, L 244.8 um; the drawn six segments of 2.85 um have 978 um2 and about 0.07%). Each switching pair's threshold difference therefore has 3.17 mV sigma, and the hard-switching estimate above gives 4.3 mV sigma at the IF from the two pairs together. The loads give 0.57 V x sqrt(2) x 0.086% = 0.7 mV sigma.

The contributions were then separated in the circuit. The kit draws each device's mismatch through one coefficient per device type (the threshold coefficient of each MOS type and the sheet and head coefficients of res_high_po), so copies of the gain bench at tt, with the extracted core and RF at 1 mV, were run with all but some of these coefficients set to zero, and the IF DC level was read. Zeroing a coefficient changes the kit's sequence of random draws, so each case is its own set of samples rather than a split of the same samples. These were scratch runs in the build folder, not committed.

.. list-table::
   :header-rows: 1

   * - mismatch on
     - seeds
     - IF DC sigma
   * - every device
     - 1 to 10
     - 7.2 mV
   * - the quad alone (nfet_01v8_lvt)
     - 1 to 30
     - 7.7 mV
   * - every device but the quad
     - 1 to 10
     - 0.85 mV
   * - the loads and other poly resistors alone
     - 1 to 10
     - 0.86 mV
   * - nfet_01v8 alone (pair, tails, bias)
     - 1 to 10
     - 0.011 mV
   * - the PMOS devices alone (DAC, bias, comparator swap)
     - 1 to 10
     - 0.10 mV
   * - none
     - 1 to 10
     - 0 (0.565 mV, the half step of code 32, in every run)

The quad is the dominant contributor, with about 98% of the variance. Its sensitivity is about 1.7 mV at the IF per mV of threshold difference, not the 0.955 of the hard-switching estimate, because the quad devices steer their current over about 4 n UT (140 mV), a large part of the LO swing at the gates, so the switching pair spends longer near balance than a hard switch would. The pair's and the tails' mismatch leave almost no DC, as expected, since the quad commutates their imbalance to the LO frequency. The loads come second. The quad's share falls only with larger quad devices, which would load the quad source nodes and cost gain (see the design review, R4 and R8).

Margin to the trim span
-----------------------

The comparator's own offset is cancelled by the two passes, but each pass must find its crossing inside the DAC span, so the mixer offset and the comparator offset add in each pass. The margin below is each corner's DAC half-span from the trim DAC bench (without mismatch) less the worst mixer offset before trim from the records below and the worst comparator threshold from the comparator bench over its 10 samples, so it assumes that the two worst cases meet in one part with the same sign.

.. list-table::
   :header-rows: 1

   * - corner
     - DAC half-span
     - worst mixer offset
     - worst comparator threshold
     - margin
   * - tt
     - 49.2 mV
     - 16.5 mV
     - 10.1 mV
     - 22.6 mV
   * - slow_cold
     - 53.9 mV
     - 13.6 mV
     - 9.9 mV
     - 30.4 mV
   * - fast_hot
     - 43.8 mV
     - 11.8 mV
     - 9.8 mV
     - 22.2 mV

Taking the worst mixer offset of all 80 samples at the smallest span leaves 43.8 - 16.5 - 10.1 = 17.2 mV. No pass in the records ended at code 0 or 63, and the final codes lie between 21 and 41. The after-trim offset is at most 1.49 mV in all 80 samples, a third of the specification's 5 mV.

.. include:: mismatch_records.rst
