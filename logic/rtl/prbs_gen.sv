module prbs_gen #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             prbs31,
    output logic [WIDTH-1:0] word
);

    logic [30:0] history;
    logic [30:0] next_history;
    logic        stuck;

    prbs_step #(.WIDTH(WIDTH)) step (
        .history(history), .prbs31(prbs31), .word(word), .next_history(next_history)
    );

    // a switch to PRBS7 inside a run of PRBS31 zeros would leave the short register at zero
    assign stuck = prbs31 ? history == '0 : history[30:24] == '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            history <= '1;
        else if (stuck)
            history <= '1;
        else
            history <= next_history;

endmodule
