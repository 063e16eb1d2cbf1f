// Read-clock activity detector

module clock_activity #(
    parameter int WINDOW_CYCLES = 256,
    parameter int EXPECTED_COUNT = 128,
    parameter int TOLERANCE = 1,
    parameter int GOOD_WINDOWS = 4,
    parameter int STOP_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic ck_div,
    output logic active,
    output logic stopped
);

    // Count ck_div in its own domain, which stops with the read clock
    logic [1:0] div_reset_sync;
    logic [9:0] div_count;
    logic [7:0] div_gray;

    always_ff @(posedge ck_div or negedge rst_n) begin
        if (!rst_n)
            div_reset_sync <= 2'b00;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    // Publish the count in units of four ck_div cycles, so that the Gray code
    // changes at most once in two clk cycles and survives the synchroniser.
    always_ff @(posedge ck_div or negedge div_reset_sync[1]) begin
        if (!div_reset_sync[1]) begin
            div_count <= 10'd0;
            div_gray <= 8'd0;
        end else begin
            div_count <= div_count + 10'd1;
            div_gray <= div_count[9:2] ^ (div_count[9:2] >> 1);
        end
    end

    logic [7:0] gray_sync [2];
    logic [7:0] count_now;
    logic [7:0] count_start;
    logic [7:0] window_count;
    logic [7:0] last_gray;
    logic [8:0] window_timer;
    logic [3:0] idle_cycles;
    logic [2:0] good_windows;
    logic       in_tolerance;

    function automatic logic [7:0] count_binary(input logic [7:0] gray);
        logic [7:0] value;
        value[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    assign count_now = count_binary(gray_sync[1]);

    assign window_count = count_now - count_start;
    assign in_tolerance = (window_count >= 8'(EXPECTED_COUNT - TOLERANCE))
                       && (window_count <= 8'(EXPECTED_COUNT + TOLERANCE));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_sync[0] <= 8'd0;
            gray_sync[1] <= 8'd0;
            count_start <= 8'd0;
            last_gray <= 8'd0;
            window_timer <= 9'd0;
            idle_cycles <= 4'd0;
            good_windows <= 3'd0;
            active <= 1'b0;
            stopped <= 1'b1;
        end else begin
            gray_sync[0] <= div_gray;
            gray_sync[1] <= gray_sync[0];
            last_gray <= gray_sync[1];

            // Flag a stopped clock within a few cycles
            if (gray_sync[1] != last_gray) begin
                idle_cycles <= 4'd0;
                stopped <= 1'b0;
            end else if (idle_cycles != 4'(STOP_CYCLES)) begin
                idle_cycles <= idle_cycles + 4'd1;
            end else begin
                stopped <= 1'b1;
                active <= 1'b0;
                good_windows <= 3'd0;
            end

            // Judge each window against 1 GHz
            if (window_timer == 9'(WINDOW_CYCLES - 1)) begin
                window_timer <= 9'd0;
                count_start <= count_now;
                if (in_tolerance && !stopped) begin
                    if (good_windows != 3'(GOOD_WINDOWS))
                        good_windows <= good_windows + 3'd1;
                    if (good_windows >= 3'(GOOD_WINDOWS - 1))
                        active <= 1'b1;
                end else begin
                    good_windows <= 3'd0;
                    active <= 1'b0;
                end
            end else begin
                window_timer <= window_timer + 9'd1;
            end
        end
    end

endmodule
