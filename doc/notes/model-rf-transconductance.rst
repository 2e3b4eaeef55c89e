Transconductor gain at the RF
=============================

With the load taken with the LO switching, the model still read 0.41 dB below the transistors at tt. The pair's transconductance at 433.92 MHz, found from the differential voltage that 1 mV at the gates gives on the quad source nodes and the nodes' measured admittance, is 221.8 uS, while the degenerated DC law gm / (1 + (gm + gmb) Rdeg / 2) gives 206.8 uS.

Each transconductor source node holds about 166 fF at the RF (measured by a differential sine current into tailp and tailn). Four pair fingers give 75 fF of gate-source capacitance, and the two tail fingers, which run at 0.22 V of drain-source voltage and so near their linear region, add about 44 fF of gate-drain and 20 fF of junction capacitance. At 433.92 MHz this bypasses part of Rdeg / 2, and the pair gives 7% more current than at DC.

The model's transconductor now has a source node state, with Rdeg between the sources and a capacitance on each source node. A plain capacitance of 166 fF would overstate the gain, because the pair's gate-source charge also feeds the source node from the gate, so the bench takes the capacitance at which the model gives the measured RF transconductance (128 fF at tt, 101 fF at slow_cold and 176 fF at fast_hot). The model then reads within 0.2 dB of the transistors at the three corners.
