IF amplifier
============

hamix_ifamp (spice/hamix_ifamp.sp) amplifies the mixer's IF outputs IFP/IFN onto IFAP/IFAN in the IF amplifier mode, with IFA_EN high. IFAP/IFAN then carry the baseband's 0.5 pF each, and IFP/IFN carry only the amplifier's input and its wiring. With IFA_EN low its tails carry no current and the mixer works as in release 1.

Design
------

The amplifier uses the core's technique without the quad. An nfet_01v8 pair in weak inversion has each source on its own tail sink, a res_high_po resistor Rdeg2 joins the two sources and carries no DC current, and res_high_po loads RL2 run to VDD. The gain is

    A = gm RL2 / (1 + (gm + gmb) Rdeg2 / 2)

with (gm + gmb) Rdeg2 / 2 from 0.19 at fast_hot to 0.30 at slow_cold, about 0.25 at tt, so the gain follows the pair's gm at about four-fifths of its full sensitivity, and the loads over the corners. The inputs are DC-coupled to IFP/IFN, whose common mode runs from 0.93 V to 1.48 V over the mixer's corners, and the output common mode is VDD - I RL2, 0.21 V below VDD at tt. There is no feedback loop and no common-mode loop.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - pair xmp, xmn
     - nfet_01v8, W 30 um (two 15 um fingers), L 0.5 um
     - weak inversion at 7 uA; 15 um2 keeps the input offset near 1.7 mV sigma and the flicker noise at 2 MHz below the thermal noise, with 33 fF on each input when off
   * - tails xtp, xtn
     - nfet_01v8, W 7.5 um, L 4 um, gate on VBN
     - the core's 8 um tail finger scaled to 7 uA, in the model bin of the core's fingers
   * - degeneration xrdeg
     - res_high_po, W 1.41 um, L 9.6 um, 2.5 kOhm
     - input 1 dB compression above 84 mV at the corners; the loads' width, so the gain is a ratio of like resistors
   * - loads xrlp, xrln
     - res_high_po, four segments of W 1.41 um, L 30.25 um each, 29.0 kOhm
     - output pole under 19 ns at slow_cold with 0.5 pF outside; 19 fF of the resistor's own capacitance
   * - enable xsp, xsn
     - nfet_01v8, W 1 um, L 0.15 um, gate on IFA_EN
     - 7 to 14 mV in series with each tail, with at least 0.5 V of overdrive
   * - dummies
     - one pair finger and one tail finger at each end of their rows, one Rdeg segment on each side of xrdeg, one load segment at each end of the load row
     - equal surroundings for the matched devices in a layout

The enable switches open the tails' drains, and the tails' gates stay on VBN in both modes. The core's tails share VBN, and a switch on the tail gates moved enough charge on it at every mode change to pull the mixer's current down (see the note on the IF amplifier enable). When IFA_EN rises, the tails' drains rise from 0 V to about 0.5 V and couple through their gate-drain capacitance, which lifts VBN by 25 to 38 mV for about 0.5 us. The amplifier puts 0.34 pF on VBN when on and 0.43 pF when off, since the tails are then in triode.

The schematic carries estimated wire loads: 10 fF on each input line from the IF, 15 fF on each output line to the port and the comparator, 3 fF on each tail node and 5 fF on the VBN line. Each input presents 103 fF at 2 MHz when on and 43 fF when off, both with its line, at tt.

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
     - IFP, IFN, common mode 0.93 to 1.48 V
   * - OUTP, OUTN
     - out
     - IFAP, IFAN, 0.5 pF each, common mode VDD - 0.21 V; OUTP rises with INP
   * - VBN
     - in
     - tail gate voltage from hamix_bias
   * - IFA_EN
     - in
     - CMOS level from a pad, high to enable

Testbench
---------

benches/ifamp.sp holds hamix_bias, with IREF of 2 uA from the supply, the core with its RF gates on VRFCM and its quad gates on VLOCM as the rest of the load on VBN, and the amplifier on its own supply and VSS source, so that the bench reads its currents. Each input is driven as the core drives IFP and IFN: a res_high_po load of the core's 40 kOhm from VDD and a sink. The deck parameter input_common sets the input common mode, and after a first operating point each sink is trimmed to its load's resistance at the corner, so that each input sits at input_common exactly and the source resistors' mismatch stays out of the amplifier's offset. The signal is a current source between the inputs. Each output carries 0.5 pF. IFA_EN comes from a pad-sized inverter on its own supply.

The bench takes an operating point, a small-signal gain at 1 kHz and at 2 MHz, a .noise analysis at 2 MHz with the sparse solver, six tone transients of 1.5 us at 4, 50, 70, 90, 110 and 140 mV peak differential at the inputs, a 2 mV differential step, an operating point with IFA_EN low, and a 1 us record from the off state with IFA_EN rising at 20 ns, integrated with gear (see the note on the IF amplifier bench current). benches/ifamp.py fits each tone over its last two whole periods with its second and third harmonics and reads the step. One run takes about 6 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - gain_db
     - gain at 2 MHz from INP/INN to OUTP/OUTN into 0.5 pF, from the 4 mV tone
   * - tone_mv
     - the smallest tone, peak differential at the inputs, as fitted
   * - ip1db_mv
     - input level, peak differential at the inputs, at which the gain has fallen by 1 dB from that of the smallest tone, interpolated in log level
   * - time_constant_ns
     - the output's time constant after the step, from the time between 10% and 1% left to settle, divided by ln 10; the input's own faster pole has died out by then
   * - noise_nv
     - input-referred noise density at 2 MHz of the amplifier alone: the output noise less the source loads' share, over the gain at 2 MHz
   * - source_noise_nv
     - the source loads' share, input-referred, which is the mixer's own
   * - current_ua
     - supply current, enabled, which is all that the amplifier adds to the supply
   * - off_current_na
     - magnitude of the supply current with IFA_EN low
   * - enable_settle_ns
     - time from the IFA_EN edge until the current in the amplifier's VSS stays within 1% of the enabled operating point's
   * - vbn_step_mv
     - largest excursion of VBN from its final value during the enable record
   * - end_error_pct
     - the VSS current's distance from its final value at the end of the enable record
   * - output_offset_mv, input_offset_mv
     - differential output at the operating point, and the same over the gain at 1 kHz, signed
   * - input_common_v, output_common_v
     - common modes at the operating point

Results
-------

On the schematic, from ``signoff sim signoff/hamix.toml ifamp --corner CORNER -j 2``, which runs the bench at input_common of 0.93 V and 1.48 V, the ends that the rows ask for.

.. list-table::
   :header-rows: 1

   * - corner, input common mode
     - gain
     - time constant
     - ip1db
     - noise
     - current
     - off current
     - enable settle
     - VBN step
   * - tt, 0.93 V
     - 11.15 dB
     - 16.71 ns
     - 92.0 mV
     - 24.3 nV/rtHz
     - 14.37 uA
     - 0.007 nA
     - 538 ns
     - 30.5 mV
   * - tt, 1.48 V
     - 11.50 dB
     - 16.69 ns
     - 91.0 mV
     - 23.9 nV/rtHz
     - 14.75 uA
     - 0.009 nA
     - 557 ns
     - 33.0 mV
   * - slow_cold, 0.93 V
     - 12.51 dB
     - 18.64 ns
     - 84.5 mV
     - 20.9 nV/rtHz
     - 13.80 uA
     - 0.006 nA
     - 469 ns
     - 25.3 mV
   * - slow_cold, 1.48 V
     - 12.79 dB
     - 18.60 ns
     - 84.2 mV
     - 20.7 nV/rtHz
     - 14.21 uA
     - 0.007 nA
     - 491 ns
     - 27.9 mV
   * - fast_hot, 0.93 V
     - 9.73 dB
     - 14.61 ns
     - 99.1 mV
     - 27.3 nV/rtHz
     - 15.08 uA
     - 0.070 nA
     - 585 ns
     - 34.1 mV
   * - fast_hot, 1.48 V
     - 10.11 dB
     - 14.61 ns
     - 97.5 mV
     - 26.8 nV/rtHz
     - 15.43 uA
     - 0.090 nA
     - 599 ns
     - 37.8 mV

The source loads' own noise is 33.4 to 37.2 nV/rtHz input-referred. By the .noise contributions, read on a scratch copy of the circuit with ideal sources, the pair gives most of the amplifier's noise, about 24 of 27 nV/rtHz at fast_hot, its thermal noise larger than its flicker noise, and the loads, Rdeg2 and the tails follow. At tt the output common mode is 1.59 V, and at slow_cold with 0.93 V at the inputs the tails keep 48 mV above their saturation voltage.

Six rows hold these figures, each at both ends of the input range: ifamp_current (at most 15.2 uA, at tt, for the 90 uW of the whole IP), ifamp_time_constant (at most 22 ns, every corner), ifamp_gain (at least 9 dB, every corner), ifamp_ip1db (at least 75 mV), ifamp_noise (at most 30 nV/rtHz) and ifamp_off_current (at most 10 nA). The supply current is not held at the other corners; it reaches 15.43 uA at fast_hot and 15.55 uA at ss, 85 C, 1.62 V with low resistors.

Mismatch
--------

The input offset, from ``signoff sim signoff/hamix.toml ifamp --corner CORNER --samples 5 -j 2`` at the deck's input common mode of 1.2 V, in mV:

.. list-table::
   :header-rows: 1

   * - sample
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - 2.01
     - 2.01
     - 2.00
   * - 2
     - 2.31
     - 2.35
     - 2.28
   * - 3
     - -4.43
     - -4.44
     - -4.42
   * - 4
     - 1.32
     - 1.33
     - 1.32
   * - 5
     - -0.002
     - 0.009
     - -0.010

Over 20 samples at tt (``--samples 20``) the input offset has a sigma of 1.74 mV and reaches 4.43 mV, against the architecture's 1.5 mV. The output offset is the input offset times the gain, 16.7 mV at most at tt in these samples. The gain moves by less than 0.1 dB across the samples.

Crossings
---------

``signoff sim crossings/hamix_crossings.toml ifamp -j 2`` with the five crossings of the corner crossings document gives, over both ends of the input range, a gain of at least 9.64 dB (ss, 85 C, 1.62 V, low resistors, 0.93 V), a time constant of at most 19.92 ns (ff, 85 C, 1.62 V, high resistors), an input compression of at least 78.0 mV (ss, -40 C, 1.62 V, low resistors, 1.48 V), a noise of at most 27.9 nV/rtHz (ss, 85 C, 1.62 V, high resistors) and an off current of at most 0.09 nA. Every row holds there.

Limits
------

The bench loads each output with 0.5 pF and the schematic's 15 fF line. The comparator's input select, which joins IFAP/IFAN in the top level, adds its gates' capacitance. The 3.4 ns between the slow_cold time constant and its row leave about 100 fF on each output for it. The amplifier's input offset adds to the mixer's at IFP/IFN inside the trim span, and its output offset is about 3 to 4.5 times larger at IFAP/IFAN.
