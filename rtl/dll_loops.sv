// DLL lock and duty loops

module dll_loops (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clock_active,
    input  logic       pd_up,
    input  logic       dd_high,
    output logic       pd_swap,
    output logic       pd_strobe,
    output logic       dd_swap,
    output logic       dd_strobe,
    output logic       dd_tap_sel,
    output logic [8:0] dll_code,
    output logic [5:0] rck_duty,
    output logic [4:0] balance,
    output logic       busy,
    output logic       lock,
    output logic       lock_fail,
    output logic       duty_fail
);

    localparam logic [8:0] DLL_SAFE = 9'd256;
    localparam logic [5:0] RCK_SAFE = 6'd32;
    localparam logic [4:0] BALANCE_SAFE = 5'd16;
    localparam logic [6:0] DECISION_LIMIT = 7'd64;
    localparam logic [2:0] REVERSALS_TO_LOCK = 3'd4;

    // A slot is 8 clk cycles. The codes under test change one cycle after the
    // slot starts, the strobe is high in cycle 7, and the decision is sampled
    // at the edge that ends cycle 7, when the strobe falls.
    localparam logic [2:0] STROBE_CYCLE = 3'd6;
    localparam logic [2:0] SLOT_LAST = 3'd7;

    typedef enum logic [2:0] {IDLE, COARSE, DUTY_RX, DUTY_BAL, RELOCK, TRACK, HOLD, FAILED} state_t;
    typedef enum logic [1:0] {LOOP_PHASE, LOOP_RX, LOOP_BALANCE} loop_t;

    state_t     state;
    loop_t      track_loop;
    loop_t      loop;
    logic [2:0] slot;
    logic       half;
    logic [3:0] sar_bit;
    logic [8:0] result_a;
    logic [8:0] result_b;
    logic [8:0] relock_base;

    logic [8:0] phase_a;
    logic [8:0] phase_b;
    logic [5:0] rx_a;
    logic [5:0] rx_b;
    logic [4:0] balance_a;
    logic [4:0] balance_b;

    logic       direction_a;
    logic       direction_b;
    logic       moved_a;
    logic       moved_b;
    logic [2:0] reversals;
    logic [6:0] decisions;
    logic       locked;
    logic       declared;
    logic       lock_now;
    logic       clock_was_active;

    logic [8:0] bit_mask;
    logic [8:0] trial;
    logic       raw;
    logic       corrected;
    logic       raise;
    logic       searching;
    logic [8:0] final_b;
    logic [8:0] phase_mean;
    logic [5:0] rx_mean;
    logic [4:0] balance_mean;
    logic [9:0] phase_sum;
    logic [6:0] rx_sum;
    logic [5:0] balance_sum;

    always_comb begin
        if (state == DUTY_RX)
            loop = LOOP_RX;
        else if (state == DUTY_BAL)
            loop = LOOP_BALANCE;
        else if (state == TRACK)
            loop = track_loop;
        else
            loop = LOOP_PHASE;
    end
    assign searching = (state == COARSE) || (state == DUTY_RX) || (state == DUTY_BAL)
                    || (state == RELOCK) || (state == TRACK);

    assign bit_mask = 9'd1 << sar_bit;
    assign trial = (half ? result_b : result_a) | bit_mask;

    // Undo the swap. The phase loop raises its code on up, the duty loops lower theirs on high.
    assign raw = (loop == LOOP_PHASE) ? pd_up : dd_high;
    assign corrected = raw ^ half;
    assign raise = (loop == LOOP_PHASE) ? corrected : ~corrected;
    assign final_b = raise ? trial : result_b;

    // Hold the mean of the two crossings
    assign phase_sum = {1'b0, phase_a} + {1'b0, phase_b} + 10'd1;
    assign rx_sum = {1'b0, rx_a} + {1'b0, rx_b} + 7'd1;
    assign balance_sum = {1'b0, balance_a} + {1'b0, balance_b} + 6'd1;
    assign phase_mean = phase_sum[9:1];
    assign rx_mean = rx_sum[6:1];
    assign balance_mean = balance_sum[5:1];

    function automatic logic [8:0] step_code(input logic [8:0] code, input logic up, input logic [8:0] top);
        if (up)
            return (code == top) ? code : code + 9'd1;
        else
            return (code == 9'd0) ? code : code - 9'd1;
    endfunction

    // Drive the analog codes and strobes from registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dll_code <= DLL_SAFE;
            rck_duty <= RCK_SAFE;
            balance <= BALANCE_SAFE;
            pd_swap <= 1'b0;
            dd_swap <= 1'b0;
            dd_tap_sel <= 1'b1;
            pd_strobe <= 1'b0;
            dd_strobe <= 1'b0;
            lock <= 1'b0;
        end else begin
            if (state == COARSE)
                dll_code <= trial;
            else if (state == RELOCK)
                dll_code <= relock_base + trial;
            else if (state == TRACK && track_loop == LOOP_PHASE)
                dll_code <= half ? phase_b : phase_a;
            else
                dll_code <= phase_mean;

            if (state == DUTY_RX)
                rck_duty <= trial[5:0];
            else if (state == TRACK && track_loop == LOOP_RX)
                rck_duty <= half ? rx_b : rx_a;
            else
                rck_duty <= rx_mean;

            if (state == DUTY_BAL)
                balance <= trial[4:0];
            else if (state == TRACK && track_loop == LOOP_BALANCE)
                balance <= half ? balance_b : balance_a;
            else
                balance <= balance_mean;

            pd_swap <= half;
            dd_swap <= half;
            dd_tap_sel <= (loop != LOOP_BALANCE);
            pd_strobe <= searching && slot == STROBE_CYCLE && loop == LOOP_PHASE;
            dd_strobe <= searching && slot == STROBE_CYCLE && loop != LOOP_PHASE;

            lock <= lock_now;
        end
    end

    assign lock_now = (state == TRACK) && locked && clock_active
                   && (phase_mean != 9'd0) && (phase_mean != 9'd511);
    assign busy = searching && !declared;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            track_loop <= LOOP_PHASE;
            slot <= 3'd0;
            half <= 1'b0;
            sar_bit <= 4'd8;
            result_a <= 9'd0;
            result_b <= 9'd0;
            relock_base <= 9'd0;
            phase_a <= DLL_SAFE;
            phase_b <= DLL_SAFE;
            rx_a <= RCK_SAFE;
            rx_b <= RCK_SAFE;
            balance_a <= BALANCE_SAFE;
            balance_b <= BALANCE_SAFE;
            direction_a <= 1'b0;
            direction_b <= 1'b0;
            moved_a <= 1'b0;
            moved_b <= 1'b0;
            reversals <= 3'd0;
            decisions <= 7'd0;
            locked <= 1'b0;
            declared <= 1'b0;
            lock_fail <= 1'b0;
            duty_fail <= 1'b0;
            clock_was_active <= 1'b0;
        end else begin
            clock_was_active <= clock_active;

            if (searching)
                slot <= slot + 3'd1;

            case (state)
                IDLE: begin
                    if (start) begin
                        state <= COARSE;
                        slot <= 3'd0;
                        half <= 1'b0;
                        sar_bit <= 4'd8;
                        result_a <= 9'd0;
                        result_b <= 9'd0;
                        lock_fail <= 1'b0;
                        duty_fail <= 1'b0;
                        rx_a <= RCK_SAFE;
                        rx_b <= RCK_SAFE;
                        balance_a <= BALANCE_SAFE;
                        balance_b <= BALANCE_SAFE;
                    end
                end

                COARSE, DUTY_RX, DUTY_BAL, RELOCK: begin
                    if (slot == SLOT_LAST) begin
                        if (!half) begin
                            if (raise)
                                result_a <= trial;
                            half <= 1'b1;
                        end else begin
                            half <= 1'b0;
                            if (raise)
                                result_b <= trial;
                            if (sar_bit != 4'd0) begin
                                sar_bit <= sar_bit - 4'd1;
                            end else begin
                                result_a <= 9'd0;
                                result_b <= 9'd0;
                                case (state)
                                    COARSE: begin
                                        phase_a <= result_a;
                                        phase_b <= final_b;
                                        sar_bit <= 4'd5;
                                        state <= DUTY_RX;
                                    end
                                    DUTY_RX: begin
                                        // Fail a trim when either crossing of its pair ends on a rail, since
                                        // the crossing may then lie outside the range and the mean would hide it.
                                        if (result_a[5:0] == 6'd0 || result_a[5:0] == 6'd63
                                            || final_b[5:0] == 6'd0 || final_b[5:0] == 6'd63) begin
                                            duty_fail <= 1'b1;
                                            rx_a <= RCK_SAFE;
                                            rx_b <= RCK_SAFE;
                                        end else begin
                                            rx_a <= result_a[5:0];
                                            rx_b <= final_b[5:0];
                                        end
                                        sar_bit <= 4'd4;
                                        state <= DUTY_BAL;
                                    end
                                    DUTY_BAL: begin
                                        if (result_a[4:0] == 5'd0 || result_a[4:0] == 5'd31
                                            || final_b[4:0] == 5'd0 || final_b[4:0] == 5'd31) begin
                                            duty_fail <= 1'b1;
                                            balance_a <= BALANCE_SAFE;
                                            balance_b <= BALANCE_SAFE;
                                        end else begin
                                            balance_a <= result_a[4:0];
                                            balance_b <= final_b[4:0];
                                        end
                                        relock_base <= (phase_mean < 9'd32) ? 9'd0
                                                     : (phase_mean > 9'd480) ? 9'd448 : phase_mean - 9'd32;
                                        sar_bit <= 4'd5;
                                        state <= RELOCK;
                                    end
                                    default: begin
                                        phase_a <= relock_base + result_a;
                                        phase_b <= relock_base + final_b;
                                        state <= TRACK;
                                        track_loop <= LOOP_PHASE;
                                        moved_a <= 1'b0;
                                        moved_b <= 1'b0;
                                        reversals <= 3'd0;
                                        decisions <= 7'd0;
                                        locked <= 1'b0;
                                        declared <= 1'b0;
                                    end
                                endcase
                            end
                        end
                    end
                end

                TRACK: begin
                    if (lock_now)
                        declared <= 1'b1;

                    if (declared && !clock_active) begin
                        // Freeze on the held means while the read clock is gone
                        state <= HOLD;
                        slot <= 3'd0;
                        half <= 1'b0;
                        track_loop <= LOOP_PHASE;
                        locked <= 1'b0;
                        declared <= 1'b0;
                    end else if (slot == SLOT_LAST) begin
                        half <= ~half;
                        case (track_loop)
                            LOOP_PHASE: begin
                                if (!half) begin
                                    phase_a <= step_code(phase_a, raise, 9'd511);
                                    moved_a <= 1'b1;
                                    direction_a <= raise;
                                    if (moved_a && direction_a != raise && reversals != 3'd7)
                                        reversals <= reversals + 3'd1;
                                end else begin
                                    phase_b <= step_code(phase_b, raise, 9'd511);
                                    moved_b <= 1'b1;
                                    direction_b <= raise;
                                    if (moved_b && direction_b != raise && reversals != 3'd7)
                                        reversals <= reversals + 3'd1;
                                    if (decisions != 7'd127)
                                        decisions <= decisions + 7'd1;
                                    if (reversals >= REVERSALS_TO_LOCK)
                                        locked <= 1'b1;
                                    if (duty_fail)
                                        track_loop <= LOOP_PHASE;
                                    else
                                        track_loop <= LOOP_RX;

                                    // Time out on phase decisions only, until a lock has been declared
                                    if (!declared && !lock_now && decisions >= DECISION_LIMIT - 7'd1) begin
                                        state <= FAILED;
                                        lock_fail <= 1'b1;
                                        phase_a <= DLL_SAFE;
                                        phase_b <= DLL_SAFE;
                                        rx_a <= RCK_SAFE;
                                        rx_b <= RCK_SAFE;
                                        balance_a <= BALANCE_SAFE;
                                        balance_b <= BALANCE_SAFE;
                                        half <= 1'b0;
                                        slot <= 3'd0;
                                    end
                                end
                            end
                            LOOP_RX: begin
                                if (!half)
                                    rx_a <= 6'(step_code({3'd0, rx_a}, raise, 9'd63));
                                else begin
                                    rx_b <= 6'(step_code({3'd0, rx_b}, raise, 9'd63));
                                    track_loop <= LOOP_BALANCE;
                                end
                            end
                            default: begin
                                if (!half)
                                    balance_a <= 5'(step_code({4'd0, balance_a}, raise, 9'd31));
                                else begin
                                    balance_b <= 5'(step_code({4'd0, balance_b}, raise, 9'd31));
                                    track_loop <= LOOP_PHASE;
                                end
                            end
                        endcase
                    end
                end

                HOLD: begin
                    if (clock_active) begin
                        relock_base <= (phase_mean < 9'd32) ? 9'd0
                                     : (phase_mean > 9'd480) ? 9'd448 : phase_mean - 9'd32;
                        sar_bit <= 4'd5;
                        result_a <= 9'd0;
                        result_b <= 9'd0;
                        slot <= 3'd0;
                        half <= 1'b0;
                        state <= RELOCK;
                    end
                end

                FAILED: begin
                    // Search again from the start when a read clock appears
                    if (clock_active && !clock_was_active) begin
                        state <= COARSE;
                        slot <= 3'd0;
                        half <= 1'b0;
                        sar_bit <= 4'd8;
                        result_a <= 9'd0;
                        result_b <= 9'd0;
                        lock_fail <= 1'b0;
                        duty_fail <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
