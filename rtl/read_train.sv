// Read training and word alignment

module read_train #(
    parameter int PINS = 9,
    parameter logic [31:0] KNOWN_WORD = 32'h4D2E_87F1
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic                 abort,
    input  logic [7:0][4:0]      trim_span,
    input  logic [7:0][9:0]      phase_delay,
    input  logic [15:0][9:0]     trim_delay,
    input  logic [PINS-1:0][31:0] word,
    input  logic [PINS-1:0]      word_valid,
    output logic [PINS-1:0][2:0] phase,
    output logic [PINS-1:0][3:0] trim,
    output logic                 ck_en,
    output logic                 rx_reset,
    output logic [PINS-1:0][4:0] slip_gray,
    output logic                 known_pattern,
    output logic                 busy,
    output logic                 train_done,
    output logic                 train_fail,
    output logic                 align_done,
    output logic                 align_fail,
    output logic [PINS-1:0]      pin_fail
);

    localparam logic [2:0] SAFE_PHASE = 3'd4;
    localparam logic [3:0] SAFE_TRIM = 4'd8;

    // Bits of the previous setting reach the checker up to about 80 ns after
    // release (deserialiser, reset synchroniser, gearbox word and slip window,
    // FIFO synchroniser). Counting starts 176 ns after release to keep them out.
    localparam logic [3:0] PIPELINE_WAIT = 4'd10;
    localparam logic [2:0] WORDS_PER_CHECK = 3'd5;
    localparam logic [5:0] CHECK_TIMEOUT = 6'd40;
    localparam logic [5:0] SLIP_LIMIT = 6'd63;
    localparam logic [1:0] MATCHES_TO_ALIGN = 2'd2;
    localparam logic [10:0] PERIOD_PS = 11'd1000;
    localparam logic [1:0] PROBE_ROUNDS = 2'd2;
    localparam logic [7:0] CANDIDATES = 8'd128;

    typedef enum logic [3:0] {
        IDLE, CHANGE, SETTLE, CHECK, RECORD, CLOSE_WINDOWS, CENTRE, APPLY, APPLY_SETTLE, ALIGN, FINISH,
        PROBE_SEARCH, PROBE_RECORD
    } state_t;

    state_t     state;
    logic [3:0] change_step;
    logic [3:0] wait_count;
    logic [5:0] timer;
    logic [7:0] setting;
    logic [7:0] setting_count;
    logic [2:0] sweep_phase;
    logic [3:0] sweep_trim;

    // Per-pin checkers and window trackers
    logic [PINS-1:0]      check_clear;
    logic [PINS-1:0]      check_valid;
    logic [PINS-1:0]      check_pass;
    logic [PINS-1:0][2:0] words_seen;
    logic [PINS-1:0]      initial_run;
    logic [PINS-1:0][7:0] initial_length;
    logic [PINS-1:0]      in_run;
    logic [PINS-1:0][7:0] run_length;
    logic [PINS-1:0][7:0] best_length;
    logic [PINS-1:0][2:0] target_phase;
    logic [PINS-1:0][3:0] target_trim;
    logic [PINS-1:0][1:0] match_count;
    logic [PINS-1:0][5:0] slips;
    logic [PINS-1:0][3:0] slip_wait;
    logic [PINS-1:0]      aligned;
    logic [PINS-1:0]      check_words_done;
    logic [7:0]           span_total;

    // Window edges as clock instants in ps, each bracketed by a failing and a passing setting
    logic [9:0]           sweep_instant;
    logic [9:0]           previous_instant;
    logic [9:0]           first_instant;
    logic [9:0]           last_instant;
    logic [PINS-1:0][9:0] rise_low;
    logic [PINS-1:0][9:0] rise_high;
    logic [PINS-1:0][9:0] fall_low;
    logic [PINS-1:0][9:0] fall_high;
    logic [PINS-1:0][9:0] run_rise_low;
    logic [PINS-1:0][9:0] run_rise_high;
    logic [PINS-1:0][9:0] initial_fall_low;
    logic [PINS-1:0][9:0] initial_fall_high;
    logic [PINS-1:0]      best_open;

    // Search over every phase and trim code
    logic [7:0]           candidate;
    logic                 candidate_valid;
    logic [6:0]           candidate_setting;
    logic [9:0]           candidate_instant;
    logic                 probing;
    logic                 probe_falling;
    logic [1:0]           probe_round;
    logic [PINS-1:0]      probe_found;
    logic [PINS-1:0][9:0] probe_instant;
    logic [PINS-1:0][11:0] nearest_distance;
    logic [PINS-1:0][11:0] centre_offset;
    logic [PINS-1:0]      nearer;
    logic [PINS-1:0][11:0] distance;

    // Settings in one sweep, every phase over its own span
    always_comb begin
        span_total = 8'd0;
        for (int q = 0; q < 8; q++)
            span_total = span_total + {3'd0, trim_span[q]};
    end

    // Instant of a setting, folded into one clock period
    function automatic logic [9:0] instant(input logic [9:0] phase_ps, input logic [9:0] trim_ps);
        logic [10:0] sum;
        sum = {1'b0, phase_ps} + {1'b0, trim_ps};
        return (sum >= PERIOD_PS) ? 10'(sum - PERIOD_PS) : sum[9:0];
    endfunction

    // Time from origin forward to value, modulo one clock period
    function automatic logic [9:0] later(input logic [9:0] value, input logic [9:0] origin);
        return (value >= origin) ? value - origin : 10'(PERIOD_PS + value - origin);
    endfunction

    assign sweep_instant = instant(phase_delay[sweep_phase], trim_delay[sweep_trim]);
    assign first_instant = instant(phase_delay[0], trim_delay[0]);
    assign last_instant = instant(phase_delay[7], trim_delay[4'(trim_span[7] - 5'd1)]);

    // Distance of each candidate from a pin's target, in quarter ps around the clock period.
    // The target is the middle of one edge's bracket while probing, else the window centre.
    always_comb begin
        for (int p = 0; p < PINS; p++) begin
            logic [9:0]  origin;
            logic [9:0]  width;
            logic [9:0]  offset;
            logic [11:0] target;
            logic [12:0] difference;
            logic [11:0] magnitude;
            origin = (state == PROBE_SEARCH && probe_falling) ? fall_low[p] : rise_low[p];
            width = later(probe_falling ? fall_high[p] : rise_high[p], origin);
            offset = later(candidate_instant, origin);
            target = (state == CENTRE) ? centre_offset[p] : {1'b0, width, 1'b0};
            difference = {1'b0, offset, 2'b00} - {1'b0, target};
            magnitude = ($signed(difference) < 0) ? 12'(-difference) : 12'(difference);
            distance[p] = (magnitude > 12'd2000) ? 12'd4000 - magnitude : magnitude;
            nearer[p] = candidate_valid && !pin_fail[p] && distance[p] < nearest_distance[p]
                     && (state == CENTRE || (offset != 10'd0 && offset < width));
        end
    end

    genvar pin;
    generate
        for (pin = 0; pin < PINS; pin++) begin : checkers
            prbs7 check (
                .clk(clk),
                .rst_n(rst_n),
                .load(1'b0),
                .seed(7'd0),
                .advance(1'b0),
                .pattern(),
                .check_clear(check_clear[pin]),
                .check_valid(check_valid[pin]),
                .check_word(word[pin]),
                .errors(),
                .compared(),
                .long_run(),
                .pass(check_pass[pin])
            );
        end
    endgenerate

    always_comb begin
        for (int p = 0; p < PINS; p++) begin
            check_clear[p] = (state == SETTLE);
            check_valid[p] = (state == CHECK) && word_valid[p] && (words_seen[p] != WORDS_PER_CHECK);
            check_words_done[p] = (words_seen[p] == WORDS_PER_CHECK);
        end
    end

    assign busy = (state != IDLE) && (state != FINISH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            change_step <= 4'd0;
            wait_count <= 4'd0;
            timer <= 6'd0;
            setting <= 8'd0;
            setting_count <= 8'd64;
            sweep_phase <= 3'd0;
            sweep_trim <= 4'd0;
            phase <= {PINS{SAFE_PHASE}};
            trim <= {PINS{SAFE_TRIM}};
            ck_en <= 1'b1;
            rx_reset <= 1'b0;
            slip_gray <= '0;
            known_pattern <= 1'b0;
            train_done <= 1'b0;
            train_fail <= 1'b0;
            align_done <= 1'b0;
            align_fail <= 1'b0;
            pin_fail <= '0;
            words_seen <= '0;
            initial_run <= '0;
            initial_length <= '0;
            in_run <= '0;
            run_length <= '0;
            best_length <= '0;
            target_phase <= '0;
            target_trim <= '0;
            match_count <= '0;
            slips <= '0;
            slip_wait <= '0;
            aligned <= '0;
            previous_instant <= '0;
            rise_low <= '0;
            rise_high <= '0;
            fall_low <= '0;
            fall_high <= '0;
            run_rise_low <= '0;
            run_rise_high <= '0;
            initial_fall_low <= '0;
            initial_fall_high <= '0;
            best_open <= '0;
            candidate <= 8'd0;
            candidate_valid <= 1'b0;
            candidate_setting <= 7'd0;
            candidate_instant <= 10'd0;
            probing <= 1'b0;
            probe_falling <= 1'b0;
            probe_round <= 2'd0;
            probe_found <= '0;
            probe_instant <= '0;
            nearest_distance <= '0;
            centre_offset <= '0;
        end else if (abort) begin
            // Drop a sweep that lost its read clock and leave the receive path running
            state <= IDLE;
            ck_en <= 1'b1;
            rx_reset <= 1'b0;
            known_pattern <= 1'b0;
            train_done <= 1'b0;
            align_done <= 1'b0;
            probing <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISH: begin
                    if (start) begin
                        setting <= 8'd0;
                        setting_count <= span_total;
                        sweep_phase <= 3'd0;
                        sweep_trim <= 4'd0;
                        previous_instant <= last_instant;
                        train_done <= 1'b0;
                        train_fail <= 1'b0;
                        align_done <= 1'b0;
                        align_fail <= 1'b0;
                        pin_fail <= '0;
                        initial_run <= {PINS{1'b1}};
                        initial_length <= '0;
                        in_run <= '0;
                        best_length <= '0;
                        best_open <= '0;
                        probing <= 1'b0;
                        known_pattern <= 1'b0;
                        change_step <= 4'd0;
                        state <= CHANGE;
                    end
                end

                // Gate the clocks, reset the deserialisers and FIFOs, move, release
                CHANGE, APPLY: begin
                    change_step <= change_step + 4'd1;
                    case (change_step)
                        4'd0: ck_en <= 1'b0;
                        4'd2: rx_reset <= 1'b1;
                        4'd3: begin
                            for (int p = 0; p < PINS; p++) begin
                                if (state == APPLY) begin
                                    phase[p] <= target_phase[p];
                                    trim[p] <= target_trim[p];
                                end else if (!probing) begin
                                    phase[p] <= sweep_phase;
                                    trim[p] <= sweep_trim;
                                end else if (probe_found[p]) begin
                                    phase[p] <= target_phase[p];
                                    trim[p] <= target_trim[p];
                                end
                            end
                        end
                        4'd5: ck_en <= 1'b1;
                        4'd6: begin
                            rx_reset <= 1'b0;
                            wait_count <= 4'd0;
                            if (state == APPLY)
                                state <= APPLY_SETTLE;
                            else
                                state <= SETTLE;
                        end
                        default: ;
                    endcase
                end

                SETTLE: begin
                    wait_count <= wait_count + 4'd1;
                    if (wait_count == PIPELINE_WAIT) begin
                        words_seen <= '0;
                        timer <= 6'd0;
                        state <= CHECK;
                    end
                end

                CHECK: begin
                    timer <= timer + 6'd1;
                    for (int p = 0; p < PINS; p++)
                        if (check_valid[p])
                            words_seen[p] <= words_seen[p] + 3'd1;
                    if (((&check_words_done) || timer == CHECK_TIMEOUT) && probing)
                        state <= PROBE_RECORD;
                    else if ((&check_words_done) || timer == CHECK_TIMEOUT)
                        state <= RECORD;
                end

                // Track the widest passing run of each pin and the instants around it
                RECORD: begin
                    for (int p = 0; p < PINS; p++) begin
                        if (check_pass[p]) begin
                            if (initial_run[p]) begin
                                initial_length[p] <= initial_length[p] + 8'd1;
                                initial_fall_low[p] <= sweep_instant;
                            end
                            if (!in_run[p]) begin
                                in_run[p] <= 1'b1;
                                run_length[p] <= 8'd1;
                                run_rise_low[p] <= previous_instant;
                                run_rise_high[p] <= sweep_instant;
                                if (best_length[p] == 8'd0) begin
                                    best_length[p] <= 8'd1;
                                    best_open[p] <= 1'b1;
                                    rise_low[p] <= previous_instant;
                                    rise_high[p] <= sweep_instant;
                                    fall_low[p] <= sweep_instant;
                                end
                            end else begin
                                run_length[p] <= run_length[p] + 8'd1;
                                if (run_length[p] + 8'd1 > best_length[p]) begin
                                    best_length[p] <= run_length[p] + 8'd1;
                                    best_open[p] <= 1'b1;
                                    rise_low[p] <= run_rise_low[p];
                                    rise_high[p] <= run_rise_high[p];
                                    fall_low[p] <= sweep_instant;
                                end
                            end
                        end else begin
                            if (initial_run[p])
                                initial_fall_high[p] <= sweep_instant;
                            if (best_open[p])
                                fall_high[p] <= sweep_instant;
                            best_open[p] <= 1'b0;
                            in_run[p] <= 1'b0;
                            initial_run[p] <= 1'b0;
                        end
                    end

                    previous_instant <= sweep_instant;
                    change_step <= 4'd0;
                    if (setting == setting_count - 8'd1) begin
                        state <= CLOSE_WINDOWS;
                    end else begin
                        setting <= setting + 8'd1;
                        if (sweep_trim == 4'(trim_span[sweep_phase] - 5'd1)) begin
                            sweep_trim <= 4'd0;
                            sweep_phase <= sweep_phase + 3'd1;
                        end else begin
                            sweep_trim <= sweep_trim + 4'd1;
                        end
                        state <= CHANGE;
                    end
                end

                // Join a run that wraps from the last setting to the first
                CLOSE_WINDOWS: begin
                    for (int p = 0; p < PINS; p++) begin
                        if (initial_length[p] == setting_count || best_length[p] == 8'd0) begin
                            pin_fail[p] <= 1'b1;
                        end else if (in_run[p] && initial_length[p] != 8'd0
                                     && run_length[p] + initial_length[p] > best_length[p]) begin
                            best_length[p] <= run_length[p] + initial_length[p];
                            rise_low[p] <= run_rise_low[p];
                            rise_high[p] <= run_rise_high[p];
                            fall_low[p] <= initial_fall_low[p];
                            fall_high[p] <= initial_fall_high[p];
                        end else if (best_open[p]) begin
                            fall_high[p] <= first_instant;
                        end
                    end
                    probe_round <= 2'd0;
                    probe_falling <= 1'b0;
                    probe_found <= '0;
                    nearest_distance <= {PINS{12'hfff}};
                    candidate <= 8'd0;
                    candidate_valid <= 1'b0;
                    state <= PROBE_SEARCH;
                end

                // Find, for each pin, the setting nearest the middle of one edge's bracket
                PROBE_SEARCH: begin
                    candidate_valid <= (candidate != CANDIDATES);
                    candidate_setting <= candidate[6:0];
                    candidate_instant <= instant(phase_delay[candidate[6:4]], trim_delay[candidate[3:0]]);
                    if (candidate != CANDIDATES)
                        candidate <= candidate + 8'd1;
                    for (int p = 0; p < PINS; p++) begin
                        if (nearer[p]) begin
                            probe_found[p] <= 1'b1;
                            target_phase[p] <= candidate_setting[6:4];
                            target_trim[p] <= candidate_setting[3:0];
                            probe_instant[p] <= candidate_instant;
                            nearest_distance[p] <= distance[p];
                        end
                    end
                    if (candidate == CANDIDATES && candidate_valid) begin
                        probing <= 1'b1;
                        change_step <= 4'd0;
                        state <= CHANGE;
                    end
                end

                // Narrow the bracket to the probe's side of the edge
                PROBE_RECORD: begin
                    for (int p = 0; p < PINS; p++) begin
                        if (probe_found[p]) begin
                            if (!probe_falling && check_pass[p])
                                rise_high[p] <= probe_instant[p];
                            else if (!probe_falling)
                                rise_low[p] <= probe_instant[p];
                            else if (check_pass[p])
                                fall_low[p] <= probe_instant[p];
                            else
                                fall_high[p] <= probe_instant[p];
                        end
                    end
                    probing <= 1'b0;
                    probe_found <= '0;
                    nearest_distance <= {PINS{12'hfff}};
                    candidate <= 8'd0;
                    candidate_valid <= 1'b0;
                    probe_falling <= !probe_falling;
                    if (probe_falling)
                        probe_round <= probe_round + 2'd1;
                    if (probe_falling && probe_round == PROBE_ROUNDS - 2'd1)
                        state <= CENTRE;
                    else
                        state <= PROBE_SEARCH;
                end

                // Pick the setting nearest the middle of the two edges, in quarter ps
                CENTRE: begin
                    candidate_valid <= (candidate != CANDIDATES);
                    candidate_setting <= candidate[6:0];
                    candidate_instant <= instant(phase_delay[candidate[6:4]], trim_delay[candidate[3:0]]);
                    if (candidate != CANDIDATES)
                        candidate <= candidate + 8'd1;
                    for (int p = 0; p < PINS; p++) begin
                        if (candidate == 8'd0)
                            centre_offset[p] <= {2'b0, later(rise_high[p], rise_low[p])}
                                              + {2'b0, later(fall_low[p], rise_low[p])}
                                              + ((fall_high[p] == rise_low[p]) ? 12'(PERIOD_PS)
                                                 : {2'b0, later(fall_high[p], rise_low[p])});
                        if (nearer[p]) begin
                            nearest_distance[p] <= distance[p];
                            target_phase[p] <= candidate_setting[6:4];
                            target_trim[p] <= candidate_setting[3:0];
                        end
                    end
                    if (candidate == CANDIDATES && candidate_valid) begin
                        for (int p = 0; p < PINS; p++) begin
                            if (pin_fail[p]) begin
                                target_phase[p] <= SAFE_PHASE;
                                target_trim[p] <= SAFE_TRIM;
                            end
                        end
                        train_fail <= |pin_fail;
                        known_pattern <= 1'b1;
                        change_step <= 4'd0;
                        state <= APPLY;
                    end
                end

                APPLY_SETTLE: begin
                    wait_count <= wait_count + 4'd1;
                    if (wait_count == PIPELINE_WAIT) begin
                        train_done <= 1'b1;
                        match_count <= '0;
                        slips <= '0;
                        slip_wait <= '0;
                        aligned <= pin_fail;
                        state <= ALIGN;
                    end
                end

                // Slip each pin a bit at a time until the known word repeats
                ALIGN: begin
                    for (int p = 0; p < PINS; p++) begin
                        if (!aligned[p]) begin
                            if (slip_wait[p] != 4'd0) begin
                                slip_wait[p] <= slip_wait[p] - 4'd1;
                            end else if (word_valid[p]) begin
                                if (word[p] == KNOWN_WORD) begin
                                    match_count[p] <= match_count[p] + 2'd1;
                                    if (match_count[p] == MATCHES_TO_ALIGN - 2'd1)
                                        aligned[p] <= 1'b1;
                                end else if (slips[p] == SLIP_LIMIT) begin
                                    aligned[p] <= 1'b1;
                                    pin_fail[p] <= 1'b1;
                                    align_fail <= 1'b1;
                                end else begin
                                    match_count[p] <= 2'd0;
                                    slips[p] <= slips[p] + 6'd1;
                                    slip_gray[p] <= (5'(slips[p]) + 5'd1) ^ ((5'(slips[p]) + 5'd1) >> 1);
                                    slip_wait[p] <= PIPELINE_WAIT;
                                end
                            end
                        end
                    end
                    if (&aligned) begin
                        known_pattern <= 1'b0;
                        align_done <= 1'b1;
                        state <= FINISH;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
