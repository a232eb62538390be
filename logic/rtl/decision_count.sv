module decision_count #(
    parameter int WIDTH = 16,
    parameter int COUNT_BITS = $clog2(WIDTH + 1)
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  strobe,
    input  logic [1:0]            mode,
    input  logic [1:0]            pattern,
    input  logic                  whole,
    input  logic [15:0]           words,
    input  logic [WIDTH-1:0]      raw_word,
    input  logic [WIDTH-1:0]      aligned_word,
    input  logic [WIDTH-1:0]      predicted,
    input  logic                  predicted_before,
    input  logic [COUNT_BITS-1:0] word_errors,
    output logic                  acknowledge,
    output logic                  check_word,
    output logic [19:0]           pair_ones,
    output logic [5:0]            level_ones,
    output logic [15:0]           check_errors
);

    localparam logic [1:0] MODE_OFFSET = 2'd0;
    localparam logic [1:0] MODE_LEVEL  = 2'd1;
    localparam logic [1:0] MODE_CHECK  = 2'd2;

    // bits [2m+1:2m] name the slicer pair that rx_des4to16 puts in word bits 4j + m
    localparam logic [7:0] PAIR_OF_BIT = {2'd1, 2'd0, 2'd3, 2'd2};

    // a level takes 16 samples, or with whole 32, every one of its pattern in a PRBS7 period
    localparam int SAMPLES      = 16;
    localparam int OFFSET_WORDS = 4 * SAMPLES / WIDTH;

    typedef enum logic [1:0] {IDLE, FLUSH, COUNT} state_t;

    state_t             state;
    logic [1:0]         active_mode;
    logic [1:0]         active_pattern;
    logic [15:0]        words_left;
    logic [5:0]         remaining;
    logic               flush_left;
    logic [5:0]         remaining_after;
    logic [WIDTH-1:0]   wanted;
    logic [WIDTH-1:0]   preceding;
    logic [WIDTH-1:0]   match;
    logic [WIDTH-1:0]   taken;
    logic [4:0]         taken_ones;
    logic [4:0]         taken_count;
    logic [19:0]        pair_sum;
    logic [16:0]        error_sum;
    logic               last_word;
    logic               finishing;

    // per pair: the bits 4j + m whose m the deserializer fills from that pair, straight from the slice
    always_comb
        for (int k = 0; k < 4; k++) begin
            pair_sum[5*k +: 5] = pair_ones[5*k +: 5];
            for (int m = 0; m < 4; m++)
                if (PAIR_OF_BIT[2*m +: 2] == 2'(k))
                    for (int j = 0; j < WIDTH / 4; j++)
                        pair_sum[5*k +: 5] = pair_sum[5*k +: 5] + 5'(raw_word[4*j + m]);
        end

    // per level: the first wanted bits whose predicted previous bit and bit match the pattern
    assign preceding = {predicted[WIDTH-2:0], predicted_before};

    // the samples still wanted in this word as a thermometer code, so taking one is a shift and the
    // chain stays shallow
    always_comb
        for (int j = 0; j < WIDTH; j++)
            wanted[j] = 6'(j) < remaining;

    function automatic logic [WIDTH-1:0] take(input logic [WIDTH-1:0] candidates, input logic [WIDTH-1:0] left);
        logic [WIDTH-1:0] chosen;
        chosen = '0;
        for (int j = 0; j < WIDTH; j++)
            if (candidates[j] && left[0]) begin
                chosen[j] = 1'b1;
                left      = left >> 1;
            end
        return chosen;
    endfunction

    assign match = ~((preceding ^ {WIDTH{active_pattern[1]}}) | (predicted ^ {WIDTH{active_pattern[0]}}));
    assign taken = take(match, wanted);

    ones_count #(.WIDTH(WIDTH), .COUNT_BITS(5)) level_count (.bits(aligned_word & taken), .count(taken_ones));
    ones_count #(.WIDTH(WIDTH), .COUNT_BITS(5)) sample_count (.bits(taken), .count(taken_count));

    assign remaining_after = remaining - 6'(taken_count);

    // check
    assign error_sum = 17'(check_errors) + 17'(word_errors);

    assign last_word   = words_left <= 16'd1;
    assign finishing   = active_mode == MODE_LEVEL ? remaining_after == '0 : last_word;
    assign acknowledge = state == COUNT && finishing;
    assign check_word  = state == COUNT && active_mode == MODE_CHECK && words_left != '0;

    // the slice's pipeline from a code pin to rx_word is under three words and the request takes at
    // least two to cross, so raw bits, which come from the falling-edge capture, are counted from the
    // first word; the aligned window is retimed one word later and spans two words, so two are dropped
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            active_mode    <= MODE_OFFSET;
            active_pattern <= '0;
            words_left     <= '0;
            remaining      <= '0;
            flush_left     <= 1'b0;
            pair_ones      <= '0;
            level_ones     <= '0;
            check_errors   <= '0;
        end else begin
            case (state)
                IDLE:
                    if (strobe) begin
                        active_mode    <= mode;
                        active_pattern <= pattern;
                        words_left     <= mode == MODE_OFFSET ? 16'(OFFSET_WORDS) : words;
                        remaining      <= whole ? 6'(2 * SAMPLES) : 6'(SAMPLES);
                        pair_ones      <= '0;
                        level_ones     <= '0;
                        check_errors   <= '0;
                        flush_left     <= 1'b1;
                        if (mode == MODE_OFFSET)
                            state <= COUNT;
                        else
                            state <= FLUSH;
                    end

                FLUSH:
                    if (flush_left)
                        flush_left <= 1'b0;
                    else
                        state <= COUNT;

                COUNT: begin
                    if (words_left != '0)
                        words_left <= words_left - 16'd1;
                    case (active_mode)
                        MODE_OFFSET:
                            pair_ones <= pair_sum;
                        MODE_LEVEL: begin
                            remaining  <= remaining_after;
                            level_ones <= level_ones + 6'(taken_ones);
                        end
                        default:
                            if (words_left != '0)
                                check_errors <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
                    endcase
                    if (finishing)
                        state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
