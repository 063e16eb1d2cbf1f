// Transmit gearbox, 32 to 8 bits

module tx_gearbox (
    input  logic            clk_core,
    input  logic            core_rst_n,
    input  logic [8:0][31:0] core_word,
    input  logic            clk_tx,
    input  logic            tx_rst_n,
    output logic [8:0][7:0] tx_byte
);

    logic [8:0][31:0] held_word;
    logic            word_toggle;

    always_ff @(posedge clk_core or negedge core_rst_n) begin
        if (!core_rst_n) begin
            held_word <= '0;
            word_toggle <= 1'b0;
        end else begin
            held_word <= core_word;
            word_toggle <= ~word_toggle;
        end
    end

    // clk_tx is four times clk_core from the same source, so one retiming
    // register finds the word boundary without a synchroniser.
    logic       toggle_seen;
    logic [1:0] byte_index;
    logic       new_word;

    assign new_word = (toggle_seen != word_toggle);

    always_ff @(posedge clk_tx or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            toggle_seen <= 1'b0;
            byte_index <= 2'd0;
        end else begin
            toggle_seen <= word_toggle;
            byte_index <= new_word ? 2'd1 : byte_index + 2'd1;
        end
    end

    genvar pin;
    generate
        for (pin = 0; pin < 9; pin++) begin : pins
            logic [31:0] tx_word;

            always_ff @(posedge clk_tx or negedge tx_rst_n) begin
                if (!tx_rst_n) begin
                    tx_word <= 32'd0;
                    tx_byte[pin] <= 8'd0;
                end else if (new_word) begin
                    tx_word <= held_word[pin];
                    tx_byte[pin] <= held_word[pin][7:0];
                end else begin
                    tx_byte[pin] <= tx_word[8*byte_index +: 8];
                end
            end
        end
    endgenerate

endmodule
