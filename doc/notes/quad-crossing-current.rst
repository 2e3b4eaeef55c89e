Quad current at the LO crossing
===============================

Each transconductor carries 15 uA, so at the LO crossing each of the four quad devices carries 7.5 uA, and at the LO peak the conducting device carries 15 uA.
The first block test biased the VLOCM replica with 3.75 uA per device, which put the quad sources 27 mV lower than intended and cut the least transconductor drain-source voltage to 0.27 V.
The replica now runs the quad device at 7.5 uA with its source 0.25 V above the transconductor sources, which gives VLOCM - VRFCM = 0.20 V at tt, slow_cold and fast_hot alike.
