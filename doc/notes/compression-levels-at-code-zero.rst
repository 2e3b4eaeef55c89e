Compression levels at code 0
============================

The compression bench runs one transient for each input level in a single ngspice session. The first CI run with the amplifier mode failed every compression run, because the deck read IFA_EN from an operating point after a save list that left it out. With that fixed, the cascade's 1 dB compression at IFAP/IFAN came out at 5.7 mV at tt, a quarter of what the amplifier's own bench predicts. Each level after the first had run at trim code 0: a second transient in one session finds the co-simulated logic at code 0, whatever its reset edge, so the IF held -47.6 mV of DC from the DAC, which the amplifier raised to -160 mV at its outputs and compressed. The default mode had run the same way since release 1, so its compression point and its least quad VDS at 30 mV were read at code 0 too.

The bench now resets the circuit before every level, which starts the logic afresh from its reset to code 32, and sets the level after the reset, because a reset also undoes an alter. It writes each level's lowest and highest code to compression_codes.txt, and benches/tone.py fails the run unless every level held code 32 throughout. At tt the cascade's compression is now 20.5 mV, the mixer's own 117.5 mV in the default mode (116.6 mV before) and 120.1 mV in the amplifier mode, and the least quad VDS at 30 mV is 552 mV (528 mV before), all from ``signoff sim signoff/hamix.toml compression --corner tt`` on the extracted core.
