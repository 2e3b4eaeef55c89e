Tail sinks drawn with narrow fingers
====================================

The first drawn tails were one diffusion of ten 4 um fingers (dummy, A A B B B B A A, dummy), which made a common centroid without breaks. On the schematic with those fingers each tail carried 14.1 uA instead of 15.1 uA at typical, and the core bench lost 0.36 dB of gain. The tail gate VBN comes from a 9.4 um wide reference, and the nfet_01v8 model is binned by finger width, so a 4 um finger does not track it (the bias mirror note gives the same limit from the other side).

The tails keep their 8 um fingers, two to a device, on three islands: dummy and A, then B and B, then A and dummy. The outer fingers of A have their drains at the inner ends of the outer islands and the B fingers have theirs at the ends of the middle island, so every tail finger sees the same diffusion on each side, and both tails still share a centroid.
