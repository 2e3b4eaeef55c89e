Comparator latch start
======================

The NAND SR latch of the comparator is symmetric, and the operating point that every bench starts from finds its metastable point. With the comparator idle at tt, q and qb both sat at 0.83 V and the latch drew 31 uA from VDD. A calibration leaves the point at its first decision, but the gain and compression benches never clock the comparator, so they ran with that current for the whole record.

The latch now takes RST_N as a clear. RST_N low forces qb high through a third input on the qb gate, so the latch starts with q low, and the idle comparator draws 0.7 nA. RST_N is low at power-up, since the calibration logic needs the same reset. The comparator's ports gained RST_N between SWAP and OUT.

The first clear put its two gates directly on RST_N. The calibration bench then stopped in one of 10 mismatch samples at slow_cold with a time step too small at a comparator clock edge, on the branch of the bench's RST_N source. The latch's edges reached that ideal source through the gate-drain capacitance of the clear gates, and the trapezoidal integration rang on its branch current. Two minimum inverters now buffer RST_N inside the comparator, as CLK and SWAP are buffered, and the same sample runs to the end.
