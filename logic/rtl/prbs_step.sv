module prbs_step #(
    parameter int WIDTH = 16
) (
    input  logic [30:0]      history,
    input  logic             prbs31,
    output logic [WIDTH-1:0] word,
    output logic [30:0]      next_history
);

    // history[k] is bit n - 31 + k of the sequence, so history[30] is the newest
    logic [30+WIDTH:0] bits;

    always_comb begin
        bits = {{WIDTH{1'b0}}, history};
        for (int i = 0; i < WIDTH; i++)
            bits[31+i] = prbs31 ? bits[3+i] ^ bits[i] : bits[25+i] ^ bits[24+i];
    end

    assign word         = bits[31 +: WIDTH];
    assign next_history = bits[WIDTH +: 31];

endmodule
