// Receive gearbox and word FIFO

module rx_gearbox (
    input  logic        clk_rx,
    input  logic        rx_rst_n,
    input  logic [7:0]  rx_byte,
    input  logic [4:0]  slip_gray,
    input  logic        clk_core,
    input  logic        core_rst_n,
    input  logic        flush,
    output logic [31:0] word,
    output logic        word_valid
);

    // Reset the clk_rx side asynchronously and release it on clk_rx, because
    // clk_rx stops while the deserialiser is held in reset.
    logic [1:0] reset_sync;
    logic       rx_ready_n;

    always_ff @(posedge clk_rx or negedge rx_rst_n) begin
        if (!rx_rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rx_ready_n = reset_sync[1];

    // Bring the slip count across as Gray code, one step at a time
    logic [4:0] slip_sync [2];
    logic [4:0] slip;

    always_ff @(posedge clk_rx or negedge rx_ready_n) begin
        if (!rx_ready_n) begin
            slip_sync[0] <= 5'd0;
            slip_sync[1] <= 5'd0;
        end else begin
            slip_sync[0] <= slip_gray;
            slip_sync[1] <= slip_sync[0];
        end
    end

    function automatic logic [4:0] slip_binary(input logic [4:0] gray);
        logic [4:0] value;
        value[4] = gray[4];
        for (int i = 3; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    assign slip = slip_binary(slip_sync[1]);

    // Assemble words, first byte in the low bits
    logic [1:0]  byte_count;
    logic [23:0] gathered;
    logic [31:0] previous;
    logic [31:0] assembled;
    logic [63:0] window;
    logic        write_enable;
    logic [31:0] write_word;

    assign assembled = {rx_byte, gathered};
    assign window = {assembled, previous};

    always_ff @(posedge clk_rx or negedge rx_ready_n) begin
        if (!rx_ready_n) begin
            byte_count <= 2'd0;
            gathered <= 24'd0;
            previous <= 32'd0;
            write_enable <= 1'b0;
            write_word <= 32'd0;
        end else begin
            byte_count <= byte_count + 2'd1;
            gathered <= {rx_byte, gathered[23:8]};
            write_enable <= (byte_count == 2'd3);
            if (byte_count == 2'd3) begin
                previous <= assembled;
                write_word <= window[slip +: 32];
            end
        end
    end

    // Asynchronous FIFO, four words, Gray pointers
    logic [31:0] storage [4];
    logic [2:0]  write_pointer;
    logic [2:0]  write_gray;
    logic [2:0]  read_pointer;
    logic [2:0]  read_gray;
    logic [2:0]  read_gray_sync [2];
    logic [2:0]  write_gray_sync [2];
    logic [2:0]  read_seen;
    logic        full;

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] from_gray(input logic [2:0] value);
        return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
    endfunction

    assign read_seen = from_gray(read_gray_sync[1]);
    assign full = (write_pointer[1:0] == read_seen[1:0]) && (write_pointer[2] != read_seen[2]);

    always_ff @(posedge clk_rx or negedge rx_ready_n) begin
        if (!rx_ready_n) begin
            write_pointer <= 3'd0;
            write_gray <= 3'd0;
            read_gray_sync[0] <= 3'd0;
            read_gray_sync[1] <= 3'd0;
        end else begin
            read_gray_sync[0] <= read_gray;
            read_gray_sync[1] <= read_gray_sync[0];
            if (write_enable && !full) begin
                write_pointer <= write_pointer + 3'd1;
                write_gray <= to_gray(write_pointer + 3'd1);
            end
        end
    end

    always_ff @(posedge clk_rx) begin
        if (write_enable && !full && rx_ready_n)
            storage[write_pointer[1:0]] <= write_word;
    end

    // Read side, emptied whenever data arrive
    logic [2:0] write_seen_gray;
    logic       empty;

    assign write_seen_gray = write_gray_sync[1];
    assign empty = (write_seen_gray == read_gray);

    always_ff @(posedge clk_core or negedge core_rst_n) begin
        if (!core_rst_n) begin
            write_gray_sync[0] <= 3'd0;
            write_gray_sync[1] <= 3'd0;
            read_pointer <= 3'd0;
            read_gray <= 3'd0;
            word <= 32'd0;
            word_valid <= 1'b0;
        end else if (flush) begin
            write_gray_sync[0] <= 3'd0;
            write_gray_sync[1] <= 3'd0;
            read_pointer <= 3'd0;
            read_gray <= 3'd0;
            word_valid <= 1'b0;
        end else begin
            write_gray_sync[0] <= write_gray;
            write_gray_sync[1] <= write_gray_sync[0];
            word_valid <= !empty;
            if (!empty) begin
                word <= storage[read_pointer[1:0]];
                read_pointer <= read_pointer + 3'd1;
                read_gray <= to_gray(read_pointer + 3'd1);
            end
        end
    end

endmodule
