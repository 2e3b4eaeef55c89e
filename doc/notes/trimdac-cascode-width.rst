Trim DAC cascode width
======================

The first cut merged the cascodes of each bit into one device, W = 2^k um and L = 4 um. At typical, 1.8 V, the source of the bit 5 cascode settled at 1.69 V and that of the bit 0 cascode at 1.62 V, because the narrow-width shift of the threshold makes a 1 um device different from a 32 um device at the same current density. The unit sources of the two bits therefore ran at different VSD, which shows up as a gain error between bits. Splitting the wide devices with nf did not help, since the kit's models then stop with a negative Vsat during parameter checking.

Each unit source now has its own W = 1 um, L = 4 um cascode. Every bit then sits at the same VSD (0.24 V at typical) and the nominal worst DNL is 3e-4 LSB.
