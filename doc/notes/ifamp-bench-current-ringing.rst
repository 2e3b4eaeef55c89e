IF amplifier bench: supply current after the enable edge
========================================================

The enable record first ran with the default trapezoidal integration, on the first amplifier, whose enable switched the tail gates. Long after the edge, with every node settled to 1 uV, the current in the amplifier's VSS source still differed from the operating point's by up to 0.8%, between 14.5 and 14.7 uA, while the tails' own drain current read 7.31 uA each. A small deck that held the amplifier's inputs with ideal sources showed 0.54 uA in an input source that drives only gates. The supply currents were ringing with the trapezoidal rule after the edge. The node voltages were not.

With gear integration the same deck gives the operating point's currents to six digits at the end of the record. The bench now switches to gear for the enable record only. For that first amplifier the trapezoidal records had given a settling time of 1.7 to 2.2 us at tt, depending on the tolerance and the time step, and the record with gear gives 0.83 us.
