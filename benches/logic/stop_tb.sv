`timescale 1ns / 1ps

// The clock stopped after CAL_DONE, high in one pair and low in the other, for 100 us. The code, CAL_DONE and
// the comparator clock must hold, and a later calibration must work once the clock runs again. It has its own
// top level so that only these two models tick through the long stop.
module stop_tb;

    import logic_bench::*;

    localparam real PERIOD_NS = 250.0;
    localparam real STOP_NS = 100000.0;

    logic base_clock = 1'b0;
    logic rst_n = 1'b1;
    logic running [2];
    logic clk [2];
    logic cal_en [2];
    logic [5:0] trim [2];
    logic swap [2], compare_clock [2], cal_done [2], cal_sat [2];
    bit   finished [2] = '{1'b0, 1'b0};

    always #(PERIOD_NS / 2.0) base_clock = ~base_clock;

    // RST_N falls at time zero, because a simulated flop resets only on its edge, and the clock runs through it
    initial begin
        #0 rst_n = 1'b0;
        #560 rst_n = 1'b1;
    end

    // each gate switches while the clock is at the level it holds, so it cuts no pulse short
    assign clk[0] = running[0] ? base_clock : 1'b1;
    assign clk[1] = running[1] ? base_clock : 1'b0;

    genvar index;
    for (index = 0; index < 2; index = index + 1) begin : stopped
        hamix_pair #(.CASE(CLOCK_STOPPED), .offset_switched_mv(index == 0 ? 9.4 : -26.8),
                     .offset_static_mv(index == 0 ? 9.4 : -26.8), .comparator_offset_mv(index == 0 ? -5.0 : 8.0)) pair (
            .clk(clk[index]), .rst_n(rst_n), .cal_en(cal_en[index]), .ifa_en(1'b0), .lo_running(1'b1),
            .trim(trim[index]), .swap(swap[index]), .compare_clock(compare_clock[index]), .cal_done(cal_done[index]),
            .cal_sat(cal_sat[index]));

        initial begin
            logic [9:0] held;
            int         first_code, fall_periods;

            running[index] = 1'b1;
            cal_en[index] = 1'b0;
            #1130 cal_en[index] = 1'b1;
            @(posedge cal_done[index]);
            first_code = trim[index];

            // stop
            if (index == 0) @(posedge base_clock);
            else @(negedge base_clock);
            #1 running[index] = 1'b0;
            held = {trim[index], swap[index], compare_clock[index], cal_done[index], cal_sat[index]};
            #(STOP_NS);
            expect_outcome(CLOCK_STOPPED, {trim[index], swap[index], compare_clock[index], cal_done[index],
                                           cal_sat[index]} === held && !unknown(held) && held[1] === 1'b1
                                          && held[3:2] === 2'b00,
                           $sformatf("clock stopped %s: outputs %b after the stop, %b before",
                                     index == 0 ? "high" : "low", {trim[index], swap[index], compare_clock[index],
                                                                  cal_done[index], cal_sat[index]}, held));
            expect_outcome(CLOCK_STOPPED, pair.state.compare_clock_rises == 13,
                           $sformatf("%0d comparator clock rises", pair.state.compare_clock_rises));

            // restart the clock, drop CAL_EN and calibrate again
            if (index == 0) @(posedge base_clock);
            else @(negedge base_clock);
            #1 running[index] = 1'b1;
            repeat (2) @(negedge base_clock);
            #10 cal_en[index] = 1'b0;
            fall_periods = 0;
            while (cal_done[index] === 1'b1 && fall_periods < 8) begin
                @(negedge base_clock);
                fall_periods += 1;
            end
            expect_outcome(CLOCK_STOPPED, fall_periods <= 3,
                           $sformatf("CAL_DONE fell %0d periods after CAL_EN", fall_periods));
            repeat (2) @(negedge base_clock);
            #10 cal_en[index] = 1'b1;
            @(posedge cal_done[index]);
            #100;
            expect_outcome(CLOCK_STOPPED, trim[index] === first_code[5:0] && pair.state.calibrations == 2,
                           $sformatf("code %0d after the stop, %0d before", trim[index], first_code));
            finished[index] = 1'b1;
        end
    end

    initial begin
        #(STOP_NS + 12000.0);
        expect_outcome(CLOCK_STOPPED, finished[0] && finished[1], "a pair did not reach the end of its sequence");
        report(CLOCK_STOPPED, "");
        $display("end of run");
        $finish;
    end

endmodule
