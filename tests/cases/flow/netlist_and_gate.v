module hamix_cal (cal_done,
    cal_en,
    cal_sat,
    clk,
    compare,
    compare_clock,
    ifa_en,
    rst_n,
    swap,
    trim);
 output cal_done;
 input cal_en;
 output cal_sat;
 input clk;
 input compare;
 output compare_clock;
 input ifa_en;
 input rst_n;
 output swap;
 output [5:0] trim;

 sky130_fd_sc_hd__nor2b_1 _136_ (.A(\bit_index[1] ),
    .B_N(\bit_index[2] ),
    .Y(_110_));
 sky130_fd_sc_hd__nor2b_1 _149_ (.A(clknet_1_0__leaf_clk),
    .B_N(net25),
    .Y(gate_clock));
 sky130_fd_sc_hd__nor2b_1 _155_ (.A(enable_last),
    .B_N(enable_sync),
    .Y(_039_));
 sky130_fd_sc_hd__and3_1 compare_clock_gate (.GATE(_119_),
    .GCLK(net7),
    .CLK(gate_clock));
endmodule
