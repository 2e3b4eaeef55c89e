Trim span at low resistors and -40 C
====================================

The trim span is the load resistance times the DAC unit current, and the unit current follows IREF. At the crossing of slow transistors, -40 C, 1.62 V and low resistors the loads lie 18% below nominal, because the temperature coefficient of res_high_po adds to the corner, and the span fell to 40.60 mV against the 40.8 mV of the project row trimdac_span_corners.

The DAC's reference sink in hamix_bias (the two series devices that set 0.5 uA for the 26 unit copies) is now 5.31 um wide in place of 5.25 um, which raises the unit current by 1.2%. The span at that crossing is 41.15 mV, the typical span 49.82 mV (row 45.6 to 50.4 mV), and the unit current 19.75 to 19.90 nA over the sign-off corners and 19.47 to 19.86 nA over the crossings (row 19.16 to 19.94 nA). The bias bench, the trim DAC bench and the start-up bench were run at the three corners and the first two at the five crossings after the change.
