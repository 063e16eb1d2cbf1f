// ZQ search against a decision table

`timescale 1ns / 1ps

module zq_search;

    localparam real PERIOD = 16.0;
    localparam int CYCLE_LIMIT = 4096;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic decision = 1'b0;
    logic step, swap, strobe, busy, done, fail;
    logic [5:0] pu_code, pd_code;

    // raw decisions, index swap * 64 + code
    logic pullup_table [0:127];
    logic pulldown_table [0:127];
    logic have_pulldown;
    string pullup_file, pulldown_file;
    int comparisons = 0;
    int cycles = 0;

    zq_cal engine (
        .clk(clk), .rst_n(rst_n), .start(start), .decision(decision),
        .step(step), .swap(swap), .strobe(strobe), .pu_code(pu_code), .pd_code(pd_code),
        .busy(busy), .done(done), .fail(fail)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Load the tables
    initial begin
        if (!$value$plusargs("pullup=%s", pullup_file)) begin
            $fatal(1, "zq_search: no +pullup= table given");
        end
        $readmemb(pullup_file, pullup_table);
        have_pulldown = $value$plusargs("pulldown=%s", pulldown_file);
        if (have_pulldown)
            $readmemb(pulldown_file, pulldown_table);
    end

    // Answer each strobe from the table
    always @(posedge strobe) begin
        logic answer;
        int index;
        index = swap * 64 + (step ? pd_code : pu_code);
        if (step && !have_pulldown) begin
            $display("zq_search: pullup_done pu_code=%0d", pu_code);
            $finish;
        end
        answer = step ? pulldown_table[index] : pullup_table[index];

        // Stop on an entry the bench has not simulated, so that it can add the code and run again
        if (answer !== 1'b0 && answer !== 1'b1) begin
            $display("zq_search: missing step=%0d swap=%0d code=%0d", step, swap, step ? pd_code : pu_code);
            $finish;
        end

        // The comparator's latch settles well before the engine samples.
        #(2 * PERIOD) decision = answer;
        comparisons = comparisons + 1;
        $display("zq_search: comparison %0d step=%0d swap=%0d pu_code=%0d pd_code=%0d decision=%0d",
                 comparisons, step, swap, pu_code, pd_code, answer);
    end

    // Reset, start and wait for done
    initial begin
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        while (!done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles = cycles + 1;
        end
        @(posedge clk);
        $display("zq_search: result done=%0d fail=%0d pu_code=%0d pd_code=%0d comparisons=%0d cycles=%0d",
                 done, fail, pu_code, pd_code, comparisons, cycles);
        $finish;
    end

endmodule
