Model bench IF step and LO ripple
=================================

The model bench reads the IF load and capacitance from a small current step at IFP/IFN with the LO running, as the difference of two runs with the same LO. The step had to settle by the end of its 200 ns record: the spread of the record's last 5% had to stay within 0.3% of the step, relaxed to 1% in the amplifier mode. In the amplifier mode IFP/IFN carry about 0.2 pF in place of 0.68 pF, so the LO ripple that the two runs do not cancel is larger, and the first clean-clone sign-off run with the amplifier-mode rows stopped the model bench at slow_cold on a spread of 1.7%. The ripple was not drift: the means of the last two 5% windows differed by at most 0.04% at every corner and in both modes.

The test now compares those two window means, within 0.3% of the step in both modes, so ripple left in the record does not count while a slow tail still fails (a unit test has both). The parameters read from the step did not move, since the final value is the mean of the same window as before, and the model's error in the amplifier mode at slow_cold is 0.73 dB.
