module vref_lms #(
    parameter int WIDTH = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        start,
    input  logic        second,
    input  logic        enable,
    input  logic [6:0]  start_p,
    input  logic [6:0]  start_n,
    input  logic [15:0] settle,
    input  logic        busy,
    input  logic        measured,
    input  logic [4:0]  level_ones,
    output logic [6:0]  code_p,
    output logic [6:0]  code_n,
    output logic [1:0]  force_code,
    output logic [1:0]  pattern,
    output logic [3:0]  skip,
    output logic        request,
    output logic [6:0]  level11,
    output logic [6:0]  level01,
    output logic [6:0]  level10,
    output logic [6:0]  level00,
    output logic        finished,
    output logic        failed_clamp,
    output logic        failed_opening
);

    localparam logic [4:0] HALF        = 5'd8;
    localparam logic [6:0] COARSE_STEP = 7'd4;
    localparam logic [6:0] CODE_MAX    = 7'd127;
    localparam logic [6:0] OPENING_MIN = 7'd8;
    localparam logic [1:0] FORCE_P     = 2'b11;
    localparam logic [1:0] FORCE_N     = 2'b10;

    // a level is the mean of its last updates, two 1-code steps after the coarse turn in the first pass
    // and eight about the median in the second, each taken as its code plus a quarter code for every
    // decision over an even split; levels are kept in 1/32 codes
    localparam int         FINE_SHIFT    = 1;
    localparam int         AVERAGE_SHIFT = 3;
    localparam logic [2:0] FINE_LAST     = 3'((1 << FINE_SHIFT) - 1);
    localparam logic [2:0] AVERAGE_LAST  = 3'((1 << AVERAGE_SHIFT) - 1);
    localparam int         FRACTION      = AVERAGE_SHIFT + 2;
    localparam int         SUM_BITS      = 7 + FRACTION;
    localparam int         TOTAL_BITS    = SUM_BITS + 1;

    // 16 samples of a level span half a PRBS7 period, and the loop's own timing can bring every update
    // of a line back to the same half, so successive updates start up to 56 bits later, in steps of 8
    localparam int STRIDE_BITS = 8;

    typedef enum logic [1:0] {IDLE, SELECT, WAIT, FINISH} state_t;
    typedef enum logic [1:0] {COARSE, FINE, SEARCH, AVERAGE} phase_t;

    // line 0 is VREFP (force 11: L11 then L01), line 1 is VREFN (force 10: L00 then L10)
    state_t      state;
    phase_t      phase [2];
    logic [6:0]  code [2];
    logic [17:0] wait_left [2];
    logic [2:0]  count [2];
    logic [2:0]  updates [2];
    logic [TOTAL_BITS-1:0] sum [2];
    logic [SUM_BITS-1:0] sum11;
    logic [SUM_BITS-1:0] sum01;
    logic [SUM_BITS-1:0] sum10;
    logic [SUM_BITS-1:0] sum00;
    logic [1:0]  second_level;
    logic [1:0]  direction;
    logic [1:0]  first;
    logic [1:0]  done;
    logic        line;
    logic        last_line;

    logic [1:0]  ready;
    logic        choose;
    logic        chosen;
    logic        other;
    logic [1:0]  line_pattern [2];
    logic [3:0]  line_skip [2];

    logic        up;
    logic        tie;
    logic        turn;
    logic [6:0]  step;
    logic        clamp;
    logic [6:0]  moved;
    logic [TOTAL_BITS-1:0] sample;
    logic [TOTAL_BITS-1:0] sum_next;
    logic [TOTAL_BITS-1:0] split;
    logic [TOTAL_BITS-1:0] scaled;
    logic [SUM_BITS-1:0]   average;
    logic        level_done;
    logic        moving;
    logic [SUM_BITS-1:0] level_sum;
    logic        last_level;
    logic [17:0] long_settle;

    logic signed [SUM_BITS+2:0] vref_n_sum;
    logic [6:0]  trained_p;
    logic [6:0]  trained_n;
    logic        opening_small;

    assign code_p = code[0];
    assign code_n = code[1];

    assign line_pattern[0] = second_level[0] ? 2'b01 : 2'b11;
    assign line_pattern[1] = second_level[1] ? 2'b10 : 2'b00;

    assign line_skip[0] = 4'(int'(updates[0]) * STRIDE_BITS / WIDTH);
    assign line_skip[1] = 4'(int'(updates[1]) * STRIDE_BITS / WIDTH);

    // a line is measured once its ladder line has settled; the other line goes first when both can
    assign ready[0] = !done[0] && wait_left[0] == '0;
    assign ready[1] = !done[1] && wait_left[1] == '0;
    assign choose   = ready[!last_line] || ready[last_line];
    assign chosen   = ready[!last_line] ? !last_line : last_line;
    assign other    = !line;

    // sign-sign update of the measured line; an even split of the 16 decisions puts the line at the
    // median, so it holds there and counts as a turn
    assign up          = level_ones > HALF;
    assign tie         = level_ones == HALF;
    assign turn        = tie || !first[line] && up != direction[line];
    assign step        = tie ? 7'd0 : phase[line] == COARSE && !turn ? COARSE_STEP : 7'd1;
    assign clamp       = !tie && (up ? code[line] == CODE_MAX : code[line] == '0);
    assign sample      = TOTAL_BITS'({code[line], 2'b00}) + TOTAL_BITS'(level_ones);
    assign sum_next    = sum[line] + sample;
    assign split       = phase[line] == FINE ? TOTAL_BITS'(8 << FINE_SHIFT) : TOTAL_BITS'(8 << AVERAGE_SHIFT);
    assign scaled      = phase[line] == FINE ? (sum_next - split) << (AVERAGE_SHIFT - FINE_SHIFT)
                                             : sum_next - split;
    assign average     = sum_next < split ? '0
                       : scaled > TOTAL_BITS'({CODE_MAX, FRACTION'(0)}) ? {CODE_MAX, FRACTION'(0)}
                       : SUM_BITS'(scaled);
    assign long_settle = {settle, 2'b00};

    always_comb
        if (up)
            moved = code[line] > CODE_MAX - step ? CODE_MAX : code[line] + step;
        else
            moved = code[line] < step ? 7'd0 : code[line] - step;

    always_comb begin
        level_done = 1'b0;
        level_sum  = {moved, FRACTION'(0)};
        case (phase[line])
            FINE: begin
                level_done = count[line] == FINE_LAST;
                level_sum  = average;
            end
            AVERAGE: begin
                level_done = count[line] == AVERAGE_LAST;
                level_sum  = average;
            end
            default:
                ;
        endcase
    end

    function automatic logic [6:0] rounded(input logic [SUM_BITS-1:0] value);
        return 7'(((SUM_BITS+1)'(value) + (SUM_BITS+1)'(1 << (FRACTION - 1))) >> FRACTION);
    endfunction

    assign level11 = rounded(sum11);
    assign level01 = rounded(sum01);
    assign level10 = rounded(sum10);
    assign level00 = rounded(sum00);

    assign last_level = level_done && second_level[line];
    assign moving     = !level_done || !second;

    // VREF + h1 = (L10 + L11) / 2 and VREF - h1 = (L10 + 2 L01 - L11) / 2, rounded to nearest
    assign vref_n_sum = (SUM_BITS+3)'(sum10) + (SUM_BITS+3)'({sum01, 1'b0}) - (SUM_BITS+3)'(sum11)
                      + (SUM_BITS+3)'(1 << FRACTION);
    assign trained_p  = 7'(((SUM_BITS+1)'(sum10) + (SUM_BITS+1)'(sum11) + (SUM_BITS+1)'(1 << FRACTION))
                           >> (FRACTION + 1));
    assign trained_n  = vref_n_sum < 0 ? 7'd0
                      : vref_n_sum[SUM_BITS+1] ? CODE_MAX
                      : 7'(vref_n_sum >>> (FRACTION + 1));

    assign opening_small = (SUM_BITS+1)'(sum11)
                         < (SUM_BITS+1)'(sum10) + (SUM_BITS+1)'({OPENING_MIN, FRACTION'(0)});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            phase[0]       <= COARSE;
            phase[1]       <= COARSE;
            code[0]        <= 7'd83;
            code[1]        <= 7'd65;
            wait_left[0]   <= '0;
            wait_left[1]   <= '0;
            count[0]       <= '0;
            count[1]       <= '0;
            updates[0]     <= '0;
            updates[1]     <= '0;
            sum[0]         <= '0;
            sum[1]         <= '0;
            second_level   <= '0;
            direction      <= '0;
            first          <= '1;
            done           <= '0;
            line           <= 1'b0;
            last_line      <= 1'b1;
            force_code     <= FORCE_P;
            pattern        <= 2'b11;
            skip           <= '0;
            request        <= 1'b0;
            sum11          <= '0;
            sum01          <= '0;
            sum10          <= '0;
            sum00          <= '0;
            finished       <= 1'b0;
            failed_clamp   <= 1'b0;
            failed_opening <= 1'b0;
        end else begin
            request        <= 1'b0;
            finished       <= 1'b0;
            failed_clamp   <= 1'b0;
            failed_opening <= 1'b0;
            for (int l = 0; l < 2; l++)
                if (wait_left[l] != '0)
                    wait_left[l] <= wait_left[l] - 18'd1;

            if (restart) begin
                state        <= IDLE;
                code[0]      <= start_p;
                code[1]      <= start_n;
                wait_left[0] <= '0;
                wait_left[1] <= '0;
            end else if (start) begin
                state        <= SELECT;
                second_level <= '0;
                first        <= '1;
                done         <= '0;
                last_line    <= 1'b1;
                for (int l = 0; l < 2; l++) begin
                    if (second)
                        phase[l] <= SEARCH;
                    else
                        phase[l] <= COARSE;
                    count[l] <= '0;
                    sum[l]   <= '0;
                end
                // the second pass starts each level at its first-pass value
                if (second) begin
                    code[0]      <= level11;
                    code[1]      <= level00;
                    wait_left[0] <= long_settle;
                    wait_left[1] <= long_settle;
                end
            end else if (!enable) begin
                state <= IDLE;
            end else begin
                case (state)
                    SELECT:
                        if (choose && !busy) begin
                            line       <= chosen;
                            last_line  <= chosen;
                            force_code <= chosen ? FORCE_N : FORCE_P;
                            pattern    <= line_pattern[chosen];
                            skip       <= line_skip[chosen];
                            request    <= 1'b1;
                            state      <= WAIT;
                        end

                    WAIT:
                        if (measured && clamp && moving) begin
                            state        <= IDLE;
                            failed_clamp <= 1'b1;
                        end else if (measured) begin
                            updates[line] <= updates[line] + 3'd1;
                            if (!tie) begin
                                direction[line] <= up;
                                first[line]     <= 1'b0;
                            end

                            // move
                            if (moving && !tie) begin
                                code[line]      <= moved;
                                wait_left[line] <= 18'(settle);
                            end
                            if (phase[line] == COARSE && turn) begin
                                phase[line] <= FINE;
                                count[line] <= '0;
                                sum[line]   <= '0;
                            end
                            if (phase[line] == FINE) begin
                                count[line] <= count[line] + 3'd1;
                                sum[line]   <= sum_next;
                            end
                            if (phase[line] == SEARCH && turn) begin
                                phase[line] <= AVERAGE;
                                count[line] <= 3'd1;
                                sum[line]   <= sample;
                            end
                            if (phase[line] == AVERAGE) begin
                                count[line] <= count[line] + 3'd1;
                                sum[line]   <= sum_next;
                            end

                            // next level
                            if (level_done) begin
                                if (second)
                                    phase[line] <= SEARCH;
                                else
                                    phase[line] <= COARSE;
                                first[line] <= 1'b1;
                                count[line] <= '0;
                                sum[line]   <= '0;
                                if (!second_level[line]) begin
                                    second_level[line] <= 1'b1;
                                    if (line) sum00 <= level_sum;
                                    else      sum11 <= level_sum;
                                    if (second) begin
                                        code[line]      <= line ? level10 : level01;
                                        wait_left[line] <= long_settle;
                                    end
                                end else begin
                                    done[line] <= 1'b1;
                                    if (line) sum10 <= level_sum;
                                    else      sum01 <= level_sum;
                                end
                            end

                            // straight on with the other line when it is ready
                            if (last_level && done[other]) begin
                                state <= FINISH;
                            end else if (ready[other]) begin
                                line       <= other;
                                last_line  <= other;
                                force_code <= other ? FORCE_N : FORCE_P;
                                pattern    <= line_pattern[other];
                                skip       <= line_skip[other];
                                request    <= 1'b1;
                            end else begin
                                state <= SELECT;
                            end
                        end

                    FINISH: begin
                        state   <= IDLE;
                        code[0] <= trained_p;
                        code[1] <= trained_n;
                        if (opening_small)
                            failed_opening <= 1'b1;
                        else
                            finished <= 1'b1;
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
