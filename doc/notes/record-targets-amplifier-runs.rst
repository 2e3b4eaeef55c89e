Record targets and the amplifier rows
=====================================

``signoff sim`` runs a bench at every setting that a row of the bench names in its ``at``, and the amplifier mode's rows name ``ifa_en = 1``. Two targets outside CI then failed on their first run after those rows were added. ``make model-temperature`` found two runs at each temperature, one in each mode, and its record refused them. ``make plots`` found two tt runs of each bench, and with ``--at ifa_en=0`` added, the amplifier rows were judged on the default-mode runs, missed, and made ``signoff sim`` exit non-zero.

Both targets now pass ``--at ifa_en=0``, which holds their runs to the default mode. The plots target judges each run by the bench's own line of figures in its log rather than by the exit status, and doc/plots.py still fails on a missing record. ``make mismatch`` takes the other way: it runs without ``--at``, so that the amplifier mode's samples come with the default mode's in one run per corner, and benches/mismatch.py collects each mode from its own run folders.
