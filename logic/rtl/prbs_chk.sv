module prbs_chk #(
    parameter int WIDTH = 16,
    parameter int COUNT_BITS = $clog2(WIDTH + 1)
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  enable,
    input  logic                  prbs31,
    input  logic [WIDTH-1:0]      word,
    input  logic                  count,
    output logic                  locked,
    output logic [WIDTH-1:0]      predicted_ahead,
    output logic                  predicted_ahead_before,
    output logic [COUNT_BITS-1:0] last_errors,
    output logic [15:0]           error_total,
    output logic [15:0]           bit_total
);

    localparam int FLUSH_WORDS = 4;
    localparam int LOAD_WORDS  = (31 + WIDTH - 1) / WIDTH;
    localparam int LOCK_BITS   = 254;
    localparam int LOCK_WORDS  = (LOCK_BITS + WIDTH - 1) / WIDTH;
    localparam int LAST_BITS   = LOCK_BITS - (LOCK_WORDS - 1) * WIDTH;

    // ones in 254 bits: two whole PRBS7 periods, or a wide window for PRBS31
    localparam int PRBS7_ONES     = 128;
    localparam int PRBS31_ONES_LO = 104;
    localparam int PRBS31_ONES_HI = 150;

    localparam logic [WIDTH-1:0] LAST_MASK = {{(WIDTH - LAST_BITS){1'b0}}, {LAST_BITS{1'b1}}};

    typedef enum logic [2:0] {IDLE, FLUSH, LOAD, COMPARE, DECIDE, LOCKED} state_t;

    state_t             state;
    state_t             acting;
    logic [30:0]        history;
    logic [WIDTH-1:0]   predicted;
    logic               prbs31_word;
    logic               advancing;
    logic               loading;
    logic [30:0]        history_advanced;
    logic [30:0]        history_loaded;
    logic [WIDTH-1:0]   predicted_held;
    logic [3*WIDTH-1:0] predicted_advanced;
    logic [WIDTH-1:0]   predicted_loaded;
    logic [30:0]        history_next;
    logic [WIDTH-1:0]   predicted_next;
    logic               loaded_zero;
    logic [5:0]         words;
    logic [5:0]         words_next;
    logic               last_word;
    logic [WIDTH-1:0]   density_bits;
    logic [WIDTH-1:0]   word_ones;
    logic [WIDTH-1:0]   word_errors;
    logic [WIDTH-1:0]   last_ones;
    logic [WIDTH-1:0]   closing_ones_ahead;
    logic [WIDTH-1:0]   closing_ones_next;
    logic [WIDTH-1:0]   closing_ones;
    logic [3:0]         sixteens;
    logic [14:0]        ones_rest;
    logic [WIDTH+14:0]  ones_sum;
    logic               window_fits;
    logic               errors_found;
    logic               enabled;
    logic               counted;
    logic [WIDTH-1:0]   errors_held;
    logic [14:0]        error_rest;
    logic [WIDTH+14:0]  error_sum;
    logic [14:0]        error_rest_next;
    logic [16:0]        bit_sum;

    // counts from ones_count are thermometer codes, and so is a rest of up to 15
    function automatic logic [WIDTH+14:0] rest_plus(input logic [14:0] rest, input logic [WIDTH-1:0] ones);
        logic [15:0]    rest_from_zero;
        logic [WIDTH:0] ones_from_zero;
        rest_from_zero = {rest, 1'b1};
        ones_from_zero = {ones, 1'b1};
        rest_plus = '0;
        for (int i = 0; i <= 15; i++)
            for (int j = 0; j <= WIDTH; j++)
                if (i + j > 0)
                    rest_plus[i+j-1] = rest_plus[i+j-1] | (rest_from_zero[i] & ones_from_zero[j]);
    endfunction

    function automatic logic [3:0] rest_binary(input logic [14:0] rest);
        rest_binary = '0;
        for (int k = 0; k < 15; k++)
            if (rest[k])
                rest_binary = 4'(k + 1);
    endfunction

    function automatic logic [COUNT_BITS-1:0] binary(input logic [WIDTH-1:0] at_least);
        binary = '0;
        for (int k = 0; k < WIDTH; k++)
            if (at_least[k])
                binary = COUNT_BITS'(k + 1);
    endfunction

    // a thermometer code at or above a bound
    function automatic logic reaches(input logic [WIDTH+14:0] code, input int bound);
        if (bound <= 0)
            return 1'b1;
        if (bound > WIDTH + 15)
            return 1'b0;
        return code[bound-1];
    endfunction

    // The word after a window is loaded or followed as locked says, so the state waits a word for the
    // window's density.
    always_comb
        if (state != DECIDE)
            acting = state;
        else if (locked)
            acting = LOCKED;
        else
            acting = LOAD;

    // history after this word: the same, the prediction moved in, or the received word while loading
    assign advancing = enable && (acting == COMPARE || acting == LOCKED);
    assign loading   = enable && acting == LOAD;

    assign history_advanced = 31'({predicted, history} >> WIDTH);
    assign history_loaded   = 31'({word, history} >> WIDTH);

    // The next word's prediction is stepped from each candidate history and registered, so the
    // polynomial is taken a word ahead and the rest of the checker follows prbs31 a word later. The
    // running history is stepped three words as well, which gives the level count the prediction two
    // words on from a register.
    /* verilator lint_off PINCONNECTEMPTY */
    prbs_step #(.WIDTH(WIDTH)) step_held (
        .history(history), .prbs31(prbs31), .word(predicted_held), .next_history()
    );
    prbs_step #(.WIDTH(3 * WIDTH)) step_advanced (
        .history(history_advanced), .prbs31(prbs31), .word(predicted_advanced), .next_history()
    );
    prbs_step #(.WIDTH(WIDTH)) step_loaded (
        .history(history_loaded), .prbs31(prbs31), .word(predicted_loaded), .next_history()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // and-or selects behind the steps, which synthesis would move ahead of them as multiplexers
    assign history_next = {31{advancing}} & history_advanced | {31{loading}} & history_loaded
                        | {31{!advancing && !loading}} & history;
    assign predicted_next = {WIDTH{advancing}} & predicted_advanced[WIDTH-1:0]
                          | {WIDTH{loading}} & predicted_loaded
                          | {WIDTH{!advancing && !loading}} & predicted_held;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history                <= '0;
            predicted              <= '0;
            prbs31_word            <= 1'b0;
            predicted_ahead        <= '0;
            predicted_ahead_before <= 1'b0;
        end else begin
            history                <= history_next;
            predicted              <= predicted_next;
            prbs31_word            <= prbs31;
            predicted_ahead        <= predicted_advanced[2*WIDTH +: WIDTH];
            predicted_ahead_before <= predicted_advanced[2*WIDTH-1];
        end

    // load from the received stream
    assign loaded_zero = prbs31_word ? history_loaded == '0 : history_loaded[30:24] == '0;

    // compare and density
    assign density_bits = last_word ? word & LAST_MASK : word;

    ones_count #(.WIDTH(WIDTH)) error_count (.bits(word ^ predicted), .at_least(word_errors));
    ones_count #(.WIDTH(WIDTH)) density_count (.bits(density_bits), .at_least(word_ones));

    assign errors_found = word_errors[0];

    // The window's ones are kept as sixteens and a thermometer code of the rest, and each word's ones
    // are added a word late, so neither the sum nor the bounds wait for a carry chain.
    assign ones_sum = rest_plus(ones_rest, last_ones);

    // A window locks only if its last word has no errors, so that word equals its prediction. Its
    // ones are counted from the prediction two words on, which the three compared words before it
    // keep exact, and carried two words in registers.
    ones_count #(.WIDTH(WIDTH)) closing_count (
        .bits(predicted_ahead & LAST_MASK), .at_least(closing_ones_ahead)
    );

    function automatic logic fits(input logic [3:0] sixteens_so_far, input logic [WIDTH+14:0] rest_so_far,
                                  input int more, input logic prbs31_now);
        fits = 1'b0;
        for (int h = 0; h < 16; h++)
            if (sixteens_so_far == 4'(h))
                if (prbs31_now)
                    fits = reaches(rest_so_far, PRBS31_ONES_LO - 16 * h - more)
                        && !reaches(rest_so_far, PRBS31_ONES_HI + 1 - 16 * h - more);
                else
                    fits = reaches(rest_so_far, PRBS7_ONES - 16 * h - more)
                        && !reaches(rest_so_far, PRBS7_ONES + 1 - 16 * h - more);
    endfunction

    always_comb begin
        logic [WIDTH:0] exactly;
        exactly     = {closing_ones, 1'b1} & ~{1'b0, closing_ones};
        window_fits = 1'b0;
        for (int k = 0; k <= WIDTH; k++)
            window_fits = window_fits || exactly[k] && fits(sixteens, ones_sum, k, prbs31_word);
    end

    // word counter, with its last compare word held in a register
    always_comb begin
        words_next = words;
        if (enable)
            case (acting)
                IDLE:
                    words_next = '0;
                FLUSH:
                    words_next = words == 6'(FLUSH_WORDS - 1) ? '0 : words + 6'd1;
                LOAD:
                    words_next = words == 6'(LOAD_WORDS - 1) ? '0 : words + 6'd1;
                COMPARE:
                    words_next = errors_found || last_word ? '0 : words + 6'd1;
                default:
                    ;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state             <= IDLE;
            locked            <= 1'b0;
            words             <= '0;
            last_word         <= 1'b0;
            closing_ones_next <= '0;
            closing_ones      <= '0;
            last_ones         <= '0;
            sixteens          <= '0;
            ones_rest         <= '0;
        end else begin
            words             <= words_next;
            last_word         <= words_next == 6'(LOCK_WORDS - 1);
            closing_ones_next <= closing_ones_ahead;
            closing_ones      <= closing_ones_next;
            // The transmitter changes polynomial on a word the checker cannot see, so a change of mode
            // drops the lock and the checker loads again.
            if (!enable || prbs31 != prbs31_word) begin
                state  <= IDLE;
                locked <= 1'b0;
            end else
                case (acting)
                    IDLE:
                        state <= FLUSH;

                    FLUSH:
                        if (words == 6'(FLUSH_WORDS - 1))
                            state <= LOAD;

                    LOAD: begin
                        state <= LOAD;
                        if (words == 6'(LOAD_WORDS - 1)) begin
                            last_ones <= '0;
                            sixteens  <= '0;
                            ones_rest <= '0;
                            if (!loaded_zero)
                                state <= COMPARE;
                        end
                    end

                    COMPARE: begin
                        last_ones <= word_ones;
                        if (ones_sum[15]) begin
                            sixteens  <= sixteens + 4'd1;
                            ones_rest <= 15'(ones_sum >> 16);
                        end else
                            ones_rest <= ones_sum[14:0];
                        locked <= window_fits && !errors_found && last_word;
                        if (errors_found)
                            state <= LOAD;
                        else if (last_word)
                            state <= DECIDE;
                    end

                    LOCKED:
                        state <= LOCKED;

                    default:
                        state <= IDLE;
                endcase
        end

    // The totals for ERRORS and BITS follow the words a word late, so the error count leaves a
    // register. The low four bits of the error total are kept again as a thermometer code, which takes
    // the count without a carry chain, and saturation holds both at all ones.
    assign error_sum       = rest_plus(error_rest, errors_held);
    assign error_rest_next = error_sum[15] && error_total[15:4] == '1 ? '1
                           : error_sum[15] ? 15'(error_sum >> 16) : error_sum[14:0];
    assign bit_sum         = 17'(bit_total) + 17'(WIDTH);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_errors <= '0;
            errors_held <= '0;
            enabled     <= 1'b0;
            counted     <= 1'b0;
            error_total <= '0;
            error_rest  <= '0;
            bit_total   <= '0;
        end else begin
            last_errors <= binary(word_errors);
            errors_held <= word_errors;
            enabled     <= enable;
            counted     <= locked && count;
            if (!enabled) begin
                error_total <= '0;
                error_rest  <= '0;
                bit_total   <= '0;
            end else if (counted) begin
                error_rest <= error_rest_next;
                if (!error_sum[15])
                    error_total[3:0] <= rest_binary(error_rest_next);
                else if (error_total[15:4] == '1)
                    error_total[3:0] <= 4'hF;
                else
                    error_total <= {error_total[15:4] + 12'd1, rest_binary(error_rest_next)};
                bit_total <= bit_sum[16] ? 16'hFFFF : bit_sum[15:0];
            end
        end

endmodule
