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
    input  logic [WIDTH-1:0]      rx_word,
    input  logic [WIDTH-1:0]      aligned_word,
    input  logic [WIDTH-1:0]      predicted_ahead,
    input  logic                  predicted_ahead_before,
    input  logic [COUNT_BITS-1:0] last_errors,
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
    localparam int PAIR_BITS    = WIDTH / 4;
    localparam int GROUPS       = WIDTH / 4;

    typedef enum logic [1:0] {IDLE, FLUSH, COUNT} state_t;

    state_t               state;
    logic [1:0]           active_mode;
    logic [1:0]           active_pattern;
    logic                 active_whole;
    logic [15:0]          first_words;
    logic [15:0]          words_left;
    logic                 words_remain;
    logic                 last_word;
    logic                 flush_left;
    logic                 finishing;
    logic                 check_counting;
    logic                 check_finished;
    logic [19:0]          pair_sum;
    logic [WIDTH-1:0]     match_ahead;
    logic [WIDTH-1:0]     matches_before_ahead [GROUPS];
    logic [WIDTH-1:0]     match_total_ahead;
    logic [WIDTH-1:0]     match_next;
    logic [WIDTH-1:0]     matches_before_next [GROUPS];
    logic [WIDTH-1:0]     match_total_next;
    logic [4:0]           match_count_next;
    logic [2*SAMPLES-1:0] wanted_before;
    logic [2*SAMPLES-1:0] wanted_after;
    logic [WIDTH-1:0]     taken_next;
    logic [WIDTH-1:0]     taken;
    logic [WIDTH-1:0]     taken_ones;
    logic                 level_done;

    // counts from ones_count are thermometer codes
    function automatic logic [WIDTH:0] one_hot(input logic [WIDTH-1:0] at_least);
        return {at_least, 1'b1} & ~{1'b0, at_least};
    endfunction

    // a register plus a count, picked among sums formed from the register; the pick is and-or logic,
    // which synthesis does not fold back into one adder behind the count
    function automatic logic [5:0] plus(input logic [5:0] value, input logic [WIDTH:0] exactly);
        plus = '0;
        for (int k = 0; k <= WIDTH; k++)
            plus = plus | ({6{exactly[k]}} & (value + 6'(k)));
    endfunction

    // saturating total; the carry of the low five bits flips each upper bit whose lower upper bits
    // are all ones, so no carry chain follows the add
    function automatic logic [15:0] saturated_sum(input logic [15:0] total, input logic [COUNT_BITS-1:0] addend);
        logic [5:0]  low;
        logic [10:0] high;
        logic        ones_below;
        low        = 6'(total[4:0]) + 6'(addend);
        ones_below = 1'b1;
        for (int i = 0; i < 11; i++) begin
            high[i]    = total[5+i] ^ (low[5] && ones_below);
            ones_below = ones_below && total[5+i];
        end
        return low[5] && ones_below ? 16'hFFFF : {high, low[4:0]};
    endfunction

    // per pair: the bits 4j + m whose m the deserializer fills from that pair, straight from the slice.
    // The pair's count and its sum for every count are registered on the falling edge with the word,
    // so the half cycle before the rising edge only picks a sum.
    for (genvar k = 0; k < 4; k++) begin : pair
        logic [PAIR_BITS-1:0] bits;
        logic [PAIR_BITS-1:0] ones;
        logic [PAIR_BITS:0]   ones_fall;
        logic [4:0]           sums_fall [PAIR_BITS+1];
        logic [4:0]           sum;

        always_comb begin
            bits = '0;
            for (int m = 0; m < 4; m++)
                if (PAIR_OF_BIT[2*m +: 2] == 2'(k))
                    for (int j = 0; j < PAIR_BITS; j++)
                        bits[j] = rx_word[4*j + m];
        end

        ones_count #(.WIDTH(PAIR_BITS)) count (.bits(bits), .at_least(ones));

        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) begin
                ones_fall <= '0;
                for (int n = 0; n <= PAIR_BITS; n++)
                    sums_fall[n] <= '0;
            end else begin
                ones_fall <= {ones, 1'b1} & ~{1'b0, ones};
                for (int n = 0; n <= PAIR_BITS; n++)
                    sums_fall[n] <= pair_ones[5*k +: 5] + 5'(n);
            end

        always_comb begin
            sum = '0;
            for (int n = 0; n <= PAIR_BITS; n++)
                sum = sum | {5{ones_fall[n]}} & sums_fall[n];
        end

        assign pair_sum[5*k +: 5] = sum;
    end

    // per level: the first wanted bits whose predicted previous bit and bit match the pattern. The
    // matches come from the checker's prediction two words on and are registered a word ahead, and
    // the next word's taken bits are registered before it arrives. The prediction two words on is the
    // one the checker makes then as long as it stays locked, which it does through every level count.
    assign match_ahead = ~(({predicted_ahead[WIDTH-2:0], predicted_ahead_before} ^ {WIDTH{active_pattern[1]}})
                         | (predicted_ahead ^ {WIDTH{active_pattern[0]}}));

    // matches below each group of four, and in all
    assign matches_before_ahead[0] = '0;

    for (genvar g = 1; g < GROUPS; g++) begin : below
        logic [4*g-1:0] ones;
        ones_count #(.WIDTH(4 * g)) count (.bits(match_ahead[4*g-1:0]), .at_least(ones));
        assign matches_before_ahead[g] = WIDTH'(ones);
    end

    ones_count #(.WIDTH(WIDTH)) total_count (.bits(match_ahead), .at_least(match_total_ahead));

    always_comb begin
        match_count_next = '0;
        for (int k = 0; k < WIDTH; k++)
            if (match_total_next[k])
                match_count_next = 5'(k + 1);
    end

    // samples still wanted, as a thermometer code, so taking a word's matches is a shift; the register
    // holds what is left after the current word
    assign wanted_before = state == COUNT ? wanted_after : active_whole ? '1 : (2*SAMPLES)'({SAMPLES{1'b1}});
    assign level_done    = !wanted_after[0];

    // each group of four takes its first matches that are still wanted after the groups below it
    function automatic logic [3:0] take(input logic [3:0] candidates, input logic [3:0] left);
        logic [3:0] chosen;
        chosen = '0;
        for (int j = 0; j < 4; j++)
            if (candidates[j] && left[0]) begin
                chosen[j] = 1'b1;
                left      = left >> 1;
            end
        return chosen;
    endfunction

    for (genvar g = 0; g < GROUPS; g++) begin : share
        logic [3:0] left;

        always_comb
            for (int l = 0; l < 4; l++) begin
                left[l] = wanted_before[l];
                for (int p = 1; p < WIDTH; p++)
                    if (p <= 4 * g)
                        left[l] = left[l] && (!matches_before_next[g][p-1] || wanted_before[p+l]);
            end

        assign taken_next[4*g +: 4] = take(match_next[4*g +: 4], left);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            match_next       <= '0;
            match_total_next <= '0;
            wanted_after     <= '0;
            taken            <= '0;
            for (int g = 0; g < GROUPS; g++)
                matches_before_next[g] <= '0;
        end else begin
            match_next       <= match_ahead;
            match_total_next <= match_total_ahead;
            wanted_after     <= wanted_before >> match_count_next;
            taken            <= taken_next;
            for (int g = 0; g < GROUPS; g++)
                matches_before_next[g] <= matches_before_ahead[g];
        end

    ones_count #(.WIDTH(WIDTH)) level_count (.bits(aligned_word & taken), .at_least(taken_ones));

    // words left, with registered flags for none left and at most one left
    assign first_words = mode == MODE_OFFSET ? 16'(OFFSET_WORDS) : words;

    // The check adds the checker's error count of the word before, so it ends a word late.
    assign finishing   = active_mode == MODE_LEVEL ? level_done : last_word;
    assign acknowledge = state == COUNT && active_mode != MODE_CHECK && finishing || check_finished;
    assign check_word  = state == COUNT && active_mode == MODE_CHECK && words_remain;

    // The slice's pipeline from a code pin to rx_word is under three words and the request takes at
    // least two to cross, so raw bits, which come from the falling-edge capture, are counted from the
    // first word. The aligned word leaves its register with the window of the two words before it, so
    // two are dropped.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            active_mode    <= MODE_OFFSET;
            active_pattern <= '0;
            active_whole   <= 1'b0;
            words_left     <= '0;
            words_remain   <= 1'b0;
            last_word      <= 1'b0;
            flush_left     <= 1'b0;
            check_counting <= 1'b0;
            check_finished <= 1'b0;
            pair_ones      <= '0;
            level_ones     <= '0;
            check_errors   <= '0;
        end else begin
            check_counting <= check_word;
            check_finished <= state == COUNT && active_mode == MODE_CHECK && last_word;
            if (check_counting)
                check_errors <= saturated_sum(check_errors, last_errors);

            case (state)
                IDLE:
                    if (strobe) begin
                        active_mode    <= mode;
                        active_pattern <= pattern;
                        active_whole   <= whole;
                        words_left     <= first_words;
                        words_remain   <= first_words != '0;
                        last_word      <= first_words[15:1] == '0;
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
                    if (words_remain) begin
                        words_left   <= words_left - 16'd1;
                        words_remain <= !last_word;
                        last_word    <= words_left[15:2] == '0 && words_left[1:0] != 2'd3;
                    end
                    case (active_mode)
                        MODE_OFFSET:
                            pair_ones <= pair_sum;
                        MODE_LEVEL:
                            level_ones <= plus(level_ones, one_hot(taken_ones));
                        default:
                            ;
                    endcase
                    if (finishing)
                        state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
