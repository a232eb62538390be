module ones_count #(
    parameter int WIDTH = 16
) (
    input  logic [WIDTH-1:0] bits,
    output logic [WIDTH-1:0] at_least
);

    // at_least[k] is set when more than k of the bits are ones. The count stays in this thermometer
    // code because sorting and adding in it needs only AND and OR gates, while a binary count is
    // mapped onto the kit's slow adder cells.
    localparam int GROUPS = (WIDTH + 3) / 4;
    localparam int LEVELS = $clog2(GROUPS);

    // four bits sorted, so bit k - 1 says at least k are ones
    function automatic logic [3:0] sorted(input logic [3:0] group);
        logic low_any;
        logic low_both;
        logic high_any;
        logic high_both;
        logic across;
        logic full_pair;
        low_any   = group[0] | group[1];
        low_both  = group[0] & group[1];
        high_any  = group[2] | group[3];
        high_both = group[2] & group[3];
        across    = low_any & high_any;
        full_pair = low_both | high_both;
        return {low_both & high_both, across & full_pair, across | full_pair, low_any | high_any};
    endfunction

    function automatic logic [WIDTH-1:0] sum(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b);
        logic [WIDTH:0] a_from_zero;
        logic [WIDTH:0] b_from_zero;
        a_from_zero = {a, 1'b1};
        b_from_zero = {b, 1'b1};
        sum = '0;
        for (int k = 1; k <= WIDTH; k++)
            for (int i = 0; i <= k; i++)
                sum[k-1] = sum[k-1] | (a_from_zero[i] & b_from_zero[k-i]);
    endfunction

    logic [4*GROUPS-1:0] padded;
    logic [WIDTH-1:0]    group_count [GROUPS];
    logic [WIDTH-1:0]    partial [GROUPS];

    assign padded = (4*GROUPS)'(bits);

    // sorted groups of four, merged over doubling spans
    for (genvar g = 0; g < GROUPS; g++) begin : group
        assign group_count[g] = WIDTH'(sorted(padded[4*g +: 4]));
    end

    always_comb begin
        for (int g = 0; g < GROUPS; g++)
            partial[g] = group_count[g];
        for (int level = 0; level < LEVELS; level++)
            for (int g = 0; g < GROUPS; g++)
                if (g % (2 << level) == 0 && g + (1 << level) < GROUPS)
                    partial[g] = sum(partial[g], partial[g+(1<<level)]);
    end

    assign at_least = partial[0];

endmodule
