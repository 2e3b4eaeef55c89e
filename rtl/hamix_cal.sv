module hamix_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       ifa_en,
    input  logic       compare,
    output logic [5:0] trim,
    output logic       swap,
    output logic       compare_clock,
    output logic       cal_done,
    output logic       cal_sat
);

    localparam logic [5:0] MIDSCALE = 6'd32;

    typedef enum logic [1:0] {IDLE, PASS_A, PASS_B, FINISH} state_t;

    logic       enable_meta, enable_sync, enable_last;
    logic       mode_meta, mode_sync;
    logic       start;
    state_t     state;
    logic [2:0] bit_index;
    logic [5:0] code_a;
    logic       mode, mode_moved, mode_changed;
    logic       decision_high;
    logic [5:0] decided;
    logic [6:0] code_sum;
    logic       compare_enable, gate_clock;

    // enable and mode synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
            mode_meta   <= 1'b0;
            mode_sync   <= 1'b0;
        end else begin
            enable_meta <= cal_en;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
            mode_meta   <= ifa_en;
            mode_sync   <= mode_meta;
        end
    end

    assign start = enable_sync & ~enable_last;

    // mode is the synchronised IFA_EN that the search started in, so the code belongs to it
    assign mode_changed = mode_sync != mode;

    // a set decision means the trial code left the IF high, so the trial bit is cleared
    assign decision_high = (state == PASS_B) ? ~compare : compare;
    assign decided       = decision_high ? (trim & ~(6'd1 << bit_index)) : trim;
    assign code_sum      = {1'b0, code_a} + {1'b0, decided} + 7'd1;

    // two successive-approximation passes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            bit_index  <= 3'd5;
            trim       <= MIDSCALE;
            code_a     <= MIDSCALE;
            swap       <= 1'b0;
            cal_sat    <= 1'b0;
            cal_done   <= 1'b0;
            mode       <= 1'b0;
            mode_moved <= 1'b0;
        end else if (start) begin
            state      <= PASS_A;
            bit_index  <= 3'd5;
            trim       <= MIDSCALE;
            swap       <= 1'b0;
            cal_sat    <= 1'b0;
            cal_done   <= 1'b0;
            mode       <= mode_sync;
            mode_moved <= 1'b0;
        end else begin
            case (state)
                PASS_A, PASS_B: begin
                    if (bit_index == 3'd0) begin
                        // a crossing in the first or last step of the span, or beyond it
                        if (decided == 6'd0 || decided >= 6'd62) cal_sat <= 1'b1;
                        if (state == PASS_A) begin
                            code_a    <= decided;
                            trim      <= MIDSCALE;
                            swap      <= 1'b1;
                            bit_index <= 3'd5;
                            state     <= PASS_B;
                        end else begin
                            trim  <= code_sum[6:1];
                            swap  <= 1'b0;
                            state <= FINISH;
                        end
                    end else begin
                        trim      <= decided | (6'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                    end
                end
                // one value for cal_done in a step, as a set and a clear in one step pulse it in an event simulator
                FINISH: begin
                    cal_done <= enable_sync & ~mode_moved & ~mode_changed;
                    state    <= IDLE;
                end
                default: ;
            endcase
            if (mode_changed) mode_moved <= 1'b1;
            if (!enable_sync || mode_changed) cal_done <= 1'b0;
        end
    end

    // comparator clock gate, evaluating while clk is low
    // The gate's latch has no reset, so its clock input is held low through a reset. The latch is then open and
    // takes the reset enable, and compare_clock is low even while CLK stands still.
    assign compare_enable = start | state == PASS_A | state == PASS_B;
    assign gate_clock     = ~clk & rst_n;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 compare_clock_gate (.CLK(gate_clock), .GATE(compare_enable), .GCLK(compare_clock));
`else
    logic enable_latched;

    always_latch if (!gate_clock) enable_latched = compare_enable;

    assign compare_clock = gate_clock & enable_latched;
`endif

endmodule
