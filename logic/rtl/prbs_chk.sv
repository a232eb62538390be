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
    output logic [WIDTH-1:0]      predicted,
    output logic                  predicted_before,
    output logic [COUNT_BITS-1:0] word_errors,
    output logic [15:0]           error_total,
    output logic [15:0]           bit_total
);

    localparam int FLUSH_WORDS = 4;
    localparam int LOAD_WORDS  = (31 + WIDTH - 1) / WIDTH;
    localparam int LOCK_BITS   = 254;
    localparam int LOCK_WORDS  = (LOCK_BITS + WIDTH - 1) / WIDTH;
    localparam int LAST_BITS   = LOCK_BITS - (LOCK_WORDS - 1) * WIDTH;

    // ones in 254 bits: two whole PRBS7 periods, or a wide window for PRBS31
    localparam logic [8:0] PRBS7_ONES     = 9'd128;
    localparam logic [8:0] PRBS31_ONES_LO = 9'd104;
    localparam logic [8:0] PRBS31_ONES_HI = 9'd150;

    localparam logic [WIDTH-1:0] LAST_MASK = {{(WIDTH - LAST_BITS){1'b0}}, {LAST_BITS{1'b1}}};

    typedef enum logic [2:0] {IDLE, FLUSH, LOAD, COMPARE, LOCKED} state_t;

    state_t            state;
    logic [30:0]       history;
    logic [30:0]       next_history;
    logic [30:0]       loaded_history;
    logic              loaded_zero;
    logic [5:0]        words;
    logic [8:0]        ones;
    logic [8:0]        ones_total;
    logic              last_word;
    logic [WIDTH-1:0]  density_bits;
    logic [COUNT_BITS-1:0] word_ones;
    logic              density_ok;
    logic [16:0]       error_sum;
    logic [16:0]       bit_sum;

    prbs_step #(.WIDTH(WIDTH)) step (
        .history(history), .prbs31(prbs31), .word(predicted), .next_history(next_history)
    );

    assign predicted_before = history[30];

    // load from the received stream
    assign loaded_history = 31'({word, history} >> WIDTH);
    assign loaded_zero    = prbs31 ? loaded_history == '0 : loaded_history[30:24] == '0;

    // compare and density
    assign last_word    = words == 6'(LOCK_WORDS - 1);
    assign density_bits = last_word ? word & LAST_MASK : word;

    ones_count #(.WIDTH(WIDTH)) error_count (.bits(word ^ predicted), .count(word_errors));
    ones_count #(.WIDTH(WIDTH)) density_count (.bits(density_bits), .count(word_ones));

    assign ones_total = ones + 9'(word_ones);
    assign density_ok = prbs31 ? ones_total >= PRBS31_ONES_LO && ones_total <= PRBS31_ONES_HI
                               : ones_total == PRBS7_ONES;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= IDLE;
            locked  <= 1'b0;
            history <= '0;
            words   <= '0;
            ones    <= '0;
        end else if (!enable) begin
            state  <= IDLE;
            locked <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= FLUSH;
                    words <= '0;
                end

                FLUSH: begin
                    words <= words + 6'd1;
                    if (words == 6'(FLUSH_WORDS - 1)) begin
                        state <= LOAD;
                        words <= '0;
                    end
                end

                LOAD: begin
                    history <= loaded_history;
                    words   <= words + 6'd1;
                    if (words == 6'(LOAD_WORDS - 1)) begin
                        words <= '0;
                        ones  <= '0;
                        if (!loaded_zero)
                            state <= COMPARE;
                    end
                end

                COMPARE: begin
                    history <= next_history;
                    words   <= words + 6'd1;
                    ones    <= ones_total;
                    if (word_errors != '0) begin
                        state <= LOAD;
                        words <= '0;
                    end else if (last_word) begin
                        if (density_ok)
                            state <= LOCKED;
                        else
                            state <= LOAD;
                        locked <= density_ok;
                        words  <= '0;
                    end
                end

                LOCKED:
                    history <= next_history;

                default:
                    state <= IDLE;
            endcase
        end

    // totals for ERRORS and BITS
    assign error_sum = 17'(error_total) + 17'(word_errors);
    assign bit_sum   = 17'(bit_total) + 17'(WIDTH);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            error_total <= '0;
            bit_total   <= '0;
        end else if (!enable) begin
            error_total <= '0;
            bit_total   <= '0;
        end else if (locked && count) begin
            error_total <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
            bit_total   <= bit_sum[16] ? 16'hFFFF : bit_sum[15:0];
        end

endmodule
