Gain short with the planned degeneration
========================================

The first core used Rdeg = 4.0 kOhm (gm Rdeg/2 = 0.62) and gave 11.5 dB of conversion gain at tt, 27 C, 1.8 V, against 13.8 dB from (2/pi) Gm RL.
Most of the 2.2 dB loss is RF current lost at the quad source nodes.
Each node holds 68 fF (two quad gate-source capacitances of 23 fF each, the pair drain and the wire), while the quad presents only 0.34 mS there, so at 433.92 MHz a 1.15 dB share of the RF current never reaches the loads.

Halving the pair to W = 20 um brings the node to 56 fF but lowers gm by 9 %, and gave 0.4 dB less gain at the same Rdeg.
The pair therefore stays at W = 40 um, and Rdeg was lowered to 3.0 kOhm (gm Rdeg/2 = 0.47), which gives 12.4 dB at tt, 10.8 dB at ff, 85 C, 1.98 V with low resistors, and 13.7 dB at ss, -40 C, 1.62 V with high resistors.
