// vlnggen reorders ports, so the co-simulated wrapper has one input vector and one output vector.
module hamix_cal_cosim (
    input  logic [4:0] stimulus,
    output logic [9:0] response
);

    logic [5:0] trim;
    logic       swap, compare_clock, cal_done, cal_sat;

    hamix_cal calibration (
        .clk          (stimulus[4]),
        .rst_n        (stimulus[3]),
        .cal_en       (stimulus[2]),
        .ifa_en       (stimulus[1]),
        .compare      (stimulus[0]),
        .trim         (trim),
        .swap         (swap),
        .compare_clock(compare_clock),
        .cal_done     (cal_done),
        .cal_sat      (cal_sat)
    );

    assign response = {trim, swap, compare_clock, cal_done, cal_sat};

endmodule
