`timescale 1ns / 1ps

// hamix_cal alone. Each window counts the output bits (six of TRIM, SWAP, COMPARE_CLOCK, CAL_DONE and
// CAL_SAT) that are x or z at any time inside it.
module window_monitor #(
    parameter string NAME = "",
    parameter real   FROM_NS = 0.0,
    parameter real   UNTIL_NS = 0.0
) (
    input logic [5:0] trim,
    input logic       swap,
    input logic       compare_clock,
    input logic       cal_done,
    input logic       cal_sat
);

    logic [9:0] seen_unknown = '0;
    logic [9:0] outputs;
    int         samples = 0;

    assign outputs = {trim, swap, compare_clock, cal_done, cal_sat};

    task automatic look;
        if ($realtime >= FROM_NS && $realtime <= UNTIL_NS) begin
            samples += 1;
            for (int position = 0; position < 10; position++)
                if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) seen_unknown[position] = 1'b1;
        end
    endtask

    always @(outputs) look();

    initial begin
        #(FROM_NS);
        while ($realtime <= UNTIL_NS) begin
            look();
            #5;
        end
        $display("reset %s unknown=%0d samples=%0d outputs=%b", NAME, $countones(seen_unknown), samples,
                 seen_unknown);
    end

endmodule

module reset_tb;

    localparam real HALF_PERIOD_NS = 125.0;

    // Every RST_N falls at time zero, from 1 to 0, because a simulated flop resets only on an edge. Silicon
    // resets on the level, so a window that shows an unknown here shows one that silicon has too.

    // a: RST_N low from time zero, CAL_EN and IFA_EN low, CLK static (low in one copy, high in the other) for
    // 2 us and then running
    logic       power_up_reset = 1'b1;
    logic       clock_low = 1'b0;
    logic       clock_high = 1'b1;
    logic       running = 1'b0;
    logic [5:0] trim_low, trim_high;
    logic       swap_low, compare_clock_low, done_low, sat_low;
    logic       swap_high, compare_clock_high, done_high, sat_high;

    initial #0 power_up_reset = 1'b0;

    initial begin
        #2000 running = 1'b1;
        #5100 $display("end of run");
        $finish;
    end

    always #(HALF_PERIOD_NS) if (running) begin
        clock_low = ~clock_low;
        clock_high = ~clock_high;
    end

    hamix_cal static_low (
        .clk(clock_low), .rst_n(power_up_reset), .cal_en(1'b0), .ifa_en(1'b0), .compare(1'bx), .trim(trim_low),
        .swap(swap_low), .compare_clock(compare_clock_low), .cal_done(done_low), .cal_sat(sat_low));

    hamix_cal static_high (
        .clk(clock_high), .rst_n(power_up_reset), .cal_en(1'b0), .ifa_en(1'b0), .compare(1'bx), .trim(trim_high),
        .swap(swap_high), .compare_clock(compare_clock_high), .cal_done(done_high), .cal_sat(sat_high));

    window_monitor #(.NAME("power_up_clock_low_static"), .FROM_NS(1000.0), .UNTIL_NS(1995.0)) power_up_low (
        .trim(trim_low), .swap(swap_low), .compare_clock(compare_clock_low), .cal_done(done_low),
        .cal_sat(sat_low));

    window_monitor #(.NAME("power_up_clock_high_static"), .FROM_NS(1000.0), .UNTIL_NS(1995.0)) power_up_high (
        .trim(trim_high), .swap(swap_high), .compare_clock(compare_clock_high), .cal_done(done_high),
        .cal_sat(sat_high));

    window_monitor #(.NAME("power_up_clock_low_running"), .FROM_NS(2500.0), .UNTIL_NS(5000.0)) running_low (
        .trim(trim_low), .swap(swap_low), .compare_clock(compare_clock_low), .cal_done(done_low),
        .cal_sat(sat_low));

    window_monitor #(.NAME("power_up_clock_high_running"), .FROM_NS(2500.0), .UNTIL_NS(5000.0)) running_high (
        .trim(trim_high), .swap(swap_high), .compare_clock(compare_clock_high), .cal_done(done_high),
        .cal_sat(sat_high));

    // b: RST_N released at 1 us while CLK is static (low in one copy, high in the other), the clock started at
    // 2 us, and 20 periods watched after that, with CAL_EN low and IFA_EN high
    logic       released_reset = 1'b1;
    logic [5:0] trim_released_low, trim_released_high;
    logic       swap_released_low, compare_clock_released_low, done_released_low, sat_released_low;
    logic       swap_released_high, compare_clock_released_high, done_released_high, sat_released_high;

    initial begin
        #0 released_reset = 1'b0;
        #1000 released_reset = 1'b1;
    end

    hamix_cal released_low (
        .clk(clock_low), .rst_n(released_reset), .cal_en(1'b0), .ifa_en(1'b1), .compare(1'bx),
        .trim(trim_released_low), .swap(swap_released_low), .compare_clock(compare_clock_released_low),
        .cal_done(done_released_low), .cal_sat(sat_released_low));

    hamix_cal released_high (
        .clk(clock_high), .rst_n(released_reset), .cal_en(1'b0), .ifa_en(1'b1), .compare(1'bx),
        .trim(trim_released_high), .swap(swap_released_high), .compare_clock(compare_clock_released_high),
        .cal_done(done_released_high), .cal_sat(sat_released_high));

    window_monitor #(.NAME("released_clock_low_static"), .FROM_NS(1000.0), .UNTIL_NS(7000.0)) released_low_window (
        .trim(trim_released_low), .swap(swap_released_low), .compare_clock(compare_clock_released_low),
        .cal_done(done_released_low), .cal_sat(sat_released_low));

    window_monitor #(.NAME("released_clock_high_static"), .FROM_NS(1000.0), .UNTIL_NS(7000.0)) released_high_window (
        .trim(trim_released_high), .swap(swap_released_high), .compare_clock(compare_clock_released_high),
        .cal_done(done_released_high), .cal_sat(sat_released_high));

    // c: a reset in pass A and one in pass B, with the comparator output unknown throughout, and the clock
    // running; CAL_EN falls during the reset
    logic       clk = 1'b0;
    logic       rst_n_a = 1'b1;
    logic       rst_n_b = 1'b1;
    logic       cal_en_a = 1'b0;
    logic       cal_en_b = 1'b0;
    logic [5:0] trim_a, trim_b;
    logic       swap_a, compare_clock_a, done_a, sat_a;
    logic       swap_b, compare_clock_b, done_b, sat_b;

    always #(HALF_PERIOD_NS) clk = ~clk;

    // edges at 125 ns + k 250 ns; CAL_EN at 1130 ns makes edge 3 at 1875 ns, pass A 2125 to 3375 ns and
    // pass B 3625 to 4875 ns
    initial begin
        #0 rst_n_a = 1'b0;
        rst_n_b = 1'b0;
        #560 rst_n_a = 1'b1;
        rst_n_b = 1'b1;
        #570 cal_en_a = 1'b1;
        cal_en_b = 1'b1;
        #1570 rst_n_a = 1'b0;
        #200 cal_en_a = 1'b0;
        #800 rst_n_a = 1'b1;
        #560 rst_n_b = 1'b0;
        #200 cal_en_b = 1'b0;
        #800 rst_n_b = 1'b1;
    end

    hamix_cal mid_pass_a (
        .clk(clk), .rst_n(rst_n_a), .cal_en(cal_en_a), .ifa_en(1'b0), .compare(1'bx), .trim(trim_a),
        .swap(swap_a), .compare_clock(compare_clock_a), .cal_done(done_a), .cal_sat(sat_a));

    hamix_cal mid_pass_b (
        .clk(clk), .rst_n(rst_n_b), .cal_en(cal_en_b), .ifa_en(1'b0), .compare(1'bx), .trim(trim_b),
        .swap(swap_b), .compare_clock(compare_clock_b), .cal_done(done_b), .cal_sat(sat_b));

    window_monitor #(.NAME("reset_in_pass_a"), .FROM_NS(2701.0), .UNTIL_NS(5000.0)) in_pass_a (
        .trim(trim_a), .swap(swap_a), .compare_clock(compare_clock_a), .cal_done(done_a), .cal_sat(sat_a));

    window_monitor #(.NAME("reset_in_pass_b"), .FROM_NS(4261.0), .UNTIL_NS(6000.0)) in_pass_b (
        .trim(trim_b), .swap(swap_b), .compare_clock(compare_clock_b), .cal_done(done_b), .cal_sat(sat_b));

endmodule
