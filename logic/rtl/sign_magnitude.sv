module sign_magnitude #(
    parameter int WIDTH = 6
) (
    input  logic signed [WIDTH-1:0] value,
    output logic        [WIDTH-1:0] code
);

    localparam int MAGNITUDE = WIDTH - 1;

    // the most negative two's complement value has no code; the loops never reach it
    assign code = value[WIDTH-1] ? {1'b1, MAGNITUDE'(-value)} : {1'b0, MAGNITUDE'(value)};

endmodule
