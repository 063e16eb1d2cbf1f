// PRBS7 generator and checker

module prbs7 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [6:0]  seed,
    input  logic        advance,
    output logic [31:0] pattern,
    input  logic        check_clear,
    input  logic        check_valid,
    input  logic [31:0] check_word,
    output logic [7:0]  errors,
    output logic [7:0]  compared,
    output logic        long_run,
    output logic        pass
);

    localparam int REQUIRED_BITS = 127;
    localparam int LONGEST_ONES = 7;
    localparam int LONGEST_ZEROS = 6;

    logic [6:0] generator_state;
    logic [6:0] generator_next;
    logic [31:0] generator_word;

    // Expand 32 bits of x^7 + x^6 + 1, oldest bit in state bit 6
    function automatic logic [38:0] expand(input logic [6:0] start);
        logic [6:0]  state;
        logic [31:0] bits;
        state = start;
        for (int i = 0; i < 32; i++) begin
            bits[i] = state[6] ^ state[5];
            state = {state[5:0], bits[i]};
        end
        return {state, bits};
    endfunction

    assign {generator_next, generator_word} = expand(generator_state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            generator_state <= 7'h7f;
        else if (load)
            generator_state <= (seed == 7'd0) ? 7'h7f : seed;
        else if (advance)
            generator_state <= generator_next;
    end

    assign pattern = generator_word;

    // Self-synchronising check on the received bits
    logic [6:0] history;
    logic [2:0] seeded;
    logic       run_value;
    logic [3:0] run_length;

    function automatic logic [27:0] scan(input logic [6:0] start_history, input logic [2:0] start_seeded,
                                         input logic start_value, input logic [3:0] start_length,
                                         input logic [31:0] bits);
        logic [6:0] history_scan;
        logic [2:0] seeded_scan;
        logic       value;
        logic [3:0] length;
        logic [5:0] bit_errors;
        logic [5:0] bit_count;
        logic       too_long;
        history_scan = start_history;
        seeded_scan = start_seeded;
        value = start_value;
        length = start_length;
        bit_errors = 6'd0;
        bit_count = 6'd0;
        too_long = 1'b0;
        for (int i = 0; i < 32; i++) begin
            if (seeded_scan == 3'd7) begin
                bit_count = bit_count + 6'd1;
                if (bits[i] != (history_scan[6] ^ history_scan[5]))
                    bit_errors = bit_errors + 6'd1;
            end else begin
                seeded_scan = seeded_scan + 3'd1;
            end
            history_scan = {history_scan[5:0], bits[i]};

            if (bits[i] == value && length != 4'd0) begin
                if (length != 4'hf)
                    length = length + 4'd1;
            end else begin
                value = bits[i];
                length = 4'd1;
            end
            if (value ? (length > 4'(LONGEST_ONES)) : (length > 4'(LONGEST_ZEROS)))
                too_long = 1'b1;
        end
        return {history_scan, seeded_scan, value, length, bit_errors, bit_count, too_long};
    endfunction

    logic [31:0] scan_word;
    logic [6:0]  history_next;
    logic [2:0]  seeded_next;
    logic        run_value_next;
    logic [3:0]  run_length_next;
    logic [5:0]  word_errors;
    logic [5:0]  word_compared;
    logic        word_long_run;

    // Hold the scan input still between valid words, which keeps simulation fast
    assign scan_word = check_valid ? check_word : 32'd0;
    assign {history_next, seeded_next, run_value_next, run_length_next, word_errors, word_compared, word_long_run}
        = scan(history, seeded, run_value, run_length, scan_word);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'd0;
            seeded <= 3'd0;
            run_value <= 1'b0;
            run_length <= 4'd0;
            errors <= 8'd0;
            compared <= 8'd0;
            long_run <= 1'b0;
        end else if (check_clear) begin
            history <= 7'd0;
            seeded <= 3'd0;
            run_value <= 1'b0;
            run_length <= 4'd0;
            errors <= 8'd0;
            compared <= 8'd0;
            long_run <= 1'b0;
        end else if (check_valid) begin
            history <= history_next;
            seeded <= seeded_next;
            run_value <= run_value_next;
            run_length <= run_length_next;
            errors <= ({1'b0, errors} + {3'd0, word_errors} > 9'd255) ? 8'd255 : errors + {2'd0, word_errors};
            compared <= ({1'b0, compared} + {3'd0, word_compared} > 9'd255) ? 8'd255 : compared + {2'd0, word_compared};
            long_run <= long_run | word_long_run;
        end
    end

    assign pass = (compared >= 8'(REQUIRED_BITS)) && (errors == 8'd0) && !long_run;

endmodule
