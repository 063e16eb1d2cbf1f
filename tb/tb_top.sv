// Logic testbench top with the read-data plant

`timescale 1ps/1ps

module tb_top;

    localparam logic [31:0] KNOWN_WORD = 32'h4D2E_87F1;

    // Bench controls, driven from Python
    logic       rst_n = 1'b0;
    logic       rck_present = 1'b1;
    integer     ck_div_half_ps = 4000;
    logic [8:0] good = '0;
    logic [8:0] stuck_low = '0;
    logic [8:0] stuck_high = '0;
    logic       burst_active = 1'b0;
    logic       tx_prbs = 1'b0;
    logic [7:0][31:0] tx_data = '0;
    logic       reg_write = 1'b0;
    logic [5:0] reg_address = 6'd0;
    logic [15:0] reg_write_data = 16'd0;
    logic       zq_decision = 1'b0;
    logic       pd_up = 1'b0;
    logic       dd_high = 1'b0;
    integer     flip_per_256 = 64;
    logic       force_known = 1'b0;

    // clk_tx at 250 MHz and clk_core at a quarter of it, rising together
    logic   clk_tx = 1'b0;
    logic   clk_core = 1'b0;
    integer toggles = 0;

    always begin
        #2000;
        clk_tx = ~clk_tx;
        toggles = toggles + 1;
        if (toggles % 4 == 1)
            clk_core = ~clk_core;
    end

    // Divided read clock, ck_in over 8
    logic ck_div = 1'b0;

    always begin
        if (rck_present) begin
            #(ck_div_half_ps);
            ck_div = ~ck_div;
        end else begin
            @(rck_present);
        end
    end

    // DUT
    logic [8:0]       clk_rx = '0;
    logic [8:0][7:0]  rx_byte;
    logic [8:0][2:0]  phase;
    logic [8:0][3:0]  trim;
    logic             ck_en;
    logic             deser_rst_n;
    logic             known_pattern;
    logic [15:0]      reg_read_data;
    logic [7:0][31:0] rx_data;
    logic             rx_valid;
    logic [8:0][7:0]  tx_byte;
    logic [5:0]       pu_code, pd_code, zq_pu_code, zq_pd_code;
    logic             zq_step, zq_swap, zq_strobe, zq_en;
    logic             pd_swap, pd_strobe, dd_swap, dd_strobe, dd_tap_sel;
    logic [8:0]       dll_code;
    logic [5:0]       rck_duty;
    logic [4:0]       balance;
    logic [6:0]       sel_hi, sel_lo, sel_ref;
    logic             dfe_enable, dbi_active;
    logic             clock_active, zq_done, zq_fail, lock, lock_fail, duty_fail;
    logic             train_done, train_fail, align_done, align_fail, read_ready;
    logic [8:0]       pin_fail;

    nervelane_ctrl dut (.*);

    // Per-pin word clock and deserialiser output
    genvar pin;
    generate
        for (pin = 0; pin < 9; pin++) begin : pins
            logic [6:0]  lfsr = 7'h7f;
            logic [4:0]  known_position = 5'd0;
            logic [7:0]  stage0 = 8'd0;
            logic [7:0]  stage1 = 8'd0;
            logic        first_cycle = 1'b1;
            integer      jump;

            assign rx_byte[pin] = stage1;

            // The word clock runs only with the read clock, the clock enable and the reset released
            always begin
                if (rck_present && ck_en && deser_rst_n) begin
                    if (first_cycle) begin
                        // A short first cycle after each release, as a phase change can make
                        #(700 + 31 * pin);
                        clk_rx[pin] = 1'b1;
                        #600;
                        clk_rx[pin] = 1'b0;
                        #700;
                        first_cycle = 1'b0;
                    end else begin
                        #2000;
                        clk_rx[pin] = 1'b1;
                        #2000;
                        clk_rx[pin] = 1'b0;
                    end
                end else begin
                    first_cycle = 1'b1;
                    @(rck_present or ck_en or deser_rst_n);
                end
            end

            // Restart the bit stream at an arbitrary bit after each reset
            always @(negedge deser_rst_n) begin
                jump = $urandom % 127;
                for (int i = 0; i < jump; i++)
                    lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
                known_position = 5'($urandom % 32);
            end

            function automatic logic [7:0] next_byte();
                logic [7:0] value;
                for (int i = 0; i < 8; i++) begin
                    // The known word keeps its bit timing while PRBS is sent
                    if (known_pattern || force_known) begin
                        value[i] = KNOWN_WORD[known_position];
                    end else begin
                        value[i] = lfsr[6] ^ lfsr[5];
                        lfsr = {lfsr[5:0], value[i]};
                    end
                    known_position = known_position + 5'd1;
                    if (!good[pin] && ($urandom % 256) < flip_per_256)
                        value[i] = ~value[i];
                end
                if (stuck_low[pin])
                    value = 8'h00;
                if (stuck_high[pin])
                    value = 8'hff;
                return value;
            endfunction

            // Two words of deserialiser latency, kept through a reset
            always @(posedge clk_rx[pin]) begin
                stage0 <= next_byte();
                stage1 <= stage0;
            end
        end
    endgenerate

endmodule
