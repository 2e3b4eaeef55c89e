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
    logic [5:0] code_a;
    logic       done;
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
    assign decided       = decision_high ? (trim & ~(6'd1 << bit_index)) : trim;
    assign code_sum      = {1'b0, code_a} + {1'b0, decided} + 7'd1;

    // two successive-approximation passes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 3'd5;
            trim      <= MIDSCALE;
            code_a    <= MIDSCALE;
            swap      <= 1'b0;
            cal_sat   <= 1'b0;
            done      <= 1'b0;
        end else if (start) begin
            state     <= PASS_A;
            bit_index <= 3'd5;
            trim      <= MIDSCALE;
            swap      <= 1'b0;
            cal_sat   <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                PASS_A, PASS_B: begin
                    if (bit_index == 3'd0) begin
                        if (decided == 6'd0 || decided == 6'd63) cal_sat <= 1'b1;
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
                FINISH: begin
                    done  <= 1'b1;
                    state <= IDLE;
                end
                default: ;
            endcase
            if (!enable_sync) done <= 1'b0;
        end
    end

    assign cal_done = done;

    // comparator clock gate, evaluating while clk is low
    assign compare_clock = ~clk & (start | state == PASS_A | state == PASS_B);

endmodule
