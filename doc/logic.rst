Calibration logic bench
=======================

The logic bench runs hamix_cal (rtl/hamix_cal.sv) in Icarus Verilog 13 against the real-number model of the mixer (model/hamix_model.sv). Each copy of the logic drives the model's trim code, swap and comparator clock, and takes the model comparator's decision. A checker beside each pair watches the logic's ports only and holds them to the calibration table of the architecture and the README. Every figure on this page therefore comes from the model with the RTL, not from transistors.

Design
------

benches/logic/hamix_pair.sv holds one hamix_cal, one hamix_model and one checker. The model runs with the typical figures of the trim DAC and comparator pages: bit weights of 1.582, 3.163, 6.326, 12.65, 25.31 and 50.61 mV (the typical step of 1.5816 mV times each bit's units), a decision 5 ns after the comparator clock edge, and the IF pole of 40 kOhm and 580 fF (23.2 ns). Its filter step is 5 ns, because RF is quiet and the LO need not be simulated. A comparator offset c with a swap residual r puts the thresholds at c + r with SWAP low and at -c + r with SWAP high. The clock runs at 4 MHz.

The checker (class calibration_check in benches/logic/logic_bench.sv) keeps its own copy of the two-flop synchroniser and of both passes, fed with the decision that the logic samples at each edge. It expects the table's sequence: mid-scale at edge 3, pass A decisions at edges 4 to 9, SWAP and mid-scale at edge 9, inverted pass B decisions at edges 10 to 15, the mean rounded half up at edge 15, and CAL_DONE at edge 16. Its checks fall into these kinds.

.. list-table::
   :header-rows: 1

   * - kind
     - check
   * - sequence
     - TRIM and SWAP equal the reference a quarter period after every rising edge
   * - timing
     - the comparator clock runs only in the low phases after edges 2 to 14, CAL_DONE rises at edge 16, and CAL_EN to CAL_DONE lies between 15 and 16 periods and within the specification's 5 us
   * - precharge
     - before each sampled decision the comparator clock rose once after the code step, after at least half a period low, and stayed high for at least half a period up to the sampling edge (1 ns of slack)
   * - unknown
     - no output and no sampled decision is x or z
   * - hold
     - the outputs move only at a rising CLK edge or a falling RST_N, and the comparator clock only at a CLK edge
   * - done
     - CAL_DONE is high after an edge only if the synchronised CAL_EN was high before it
   * - saturation
     - CAL_SAT follows each pass's end code, is set where a pass's crossing lies outside the DAC's span, and is clear where both lie inside
   * - residual
     - the IF after a calibration without CAL_SAT lies within the bound below
   * - outcome
     - the case's own expectations (codes against a reference pair, counts of calibrations and CAL_DONE edges)

Each pass ends less than one step below its crossing, so the mean rounded half up lies between one step below and half a step above the middle of the two crossings, which is the swap residual r. The bound widens this by twice the DAC's end-point non-linearity E and by the settling S of the largest code jump (the return to mid-scale, 50.61 mV) over half a period less one filter step. With the weights above, the IF must lie between r - 1.878 mV and r + 1.087 mV. A mean rounded down would reach about one and a half steps, r - 2.37 mV.

Running the bench
-----------------

The bench is the command bench ``logic`` in signoff/hamix.toml, with no corners. ``python3 benches/logic/run.py`` compiles each testbench with ``iverilog -g2012``, runs it with vvp, reads every log line and prints one line a case, the missed cases apart, and the two figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - failures
     - failed checks over every case
   * - reset_unknown_outputs
     - output bits left x or z in the reset windows

The script exits non-zero, printing no figure, when Icarus is missing, a compile or run fails, or a log holds an unreadable, missing or extra line. The sweep is compiled in 28 parts of up to 193 pairs, because Icarus's elaboration time grows faster than the number of model instances.

Cases
-----

Results from ``python3 benches/logic/run.py``, the bench's command, which took 89 s of CPU. The residual column gives the IF less the swap residual after each calibration without CAL_SAT.

.. list-table::
   :header-rows: 1

   * - case
     - drives
     - checks beyond every calibration's own
     - last run
   * - precharge
     - two held calibrations (3.7 mV with a 5 mV comparator offset, -21.3 mV with -10 mV)
     - 13 comparator clock pulses each
     - pass, 1130 checks, -1.042 to -0.742 mV
   * - enable_short
     - CAL_EN pulses of 100 ns and 240 ns between two edges, and of 100 ns and 10 ns across one
     - a pulse no edge samples changes nothing; a sampled one runs a search to its end with CAL_DONE low
     - pass, 2034 checks
   * - enable_held
     - CAL_EN raised at eight phases of the clock and held
     - one CAL_DONE edge each, code and CAL_DONE held to 16 us, 3783.5 to 3997.0 ns from CAL_EN
     - pass, 4528 checks
   * - enable_dropped
     - CAL_EN dropped 1 to 15 periods after it rose, and 18 periods after
     - the search ends and loads its code; CAL_DONE rises only for drops at 14 periods or later
     - pass, 9039 checks
   * - restart
     - CAL_EN low for 1.5 periods, 2, 5, 8, 11 and 12 periods after it rose
     - one calibration from mid-scale after the restart, with the code of an uninterrupted pair
     - pass, 3761 checks
   * - back_to_back
     - two calibrations in a row with CAL_DONE seen low between them, with and without a comparator offset
     - the second code equals the first
     - pass, 1373 checks
   * - saturation
     - +60 and -60 mV (both passes out of span), +40 and -40 mV with a 15 mV comparator offset (one pass)
     - CAL_SAT set, codes 0 and 63 where both passes leave the span
     - pass, 2258 checks
   * - late_lo
     - static quad offset of -40 mV and running offset of +7.3 mV, and the reverse; the LO starts 20 ns after CAL_EN, after edges 1 and 2, and 5 ns before edge 3
     - the code of a pair whose LO runs throughout
     - pass, 5648 checks
   * - clock_stopped
     - CLK stopped high in one pair and low in the other for 100 us after CAL_DONE, then restarted
     - outputs unchanged over the stop, CAL_DONE low within 3 periods of CAL_EN, the same code from a second calibration
     - pass, 1139 checks
   * - sweep
     - mixer offsets from -48 to +48 mV in 0.25 mV steps against comparator offsets of 0, +/-5, +/-10 and +/-15 mV, once without and once with a swap residual of +/-0.14 mV (5390 calibrations, CAL_EN at 48 phases)
     - CAL_SAT where a pass leaves the span (870 calibrations), the residual bound everywhere else
     - pass, 1308840 checks, -1.639 to +0.771 mV, 3760 to 3995 ns

An enable dropped before CAL_DONE does not stop the search, which runs to its end and loads its code. The logic acts on CAL_EN two edges after it samples it, so an enable still sampled high at edge 14 lets CAL_DONE rise at edge 16 for one or two periods.

Reset test
----------

benches/logic/reset_tb.sv runs hamix_cal alone and counts, in each window, the output bits (six of TRIM, SWAP, COMPARE_CLOCK, CAL_DONE and CAL_SAT) that are x or z at any sample (every 5 ns and at every change). In the power-up windows RST_N is tied low from time zero, so it has no edge, CAL_EN is low and the comparator input is x. The mid-pass windows run a calibration with the comparator input x throughout, assert RST_N between clock edges, drop CAL_EN during the reset, and release it.

.. list-table::
   :header-rows: 1

   * - window
     - condition
     - unknown bits, RTL before the reset gates
     - unknown bits, last run
   * - power_up_clock_low_static
     - 1 to 2 us, CLK static low
     - 10
     - 0
   * - power_up_clock_high_static
     - 1 to 2 us, CLK static high
     - 9
     - 0
   * - power_up_clock_low_running
     - 2.5 to 5 us, CLK running, RST_N still low
     - 0
     - 0
   * - power_up_clock_high_running
     - 2.5 to 5 us, CLK running, RST_N still low
     - 0
     - 0
   * - reset_in_pass_a
     - from RST_N falling in pass A, through the release, for 2.3 us
     - 0
     - 0
   * - reset_in_pass_b
     - from RST_N falling in pass B, through the release, for 1.7 us
     - 0
     - 0

The logic now drives its outputs from RST_N while it is low (see the note on the calibration reset outputs). The cal bench at tt, rerun after that change with ``signoff sim signoff/hamix.toml cal --corner tt``, gave the same trim code (31, and the same codes in all 10 mismatch samples) and the same calibration time (3.777 us).

Model calibration record
------------------------

``make model-calibration`` calibrates 1,000 pairs on the model and hamix_cal, with mixer and comparator offsets drawn with seed 2026. The mixer offset has a sigma of 6.79 mV, the sigma of the offset before trim over the 40 tt samples of the mismatch record. The comparator offset has a sigma of 5.1 mV, the comparator page's offset sigma at tt. There is no swap residual. benches/logic/calibration_record.py writes each sample's offsets, final code, IF after calibration and CAL_SAT to doc/records/model_calibration.csv, a generated file.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - drawn mixer offsets
     - -25.4 to +22.0 mV, 7.0 mV sigma
   * - drawn comparator offsets
     - -15.6 to +17.0 mV, 5.0 mV sigma
   * - worst IF after calibration
     - -1.551 mV (sample 865)
   * - IF after calibration
     - -0.39 mV mean, 0.51 mV sigma
   * - CAL_SAT set
     - 0 samples
   * - final codes
     - 18 to 48
   * - failed checker checks
     - 0

The run took 17 s of CPU. The mean code lies between one step below and half a step above the middle of the two crossings, so the IF after calibration averages about a quarter step (0.39 mV) below zero.

Simulator notes
---------------

Icarus 13 elaborates a method call inside a for loop of a class method with a crash, returns true from $isunknown of a concatenation, and gives every element of a real array inside a class the last value written. The checker therefore uses while loops, tests unknowns with a reduction XOR, and keeps the weights as separate properties.
