// ZQ calibration engine

module zq_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decision,
    output logic       step,
    output logic       swap,
    output logic       strobe,
    output logic [5:0] pu_code,
    output logic [5:0] pd_code,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    localparam logic [5:0] SAFE_CODE = 6'd32;
    localparam logic [5:0] MAX_COMPARISONS = 6'd32;

    // Each comparison owns a slot of 16 clk cycles. Codes, step and swap change
    // only at the edge that starts a slot, strobe is high in cycles 8 to 11, and
    // decision is sampled at the edge that ends cycle 15, 8 cycles after strobe
    // rises, so the comparator's latch must hold it until then.
    localparam logic [3:0] STROBE_RISE = 4'd7;
    localparam logic [3:0] STROBE_FALL = 4'd11;
    localparam logic [3:0] SLOT_LAST = 4'd15;

    typedef enum logic [1:0] {IDLE, SEARCH, FINISH} state_t;

    state_t     state;
    logic [3:0] slot;
    logic [2:0] bit_index;
    logic [5:0] result_normal;
    logic [5:0] result_swapped;
    logic [5:0] pullup_final;
    logic [5:0] comparisons;
    logic       overrun;

    logic [5:0] bit_mask;
    logic [5:0] trial_code;
    logic       corrected;
    logic       keep;
    logic [6:0] code_sum;
    logic [5:0] code_mean;
    logic       on_rail;

    assign bit_mask = 6'd1 << bit_index;
    assign trial_code = (swap ? result_swapped : result_normal) | bit_mask;

    // Undo the comparator swap, then decide whether the trial bit stays
    assign corrected = decision ^ swap;
    assign keep = step ? corrected : ~corrected;

    // Take the mean of the two crossings. A tie between two codes is not resolved by any decision,
    // so the pull-up takes the weaker code and the pull-down, which inherits the pull-up's error
    // through the copy, the stronger.
    assign code_sum = {1'b0, result_normal} + {1'b0, result_swapped} + 7'd1 + {6'd0, step};
    assign code_mean = code_sum[6:1];
    // Fail when either search ends on a rail, where its crossing may lie outside the range
    assign on_rail = (result_normal == 6'd0) || (result_normal == 6'd63)
                  || (result_swapped == 6'd0) || (result_swapped == 6'd63);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            slot <= 4'd0;
            bit_index <= 3'd5;
            result_normal <= 6'd0;
            result_swapped <= 6'd0;
            pullup_final <= SAFE_CODE;
            comparisons <= 6'd0;
            overrun <= 1'b0;
            step <= 1'b0;
            swap <= 1'b0;
            strobe <= 1'b0;
            pu_code <= SAFE_CODE;
            pd_code <= SAFE_CODE;
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SEARCH;
                        slot <= 4'd0;
                        bit_index <= 3'd5;
                        result_normal <= 6'd0;
                        result_swapped <= 6'd0;
                        comparisons <= 6'd0;
                        overrun <= 1'b0;
                        step <= 1'b0;
                        swap <= 1'b0;
                        pu_code <= 6'd32;
                        pd_code <= SAFE_CODE;
                        busy <= 1'b1;
                        done <= 1'b0;
                        fail <= 1'b0;
                    end
                end

                SEARCH: begin
                    slot <= slot + 4'd1;

                    // Pulse the comparator strobe
                    if (slot == STROBE_RISE)
                        strobe <= 1'b1;
                    else if (slot == STROBE_FALL)
                        strobe <= 1'b0;

                    if (slot == SLOT_LAST) begin
                        if (comparisons != 6'h3f)
                            comparisons <= comparisons + 6'd1;

                        // Record the decision in its own search
                        if (swap) begin
                            if (keep)
                                result_swapped <= trial_code;
                        end else begin
                            if (keep)
                                result_normal <= trial_code;
                        end

                        // Move to the swapped half, the next bit or the next step
                        if (!swap) begin
                            swap <= 1'b1;
                            if (step)
                                pd_code <= result_swapped | bit_mask;
                            else
                                pu_code <= result_swapped | bit_mask;
                        end else if (bit_index != 3'd0) begin
                            swap <= 1'b0;
                            bit_index <= bit_index - 3'd1;
                            if (step)
                                pd_code <= result_normal | (bit_mask >> 1);
                            else
                                pu_code <= result_normal | (bit_mask >> 1);
                        end else begin
                            swap <= 1'b0;
                            state <= FINISH;
                        end

                        if (comparisons >= MAX_COMPARISONS - 6'd1)
                            overrun <= 1'b1;
                    end
                end

                FINISH: begin
                    // One cycle for the last swapped result to land
                    if (on_rail || overrun) begin
                        pu_code <= SAFE_CODE;
                        pd_code <= SAFE_CODE;
                        busy <= 1'b0;
                        done <= 1'b1;
                        fail <= 1'b1;
                        step <= 1'b0;
                        state <= IDLE;
                    end else if (!step) begin
                        pullup_final <= code_mean;
                        pu_code <= code_mean;
                        pd_code <= 6'd32;
                        step <= 1'b1;
                        bit_index <= 3'd5;
                        result_normal <= 6'd0;
                        result_swapped <= 6'd0;
                        slot <= 4'd0;
                        state <= SEARCH;
                    end else begin
                        pu_code <= pullup_final;
                        pd_code <= code_mean;
                        busy <= 1'b0;
                        done <= 1'b1;
                        step <= 1'b0;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
