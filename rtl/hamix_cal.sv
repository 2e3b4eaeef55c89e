module hamix_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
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
    logic       start;
    state_t     state;
    logic [2:0] bit_index;
    logic [5:0] code, code_a;
    logic       swapped, saturated, done;
    logic       decision_high;
    logic [5:0] decided;
    logic [6:0] code_sum;

    // enable synchroniser and edge detect
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
        end else begin
            enable_meta <= cal_en;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
        end
    end

    assign start = enable_sync & ~enable_last;

    // a set decision means the trial code left the IF high, so the trial bit is cleared
    assign decision_high = (state == PASS_B) ? ~compare : compare;
    assign decided       = decision_high ? (code & ~(6'd1 << bit_index)) : code;
    assign code_sum      = {1'b0, code_a} + {1'b0, decided} + 7'd1;

    // two successive-approximation passes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 3'd5;
            code      <= MIDSCALE;
            code_a    <= MIDSCALE;
            swapped   <= 1'b0;
            saturated <= 1'b0;
            done      <= 1'b0;
        end else if (start) begin
            state     <= PASS_A;
            bit_index <= 3'd5;
            code      <= MIDSCALE;
            swapped   <= 1'b0;
            saturated <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                PASS_A, PASS_B: begin
                    if (bit_index == 3'd0) begin
                        if (decided == 6'd0 || decided == 6'd63) saturated <= 1'b1;
                        if (state == PASS_A) begin
                            code_a    <= decided;
                            code      <= MIDSCALE;
                            swapped   <= 1'b1;
                            bit_index <= 3'd5;
                            state     <= PASS_B;
                        end else begin
                            code    <= code_sum[6:1];
                            swapped <= 1'b0;
                            state   <= FINISH;
                        end
                    end else begin
                        code      <= decided | (6'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                    end
                end
                // one assignment to done, because a set and a clear in one step pulse it in an event simulator
                FINISH: begin
                    done  <= enable_sync;
                    state <= IDLE;
                end
                default: ;
            endcase
            if (!enable_sync) done <= 1'b0;
        end
    end

    // The outputs take their reset values from RST_N itself. A simulator resets the flops only on an edge of
    // RST_N or CLK, so without these gates a co-simulation that starts in reset with CLK static would leave
    // the DAC code and flags at the flops' initial values.
    assign trim     = rst_n ? code : MIDSCALE;
    assign swap     = rst_n & swapped;
    assign cal_sat  = rst_n & saturated;
    assign cal_done = rst_n & done;

    // comparator clock gate, evaluating while clk is low
    assign compare_clock = rst_n & ~clk & (start | state == PASS_A | state == PASS_B);

endmodule
