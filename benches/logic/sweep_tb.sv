`timescale 1ns / 1ps

// Mixer offsets from -48 mV to +48 mV in 0.25 mV steps against one comparator. COMPARATOR 0 to 6 give
// offsets of 0, +5, -5, +10, -10, +15 and -15 mV, and 7 to 13 the same with a swap residual of RESIDUAL_MV,
// the worst of the comparator's mismatch runs at the corner, positive at even offset steps and negative at odd
// ones. Icarus elaborates thousands of model instances slowly, so run.py compiles each comparator in two halves.
module sweep_tb #(
    parameter int  COMPARATOR = 0,
    parameter int  HALF = 0,
    parameter real RESIDUAL_MV = 0.0
);

    import logic_bench::*;

    localparam int  STEPS = 385;
    localparam int  FIRST = (HALF == 0) ? 0 : 193;
    localparam int  OFFSETS = (HALF == 0) ? 193 : STEPS - 193;
    localparam real END_NS = 4460.0;

    function automatic real comparator_offset_mv(input int index);
        case (index % 7)
            0: comparator_offset_mv = 0.0;
            1: comparator_offset_mv = 5.0;
            2: comparator_offset_mv = -5.0;
            3: comparator_offset_mv = 10.0;
            4: comparator_offset_mv = -10.0;
            5: comparator_offset_mv = 15.0;
            default: comparator_offset_mv = -15.0;
        endcase
    endfunction

    function automatic real swap_residual_mv(input int index, input int step);
        if (index < 7) swap_residual_mv = 0.0;
        else swap_residual_mv = (step % 2 == 0) ? RESIDUAL_MV : -RESIDUAL_MV;
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    always #125 clk = ~clk;

    // RST_N falls at time zero, because a simulated flop resets only on its edge, and the clock runs through it
    initial begin
        #0 rst_n = 1'b0;
        #310 rst_n = 1'b1;
    end

    genvar index;
    for (index = 0; index < OFFSETS; index = index + 1) begin : offset
        localparam int  STEP = FIRST + index;
        localparam real MIXER_MV = -48.0 + 0.25 * STEP;

        // CAL_EN rises somewhere between the edges at 375 ns and 625 ns, and CAL_DONE at the edge of 4375 ns
        localparam real ENABLE_NS = 380.0 + 5.0 * ((STEP * 37 + COMPARATOR * 11) % 48);

        logic       cal_en = 1'b0;
        logic [5:0] trim;
        logic       swap, compare_clock, cal_done, cal_sat;

        hamix_pair #(
            .CASE(SWEEP), .offset_switched_mv(MIXER_MV), .offset_static_mv(MIXER_MV),
            .comparator_offset_mv(comparator_offset_mv(COMPARATOR)),
            .swap_residual_mv(swap_residual_mv(COMPARATOR, STEP))
        ) pair (
            .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .ifa_en(1'b0), .lo_running(1'b1),
            .trim(trim), .swap(swap), .compare_clock(compare_clock), .cal_done(cal_done), .cal_sat(cal_sat)
        );

        initial begin
            #(ENABLE_NS) cal_en = 1'b1;
            #(END_NS - ENABLE_NS - 10.0);
            if (!(pair.state.calibrations == 1 && cal_done === 1'b1))
                $display("miss sweep at %.1f mV: %0d calibrations, CAL_DONE %b", MIXER_MV, pair.state.calibrations,
                         cal_done);
            tally(SWEEP, OUTCOME, pair.state.calibrations == 1 && cal_done === 1'b1);
        end
    end

    initial begin
        #(END_NS);
        report(SWEEP, $sformatf("%0d.%0d", COMPARATOR, HALF));
        $display("end of run");
        $finish;
    end

endmodule
