module decision_count #(
    parameter int WIDTH = 16,
    parameter int COUNT_BITS = $clog2(WIDTH + 1)
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  strobe,
    input  logic [1:0]            mode,
    input  logic [1:0]            pattern,
    input  logic [3:0]            skip,
    input  logic [15:0]           words,
    input  logic [WIDTH-1:0]      raw_word,
    input  logic [WIDTH-1:0]      aligned_word,
    input  logic [WIDTH-1:0]      predicted,
    input  logic                  predicted_before,
    input  logic [COUNT_BITS-1:0] word_errors,
    output logic                  acknowledge,
    output logic                  check_word,
    output logic [19:0]           lane_ones,
    output logic [4:0]            level_ones,
    output logic [15:0]           check_errors
);

    localparam logic [1:0] MODE_OFFSET = 2'd0;
    localparam logic [1:0] MODE_LEVEL  = 2'd1;
    localparam logic [1:0] MODE_CHECK  = 2'd2;

    localparam int SAMPLES      = 16;
    localparam int OFFSET_WORDS = 4 * SAMPLES / WIDTH;

    typedef enum logic [1:0] {IDLE, FLUSH, COUNT} state_t;

    state_t             state;
    logic [1:0]         active_mode;
    logic [1:0]         active_pattern;
    logic [15:0]        words_left;
    logic [3:0]         flush_left;
    logic [SAMPLES-1:0] remaining;
    logic [SAMPLES-1:0] remaining_after;
    logic [WIDTH-1:0]   preceding;
    logic [WIDTH-1:0]   match;
    logic [WIDTH-1:0]   taken;
    logic [4:0]         taken_ones;
    logic [19:0]        lane_sum;
    logic [16:0]        error_sum;
    logic               last_word;
    logic               finishing;

    // per lane: bits j with j mod 4 equal to the lane, straight from the slice
    always_comb
        for (int k = 0; k < 4; k++) begin
            lane_sum[5*k +: 5] = lane_ones[5*k +: 5];
            for (int j = 0; j < WIDTH / 4; j++)
                lane_sum[5*k +: 5] = lane_sum[5*k +: 5] + 5'(raw_word[4*j + k]);
        end

    // per level: the first wanted bits whose predicted previous bit and bit match the pattern
    assign preceding = {predicted[WIDTH-2:0], predicted_before};

    // remaining is a thermometer code, so taking a sample is a shift and the chain stays shallow
    function automatic logic [WIDTH+SAMPLES-1:0] take(input logic [WIDTH-1:0] candidates,
                                                      input logic [SAMPLES-1:0] wanted);
        logic [WIDTH-1:0]   chosen;
        logic [SAMPLES-1:0] left;
        chosen = '0;
        left   = wanted;
        for (int j = 0; j < WIDTH; j++)
            if (candidates[j] && left[0]) begin
                chosen[j] = 1'b1;
                left      = left >> 1;
            end
        return {left, chosen};
    endfunction

    assign match = ~((preceding ^ {WIDTH{active_pattern[1]}}) | (predicted ^ {WIDTH{active_pattern[0]}}));
    assign {remaining_after, taken} = take(match, remaining);

    ones_count #(.WIDTH(WIDTH), .COUNT_BITS(5)) level_count (.bits(aligned_word & taken), .count(taken_ones));

    // check
    assign error_sum = 17'(check_errors) + 17'(word_errors);

    assign last_word   = words_left <= 16'd1;
    assign finishing   = active_mode == MODE_LEVEL ? remaining_after == '0 : last_word;
    assign acknowledge = state == COUNT && finishing;
    assign check_word  = state == COUNT && active_mode == MODE_CHECK && words_left != '0;

    // the slice's pipeline from a code pin to rx_word is under three words and the request takes at
    // least two to cross, so one word is dropped for raw bits and one more for the aligned window;
    // a level measurement may skip more words to start at another phase of the pattern
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            active_mode    <= MODE_OFFSET;
            active_pattern <= '0;
            words_left     <= '0;
            flush_left     <= '0;
            remaining      <= '0;
            lane_ones      <= '0;
            level_ones     <= '0;
            check_errors   <= '0;
        end else begin
            case (state)
                IDLE:
                    if (strobe) begin
                        active_mode    <= mode;
                        active_pattern <= pattern;
                        words_left     <= mode == MODE_OFFSET ? 16'(OFFSET_WORDS) : words;
                        flush_left     <= mode == MODE_LEVEL ? skip : '0;
                        remaining      <= '1;
                        lane_ones      <= '0;
                        level_ones     <= '0;
                        check_errors   <= '0;
                        if (mode == MODE_OFFSET)
                            state <= COUNT;
                        else
                            state <= FLUSH;
                    end

                FLUSH:
                    if (flush_left == '0)
                        state <= COUNT;
                    else
                        flush_left <= flush_left - 4'd1;

                COUNT: begin
                    if (words_left != '0)
                        words_left <= words_left - 16'd1;
                    case (active_mode)
                        MODE_OFFSET:
                            lane_ones <= lane_sum;
                        MODE_LEVEL: begin
                            remaining  <= remaining_after;
                            level_ones <= level_ones + taken_ones;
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
