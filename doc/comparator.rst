Comparator
==========

hamix_comp (spice/hamix_comp.sp) gives the calibration search the sign of the IF difference. It is a StrongARM latch with an NMOS input pair behind an input swap, followed by a NAND SR latch that holds each decision until the logic samples it.

Design
------

The input swap routes IFP and IFN to the pair's gates in one order or the other. It is four pfet_01v8_lvt of W = 4 um and L = 0.35 um, driven from SWAP through two inverters. Their VSG is the IF common mode, which falls to about 0.94 V at fast transistors, 85 C, 1.62 V with high resistors. An lvt pfet conducts there with a few hundred millivolts of overdrive, while a plain transmission gate is nearly off (see the note on the comparator swap at low common mode).

The input pair (W = 2 um, L = 1 um) sets the offset, about 5 mV sigma. The tail (W = 0.42 um, L = 4 um) is weak on purpose. The pair's sources then fall over several nanoseconds, so the kickback current through the swap gates is small and averaged over the integration, and the part of the offset that does not change sign with SWAP stays below 0.14 mV. Each latch output drives one minimum inverter, so that the load on the latch does not depend on the held decision, and a second inverter drives the NAND SR latch.

The SR latch holds the decision through the precharge that begins at the clock edge where the logic samples it. While RST_N is low it holds the latch at q low, so the latch leaves power-up in a known state. RST_N is buffered by two minimum inverters, as CLK and SWAP are (see the note on the comparator latch start).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - in
     - IF outputs, common mode 0.94 to 1.47 V
   * - CLK
     - in
     - comparator clock from the logic, precharge while low, evaluate while high
   * - SWAP
     - in
     - input order, static during a pass; high routes INP to the pair's negative side
   * - RST_N
     - in
     - clear, active low, sets OUT low
   * - OUT
     - out
     - high when INP was above INN with SWAP low, or below it with SWAP high; held until the next decision

Testbench
---------

benches/comp.sp drives each input as the core does: a res_high_po load of 40 kOhm from VDD, a sink of 14.4 uA (the core's current less the DAC's at mid-scale) and the 0.5 pF baseband load, so that the common mode follows the corner. CLK, SWAP and RST_N come through logic-sized inverters, the clock at 4 MHz, and OUT drives a logic-sized inverter and 5 fF. For each SWAP state a binary search of 12 trials over +/-40 mV finds the threshold. Each trial is a transient of two decisions, judged at the second, and the threshold is the input difference measured at the pins. A last run in each state steps the input 0.1 mV to either side of the threshold every cycle and times the output from the clock edge. The bench runs at reltol = 1e-5 (see the note on the comparator bench tolerance).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - common_mode_v
     - IF common mode at the inputs
   * - offset_swap_low_mv, offset_swap_high_mv
     - input difference at which the decision changes, SWAP low and high, signed
   * - swap_residual_mv
     - magnitude of half their sum, which the two-pass mean leaves
   * - decision_ns
     - clock edge to OUT at 0.1 mV past the threshold, the slower of both edges in both states

Results
-------

On the schematic, from ``signoff sim signoff/hamix.toml comp --corner CORNER``, with 10 mismatch samples. Without mismatch the residual is below 0.01 mV at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - common mode
     - offset sigma
     - swap residual
     - decision
   * - tt
     - 1.225 V
     - 5.1 mV
     - 0.0038 to 0.034 mV
     - 4.8 to 5.1 ns
   * - slow_cold
     - 0.987 V
     - 5.1 mV
     - 0.0072 to 0.137 mV
     - 8.3 to 8.8 ns
   * - fast_hot
     - 1.471 V
     - 5.1 mV
     - 0.0014 to 0.022 mV
     - 3.5 to 3.7 ns

The swap residual of each sample, in mV:

.. list-table::
   :header-rows: 1

   * - sample
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - 0.019
     - 0.098
     - 0.016
   * - 2
     - 0.034
     - 0.137
     - 0.022
   * - 3
     - 0.015
     - 0.064
     - 0.016
   * - 4
     - 0.004
     - 0.007
     - 0.006
   * - 5
     - 0.029
     - 0.095
     - 0.016
   * - 6
     - 0.008
     - 0.026
     - 0.001
   * - 7
     - 0.014
     - 0.050
     - 0.012
   * - 8
     - 0.018
     - 0.061
     - 0.009
   * - 9
     - 0.018
     - 0.058
     - 0.016
   * - 10
     - 0.012
     - 0.057
     - 0.013

The rows comp_swap_residual (at most 0.75 mV, half a trim step) and comp_decision (at most 25 ns, a fifth of the evaluate phase) hold these at every corner. The input capacitance in precharge is 34 fF at tt, 10 fF of it the input line. The crossings are in the corner crossings document.
