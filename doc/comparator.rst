Comparator
==========

hamix_comp (spice/hamix_comp.sp) gives the calibration search the sign of the IF difference. It is a StrongARM latch with an NMOS input pair behind an input select, followed by a NAND SR latch that holds each decision until the logic samples it. In the default mode it compares IFP with IFN. In the IF amplifier mode, with IFA_EN high, it compares IFAP with IFAN, so that one calibration nulls the offset of the whole IF chain.

Design
------

The input select routes one of two input pairs to the pair's gates, in one order or the other. It is eight pfet_01v8_lvt, four on INP/INN and four on INAP/INAN, each gate line driven by one NAND of a decode of SWAP and IFA_EN. SWAP and IFA_EN are each buffered by two minimum inverters, which give both senses of each, and each NAND takes one sense of each, so that exactly one gate line is low:

.. list-table::
   :header-rows: 1

   * - IFA_EN
     - SWAP
     - gate line low
     - pair's positive gate
     - pair's negative gate
   * - low
     - low
     - straight_if_n
     - INP
     - INN
   * - low
     - high
     - swapped_if_n
     - INN
     - INP
   * - high
     - low
     - straight_ifa_n
     - INAP
     - INAN
   * - high
     - high
     - swapped_ifa_n
     - INAN
     - INAP

The NANDs' series nfets are 0.84 um wide, so that the low gate line holds against the kickback as firmly as the minimum inverter that drove it in the comparator without a select. SWAP and IFA_EN are static while the comparator runs: the logic changes SWAP at a rising CLK edge, while the comparator precharges, and the calibration runs again after a change of mode.

The gates on INP/INN are W = 4 um and L = 0.35 um. Their VSG is the IF common mode, which falls to about 0.93 V at fast transistors, 85 C, 1.62 V with high resistors. An lvt pfet conducts there with a few hundred millivolts of overdrive, 3.8 kOhm at slow_cold, while a plain transmission gate is nearly off (see the note on the comparator swap at low common mode).

The gates on INAP/INAN are W = 4 um and L = 0.8 um. In the default mode the amplifier is off and INAP/INAN sit at VDD behind its loads, so each of these gates is off with VDD on its source and gate, and it leaks from VDD into the selected pair. At L = 0.35 um that leakage is 0.36 uA at fast_hot and its mismatch moved the IF by up to 8 mV, an offset that the two-pass mean does not remove; at L = 0.8 um it is 8 nA (see the note on the comparator select leakage). In the amplifier mode the output common mode of 1.2 to 1.7 V still gives these gates 0.43 V over their 0.78 V threshold at slow_cold and 1.2 V, 5.1 kOhm. The same leakage runs the other way in the amplifier mode, from the selected amplifier pair through the off gates into INP/INN, and is smaller, because those gates see a VSG below zero.

The input pair (W = 2 um, L = 1 um) sets the offset, about 3 to 5 mV sigma. The tail (W = 0.42 um, L = 4 um) is weak on purpose. The pair's sources then fall over several nanoseconds, so the kickback current through the select gates is small and averaged over the integration, and the part of the offset that does not change sign with SWAP stays below 0.14 mV in both modes. Each latch output drives one minimum inverter, so that the load on the latch does not depend on the held decision, and a second inverter drives the NAND SR latch.

The SR latch holds the decision through the precharge that begins at the clock edge where the logic samples it. While RST_N is low it holds the latch at q low, so the latch leaves power-up in a known state. RST_N is buffered by two minimum inverters, as CLK, SWAP and IFA_EN are (see the note on the comparator latch start).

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
     - IF outputs of the core, common mode 0.93 to 1.48 V
   * - INAP, INAN
     - in
     - IF amplifier outputs, common mode 1.2 to 1.7 V in the amplifier mode, VDD through the amplifier's loads in the default mode
   * - CLK
     - in
     - comparator clock from the logic, precharge while low, evaluate while high
   * - SWAP
     - in
     - input order, CMOS, static during a pass; high routes INP or INAP to the pair's negative side
   * - IFA_EN
     - in
     - mode, CMOS, static while the comparator runs; low selects INP/INN, high selects INAP/INAN
   * - RST_N
     - in
     - clear, active low, sets OUT low
   * - OUT
     - out
     - high when the selected positive input (INP or INAP) was above its negative one with SWAP low, or below it with SWAP high; held until the next decision

The capacitance at each input, at tt beyond the 10 fF input line, from a 10 MHz AC run at the operating point in precharge:

.. list-table::
   :header-rows: 1

   * - mode
     - INP, INN
     - INAP, INAN
   * - default
     - 54 fF
     - 24 fF
   * - amplifier
     - 30 fF
     - 67 fF

The comparator without a select gave 50 fF at INP/INN by the same run. The 67 fF in the amplifier mode counts against the amplifier's output pole.

Testbenches
-----------

benches/comp.sp takes the mode as the deck parameter ifa_en, 0 by default. In the default mode it drives each of INP/INN as the core does: a res_high_po load of 40 kOhm from VDD, a sink of 14.4 uA (the core's current less the DAC's at mid-scale) and the 0.5 pF baseband load, so that the common mode follows the corner. INAP/INAN are then held at VDD through the amplifier's loads, with 0.5 pF each. In the amplifier mode (``--at ifa_en=1``) the search and the timing run on INAP/INAN, each driven as the amplifier drives it: a res_high_po load of ifa_load (29 kOhm) from VDD on the core's sheet, a sink of ifa_sink (7 uA) and 0.5 pF. INP/INN keep the core's loads and currents with 0.1 pF each, the amplifier's input and wiring. ifa_load and ifa_sink are deck parameters near the top of the deck.

CLK, SWAP, IFA_EN and RST_N come through logic-sized inverters, the clock at 4 MHz, and OUT drives a logic-sized inverter and 5 fF. At the operating point, with equal sinks and SWAP low, the bench reads the current in each load of the selected pair through a 0 V source and prints their difference, the current that the comparator draws from the pair at rest. For each SWAP state a binary search of 12 trials over +/-40 mV finds the threshold. Each trial is a transient of two decisions, judged at the second, and the threshold is the input difference measured at the pins. A last run in each state steps the input 0.1 mV to either side of the threshold every cycle and times the output from the clock edge. The bench runs at reltol = 1e-5 (see the note on the comparator bench tolerance).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - common_mode_v
     - common mode at the selected inputs
   * - rest_current_na
     - magnitude of the differential current that the idle comparator draws from the selected pair
   * - offset_swap_low_mv, offset_swap_high_mv
     - input difference at which the decision changes, SWAP low and high, signed
   * - swap_residual_mv
     - magnitude of half their sum, which the two-pass mean leaves
   * - decision_ns
     - clock edge to OUT at 0.1 mV past the threshold, the slower of both edges in both states

The rest current matters because the threshold is measured at the pins, where the swap residual does not see it. It reaches IFP or IFN through the gate that is on, and with SWAP set it reaches the other output, so the two-pass mean leaves the offset that it causes with SWAP low, where the comparator stays after calibration.

benches/select.sp holds INP/INN 30 mV high behind the core's loads and currents and INAP/INAN 40 mV low behind the amplifier's, with the amplifier's sinks on in both modes so that the pair not selected still carries the other sign. The magnitudes differ, so that a decode that turns both pairs on fails in at least one state. The comparator, clocked at 4 MHz, makes three decisions in each state of IFA_EN and SWAP, in the order 00, 01, 11, 10, with each change at the start of a precharge, and the bench counts the decisions that do not follow the selected pair. The expected output alternates from state to state, so a stuck output fails too. The run is a 3.05 us transient and takes about 6 s.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - select_errors
     - decisions out of 12 that do not follow the selected pair
   * - select_if_mv, select_ifa_mv
     - INP - INN and INAP - INAN at the pins, averaged over the run

Results
-------

On the schematic, from ``signoff sim signoff/hamix.toml comp --corner CORNER --samples 10`` in the default mode and the same with ``--at ifa_en=1`` in the amplifier mode, with 10 mismatch samples. Without mismatch (``--samples 0``) the residual is below 0.01 mV and the rest current below 0.1 nA at every corner in both modes. The comparator has more devices than it had without a select, so the mismatch draws of the same seeds are not those of the earlier records.

.. list-table::
   :header-rows: 1

   * - mode
     - corner
     - common mode
     - offset sigma
     - swap residual
     - decision
     - rest current
   * - default
     - tt
     - 1.225 V
     - 2.8 mV
     - 0.016 to 0.039 mV
     - 4.9 to 5.0 ns
     - at most 0.04 nA
   * - default
     - slow_cold
     - 0.987 V
     - 2.6 mV
     - 0.035 to 0.136 mV
     - 8.3 to 8.7 ns
     - below 0.001 nA
   * - default
     - fast_hot
     - 1.471 V
     - 3.1 mV
     - 0.0003 to 0.027 mV
     - 3.6 to 3.7 ns
     - 0.36 to 5.7 nA
   * - amplifier
     - tt
     - 1.597 V
     - 4.0 mV
     - 0.00003 to 0.099 mV
     - 4.7 to 4.8 ns
     - at most 0.004 nA
   * - amplifier
     - slow_cold
     - 1.397 V
     - 3.4 mV
     - 0.001 to 0.139 mV
     - 6.1 to 6.3 ns
     - below 0.001 nA
   * - amplifier
     - fast_hot
     - 1.800 V
     - 5.0 mV
     - 0.002 to 0.095 mV
     - 3.7 to 3.8 ns
     - 0.26 to 3.5 nA

The swap residual of each sample, in mV:

.. list-table::
   :header-rows: 1

   * - sample
     - default, tt
     - default, slow_cold
     - default, fast_hot
     - amplifier, tt
     - amplifier, slow_cold
     - amplifier, fast_hot
   * - 1
     - 0.019
     - 0.035
     - 0.000
     - 0.037
     - 0.061
     - 0.042
   * - 2
     - 0.016
     - 0.096
     - 0.022
     - 0.099
     - 0.139
     - 0.095
   * - 3
     - 0.035
     - 0.119
     - 0.024
     - 0.081
     - 0.099
     - 0.071
   * - 4
     - 0.022
     - 0.103
     - 0.012
     - 0.039
     - 0.053
     - 0.042
   * - 5
     - 0.031
     - 0.098
     - 0.026
     - 0.000
     - 0.003
     - 0.007
   * - 6
     - 0.038
     - 0.136
     - 0.027
     - 0.044
     - 0.062
     - 0.046
   * - 7
     - 0.022
     - 0.088
     - 0.021
     - 0.066
     - 0.083
     - 0.059
   * - 8
     - 0.039
     - 0.132
     - 0.025
     - 0.002
     - 0.001
     - 0.002
   * - 9
     - 0.017
     - 0.056
     - 0.008
     - 0.019
     - 0.022
     - 0.016
   * - 10
     - 0.017
     - 0.039
     - 0.004
     - 0.024
     - 0.039
     - 0.021

The rows comp_swap_residual and comp_swap_residual_amplifier (at most 0.75 mV, half a trim step), comp_decision and comp_decision_amplifier (at most 25 ns, a fifth of the evaluate phase), and comp_rest_current and comp_rest_current_amplifier (at most 10 nA, 0.4 mV across the core's loads) hold these at every corner. A run of 10 samples at one corner costs 3.1 to 3.8 CPU-minutes.

From ``signoff sim signoff/hamix.toml select --corner CORNER``, select_errors is 0 at tt, slow_cold and fast_hot, and the row select_errors (at most 0) holds it at every corner. With the planted fault tests/faults/select_decode_inverted.patch, which inverts IFA_EN's sense in the decode, all 12 decisions are wrong at tt.

The crossings in the corner crossings document were run before the select was added.
