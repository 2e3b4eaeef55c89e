Comparator swap at low common mode
==================================

The swap gates of the first comparator were transmission gates of nfet_01v8 and pfet_01v8, W = 2 um, L = 0.15 um. At slow_cold the IF common mode is 0.997 V, so with 1.62 V on its gate the nfet half is off, and the pfet half, with a threshold of 1.07 V against 0.997 V of VSG, is subthreshold at about 110 kOhm (about 4 kOhm at tt). The on-resistance mismatch of these gates turns the pair's kickback into an offset that the swap does not cancel. The calibration bench with mismatch at slow_cold left 2.0 to 11.7 mV after trim, and the comparator bench gave a swap residual of 3.6 and 4.9 mV on its first two samples there.

Four replacements were tried with the first version of the comparator bench, over 8 mismatch samples at slow_cold:

.. list-table::
   :header-rows: 1

   * - swap gates
     - swap residual at slow_cold
     - swap residual at tt
   * - nfet_01v8_lvt W = 2 um and pfet_01v8_lvt W = 2 um, L = 0.35 um
     - 0.05 to 0.43 mV
     - up to 0.11 mV
   * - pfet_01v8_lvt alone, W = 2 um, L = 0.35 um
     - 0.08 to 0.38 mV
     - up to 0.10 mV
   * - pfet_01v8_lvt alone, W = 4 um, L = 0.35 um
     - 0.03 to 0.12 mV
     - up to 0.04 mV
   * - nfet_01v8_lvt W = 2 um and pfet_01v8_lvt W = 4 um, L = 0.35 um
     - 0.01 to 0.14 mV
     - up to 0.03 mV

The nfet_01v8_lvt half does not help where it is needed. At slow_cold its threshold with body effect is 0.83 V against 0.62 V of VGS, so there it only adds capacitance. The swap is now four pfet_01v8_lvt of W = 4 um, L = 0.35 um. With the bulk at VDD their threshold at slow_cold is 0.69 V, and each conducts at 3.8 kOhm at 0.997 V. The lowest IF common mode, about 0.95 V at ff, 85 C, 1.62 V with high resistors, is at a fast corner, where the threshold is lower still.

Over 10 samples the residual is now at most 0.034 mV at tt, 0.14 mV at slow_cold and 0.022 mV at fast_hot, and at most 0.07 mV at the crossings. The comparator's offset sigma is about 5.1 mV, and its input capacitance in precharge at tt rose from 26 fF to 34 fF. The calibration bench with 10 mismatch samples left 0.25 to 1.26 mV after trim at slow_cold and 0.28 to 0.98 mV at fast_hot.
