Behavioural model
=================

model/hamix_model.sv is a real-number SystemVerilog model of the mixer for Icarus (``iverilog -g2012``). It follows the signal through the same blocks as the circuit: the degenerated transconductor, the quad source nodes, the switching quad, the loads with the IF pole, the trim DAC with the offset at code 32, and the comparator. Every parameter comes from a block simulation of its own at the corner, made by the model bench, and none is taken from the whole-circuit gain transient that the model is compared with. The logic bench runs the calibration logic around the same module.

Design
------

The model steps its filters on a clock of period ``time_step_ps`` (20 ps, about 115 steps per RF period). Each filter is stepped exactly for its input held over the step, so the step sets no pole of its own. Voltages are differential, IFP less IFN and the positive gate less the negative one.

Transconductor
~~~~~~~~~~~~~~

Each pair device carries I (1 + x) and I (1 - x), where I is ``pair_current_ua``. In weak inversion, with the body at VSS, the differential gate voltage v and the differential source voltage vs set

.. code-block:: text

   x = tanh(gm (v - n vs) / (2 I)),   n = 1 + gmb / gm
   (Ctail / 2) dvs/dt = I x - vs / Rdeg

and the pair gives the differential current 2 I x. At DC this is the degenerated law v = (2 I / gm) atanh(x) + n I Rdeg x, whose slope at x = 0 is Gm = gm / (1 + (gm + gmb) Rdeg / 2) and which saturates as x approaches 1, so compression comes from the law itself. At a frequency f, Ctail bypasses part of Rdeg / 2 on each side and the slope becomes

.. code-block:: text

   Gm(f) = gm (1 + j b) / (1 + a + j b),   a = (gm + gmb) Rdeg / 2,   b = 2 pi f Ctail Rdeg / 2

The drain current is taken with the source voltage at the middle of each step, where the held gate voltage belongs.

Quad source nodes
~~~~~~~~~~~~~~~~~

The pair's current reaches the quad through its source node, whose capacitance Cq shunts part of it against the conductance of the two quad devices on the node. In weak inversion that conductance, 2 (gmq + gmbq) at the crossing, stays nearly constant as the LO steers the current between the two devices, so the node is a single pole:

.. code-block:: text

   delivered = i / (1 + j 2 pi f tq),   tq = Cq / (2 (gmq + gmbq))

Quad
~~~~

Each quad pair is an undegenerated pair on its source node. With the LO voltage vlo at the gates it steers the share tanh(vlo / (2 n UT)) of the node's current to the IF, where n UT = (I / 2) / gmq is taken at the crossing, where each device carries I / 2.

Loads
~~~~~

The switched current flows in the loads RL, and the IF node's capacitance CIF sets the IF pole. The trim DAC's shift and the offset add to the IF as a voltage:

.. code-block:: text

   vif = RL switched + static,   pole at 1 / (2 pi RL CIF)

Trim DAC and offset
~~~~~~~~~~~~~~~~~~~

The static part is the IF offset at code 32 (``offset_switched_mv`` while ``lo_running`` is high, ``offset_static_mv`` while it is low) plus the shift of each bit from code 32: bits 0 to 4 add their weight when set, and bit 5 subtracts its weight when clear.

Comparator
~~~~~~~~~~

On each rising edge of ``compare_clock`` the comparator decides after ``decision_ns``. With ``swap`` low its output is high when the IF is above ``threshold_swap_low_mv``, and with ``swap`` high when the IF is below ``threshold_swap_high_mv``. RST_N low clears it to low. It starts unknown.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - type
     - description
   * - rf_v
     - in
     - real, V
     - differential voltage at the transconductor gates
   * - lo_v
     - in
     - real, V
     - differential LO at the quad gates
   * - lo_running
     - in
     - logic
     - selects the offset with the quad switching or static
   * - trim[5:0]
     - in
     - logic
     - trim code
   * - swap, compare_clock, rst_n
     - in
     - logic
     - comparator controls, as the logic drives them
   * - if_v
     - out
     - real, V
     - differential IF
   * - compare
     - out
     - logic
     - comparator decision

Parameters
----------

Each parameter below is measured by ``benches/model.py`` at the corner (see Testbench). The blocks deck, benches/model_blocks.sp, holds the bias, the core from its extraction, the LO network, the trim DAC at code 32, the idle comparator, the 0.5 pF baseband loads, the bench balun and the 50 ohm LO, as the gain bench holds them, with the RF quiet and the LO static unless a run says otherwise.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
     - block simulation
   * - pair_current_ua
     - uA
     - drain current of each transconductor device
     - operating point, the device's fingers found in the netlist by their terminals and summed, mean of both sides
   * - pair_gm_us, pair_gmb_us
     - uS
     - gm and gmb of each transconductor device
     - the same operating point
   * - degeneration_kohm
     - kOhm
     - Rdeg
     - DC: a copy of the netlist's resistor between tailp and tailn, at the tail voltage with 10 mV across it
   * - tail_capacitance_ff
     - fF
     - capacitance on each transconductor source node, as it acts at the RF
     - 12 ns transient with 1.6 mV of RF at the balun: the pair's transconductance at 433.92 MHz is the quad source nodes' voltage times their admittance, and Ctail is the value at which Gm(f) gives it
   * - quad_gm_us, quad_gmb_us
     - uS
     - gm and gmb of each quad device at the LO crossing
     - the same operating point
   * - quad_source_capacitance_ff
     - fF
     - capacitance on each quad source node
     - 12 ns transient: a differential sine of 200 nA at 433.92 MHz into quadp and quadn, admittance fitted over the last 8 ns
   * - load_kohm
     - kOhm
     - load on each IF node with the LO switching
     - two 201 ns transients with the LO running, with and without a differential step of 100 nA into IFP and IFN; the settled difference
   * - if_capacitance_ff
     - fF
     - capacitance on each IF node
     - the same step: its time constant, from the area above it, over load_kohm
   * - offset_switched_mv
     - mV
     - IF offset at code 32 with the LO running
     - the transient without the step, mean of the last 60 ns
   * - offset_static_mv
     - mV
     - IF offset at code 32 with the LO static
     - the operating point
   * - trim_weight_0_mv to trim_weight_4_mv
     - mV
     - IF shift from code 32 to code 32 + 2^k
     - DC runs at codes 33, 34, 36, 40 and 48, scaled by load_kohm over the load with the LO static
   * - trim_weight_5_mv
     - mV
     - IF shift from code 0 to code 32
     - DC run at code 0, scaled in the same way
   * - threshold_swap_low_mv, threshold_swap_high_mv
     - mV
     - comparator thresholds with SWAP low and high
     - the comparator bench, benches/comp.sp, run unchanged: a binary search of 12 trials in each state
   * - decision_ns
     - ns
     - comparator decision time
     - the same bench, 0.1 mV past each threshold
   * - time_step_ps
     - ps
     - filter step
     - not measured, 20 ps

The LO amplitude at the quad gates, ``lo_amplitude_mv``, is the stimulus of the model's gain run, fitted at 431.92 MHz over the last 20 ns of the transient without the step. The bench also prints quad_current_ua, pair_rf_transconductance_us, pair_dc_transconductance_us (Gm from the DC law), quad_source_conductance_us (the real part of the node's admittance), if_time_constant_ns and static_load_kohm, to show how each parameter was reached.

The trim weights are scaled because the quad loads the IF nodes near its crossings only (see the note on the model load). The DAC's cascoded sources deliver the same current into either load, so the DC weights scale exactly with the load. The weights are therefore those of a calibration, which runs with the LO switching, and read about 9% high with ``lo_running`` low.

Testbench
---------

The model bench is a command bench in signoff/hamix.toml (``model``, running ``python3 benches/model.py bench``). At each corner it works in the run folder with the corner's header and netlist, in which the core comes from its Magic extraction and the other blocks are schematics. It

1. writes the core with quadp, quadn, tailp and tailn brought out as ports (hamix_core_probe, the netlist's own devices unchanged) and the copy of the degeneration resistor, then runs the blocks deck, the comparator bench and the fits above;
2. writes model_parameters.txt and prints each parameter as a figure (model.pair_gm_us and so on);
3. runs the model in Icarus (model/hamix_model_gain.sv) with 1 mV peak at the gates at 433.92 MHz and the measured LO at 431.92 MHz for 1.5 us, and fits the IF tone over the last 1 us with benches/tone.py, which gives cg_db;
4. runs benches/gain.sp itself, with the corner's header and netlist in place of its includes, and fits it the same way, which gives transistor_cg_db; the run must hold code 32;
5. prints cg_error_db, the magnitude of the difference, and writes model_figures.txt.

Any ngspice error, a log line that reports one, a missing record or figure, or a fit that fails stops the bench with a non-zero exit. A second command bench, ``model_blocks``, runs steps 1 to 3 alone for the long records. It lies in a configuration of its own, model/hamix_records.toml, which includes the sign-off configuration, so that CI does not run it.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - meaning
   * - cg_db
     - model
     - the model's conversion gain at 1 mV peak differential at the gates
   * - transistor_cg_db
     - extracted core with the other blocks as schematics
     - the gain bench's conversion gain
   * - cg_error_db
     - both
     - magnitude of their difference
   * - model_gate_mv, model_if_mv, transistor_gate_mv, transistor_if_mv
     - as above
     - fitted gate and IF tones

The bench takes about 70 to 85 s of CPU time at each corner, of which the gain transient takes about 37 s.

Results
-------

From the model bench in the clean-clone CI run on commit 983a385 (``signoff run signoff/hamix.toml``), without mismatch. The single-bench runs made while the bench was built, before the trim DAC's unit current was raised by 1.2%, gave the same gains and every parameter but the offsets and trim weights. cg_db comes from the model, transistor_cg_db from the gain transient with the extracted core, and every parameter from the block simulations with the extracted core and the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt
     - slow_cold
     - fast_hot
   * - model conversion gain
     - dB
     - 12.76
     - 13.90
     - 11.42
   * - transistor conversion gain
     - dB
     - 12.56
     - 13.73
     - 11.21
   * - error
     - dB
     - 0.20
     - 0.17
     - 0.20
   * - pair_current_ua
     - uA
     - 15.10
     - 14.75
     - 15.36
   * - pair_gm_us
     - uS
     - 328.8
     - 374.5
     - 291.9
   * - pair_gmb_us
     - uS
     - 65.1
     - 73.4
     - 58.6
   * - degeneration_kohm
     - kOhm
     - 2.996
     - 3.292
     - 2.658
   * - tail_capacitance_ff
     - fF
     - 128.4
     - 100.6
     - 175.7
   * - quad_gm_us
     - uS
     - 154.8
     - 174.2
     - 140.0
   * - quad_gmb_us
     - uS
     - 21.9
     - 23.7
     - 20.6
   * - quad_source_capacitance_ff
     - fF
     - 73.3
     - 75.9
     - 71.1
   * - load_kohm
     - kOhm
     - 38.06
     - 41.23
     - 33.99
   * - if_capacitance_ff
     - fF
     - 636
     - 631
     - 631
   * - offset_switched_mv
     - mV
     - 0.575
     - 0.608
     - 0.527
   * - offset_static_mv
     - mV
     - 0.690
     - 0.719
     - 0.634
   * - trim_weight_0_mv
     - mV
     - 1.507
     - 1.629
     - 1.353
   * - trim_weight_1_mv
     - mV
     - 3.015
     - 3.257
     - 2.705
   * - trim_weight_2_mv
     - mV
     - 6.029
     - 6.514
     - 5.410
   * - trim_weight_3_mv
     - mV
     - 12.058
     - 13.028
     - 10.821
   * - trim_weight_4_mv
     - mV
     - 24.116
     - 26.056
     - 21.641
   * - trim_weight_5_mv
     - mV
     - 48.231
     - 52.111
     - 43.282
   * - threshold_swap_low_mv
     - mV
     - -0.0079
     - -0.0087
     - -0.0070
   * - threshold_swap_high_mv
     - mV
     - 0.0079
     - 0.0087
     - 0.0070
   * - decision_ns
     - ns
     - 4.99
     - 8.60
     - 3.63
   * - lo_amplitude_mv (stimulus)
     - mV
     - 377.0
     - 379.6
     - 373.9
   * - pair_rf_transconductance_us
     - uS
     - 221.8
     - 228.9
     - 216.5
   * - pair_dc_transconductance_us
     - uS
     - 206.8
     - 215.6
     - 199.1
   * - static_load_kohm
     - kOhm
     - 34.85
     - 36.42
     - 31.88

Two rows hold these. model_cg_error (the specification's, at most 1 dB at every corner) is met at the three corners. The project row model_cg requires at least 8 dB of the model's own gain at every corner. The model reads 0.17 to 0.20 dB above the transistors. At the LO peak, which is where the quad delivers the current, the quad source node's capacitance and conductance both fall (61 fF and 312 uS at tt against 73 fF and 359 uS at the crossing), so the node's time constant at the peak is within 4% of the one the model takes.

Long records
------------

Both records are model runs whose parameters come from the model bench's block simulations at tt (``signoff sim model/hamix_records.toml model_blocks --corner tt``), and both are in the model records folder with their generator.

``make model-compression`` sweeps the input from 0.1 mV to 300 mV peak differential at the gates with one set of parameters at tt. The model's gain is 12.76 dB at 0.1 mV, falls by 0.07 dB at 30 mV, and its input 1 dB compression point is 112.2 mV. The compression bench gives 116.2 mV on the transistors with the extracted core at tt. The model holds no headroom limit, so its compression comes from the transconductor's law alone.

``make model-temperature`` runs the block simulations and the model at every 5 C from -40 C to 85 C at tt process and 1.8 V. The model's gain falls steadily from 13.52 dB at -40 C to 12.05 dB at 85 C, about 0.012 dB per degree. Over that range gm of the pair falls by 23% and the tail current rises by 3%, while the load rises by 6% (38.03 kOhm at 25 C), and Ctail rises from 114 fF to 145 fF. The 26 runs took 17.4 CPU-minutes, 8.9 minutes of wall time on two cores.

Planted fault
-------------

The fault bias_reference_wide (tests/faults/bias_reference_wide.patch) draws the bias reference device twice as wide, W = 18.8 um in place of 9.4 um, so every mirror from IREF runs at about half its current. It is aimed at model_cg. On a patched copy, ``signoff sim signoff/hamix.toml model --corner fast_hot`` gives 6.68 dB from the model, which misses model_cg, against 7.50 dB from the transistors. The pair's current falls to 8.35 uA and its gm to 163 uS.

Limitations
-----------

The model takes the quad source node and the quad's slope at the LO crossing. Where the quad runs deeper in weak inversion, its source node's capacitance falls at the LO peak while its conductance does not, and the model overstates the node's loss: at half the bias current (the planted fault) it reads 0.81 dB below the transistors. The comparator's thresholds are those of the comparator bench's own loads, and the bench draws no mismatch, so every offset and threshold is the nominal circuit's.
