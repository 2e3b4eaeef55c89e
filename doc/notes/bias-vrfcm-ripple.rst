VRFCM ripple at twice the LO
============================

VRFCM is the balun centre tap and the gate of the reference and DAC sink cascodes. In the first bias it carried only its 5 fF of wire and the cascode gates, behind the high impedance of the RF replica column. The quad sources rise at twice the LO frequency, the pair couples that lift onto its gates, and the balun secondary passes the gates' common mode to the centre tap. The gain bench at tt found 10.9 mV peak-to-peak on VRFCM, almost all of it at 864 MHz (5.4 mV amplitude, with 0.4 mV at 1.73 GHz), and 0.4 mV of the same tone on VBN through the reference cascodes.

A MIM capacitor from VRFCM to VSS in hamix_bias now holds the node. Three sizes were tried in plain ngspice runs of the gain deck at tt:

.. list-table::
   :header-rows: 1

   * - decoupling
     - VRFCM ripple, peak-to-peak
     - VBN at 864 MHz, amplitude
     - conversion gain
   * - none
     - 11.0 mV
     - 0.39 mV
     - 12.48 dB
   * - 0.5 pF
     - 2.8 mV
     - 0.11 mV
     - 12.51 dB
   * - 1 pF
     - 1.8 mV
     - 0.07 mV
     - 12.52 dB
   * - 2 pF
     - 1.1 mV
     - 0.05 mV
     - 12.52 dB

The 1 pF size (22 um square, the size of the LO coupling capacitors) was kept, because doubling it halves a ripple that no longer moves any figure. Under signoff at tt the gain bench gives 12.469 dB and 10.95 mV without the capacitor and 12.506 dB and 1.83 mV with it. Over the 10 mismatch samples at tt the LO rejection rises from 23.7 to 27.9 dB worst, and the conversion gain spans 12.48 to 12.58 dB instead of 12.44 to 12.54 dB. The noise bench gives 22.52 nV/rtHz at tt in both cases, and the operating point is unchanged.

The ripple had moved the pair's gates and sources nearly in phase with the quad sources (12 degrees behind at tt), so it had added a little to the pair's drain-source voltage at the LO crossing. Holding VRFCM takes that away. The compression bench gives the least pair VDS at the LO crossing as 280.0 mV before and 277.6 mV after at tt, and 295.6 mV and 292.2 mV at slow_cold. The input compression point falls from 120.5 to 117.2 mV at tt and from 109.8 to 107.3 mV at slow_cold, against the specification's 30 mV. The least quad VDS moves by less than 1 mV.

While VRFCM is low at power-up, the clamp carries IREF and lifts it to about 0.95 V, so the PMOS mirror charges the capacitor at about 1.5 uA, three times its final current. The start-up bench gives 13.59, 14.25 and 13.47 us at tt, slow_cold and fast_hot with the capacitor, against 13.55, 14.31 and 13.59 us without it.
