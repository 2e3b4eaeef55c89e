Bias mirror built from narrow units
===================================

The first cut of the tail mirror in hamix_bias scaled the reference from the 16 um tail by width at the same 4 um length, as four repeated units of 0.72 um. Sized for 15 uA at typical, it gave 18.1 uA at slow_cold (+21%). The nfet_01v8 model is binned by width, and the narrow bins carry their own threshold shifts at each process corner, so a 0.7 um device and a 16 um device at the same gate voltage differ by up to 18% in current ratio over the corners.

The reference is now a single wide device (W=9.5 L=20), and each 0.5 uA column sink is two W=5.25 L=20 devices in series. Wide devices track the tail to within 2% over process and temperature, and the tail current is 14.8 to 14.9 uA at typical, slow_cold and fast_hot. Any new copy of the tail current must use devices of 5 um width or more.
