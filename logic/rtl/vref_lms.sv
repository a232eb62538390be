module vref_lms (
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
    input  logic [5:0]  level_ones,
    output logic [6:0]  code_p,
    output logic [6:0]  code_n,
    output logic [1:0]  force_next,
    output logic [1:0]  pattern,
    output logic        request_whole,
    output logic        request,
    output logic [6:0]  level11,
    output logic [6:0]  level01,
    output logic [6:0]  level10,
    output logic [6:0]  level00,
    output logic        finished,
    output logic        failed_clamp,
    output logic        failed_opening
);

    localparam logic [6:0] CODE_MAX    = 7'd127;
    localparam logic [6:0] OPENING_MIN = 7'd8;
    localparam logic [1:0] FORCE_P     = 2'b11;
    localparam logic [1:0] FORCE_N     = 2'b10;
    localparam logic [5:0] HALF        = 6'd16;

    // first pass: the first level of a line starts a typical main cursor (32 codes, 106 mV) outside
    // the start code and moves in 8-code steps, the second starts twice the start h1 inside the
    // first and moves in 4-code steps; after the sign turns each update halves the step, and the
    // update that halves it to one code ends the level
    localparam logic [6:0] FIRST_OFFSET = 7'd32;
    localparam logic [4:0] FIRST_STEP   = 5'd8;
    localparam logic [4:0] SECOND_STEP  = 5'd4;

    // second pass: 1-code steps; from the first turn of the sign the level is the mean of the
    // samples either side of it, two for the first level of a line and four for the second,
    // because L01 and L10 weigh more in the trained codes
    localparam logic [2:0] SAMPLES_FIRST  = 3'd2;
    localparam logic [2:0] SAMPLES_SECOND = 3'd4;

    // samples are kept in eighths of a code, levels in 1/32 codes
    localparam int EIGHTHS  = 10;
    localparam int FRACTION = 5;
    localparam int SUM_BITS = 7 + FRACTION;

    typedef enum logic [1:0] {IDLE, SELECT, WAIT, FINISH} state_t;
    typedef enum logic [1:0] {COARSE, HALVE, FINE} phase_t;

    // line 0 is VREFP (force 11: L11 then L01), line 1 is VREFN (force 10: L00 then L10)
    state_t      state;
    phase_t      phase [2];
    logic [6:0]  code [2];
    logic [4:0]  step [2];
    logic [17:0] wait_left [2];
    logic [6:0]  previous_code [2];
    logic [5:0]  previous_ones [2];
    logic [2:0]  count [2];
    logic [EIGHTHS+1:0] sum [2];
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
    logic [1:0]  force_code;
    logic        whole;

    logic [1:0]  ready;
    logic        choose;
    logic        chosen;
    logic        other;
    logic [1:0]  line_pattern [2];
    logic        issue_line;

    logic [5:0]  ones;
    logic        up;
    logic        tie;
    logic        turn;
    logic        raise;
    logic        hold;
    logic [4:0]  next_step;
    logic [6:0]  moved;
    logic        clamp;
    logic        failing;
    logic [EIGHTHS-1:0] sample;
    logic [EIGHTHS-1:0] previous_sample;
    logic        above;
    logic [6:0]  distance;
    logic [5:0]  low_ones;
    logic [5:0]  high_ones;
    logic        either_side;
    logic        averaging;
    logic [EIGHTHS+1:0] sum_next;
    logic [2:0]  count_next;
    logic        level_done;
    logic [SUM_BITS-1:0] level_sum;
    logic        last_level;
    logic [17:0] jump_settle;
    logic [7:0]  start_h1;
    logic [6:0]  first_level;
    logic [6:0]  second_start;

    logic signed [SUM_BITS+2:0] vref_n_sum;
    logic [6:0]  trained_p;
    logic [6:0]  trained_n;
    logic        opening_small;

    assign code_p = code[0];
    assign code_n = code[1];

    assign line_pattern[0] = second_level[0] ? 2'b01 : 2'b11;
    assign line_pattern[1] = second_level[1] ? 2'b10 : 2'b00;

    // a line is measured once its ladder line has settled; the other line goes first when both can
    assign ready[0] = !done[0] && wait_left[0] == '0;
    assign ready[1] = !done[1] && wait_left[1] == '0;
    assign choose   = ready[!last_line] || ready[last_line];
    assign chosen   = ready[!last_line] ? !last_line : last_line;
    assign other    = !line;

    // the next measurement: straight on with the other line after a result when it is ready, else
    // the first line ready; the pin register loads the force with the request, so they change together
    always_comb begin
        request    = 1'b0;
        issue_line = chosen;
        if (!restart && !start && enable)
            case (state)
                SELECT:
                    request = choose && !busy;
                WAIT:
                    if (measured && !failing && !(last_level && done[other])) begin
                        request    = ready[other];
                        issue_line = other;
                    end
                default:
                    ;
            endcase
    end

    // near a level a measurement takes every sample of its pattern in a PRBS7 period, so it sees
    // each run of bits before the pattern once
    assign pattern       = line_pattern[issue_line];
    assign request_whole = second || step[issue_line] <= 5'd4;
    assign force_next    = !request ? force_code : issue_line ? FORCE_N : FORCE_P;

    // decisions of a 16-sample measurement count double
    assign ones = whole ? level_ones : {level_ones[4:0], 1'b0};
    assign up   = ones > HALF;
    assign tie  = ones == HALF;

    // an even split puts the line at the median, so in the first pass it holds and counts as a
    // turn; in the second it moves up, so the code keeps stepping around the median
    assign turn  = tie || !first[line] && up != direction[line];
    assign raise = phase[line] == FINE ? ones >= HALF : up;
    assign hold  = phase[line] != FINE && tie;

    always_comb
        case (phase[line])
            COARSE:  next_step = turn && step[line] != 5'd1 ? step[line] >> 1 : step[line];
            HALVE:   next_step = step[line] >> 1;
            default: next_step = 5'd1;
        endcase

    always_comb
        if (raise)
            moved = code[line] > CODE_MAX - 7'(next_step) ? CODE_MAX : code[line] + 7'(next_step);
        else
            moved = code[line] < 7'(next_step) ? 7'd0 : code[line] - 7'(next_step);

    assign clamp   = !hold && (raise ? code[line] == CODE_MAX : code[line] == '0);
    assign failing = clamp && !level_done;

    // a sample of the level: the code plus half a code, the slope of a typical level, for every
    // 16th of the decisions over an even split
    function automatic logic [EIGHTHS-1:0] level_sample(input logic [6:0] at, input logic [5:0] count_ones);
        logic signed [EIGHTHS+1:0] value;
        value = (EIGHTHS+2)'({at, 3'b000}) + (EIGHTHS+2)'({count_ones, 1'b0}) - (EIGHTHS+2)'(2 * HALF);
        if (value < 0)
            return '0;
        if (value > (EIGHTHS+2)'({CODE_MAX, 3'b000}))
            return {CODE_MAX, 3'b000};
        return EIGHTHS'(value);
    endfunction

    assign sample          = level_sample(code[line], ones);
    assign previous_sample = level_sample(previous_code[line], previous_ones[line]);

    // the last two measurements lie either side of the level, one or two codes apart
    assign above       = code[line] > previous_code[line];
    assign distance    = above ? code[line] - previous_code[line] : previous_code[line] - code[line];
    assign low_ones    = above ? previous_ones[line] : ones;
    assign high_ones   = above ? ones : previous_ones[line];
    assign either_side = !first[line] && (distance == 7'd1 || distance == 7'd2)
                       && low_ones >= HALF && high_ones <= HALF;

    // second pass: averaging starts with the sample before the first turn
    assign averaging  = phase[line] == FINE && (count[line] != '0 || either_side);
    assign sum_next   = count[line] == '0 ? (EIGHTHS+2)'(previous_sample) + (EIGHTHS+2)'(sample)
                                          : sum[line] + (EIGHTHS+2)'(sample);
    assign count_next = count[line] == '0 ? 3'd2 : count[line] + 3'd1;

    // a first-pass level is the mean of the last two samples when they lie either side of it, else
    // the last sample
    always_comb begin
        level_done = 1'b0;
        level_sum  = either_side ? SUM_BITS'({sum_next, 1'b0}) : {sample, 2'b00};
        case (phase[line])
            COARSE:
                level_done = turn && next_step == 5'd1;
            HALVE:
                level_done = next_step == 5'd1;
            default:
                if (second_level[line]) begin
                    level_done = averaging && count_next == SAMPLES_SECOND;
                    level_sum  = SUM_BITS'(sum_next);
                end else begin
                    level_done = averaging && count_next == SAMPLES_FIRST;
                    level_sum  = SUM_BITS'({sum_next, 1'b0});
                end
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

    // a level starts after a jump of 18 to 34 codes, and the line settles longer: two settling
    // times in the first pass, five in the second, which averages from its first measurement
    assign jump_settle  = second ? {settle, 2'b00} + 18'(settle) : 18'({settle, 1'b0});
    assign start_h1     = start_p > start_n ? 8'(start_p) - 8'(start_n) : 8'd0;
    assign first_level  = rounded(level_sum);
    assign second_start = second ? (line ? level10 : level01)
                        : line ? (8'(first_level) + start_h1 > 8'(CODE_MAX) ? CODE_MAX : first_level + 7'(start_h1))
                        : (8'(first_level) < start_h1 ? 7'd0 : first_level - 7'(start_h1));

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
            state            <= IDLE;
            phase[0]         <= COARSE;
            phase[1]         <= COARSE;
            code[0]          <= 7'd83;
            code[1]          <= 7'd65;
            step[0]          <= FIRST_STEP;
            step[1]          <= FIRST_STEP;
            wait_left[0]     <= '0;
            wait_left[1]     <= '0;
            previous_code[0] <= '0;
            previous_code[1] <= '0;
            previous_ones[0] <= '0;
            previous_ones[1] <= '0;
            count[0]         <= '0;
            count[1]         <= '0;
            sum[0]           <= '0;
            sum[1]           <= '0;
            second_level     <= '0;
            direction        <= '0;
            first            <= '1;
            done             <= '0;
            line             <= 1'b0;
            last_line        <= 1'b1;
            force_code       <= FORCE_P;
            whole            <= 1'b0;
            sum11            <= '0;
            sum01            <= '0;
            sum10            <= '0;
            sum00            <= '0;
            finished         <= 1'b0;
            failed_clamp     <= 1'b0;
            failed_opening   <= 1'b0;
        end else begin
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
                        phase[l] <= FINE;
                    else
                        phase[l] <= COARSE;
                    step[l]      <= second ? 5'd1 : FIRST_STEP;
                    count[l]     <= '0;
                    sum[l]       <= '0;
                    wait_left[l] <= jump_settle;
                end
                if (second) begin
                    code[0] <= level11;
                    code[1] <= level00;
                end else begin
                    code[0] <= code[0] > CODE_MAX - FIRST_OFFSET ? CODE_MAX : code[0] + FIRST_OFFSET;
                    code[1] <= code[1] < FIRST_OFFSET ? 7'd0 : code[1] - FIRST_OFFSET;
                end
            end else if (!enable) begin
                state <= IDLE;
            end else begin
                if (request) begin
                    line       <= issue_line;
                    last_line  <= issue_line;
                    force_code <= force_next;
                    whole      <= request_whole;
                end

                case (state)
                    SELECT:
                        if (request)
                            state <= WAIT;

                    WAIT:
                        if (measured && failing) begin
                            state        <= IDLE;
                            failed_clamp <= 1'b1;
                        end else if (measured) begin
                            first[line]         <= 1'b0;
                            previous_code[line] <= code[line];
                            previous_ones[line] <= ones;
                            if (!tie)
                                direction[line] <= up;

                            // move
                            step[line] <= next_step;
                            if (!level_done && !hold) begin
                                code[line]      <= moved;
                                wait_left[line] <= 18'(settle);
                            end
                            if (phase[line] == COARSE && turn)
                                phase[line] <= HALVE;
                            if (averaging) begin
                                count[line] <= count_next;
                                sum[line]   <= sum_next;
                            end

                            // next level
                            if (level_done) begin
                                step[line]  <= second ? 5'd1 : SECOND_STEP;
                                first[line] <= 1'b1;
                                count[line] <= '0;
                                sum[line]   <= '0;
                                if (second)
                                    phase[line] <= FINE;
                                else
                                    phase[line] <= COARSE;
                                if (!second_level[line]) begin
                                    second_level[line] <= 1'b1;
                                    if (line) sum00 <= level_sum;
                                    else      sum11 <= level_sum;
                                    code[line]      <= second_start;
                                    wait_left[line] <= jump_settle;
                                end else begin
                                    done[line] <= 1'b1;
                                    if (line) sum10 <= level_sum;
                                    else      sum01 <= level_sum;
                                end
                            end

                            if (last_level && done[other])
                                state <= FINISH;
                            else if (!request)
                                state <= SELECT;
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
