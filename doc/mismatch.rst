Offset over mismatch
====================

The IF offset is trimmed at power-up, so its spread before trim sets how much of the trim DAC's span is used, and its residue after trim is the specification's offset row. This record holds the cal bench over fixed-seed mismatch samples at three corners: 40 at tt and 20 each at slow_cold and fast_hot. It is made by ``make mismatch``, which runs ``signoff sim signoff/hamix.toml cal --corner CORNER --samples N`` for each corner and collects every sample's figures with benches/mismatch.py into doc/mismatch_records.rst. Sample N uses seed N, so samples 1 to 10 are the ones that ``signoff run`` judges. The core in these runs is the one that signoff/hamix.toml simulates (see the README for whether that is the extracted layout).

Offset before trim
------------------

The offset before trim is read with the code at mid-scale (32). Code 32 sends one unit more to IFP than to IFN, so it adds half a step, about +0.75 mV at tt, to every figure before trim.

Mismatch offsets at the IF come from three places. The transconductor pair and the tails carry a DC imbalance that the quad commutates to the LO frequency, so their mismatch appears as LO feedthrough and not as DC. The loads carry the core's DC current, so a load mismatch gives a DC offset. The quad's threshold mismatch shifts the LO crossing of each switching pair and so its duty cycle. With a sinusoidal LO of peak amplitude A (differential) a threshold difference dV moves the duty cycle by dV / (pi A), and each pair's half of the tail current then leaves (I/2) RL 2 dV / (pi A) of DC, which is 0.955 mV at the IF for each mV of threshold difference at A = 0.4 V.

The kit's mismatch gives these device spreads, from 60 independent instances in one operating point at tt (a scratch deck, not committed): 2.24 mV of threshold sigma for one quad device (nfet_01v8_lvt, W 10 um, L 0.6 um, two fingers) and 0.086% of current sigma for one load (res_high_po, W 2 um, L 244.8 um, the width of the schematic before the layout). Each switching pair's threshold difference therefore has 3.17 mV sigma, the two pairs are independent, and the quad contributes 0.955 x sqrt(2) x 3.17 = 4.3 mV sigma at the IF. The loads contribute 0.57 V x sqrt(2) x 0.086% = 0.7 mV sigma. The quad is therefore the dominant contributor, about 97% of the variance, as the architecture expected. Its share falls only with larger quad devices, which would load the quad source nodes and cost gain (see the design review, R4 and R8).

Margin to the trim span
-----------------------

The comparator's own offset is cancelled by the two passes, but each pass must find its crossing inside the DAC span, so the mixer offset and the comparator offset add in each pass. The margin below is the smallest DAC half-span of the three corners less the worst mixer offset before trim and the worst comparator offset, both from the records named in the summary.

.. include:: mismatch_records.rst
