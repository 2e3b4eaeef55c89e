`timescale 1ns / 1ps

// Samples FIRST to FIRST + COUNT - 1 of the model calibration record at one corner, whose offsets and swap
// residuals calibration_record.py writes into record_offsets.svh. Each pair calibrates once, and its result is
// printed one line a sample.
module record_tb #(
    parameter int FIRST = 0,
    parameter int COUNT = 200
);

    import logic_bench::*;

    `include "record_offsets.svh"

    localparam real END_NS = 4460.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    always #125 clk = ~clk;

    // RST_N falls at time zero, because a simulated flop resets only on its edge, and the clock runs through it
    initial begin
        #0 rst_n = 1'b0;
        #310 rst_n = 1'b1;
    end

    genvar index;
    for (index = 0; index < COUNT; index = index + 1) begin : sample
        localparam int  NUMBER = FIRST + index;
        localparam real MIXER_MV = mixer_offset_mv(NUMBER);
        localparam real COMPARATOR_MV = comparator_offset_mv(NUMBER);
        localparam real RESIDUAL_MV = swap_residual_mv(NUMBER);

        // CAL_EN rises somewhere between the edges at 375 ns and 625 ns
        localparam real ENABLE_NS = 380.0 + 5.0 * ((NUMBER * 37) % 48);

        logic       cal_en = 1'b0;
        logic [5:0] trim;
        logic       swap, compare_clock, cal_done, cal_sat;

        hamix_pair #(
            .CASE(RECORD), .offset_switched_mv(MIXER_MV), .offset_static_mv(MIXER_MV),
            .comparator_offset_mv(COMPARATOR_MV), .swap_residual_mv(RESIDUAL_MV)
        ) pair (
            .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .ifa_en(1'b0), .lo_running(1'b1),
            .trim(trim), .swap(swap), .compare_clock(compare_clock), .cal_done(cal_done), .cal_sat(cal_sat)
        );

        initial begin
            #(ENABLE_NS) cal_en = 1'b1;
            #(END_NS - ENABLE_NS - 10.0);
            tally(RECORD, OUTCOME, pair.state.calibrations == 1 && cal_done === 1'b1);
            $display({"sample %0d mixer_mv=%.3f comparator_mv=%.3f residual_mv=%.4f calibrations=%0d code=%0d",
                      " if_after_mv=%.4f sat=%0d"}, NUMBER, MIXER_MV, COMPARATOR_MV, RESIDUAL_MV,
                     pair.state.calibrations, trim, pair.state.last_if_mv, cal_sat);
        end
    end

    initial begin
        #(END_NS);
        report(RECORD, $sformatf("%0d", FIRST));
        $display("end of run");
        $finish;
    end

endmodule
