IF amplifier enable on the tail gates
=====================================

The first amplifier switched its tail gates: an nfet passed VBN to them while IFA_EN was high, and a second nfet, driven through an inverter, held them at VSS while it was low. When IFA_EN rose, the 0.5 pF of tail gate at 0 V shared its charge with VBN, which fell by up to 128 mV from 0.713 V at tt. The core's tails share VBN, so the mixer's current collapsed with it, and the bias then recharged the line from its 2 uA reference. The amplifier's tail current was within 1% of its final value 0.83 us after the edge.

The switches now sit in the tails' drains, and the tail gates stay on VBN in both modes, so the line carries the same gate load whatever the mode. When IFA_EN rises, the tails' drains jump from 0 V to about 0.5 V and couple through their gate-drain capacitance, which lifts VBN by 33 mV at tt instead of pulling it down by 128 mV. The tail current is within 1% 0.55 us after the edge. The switch is 10 mV in series with each tail, which is a current source, so neither gain nor noise moves, and the inverter is no longer needed.
