`timescale 1ns / 1ps

// hamix_cal on the model, judged by a calibration_check. The trim weights, the IF pole and the comparator's
// decision time are the model bench's at the corner that run.py compiles the bench for. A pair with
// WITH_AMPLIFIER also models the amplifier mode, which scales the IF and the weights by the amplifier's gain
// and puts the amplifier's output pole on the IF; its figures are the targets of the architecture's section on
// the IF amplifier. The other pairs leave that model out, because it doubles the run time.
module hamix_pair #(
    parameter int  CASE = 0,
    parameter bit  WITH_AMPLIFIER = 1'b0,
    parameter real offset_switched_mv = 0.0,
    parameter real offset_static_mv = 0.0,
    parameter real comparator_offset_mv = 0.0,
    parameter real swap_residual_mv = 0.0,
    parameter real trim_weight_0_mv = `HAMIX_TRIM_WEIGHT_0_MV,
    parameter real trim_weight_1_mv = `HAMIX_TRIM_WEIGHT_1_MV,
    parameter real trim_weight_2_mv = `HAMIX_TRIM_WEIGHT_2_MV,
    parameter real trim_weight_3_mv = `HAMIX_TRIM_WEIGHT_3_MV,
    parameter real trim_weight_4_mv = `HAMIX_TRIM_WEIGHT_4_MV,
    parameter real trim_weight_5_mv = `HAMIX_TRIM_WEIGHT_5_MV,
    parameter real decision_ns = `HAMIX_DECISION_NS,
    parameter real load_kohm = `HAMIX_LOAD_KOHM,
    parameter real if_capacitance_ff = `HAMIX_IF_CAPACITANCE_FF,
    parameter real amplifier_gain = 3.35,
    parameter real amplifier_offset_mv = 0.0,
    parameter real amplifier_time_constant_ns = 22.0,
    parameter real time_step_ps = 5000.0,
    parameter real CLOCK_PERIOD_NS = 250.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       ifa_en,
    input  logic       lo_running,
    output logic [5:0] trim,
    output logic       swap,
    output logic       compare_clock,
    output logic       cal_done,
    output logic       cal_sat
);

    import logic_bench::*;

    logic compare, compare_default, compare_amplifier;
    real  if_default_v, if_amplifier_v;

    // a comparator offset c turns the output at +c with SWAP low and at -c with SWAP high
    localparam real THRESHOLD_SWAP_LOW_MV = comparator_offset_mv + swap_residual_mv;
    localparam real THRESHOLD_SWAP_HIGH_MV = -comparator_offset_mv + swap_residual_mv;

    // the amplifier mode seen at IFAP/IFAN, with the amplifier's input offset referred to IFP/IFN
    localparam real AMPLIFIER_SWITCHED_MV = amplifier_gain * (offset_switched_mv + amplifier_offset_mv);
    localparam real AMPLIFIER_STATIC_MV = amplifier_gain * (offset_static_mv + amplifier_offset_mv);
    localparam real AMPLIFIER_CAPACITANCE_FF = amplifier_time_constant_ns * 1e3 / load_kohm;
    localparam real AMPLIFIER_WEIGHT_0_MV = amplifier_gain * trim_weight_0_mv;
    localparam real AMPLIFIER_WEIGHT_1_MV = amplifier_gain * trim_weight_1_mv;
    localparam real AMPLIFIER_WEIGHT_2_MV = amplifier_gain * trim_weight_2_mv;
    localparam real AMPLIFIER_WEIGHT_3_MV = amplifier_gain * trim_weight_3_mv;
    localparam real AMPLIFIER_WEIGHT_4_MV = amplifier_gain * trim_weight_4_mv;
    localparam real AMPLIFIER_WEIGHT_5_MV = amplifier_gain * trim_weight_5_mv;

    hamix_cal calibration (
        .clk          (clk),
        .rst_n        (rst_n),
        .cal_en       (cal_en),
        .ifa_en       (ifa_en),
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
        .ifa_en       (1'b0),
        .trim         (trim),
        .swap         (swap),
        .compare_clock(compare_clock),
        .rst_n        (rst_n),
        .if_v         (if_default_v),
        .ifa_v        (),
        .compare      (compare_default)
    );

    if (WITH_AMPLIFIER) begin : amplifier
        hamix_model #(
            .offset_switched_mv(AMPLIFIER_SWITCHED_MV), .offset_static_mv(AMPLIFIER_STATIC_MV),
            .trim_weight_0_mv(AMPLIFIER_WEIGHT_0_MV), .trim_weight_1_mv(AMPLIFIER_WEIGHT_1_MV),
            .trim_weight_2_mv(AMPLIFIER_WEIGHT_2_MV), .trim_weight_3_mv(AMPLIFIER_WEIGHT_3_MV),
            .trim_weight_4_mv(AMPLIFIER_WEIGHT_4_MV), .trim_weight_5_mv(AMPLIFIER_WEIGHT_5_MV),
            .threshold_swap_low_mv(THRESHOLD_SWAP_LOW_MV), .threshold_swap_high_mv(THRESHOLD_SWAP_HIGH_MV),
            .decision_ns(decision_ns), .load_kohm(load_kohm), .if_capacitance_ff(AMPLIFIER_CAPACITANCE_FF),
            .time_step_ps(time_step_ps)
        ) amplified (
            .rf_v         (0.0),
            .lo_v         (0.0),
            .lo_running   (lo_running),
            .ifa_en       (1'b0),
            .trim         (trim),
            .swap         (swap),
            .compare_clock(compare_clock),
            .rst_n        (rst_n),
            .if_v         (if_amplifier_v),
            .ifa_v        (),
            .compare      (compare_amplifier)
        );
    end else begin : no_amplifier
        assign compare_amplifier = compare_default;
        always @* if_amplifier_v = if_default_v;
    end

    // the comparator's input select follows IFA_EN itself
    assign compare = ifa_en ? compare_amplifier : compare_default;

    // checker
    calibration_check state;
    mode_bounds       default_bounds, amplifier_bounds;

    initial begin
        default_bounds = new(offset_switched_mv, trim_weight_0_mv, trim_weight_1_mv, trim_weight_2_mv,
                             trim_weight_3_mv, trim_weight_4_mv, trim_weight_5_mv,
                             THRESHOLD_SWAP_LOW_MV, THRESHOLD_SWAP_HIGH_MV, load_kohm * if_capacitance_ff * 1e-3,
                             CLOCK_PERIOD_NS, time_step_ps);
        amplifier_bounds = new(AMPLIFIER_SWITCHED_MV, AMPLIFIER_WEIGHT_0_MV, AMPLIFIER_WEIGHT_1_MV,
                               AMPLIFIER_WEIGHT_2_MV, AMPLIFIER_WEIGHT_3_MV, AMPLIFIER_WEIGHT_4_MV,
                               AMPLIFIER_WEIGHT_5_MV, THRESHOLD_SWAP_LOW_MV, THRESHOLD_SWAP_HIGH_MV,
                               amplifier_time_constant_ns, CLOCK_PERIOD_NS, time_step_ps);
        state = new($sformatf("%m"), CASE, CLOCK_PERIOD_NS, default_bounds, amplifier_bounds);
    end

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
        state.input_change($realtime, "CAL_EN");
    end

    always @(ifa_en) begin
        #0;
        state.input_change($realtime, "IFA_EN");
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
        state.clock_rise($realtime, rst_n, cal_en, ifa_en, compare);
        #(CLOCK_PERIOD_NS / 4.0);
        state.after_rise(trim, swap, compare_clock, cal_done, cal_sat, if_default_v, if_amplifier_v);
    end

    always @(negedge clk) begin
        bit expected;
        expected = state.comparator_running;
        #(CLOCK_PERIOD_NS / 4.0);
        state.after_fall(compare_clock, expected);
    end

endmodule
