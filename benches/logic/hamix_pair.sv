`timescale 1ns / 1ps

// hamix_cal on the model, judged by a calibration_check. The weights and the IF pole are the typical ones of
// the trim DAC and architecture pages, and the comparator decides in 5 ns as at typical.
module hamix_pair #(
    parameter int  CASE = 0,
    parameter real offset_switched_mv = 0.0,
    parameter real offset_static_mv = 0.0,
    parameter real comparator_offset_mv = 0.0,
    parameter real swap_residual_mv = 0.0,
    parameter real trim_weight_0_mv = 1.582,
    parameter real trim_weight_1_mv = 3.163,
    parameter real trim_weight_2_mv = 6.326,
    parameter real trim_weight_3_mv = 12.65,
    parameter real trim_weight_4_mv = 25.31,
    parameter real trim_weight_5_mv = 50.61,
    parameter real decision_ns = 5.0,
    parameter real load_kohm = 40.0,
    parameter real if_capacitance_ff = 580.0,
    parameter real time_step_ps = 5000.0,
    parameter real CLOCK_PERIOD_NS = 250.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       lo_running,
    output logic [5:0] trim,
    output logic       swap,
    output logic       compare_clock,
    output logic       cal_done,
    output logic       cal_sat
);

    import logic_bench::*;

    logic compare;
    real  if_v;

    // a comparator offset c turns the output at +c with SWAP low and at -c with SWAP high
    localparam real THRESHOLD_SWAP_LOW_MV = comparator_offset_mv + swap_residual_mv;
    localparam real THRESHOLD_SWAP_HIGH_MV = -comparator_offset_mv + swap_residual_mv;

    hamix_cal calibration (
        .clk          (clk),
        .rst_n        (rst_n),
        .cal_en       (cal_en),
        .compare      (compare),
        .trim         (trim),
        .swap         (swap),
        .compare_clock(compare_clock),
        .cal_done     (cal_done),
        .cal_sat      (cal_sat)
    );

    // RF quiet, so the LO need not be simulated
    hamix_model #(
        .offset_switched_mv(offset_switched_mv), .offset_static_mv(offset_static_mv),
        .trim_weight_0_mv(trim_weight_0_mv), .trim_weight_1_mv(trim_weight_1_mv),
        .trim_weight_2_mv(trim_weight_2_mv), .trim_weight_3_mv(trim_weight_3_mv),
        .trim_weight_4_mv(trim_weight_4_mv), .trim_weight_5_mv(trim_weight_5_mv),
        .threshold_swap_low_mv(THRESHOLD_SWAP_LOW_MV), .threshold_swap_high_mv(THRESHOLD_SWAP_HIGH_MV),
        .decision_ns(decision_ns), .load_kohm(load_kohm), .if_capacitance_ff(if_capacitance_ff),
        .time_step_ps(time_step_ps)
    ) model (
        .rf_v         (0.0),
        .lo_v         (0.0),
        .lo_running   (lo_running),
        .trim         (trim),
        .swap         (swap),
        .compare_clock(compare_clock),
        .rst_n        (rst_n),
        .if_v         (if_v),
        .compare      (compare)
    );

    // checker
    calibration_check state;

    initial state = new($sformatf("%m"), CASE, CLOCK_PERIOD_NS, offset_switched_mv,
                        trim_weight_0_mv, trim_weight_1_mv, trim_weight_2_mv,
                        trim_weight_3_mv, trim_weight_4_mv, trim_weight_5_mv,
                        THRESHOLD_SWAP_LOW_MV, THRESHOLD_SWAP_HIGH_MV,
                        load_kohm, if_capacitance_ff, time_step_ps);

    // edge history
    always @(clk) state.clock_change($realtime);
    always @(posedge cal_en) state.enable_rise($realtime);
    always @(negedge rst_n) state.reset_fall($realtime);
    always @(posedge cal_done) state.done_rise($realtime);
    always @(posedge compare_clock) state.compare_clock_rise($realtime);
    always @(negedge compare_clock) state.compare_clock_fall($realtime);

    // The zero delays let the processes of the same edge run first.
    always @(cal_en) begin
        #0;
        state.enable_change($realtime);
    end

    always @(trim or swap or cal_done or cal_sat) begin
        #0;
        state.output_change($realtime, rst_n, trim, swap, cal_done, cal_sat);
    end

    always @(compare_clock) begin
        #0;
        state.compare_clock_change($realtime, rst_n);
    end

    // the reference at each edge, and the outputs a quarter period later
    always @(posedge clk) begin
        state.clock_rise($realtime, rst_n, cal_en, compare);
        #(CLOCK_PERIOD_NS / 4.0);
        state.after_rise(trim, swap, compare_clock, cal_done, cal_sat, if_v);
    end

    always @(negedge clk) begin
        bit expected;
        expected = state.comparator_running;
        #(CLOCK_PERIOD_NS / 4.0);
        state.after_fall(compare_clock, expected);
    end

endmodule
