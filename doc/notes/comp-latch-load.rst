Comparator latch loading
========================

In the first cut the NAND SR latch was driven directly by the StrongARM outputs. The gate capacitance that each NAND input presents depends on the state held by the latch, because the series nfet below it is either on or off. The output that had lost the previous decision was therefore loaded more heavily, and the comparator repeated its last decision for inputs of +/-0.5 mV at typical (it resolved +/-10 mV correctly). This is a state-dependent offset that the input swap does not cancel.

Each StrongARM output now drives one minimum inverter, whose input sees the same state on both sides at the moment of decision, and a second inverter restores the active-low drive that the NAND latch needs. The comparator then resolves +/-0.5 mV at 1.0 V and 1.2 V common mode in both swap states.
