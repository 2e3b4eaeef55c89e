Trim DAC
========

hamix_trimdac (spice/hamix_trimdac.sp) shifts the IF by RL Iu (2 code - 63) with six binary-weighted cascoded PMOS sources of Iu = 19.8 nA, each steered to IFP when its bit is set and to IFN when it is clear. The unit current is mirrored from IREF by hamix_bias, so the span follows the load resistance over corners.

Testbench
---------

benches/trimdac.sp runs the DAC from its real reference, hamix_bias with IREF of 2 uA from the bench, into the core's loads: a res_high_po load of 40 kOhm from VDD on each IF node, a sink of the core's 15 uA, and the 0.5 pF baseband load. A DC sweep steps the code from 0 to 63, with the bits at logic levels. The bench runs at reltol = 1e-6 (see the note on the trim DAC bench tolerance).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - step_mv
     - mean LSB at the differential IF, the shift from code 0 to 63 over 63
   * - span_mv
     - half the differential shift from code 0 to code 63
   * - step_error_lsb
     - worst magnitude of the differential non-linearity over the 63 steps
   * - inl_lsb
     - worst magnitude of the end-point integral non-linearity

Results
-------

On the schematic, from the clean-clone CI run on commit 983a385 (``signoff run signoff/hamix.toml``), without mismatch and over 10 mismatch samples, after the unit current was raised by 1.2% (see the note on the trim span at low resistors).

.. list-table::
   :header-rows: 1

   * - corner
     - step
     - span
     - step error
     - step error, 10 samples
     - INL, 10 samples
   * - tt
     - 1.582 mV
     - 49.82 mV
     - 0.001 LSB
     - 0.039 to 0.278 LSB
     - 0.140 LSB
   * - slow_cold
     - 1.735 mV
     - 54.66 mV
     - 0.001 LSB
     - 0.047 to 0.337 LSB
     - 0.169 LSB
   * - fast_hot
     - 1.408 mV
     - 44.35 mV
     - 0.010 LSB
     - 0.034 to 0.244 LSB
     - 0.122 LSB

Three project rows hold these. trimdac_step_error bounds the step error at 0.5 LSB over the samples at every corner, which is the non-linearity that the after-trim offset budget carries. trimdac_span holds the typical span within 5% of the specification's 48 mV (45.6 to 50.4 mV). At typical the loads are nominal and the span rests on the unit current alone, while the architecture leaves a spread of about 15% over corners to the loads. trimdac_span_corners requires at least 40.8 mV, 48 mV less that 15%, at every corner, which is the span that the offset budget counts on at low resistors. The crossings, where the lowest span is 41.15 mV at ss, -40 C, 1.62 V with low resistors, are in the corner crossings document.
