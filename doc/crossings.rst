Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives together. The specification's ranges also allow their crossings, where the IF common mode, the headroom and the trim span reach values that no sign-off corner shows. Each block bench (bias, core, comparator and trim DAC) and the compression bench of the whole mixer are therefore run once at five crossings, outside CI.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ff_85c_1v62_res_high
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ff_85c_1v62_res_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_m40c_1v62_res_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_85c_1v62_res_high
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_85c_1v62_res_low
     - ss
     - 1.62 V
     - 85 C
     - low

Running
-------

``make crossings`` runs every bench in CROSSING_BENCHES at all five corners with ``signoff sim`` on crossings/hamix_crossings.toml. That configuration includes signoff/hamix.toml and adds the five corners, so the benches and rows are those of sign-off. It is kept outside signoff/, because CI runs every configuration there. A bench with CROSSING_SAMPLES_bench set in the Makefile runs that many mismatch samples at each corner, and its rows without samples run without mismatch. Each bench leaves its log in build/crossings/BENCH.log and its tables in build/crossings/BENCH/spec/. The target exits non-zero when any row misses. The tables below were made by ``make crossings``, in about 5 minutes on 8 cores, before the trim DAC's unit current was raised by 1.2%. The bias and trim DAC benches were then run again at the five crossings with the same settings, and their tables are from those runs. The comparator and core benches do not hold the DAC's sink, and the compression bench holds the DAC at code 32, where the change moves the IF by 0.01 mV. The core is the extracted layout in every bench that holds it, as in sign-off.

The corner list replaces the corners of every row, so a row that bounds the typical corner alone is judged at the crossings too. Such a row (trimdac_span) is printed there and does not apply.

Comparator
----------

Four mismatch samples at each corner. The offsets are the input differences at which the decision changes, with SWAP low and high. The residual is the magnitude of half their sum, which is what the two-pass calibration leaves. The decision time is from the clock edge to the output at 0.1 mV past the threshold. Both rows are met at every crossing.

.. list-table::
   :header-rows: 1

   * - corner
     - IF common mode
     - offset, SWAP low
     - offset, SWAP high
     - swap residual
     - decision
   * - ff_85c_1v62_res_high
     - 0.939 V
     - -8.43 to 1.75 mV
     - -1.78 to 8.43 mV
     - 0.024 mV
     - 6.4 ns
   * - ff_85c_1v62_res_low
     - 1.110 V
     - -8.61 to 1.46 mV
     - -1.49 to 8.61 mV
     - 0.016 mV
     - 5.9 ns
   * - ss_m40c_1v62_res_low
     - 1.146 V
     - -8.42 to 1.54 mV
     - -1.64 to 8.42 mV
     - 0.068 mV
     - 7.3 ns
   * - ss_85c_1v62_res_high
     - 0.947 V
     - -8.37 to 1.66 mV
     - -1.74 to 8.36 mV
     - 0.045 mV
     - 9.5 ns
   * - ss_85c_1v62_res_low
     - 1.116 V
     - -8.48 to 1.46 mV
     - -1.50 to 8.47 mV
     - 0.030 mV
     - 8.6 ns

The residual and decision columns give the worst of the four samples, against the rows' 0.75 mV and 25 ns.

Trim DAC
--------

The figures are without mismatch, except one column that gives the worst of four mismatch samples. The step is the mean LSB at the differential IF, the span half the differential shift from code 0 to code 63. They come from the trim DAC bench at the crossings, run as ``make crossings`` runs it, after the DAC unit current was raised by 1.2% (see the note on the trim span at low resistors).

.. list-table::
   :header-rows: 1

   * - corner
     - step
     - span
     - step error
     - step error, 4 samples
     - INL
   * - ff_85c_1v62_res_high
     - 1.860 mV
     - 58.59 mV
     - 0.0014 LSB
     - 0.246 LSB
     - 0.0011 LSB
   * - ff_85c_1v62_res_low
     - 1.405 mV
     - 44.26 mV
     - 0.0046 LSB
     - 0.245 LSB
     - 0.0046 LSB
   * - ss_m40c_1v62_res_low
     - 1.306 mV
     - 41.15 mV
     - 0.0003 LSB
     - 0.335 LSB
     - 0.0002 LSB
   * - ss_85c_1v62_res_high
     - 1.820 mV
     - 57.32 mV
     - 0.0015 LSB
     - 0.239 LSB
     - 0.0010 LSB
   * - ss_85c_1v62_res_low
     - 1.376 mV
     - 43.34 mV
     - 0.0013 LSB
     - 0.236 LSB
     - 0.0011 LSB

The step error row (at most 0.5 LSB) is met at every crossing, and so is the span row at every corner (at least 40.8 mV), with 41.15 mV at ss_m40c_1v62_res_low and 40.94 to 41.51 mV over its four samples. Before the unit current was raised, that crossing gave 40.60 mV and missed the row. The unit current comes from IREF and the span follows the load resistance, which at low resistors and -40 C is 18% below nominal, since the temperature coefficient of res_high_po adds to the corner. Over the crossings the span runs from 41.1 to 58.6 mV, or -14% to +22% of the specification's 48 mV. At low resistors and -40 C the span holds the worst mixer offset before trim and the worst comparator threshold of the mismatch records (16.5 mV and 10.1 mV) with 14 mV to spare. At ff, 85 C, 1.62 V with high resistors the step is 1.86 mV, so the one step that the after-trim offset budget allows for grows from 1.58 mV to 1.86 mV there.

Bias
----

The bias bench gives the operating point with the core, the trim DAC and the LO network as loads, without mismatch, after the DAC unit current was raised by 1.2%. The DAC unit row (19.16 to 19.94 nA) is met at every crossing, with 19.86 nA at most.

.. list-table::
   :header-rows: 1

   * - corner
     - tail
     - DAC unit
     - bias current
     - VRFCM
     - VLOCM
     - VBP
     - VBPC
     - IF common mode
   * - ff_85c_1v62_res_high
     - 15.28 uA
     - 19.69 nA
     - 4.56 uA
     - 0.854 V
     - 1.110 V
     - 0.685 V
     - 0.416 V
     - 0.929 V
   * - ff_85c_1v62_res_low
     - 15.37 uA
     - 19.86 nA
     - 4.64 uA
     - 0.789 V
     - 0.970 V
     - 0.683 V
     - 0.498 V
     - 1.099 V
   * - ss_m40c_1v62_res_low
     - 14.83 uA
     - 19.85 nA
     - 4.59 uA
     - 0.887 V
     - 1.041 V
     - 0.446 V
     - 0.296 V
     - 1.152 V
   * - ss_85c_1v62_res_high
     - 15.21 uA
     - 19.47 nA
     - 4.54 uA
     - 0.876 V
     - 1.128 V
     - 0.664 V
     - 0.421 V
     - 0.937 V
   * - ss_85c_1v62_res_low
     - 15.45 uA
     - 19.66 nA
     - 4.65 uA
     - 0.819 V
     - 1.004 V
     - 0.662 V
     - 0.493 V
     - 1.100 V

Core
----

The core bench gives the conversion gain of the extracted core alone, with the bias block, the LO network and the balun, without mismatch. The core's own row (core_cg, at least 8 dB) belongs to the core's configuration and is not judged by this target, but every crossing holds it with 3 dB to spare. The LO rejection here has no mismatch and shows the layout's own imbalance.

.. list-table::
   :header-rows: 1

   * - corner
     - conversion gain
     - LO rejection, no mismatch
   * - ff_85c_1v62_res_high
     - 12.19 dB
     - 50.8 dB
   * - ff_85c_1v62_res_low
     - 11.23 dB
     - 49.9 dB
   * - ss_m40c_1v62_res_low
     - 12.55 dB
     - 51.1 dB
   * - ss_85c_1v62_res_high
     - 12.16 dB
     - 51.3 dB
   * - ss_85c_1v62_res_low
     - 11.09 dB
     - 50.3 dB

Compression
-----------

The compression bench runs the whole mixer at six input levels, without mismatch, and prints the least quad VDS at the LO peak and the least pair VDS at the LO crossing at 30 mV input. The ip1db row (at least 30 mV) is met at every crossing.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 1 mV
     - input 1 dB compression
     - least quad VDS
     - least pair VDS
   * - ff_85c_1v62_res_high
     - 12.24 dB
     - 94.1 mV
     - 160 mV
     - 324 mV
   * - ff_85c_1v62_res_low
     - 11.17 dB
     - 121.9 mV
     - 462 mV
     - 259 mV
   * - ss_m40c_1v62_res_low
     - 12.49 dB
     - 100.8 mV
     - 540 mV
     - 235 mV
   * - ss_85c_1v62_res_high
     - 12.15 dB
     - 106.1 mV
     - 198 mV
     - 310 mV
   * - ss_85c_1v62_res_low
     - 11.02 dB
     - 122.8 mV
     - 481 mV
     - 251 mV

Fast transistors at 85 C and 1.62 V with high resistors is the headroom case of the architecture, with the largest load drop and the lowest IF common mode (0.93 V). There the quad keeps 160 mV at the LO peak with 30 mV input, below the 200 mV floor of the architecture's headroom table, and the pair keeps 324 mV at the LO crossing, far above its floor. The quad still switches and the input compresses by 1 dB only at 94 mV, three times the specification's 30 mV, so no change was made. The smallest pair VDS, 235 mV at slow transistors, -40 C and low resistors, stays above the 200 mV floor.
