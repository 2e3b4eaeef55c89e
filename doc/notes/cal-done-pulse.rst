Calibration done pulse
======================

In the first run of the logic bench, every pair whose CAL_EN fell more than two periods before the end of the search (the sampled short pulses and the enables dropped 1 to 13 periods after rising) counted one rising edge of CAL_DONE, although CAL_DONE was low at every check after a clock edge. At edge 16 the search's last state set the done flop and the clear for a low synchronised enable reset it, in two nonblocking assignments of the same step. An event simulator applies both in order, so CAL_DONE went high and low again at the same time, a pulse of zero width that an Icarus co-simulation or a monitor on the port would see. Synthesis keeps only the last assignment, so silicon has no such pulse.

The last state now assigns the synchronised enable to the done flop, so each step writes it once, or twice with the same value. The logic bench then counts no CAL_DONE edge for an enable dropped before edge 14, and the function and timing are otherwise unchanged.
