LO lines beside the output tracks
=================================

In the first drawn core the LOGP gates were contacted on the north side of the quad, beside the IFP and IFN tracks, and the LOGN gates on the south side, beside the quad source tracks. The extraction put 1.58 fF between LOGP and IFN against 0.86 fF between LOGP and IFP, and 1.25 fF between LOGN and quadp against 0.64 fF between LOGP and quadn. The core bench on that extraction gave 44 dB of LO rejection without mismatch, where the schematic gives 86 dB, and removing the capacitances from the quad sources to the LO lines and to VSS brought it to 55 dB.

Every quad gate is now contacted on the north side, and every quad source and drain on the south side, so that the LO tracks run beside nothing but each other. South of the quad the tracks run IFN, quadp, quadn, IFP, so that each source node lies beside one output track over the same length. Both LO tracks span all eight gates, and a VSS shield on second metal lies between them and the bottom heads of the loads, whose inner nodes carry part of the output. The LO to output capacitances now differ by 0.056 fF on IFN and 0.012 fF on IFP, and the LO to source ones by under 0.03 fF. The core bench gives 52.1 dB of LO rejection without mismatch at typical, 53.5 dB at slow_cold and 50.3 dB at fast_hot, against the 23.7 dB worst case that mismatch leaves on the schematic.

The nearer LO track couples more to the output straps below it, and IFN has three drain straps against two for IFP, so the rest of the imbalance follows the track order. It was not removed.
