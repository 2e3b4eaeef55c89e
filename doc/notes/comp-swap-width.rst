Comparator swap gate width
==========================

Widening the swap gates from W = 2 um to W = 8 um was tried against the residual offset that the two-pass calibration leaves. Over the 20 mismatch samples the residual fell from 2.1 mV to 0.39 mV sigma, as expected from the lower on-resistance mismatch, but the comparator's offset rose from 6.8 mV to 8.8 mV sigma, with one sample at 21 mV, and each input gained the junction capacitance of two wider transmission gates. The part that grew changes sign with SWAP, so it comes from the pair's side of the swap, and its cause was not isolated.

The swap gates were therefore kept at W = 2 um, and the residual was removed with a weaker tail instead (see the comparator swap gates note).
