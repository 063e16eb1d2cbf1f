// Lane register block

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [5:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    output logic [6:0]  vref_code,
    output logic [5:0]  h1_code,
    output logic [6:0]  sel_ref,
    output logic        dbi_enable,
    output logic [7:0][4:0] trim_span,
    output logic [7:0][9:0] phase_delay,
    output logic [15:0][9:0] trim_delay,
    output logic [15:0] zq_interval,
    output logic [6:0]  sel_hi,
    output logic [6:0]  sel_lo,
    output logic        dfe_enable
);

    `include "regs_defaults.svh"

    localparam logic [4:0] TRIM_SPAN_DEFAULT = 5'd8;
    localparam logic [15:0] ZQ_INTERVAL_DEFAULT = 16'd64;
    localparam int PHASE_STEP_DEFAULT_PS = 125;
    localparam int TRIM_STEP_DEFAULT_PS = 16;
    localparam logic [9:0] DELAY_TOP_PS = 10'd999;

    localparam logic [5:0] ADDRESS_VREF = 6'd0;
    localparam logic [5:0] ADDRESS_H1 = 6'd1;
    localparam logic [5:0] ADDRESS_SEL_REF = 6'd2;
    localparam logic [5:0] ADDRESS_DBI = 6'd3;
    localparam logic [5:0] ADDRESS_TRIM_SPAN = 6'd4;
    localparam logic [5:0] ADDRESS_ZQ_INTERVAL = 6'd5;

    // Tables by block: 8 to 15 phase spans, 16 to 23 phase delays, 32 to 47 trim delays
    logic [7:0] threshold_high;
    logic [4:0] span_written;
    logic [9:0] delay_written;
    logic       phase_span_address;
    logic       phase_delay_address;
    logic       trim_delay_address;
    logic [4:0] span_read;
    logic [9:0] phase_delay_read;
    logic [9:0] trim_delay_read;

    assign phase_span_address = (address[5:3] == 3'b001);
    assign phase_delay_address = (address[5:3] == 3'b010);
    assign trim_delay_address = (address[5:4] == 2'b10);

    // Hold a span between 1 and 16 codes
    assign span_written = (write_data[4:0] == 5'd0) ? 5'd1
                        : (write_data[4:0] > 5'd16) ? 5'd16 : write_data[4:0];

    // Hold a delay inside one clock period
    assign delay_written = (write_data > 16'(DELAY_TOP_PS)) ? DELAY_TOP_PS : write_data[9:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vref_code <= 7'(VREF_CODE);
            h1_code <= 6'(H1_CODE);
            sel_ref <= 7'(SEL_REF_CODE);
            dbi_enable <= 1'(DBI_DC);
            trim_span <= {8{TRIM_SPAN_DEFAULT}};
            zq_interval <= ZQ_INTERVAL_DEFAULT;
            for (int p = 0; p < 8; p++)
                phase_delay[p] <= 10'(p * PHASE_STEP_DEFAULT_PS);
            for (int t = 0; t < 16; t++)
                trim_delay[t] <= 10'(t * TRIM_STEP_DEFAULT_PS);
        end else if (write) begin
            case (address)
                ADDRESS_VREF: vref_code <= write_data[6:0];
                ADDRESS_H1: h1_code <= write_data[5:0];
                ADDRESS_SEL_REF: sel_ref <= write_data[6:0];
                ADDRESS_DBI: dbi_enable <= write_data[0];
                ADDRESS_TRIM_SPAN: trim_span <= {8{span_written}};
                ADDRESS_ZQ_INTERVAL: zq_interval <= write_data;
                default: begin
                    if (phase_span_address)
                        trim_span[address[2:0]] <= span_written;
                    if (phase_delay_address)
                        phase_delay[address[2:0]] <= delay_written;
                    if (trim_delay_address)
                        trim_delay[address[3:0]] <= delay_written;
                end
            endcase
        end
    end

    assign span_read = trim_span[address[2:0]];
    assign phase_delay_read = phase_delay[address[2:0]];
    assign trim_delay_read = trim_delay[address[3:0]];

    always_comb begin
        case (address)
            ADDRESS_VREF: read_data = {9'd0, vref_code};
            ADDRESS_H1: read_data = {10'd0, h1_code};
            ADDRESS_SEL_REF: read_data = {9'd0, sel_ref};
            ADDRESS_DBI: read_data = {15'd0, dbi_enable};
            ADDRESS_TRIM_SPAN: read_data = {11'd0, span_read};
            ADDRESS_ZQ_INTERVAL: read_data = zq_interval;
            default: begin
                if (phase_span_address)
                    read_data = {11'd0, span_read};
                else if (phase_delay_address)
                    read_data = {6'd0, phase_delay_read};
                else if (trim_delay_address)
                    read_data = {6'd0, trim_delay_read};
                else
                    read_data = 16'd0;
            end
        endcase
    end

    // Clamp the DFE thresholds to the ladder
    assign threshold_high = {1'b0, vref_code} + {2'b0, h1_code};
    assign sel_hi = threshold_high[7] ? 7'd127 : threshold_high[6:0];
    assign sel_lo = (vref_code > {1'b0, h1_code}) ? vref_code - {1'b0, h1_code} : 7'd0;
    assign dfe_enable = (h1_code != 6'd0);

endmodule
