// nervelane byte controller

module nervelane_ctrl (
    input  logic            clk_core,
    input  logic            clk_tx,
    input  logic [8:0]      clk_rx,
    input  logic            rst_n,

    input  logic            reg_write,
    input  logic [5:0]      reg_address,
    input  logic [15:0]     reg_write_data,
    output logic [15:0]     reg_read_data,

    input  logic            burst_active,
    input  logic            tx_prbs,
    input  logic [7:0][31:0] tx_data,
    output logic [7:0][31:0] rx_data,
    output logic            rx_valid,

    output logic [8:0][7:0] tx_byte,
    output logic [5:0]      pu_code,
    output logic [5:0]      pd_code,

    input  logic            zq_decision,
    output logic            zq_step,
    output logic            zq_swap,
    output logic            zq_strobe,
    output logic            zq_en,
    output logic [5:0]      zq_pu_code,
    output logic [5:0]      zq_pd_code,

    input  logic            ck_div,
    input  logic            pd_up,
    output logic            pd_swap,
    output logic            pd_strobe,
    input  logic            dd_high,
    output logic            dd_swap,
    output logic            dd_strobe,
    output logic            dd_tap_sel,
    output logic [8:0]      dll_code,
    output logic [5:0]      rck_duty,
    output logic [4:0]      balance,

    input  logic [8:0][7:0] rx_byte,
    output logic [8:0][2:0] phase,
    output logic [8:0][3:0] trim,
    output logic            ck_en,
    output logic            deser_rst_n,
    output logic            known_pattern,

    output logic [6:0]      sel_hi,
    output logic [6:0]      sel_lo,
    output logic [6:0]      sel_ref,
    output logic            dfe_enable,
    output logic            dbi_active,

    output logic            clock_active,
    output logic            zq_done,
    output logic            zq_fail,
    output logic            lock,
    output logic            lock_fail,
    output logic            duty_fail,
    output logic            train_done,
    output logic            train_fail,
    output logic            align_done,
    output logic            align_fail,
    output logic            read_ready,
    output logic [8:0]      pin_fail
);

    localparam int PINS = 9;
    localparam int DBI_PIN = 8;

    // Release resets on each clock
    logic [1:0] core_reset_sync;
    logic [1:0] tx_reset_sync;
    logic       core_rst_n;
    logic       tx_rst_n;

    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n)
            core_reset_sync <= 2'b00;
        else
            core_reset_sync <= {core_reset_sync[0], 1'b1};

    always_ff @(posedge clk_tx or negedge rst_n)
        if (!rst_n)
            tx_reset_sync <= 2'b00;
        else
            tx_reset_sync <= {tx_reset_sync[0], 1'b1};

    assign core_rst_n = core_reset_sync[1];
    assign tx_rst_n = tx_reset_sync[1];

    // Registers
    logic [6:0]  vref_code;
    logic [5:0]  h1_code;
    logic        dbi_enable;
    logic [7:0][4:0] trim_span;
    logic [7:0][9:0] phase_delay;
    logic [15:0][9:0] trim_delay;
    logic [15:0] zq_interval;

    regs registers (
        .clk(clk_core),
        .rst_n(core_rst_n),
        .write(reg_write),
        .address(reg_address),
        .write_data(reg_write_data),
        .read_data(reg_read_data),
        .vref_code(vref_code),
        .h1_code(h1_code),
        .sel_ref(sel_ref),
        .dbi_enable(dbi_enable),
        .trim_span(trim_span),
        .phase_delay(phase_delay),
        .trim_delay(trim_delay),
        .zq_interval(zq_interval),
        .sel_hi(sel_hi),
        .sel_lo(sel_lo),
        .dfe_enable(dfe_enable)
    );

    // Sequencer
    logic [PINS-1:0][31:0] rx_word;
    logic [PINS-1:0]       rx_word_valid;
    logic [PINS-1:0][4:0]  slip_gray;
    logic                  rx_reset;
    logic                  training;

    sequencer #(.PINS(PINS)) control (
        .clk(clk_core),
        .rst_n(core_rst_n),
        .burst_active(burst_active),
        .zq_interval(zq_interval),
        .trim_span(trim_span),
        .phase_delay(phase_delay),
        .trim_delay(trim_delay),
        .zq_decision(zq_decision),
        .zq_step(zq_step),
        .zq_swap(zq_swap),
        .zq_strobe(zq_strobe),
        .zq_en(zq_en),
        .zq_pu_code(zq_pu_code),
        .zq_pd_code(zq_pd_code),
        .pu_code(pu_code),
        .pd_code(pd_code),
        .ck_div(ck_div),
        .pd_up(pd_up),
        .pd_swap(pd_swap),
        .pd_strobe(pd_strobe),
        .dd_high(dd_high),
        .dd_swap(dd_swap),
        .dd_strobe(dd_strobe),
        .dd_tap_sel(dd_tap_sel),
        .dll_code(dll_code),
        .rck_duty(rck_duty),
        .balance(balance),
        .word(rx_word),
        .word_valid(rx_word_valid),
        .phase(phase),
        .trim(trim),
        .ck_en(ck_en),
        .rx_reset(rx_reset),
        .slip_gray(slip_gray),
        .known_pattern(known_pattern),
        .training(training),
        .clock_active(clock_active),
        .zq_done(zq_done),
        .zq_fail(zq_fail),
        .lock(lock),
        .lock_fail(lock_fail),
        .duty_fail(duty_fail),
        .train_done(train_done),
        .train_fail(train_fail),
        .align_done(align_done),
        .align_fail(align_fail),
        .read_ready(read_ready),
        .pin_fail(pin_fail)
    );

    // DBI-DC stays off while training
    assign dbi_active = dbi_enable && !training;

    // Transmit words, PRBS with each pin's own offset or DBI-coded data
    logic [7:0][31:0]      coded_data;
    logic [31:0]           dbi_n;
    logic [PINS-1:0][31:0] prbs_word;
    logic [PINS-1:0][31:0] tx_word;

    dbi_dc encoder (
        .enable(dbi_active),
        .data_in(tx_data),
        .data_out(coded_data),
        .dbi_n(dbi_n)
    );

    genvar pin;
    generate
        for (pin = 0; pin < PINS; pin++) begin : transmit
            prbs7 generator (
                .clk(clk_core),
                .rst_n(core_rst_n),
                .load(!tx_prbs),
                .seed(7'(7'h7f ^ (7'(pin) * 7'd13))),
                .advance(tx_prbs),
                .pattern(prbs_word[pin]),
                .check_clear(1'b1),
                .check_valid(1'b0),
                .check_word(32'd0),
                .errors(),
                .compared(),
                .long_run(),
                .pass()
            );

            if (pin == DBI_PIN)
                assign tx_word[pin] = tx_prbs ? prbs_word[pin] : dbi_n;
            else
                assign tx_word[pin] = tx_prbs ? prbs_word[pin] : coded_data[pin];
        end
    endgenerate

    tx_gearbox transmit_gearbox (
        .clk_core(clk_core),
        .core_rst_n(core_rst_n),
        .core_word(tx_word),
        .clk_tx(clk_tx),
        .tx_rst_n(tx_rst_n),
        .tx_byte(tx_byte)
    );

    // Receive words, one gearbox and FIFO a pin
    assign deser_rst_n = core_rst_n && !rx_reset;

    generate
        for (pin = 0; pin < PINS; pin++) begin : receive
            rx_gearbox gearbox (
                .clk_rx(clk_rx[pin]),
                .rx_rst_n(deser_rst_n),
                .rx_byte(rx_byte[pin]),
                .slip_gray(slip_gray[pin]),
                .clk_core(clk_core),
                .core_rst_n(core_rst_n),
                .flush(rx_reset),
                .word(rx_word[pin]),
                .word_valid(rx_word_valid[pin])
            );
        end
    endgenerate

    // Undo DBI on read data
    generate
        for (pin = 0; pin < 8; pin++) begin : decode
            assign rx_data[pin] = rx_word[pin] ^ (dbi_active ? ~rx_word[DBI_PIN] : 32'd0);
        end
    endgenerate

    assign rx_valid = &rx_word_valid;

endmodule
