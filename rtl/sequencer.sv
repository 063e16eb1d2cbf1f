// Calibration and training sequencer

module sequencer #(
    parameter int PINS = 9
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 burst_active,
    input  logic [15:0]          zq_interval,
    input  logic [7:0][4:0]      trim_span,
    input  logic [7:0][9:0]      phase_delay,
    input  logic [15:0][9:0]     trim_delay,

    input  logic                 zq_decision,
    output logic                 zq_step,
    output logic                 zq_swap,
    output logic                 zq_strobe,
    output logic                 zq_en,
    output logic [5:0]           zq_pu_code,
    output logic [5:0]           zq_pd_code,
    output logic [5:0]           pu_code,
    output logic [5:0]           pd_code,

    input  logic                 ck_div,
    input  logic                 pd_up,
    output logic                 pd_swap,
    output logic                 pd_strobe,
    input  logic                 dd_high,
    output logic                 dd_swap,
    output logic                 dd_strobe,
    output logic                 dd_tap_sel,
    output logic [8:0]           dll_code,
    output logic [5:0]           rck_duty,
    output logic [4:0]           balance,

    input  logic [PINS-1:0][31:0] word,
    input  logic [PINS-1:0]      word_valid,
    output logic [PINS-1:0][2:0] phase,
    output logic [PINS-1:0][3:0] trim,
    output logic                 ck_en,
    output logic                 rx_reset,
    output logic [PINS-1:0][4:0] slip_gray,
    output logic                 known_pattern,
    output logic                 training,

    output logic                 clock_active,
    output logic                 zq_done,
    output logic                 zq_fail,
    output logic                 lock,
    output logic                 lock_fail,
    output logic                 duty_fail,
    output logic                 train_done,
    output logic                 train_fail,
    output logic                 align_done,
    output logic                 align_fail,
    output logic                 read_ready,
    output logic [PINS-1:0]      pin_fail
);

    typedef enum logic [2:0] {START, ZQ_WAIT, DLL_START, DLL_WAIT, TRAIN_START, TRAIN_WAIT, READY} state_t;

    state_t state;
    logic   zq_start;
    logic   zq_busy;
    logic   zq_cal_done;
    logic   zq_cal_fail;
    logic   zq_pending;
    logic   dll_start;
    logic   dll_busy;
    logic   train_start;
    logic   train_abort;
    logic   train_busy;
    logic   clock_stopped;
    logic [25:0] zq_timer;

    zq_cal zq (
        .clk(clk),
        .rst_n(rst_n),
        .start(zq_start | zq_pending),
        .decision(zq_decision),
        .step(zq_step),
        .swap(zq_swap),
        .strobe(zq_strobe),
        .pu_code(zq_pu_code),
        .pd_code(zq_pd_code),
        .busy(zq_busy),
        .done(zq_cal_done),
        .fail(zq_cal_fail)
    );

    clock_activity activity (
        .clk(clk),
        .rst_n(rst_n),
        .ck_div(ck_div),
        .active(clock_active),
        .stopped(clock_stopped)
    );

    dll_loops dll (
        .clk(clk),
        .rst_n(rst_n),
        .start(dll_start),
        .clock_active(clock_active),
        .pd_up(pd_up),
        .dd_high(dd_high),
        .pd_swap(pd_swap),
        .pd_strobe(pd_strobe),
        .dd_swap(dd_swap),
        .dd_strobe(dd_strobe),
        .dd_tap_sel(dd_tap_sel),
        .dll_code(dll_code),
        .rck_duty(rck_duty),
        .balance(balance),
        .busy(dll_busy),
        .lock(lock),
        .lock_fail(lock_fail),
        .duty_fail(duty_fail)
    );

    read_train #(.PINS(PINS)) train (
        .clk(clk),
        .rst_n(rst_n),
        .start(train_start),
        .abort(train_abort),
        .trim_span(trim_span),
        .phase_delay(phase_delay),
        .trim_delay(trim_delay),
        .word(word),
        .word_valid(word_valid),
        .phase(phase),
        .trim(trim),
        .ck_en(ck_en),
        .rx_reset(rx_reset),
        .slip_gray(slip_gray),
        .known_pattern(known_pattern),
        .busy(train_busy),
        .train_done(train_done),
        .train_fail(train_fail),
        .align_done(align_done),
        .align_fail(align_fail),
        .pin_fail(pin_fail)
    );

    assign training = train_busy;

    // Power the replica only while a calibration runs. busy rises 8 cycles ahead of the first strobe,
    // which leaves the pin and VDD/2 128 ns to reach the comparator.
    assign zq_en = zq_busy;

    // Order the steps and return to them when the read clock comes back
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            zq_start <= 1'b0;
            dll_start <= 1'b0;
            train_start <= 1'b0;
            train_abort <= 1'b0;
            read_ready <= 1'b0;
        end else begin
            zq_start <= 1'b0;
            dll_start <= 1'b0;
            train_start <= 1'b0;
            train_abort <= 1'b0;
            case (state)
                START: begin
                    zq_start <= 1'b1;
                    state <= ZQ_WAIT;
                end
                ZQ_WAIT: begin
                    if (zq_cal_done && !zq_start)
                        state <= DLL_START;
                end
                DLL_START: begin
                    dll_start <= 1'b1;
                    state <= DLL_WAIT;
                end
                DLL_WAIT: begin
                    read_ready <= 1'b0;
                    if (lock)
                        state <= TRAIN_START;
                end
                TRAIN_START: begin
                    train_start <= 1'b1;
                    state <= TRAIN_WAIT;
                end
                TRAIN_WAIT: begin
                    if (!lock) begin
                        train_abort <= 1'b1;
                        state <= DLL_WAIT;
                    end
                    else if (align_done && !train_start)
                        state <= READY;
                end
                READY: begin
                    read_ready <= !train_fail && !align_fail;
                    if (!lock) begin
                        read_ready <= 1'b0;
                        state <= DLL_WAIT;
                    end
                end
                default: state <= START;
            endcase
        end
    end

    // Repeat ZQ while the pin is idle, after the first calibration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_timer <= 26'd0;
            zq_pending <= 1'b0;
        end else if (state == START || state == ZQ_WAIT || zq_busy) begin
            zq_timer <= 26'd0;
        end else if (zq_timer[25:10] >= zq_interval && zq_interval != 16'd0) begin
            if (!burst_active) begin
                zq_pending <= 1'b1;
                zq_timer <= 26'd0;
            end
        end else begin
            zq_timer <= zq_timer + 26'd1;
            zq_pending <= 1'b0;
        end
    end

    // Apply new codes only between bursts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pu_code <= 6'd32;
            pd_code <= 6'd32;
            zq_done <= 1'b0;
            zq_fail <= 1'b0;
        end else if (zq_cal_done && !zq_busy && !burst_active) begin
            pu_code <= zq_pu_code;
            pd_code <= zq_pd_code;
            zq_done <= 1'b1;
            zq_fail <= zq_cal_fail;
        end
    end

endmodule
