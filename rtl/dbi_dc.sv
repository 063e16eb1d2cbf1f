// DBI-DC encoder

module dbi_dc (
    input  logic            enable,
    input  logic [7:0][31:0] data_in,
    output logic [7:0][31:0] data_out,
    output logic [31:0]     dbi_n
);

    genvar beat;
    generate
        for (beat = 0; beat < 32; beat++) begin : beats
            logic [7:0] lanes;
            logic [3:0] zeros;

            for (genvar lane = 0; lane < 8; lane++) begin : gather
                assign lanes[lane] = data_in[lane][beat];
                assign data_out[lane][beat] = data_in[lane][beat] ^ ~dbi_n[beat];
            end

            // Invert a beat with more than four zeros, marked by DBI low
            assign zeros = 4'(8 - $countones(lanes));
            assign dbi_n[beat] = !(enable && zeros > 4'd4);
        end
    endgenerate

endmodule
