Model load taken with the quad static
=====================================

The first model bench took the load from a DC step of differential current into IFP and IFN with the quad static at its LO crossing. That gave 34.85 kOhm at tt against the 40 kOhm of the load resistors, and the model's conversion gain read 11.44 dB against 12.56 dB from the transistors, 1.12 dB low.

At the crossing each quad device carries 7.5 uA with its source held by the other device on the same node, so its drain presents about 270 kOhm in parallel with each load. With the LO switching, the conducting device sits on a source node that only the pair's drain holds, which raises its drain resistance far above the load, and the off device presents nothing. The quad therefore loads the IF only near the crossings.

The bench now takes the load from the same current step applied during a short LO transient, as the difference of two runs with the same LO, with and without the step. That gives 38.06 kOhm at tt, and the IF capacitance comes from the same step's time constant. The trim DAC's bit weights are DC runs with the quad static, scaled by the ratio of the two loads, since the DAC's cascoded sources deliver the same current into either. With this load alone the model read 12.15 dB at tt, 0.41 dB low.
