Bias start-up time
==================

The bias settles from a supply and IREF ramp in the order in which its nodes are charged. While the supply rises, VBP and VBPC follow VDD through the PMOS gate capacitance, and IREF charges about 7 pF of long-channel gates from its 2 uA. VRFCM is still low, so the reference cascodes are off and the start-up clamp carries IREF, which lifts it to about 0.95 V. The column sinks then draw about three times their final current, and the PMOS mirror charges VRFCM with its 1 pF decoupling and VLOCM with the 4 pF that the LO network puts on it. VRFCM overshoots to about 0.97 V, and IREF falls back to its final 0.71 V once the reference cascodes take the current from the clamp.

The tails conduct once VLOCM has lifted the quad gates. Their current overshoots by about 2%, because VRFCM sags while the LO column's current still charges VLOCM instead of flowing in the shared tail resistor, and it is within 1% of its final value 6.5 to 7.4 us after the ramp. The DAC unit current comes last and sets the figure. VBP must fall from VDD by 0.94 to 1.17 V over the corners, pulled by the single 0.5 uA sink, through about 4 pF while the 89 unit gates of 20 um2 are off and about 10 pF once their channels form.

The startup bench ramps the supply and IREF from zero over 1 us with the core, the trim DAC and the LO network as loads, the LO and RF sources at zero through their source impedances and 0.5 pF on each IF output. The core and the DAC have their own supplies, and the DAC outputs pass through current probes, so that the tail and unit currents are read at the ports. Their final values come from an operating point at full supply, and a record that is still outside the 1% band at its end of 40 us prints 39 us.

.. list-table::
   :header-rows: 1

   * - corner
     - tails within 1%
     - DAC unit within 1%, settle_us
   * - tt
     - 7.4 us
     - 13.59 us
   * - slow_cold
     - 7.4 us
     - 14.25 us
   * - fast_hot
     - 6.5 us
     - 13.47 us

The figure is printed by ``signoff sim signoff/hamix.toml startup --corner CORNER --samples 0``. At the crossings it is 14.27 us at slow_cold with 1.98 V, 13.39 us at fast_hot with 1.62 V, and 13.93 us and 13.31 us at tt with -40 C and 85 C. Ten mismatch samples at slow_cold give 14.13 to 14.49 us. Every case meets the specification's 20 us, so the start-up was left as it is. VLOCM and VRFCM go on creeping by a few millivolts for several microseconds more, which moves neither current by 0.1%.

CAL_EN may rise once the unit current has settled. Three cal runs at tt outside CI started from the ramp with CAL_EN raised 13.6 us after its end. Each was a copy of the cal deck in build/, with the supply, IREF and the clock driver's supply ramped from zero over 1 us, RST_N released at 1.2 us, CAL_EN raised at 14.6 us, a 20 us record, and each measurement window moved by 14 us. Mismatch sample 2 has the largest offset before trim of the ten samples at tt.

.. list-table::
   :header-rows: 1

   * - run
     - offset before
     - code
     - offset after
     - same run from the operating point
   * - nominal
     - 0.74 mV
     - 31
     - 0.75 mV
     - 31, 0.75 mV
   * - mismatch sample 1
     - 1.29 mV
     - 33
     - 0.20 mV
     - 33, 0.20 mV
   * - mismatch sample 2
     - 7.82 mV
     - 37
     - 0.42 mV
     - 37, 0.42 mV

Every run took 3.78 us from enable to done and drew 62.4 to 62.7 uW after calibration.

Earlier, the first gain bench ramped the supply and IREF over 100 ns and measured the IF over the last 1 us of a 2.5 us transient. It gave 10.2 dB at tt, against 12.5 dB from the operating point, because the bias had not settled. The transient benches have since started from the DC operating point at full supply, and the start-up has its own bench.
