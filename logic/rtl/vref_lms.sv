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

    // training keeps every line between these codes, below the top of the ladder where a slicer's
    // raw offset outgrows its trim range; a level held at either bound fails as a ladder clamp
    localparam logic [6:0] LINE_LOW  = 7'd16;
    localparam logic [6:0] LINE_HIGH = 7'd112;

    // first pass: L00 starts a typical main cursor (32 codes, 106 mV) below the start of VREFN, and
    // L01 the same cursor less twice the start h1 above the start of VREFP, both in 8-code steps; L10
    // starts twice the start h1 above L00 in 4-code steps; after the sign turns each update halves
    // the step, and the update that halves it to one code ends the level
    localparam logic [6:0] FIRST_OFFSET = 7'd32;
    localparam logic [4:0] FIRST_STEP   = 5'd8;
    localparam logic [4:0] SECOND_STEP  = 5'd4;

    // second pass: 1-code steps; from the first turn of the sign the level is the mean of the
    // samples either side of it, four for L01 and L10 and two for L00, which keeps VREFN, the line
    // with two levels, short
    localparam logic [2:0] SAMPLES_FEW  = 3'd2;
    localparam logic [2:0] SAMPLES_MANY = 3'd4;

    // samples are kept in eighths of a code, levels in 1/32 codes
    localparam int EIGHTHS  = 10;
    localparam int FRACTION = 5;
    localparam int SUM_BITS = 7 + FRACTION;
    localparam int WIDE     = SUM_BITS + 3;

    typedef enum logic [1:0] {IDLE, SELECT, WAIT, FINISH} state_t;
    typedef enum logic [1:0] {COARSE, HALVE, FINE} phase_t;

    // line 0 is VREFP (force 11: L01), line 1 is VREFN (force 10: L00 then L10); L11 lies within
    // tens of mV of VDDQ on a POD line, so no slicer is put there and L11 = L01 + L10 - L00
    state_t      state;
    phase_t      phase [2];
    logic [6:0]  code [2];
    logic [4:0]  step [2];
    logic [17:0] wait_left [2];
    logic [6:0]  previous_code [2];
    logic [5:0]  previous_ones [2];
    logic [2:0]  count [2];
    logic [EIGHTHS+1:0] sum [2];
    logic [SUM_BITS-1:0] sum01;
    logic [SUM_BITS-1:0] sum10;
    logic [SUM_BITS-1:0] sum00;
    logic        measuring_l10;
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
    logic        line_last;
    logic        last_level;
    logic [17:0] jump_settle;
    logic [7:0]  start_h1;
    logic [6:0]  first_level;
    logic [6:0]  second_start;

    logic signed [WIDE-1:0] sum11;
    logic signed [WIDE-1:0] code_p_sum;
    logic signed [WIDE-1:0] code_n_sum;
    logic signed [WIDE-1:0] code_p_wide;
    logic signed [WIDE-1:0] code_n_wide;
    logic [6:0]  trained_p;
    logic [6:0]  trained_n;
    logic        trained_outside;
    logic        opening_small;

    assign code_p = code[0];
    assign code_n = code[1];

    assign line_pattern[0] = 2'b01;
    assign line_pattern[1] = measuring_l10 ? 2'b10 : 2'b00;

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
            moved = code[line] > LINE_HIGH - 7'(next_step) ? LINE_HIGH : code[line] + 7'(next_step);
        else
            moved = code[line] < LINE_LOW + 7'(next_step) ? LINE_LOW : code[line] - 7'(next_step);

    assign clamp   = !hold && (raise ? code[line] == LINE_HIGH : code[line] == LINE_LOW);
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

    // L01 is the only level of VREFP, L10 the second of VREFN
    assign line_last = !line || measuring_l10;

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
                if (line_last) begin
                    level_done = averaging && count_next == SAMPLES_MANY;
                    level_sum  = SUM_BITS'(sum_next);
                end else begin
                    level_done = averaging && count_next == SAMPLES_FEW;
                    level_sum  = SUM_BITS'({sum_next, 1'b0});
                end
        endcase
    end

    function automatic logic [6:0] rounded(input logic [SUM_BITS-1:0] value);
        return 7'(((SUM_BITS+1)'(value) + (SUM_BITS+1)'(1 << (FRACTION - 1))) >> FRACTION);
    endfunction

    function automatic logic [6:0] bounded(input logic signed [WIDE-1:0] value);
        if (int'(value) < int'(LINE_LOW))
            return LINE_LOW;
        if (int'(value) > int'(LINE_HIGH))
            return LINE_HIGH;
        return 7'(value);
    endfunction

    assign sum11   = WIDE'(sum01) + WIDE'(sum10) - WIDE'(sum00);
    assign level11 = sum11 < 0 ? 7'd0
                   : int'(sum11) >= int'(CODE_MAX) << FRACTION ? CODE_MAX
                   : rounded(SUM_BITS'(sum11));
    assign level01 = rounded(sum01);
    assign level10 = rounded(sum10);
    assign level00 = rounded(sum00);

    assign last_level = level_done && line_last;

    // a level starts after a jump of up to 34 codes, and the line settles longer: two settling
    // times in the first pass, five in the second, which averages from its first measurement
    assign jump_settle  = second ? {settle, 2'b00} + 18'(settle) : 18'({settle, 1'b0});
    assign start_h1     = start_p > start_n ? 8'(start_p) - 8'(start_n) : 8'd0;
    assign first_level  = rounded(level_sum);
    assign second_start = second ? bounded(WIDE'(level10)) : bounded(WIDE'(first_level) + WIDE'(start_h1));

    // VREF + h1 = (L10 + L11) / 2 = L10 + (L01 - L00) / 2 and VREF - h1 = (L01 + L00) / 2, rounded
    // to nearest; a trained line beyond the bounds is held at the bound and fails
    assign code_p_sum  = WIDE'({sum10, 1'b0}) + WIDE'(sum01) - WIDE'(sum00) + WIDE'(1 << FRACTION);
    assign code_n_sum  = WIDE'(sum01) + WIDE'(sum00) + WIDE'(1 << FRACTION);
    assign code_p_wide = code_p_sum >>> (FRACTION + 1);
    assign code_n_wide = code_n_sum >>> (FRACTION + 1);
    assign trained_p   = bounded(code_p_wide);
    assign trained_n   = bounded(code_n_wide);
    assign trained_outside = code_p_wide != WIDE'(trained_p) || code_n_wide != WIDE'(trained_n);

    // the opening L11 - L10 equals L01 - L00
    assign opening_small = (SUM_BITS+1)'(sum01)
                         < (SUM_BITS+1)'(sum00) + (SUM_BITS+1)'({OPENING_MIN, FRACTION'(0)});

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
            measuring_l10    <= 1'b0;
            direction        <= '0;
            first            <= '1;
            done             <= '0;
            line             <= 1'b0;
            last_line        <= 1'b1;
            force_code       <= FORCE_P;
            whole            <= 1'b0;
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
                code[0]      <= bounded(WIDE'(start_p));
                code[1]      <= bounded(WIDE'(start_n));
                wait_left[0] <= '0;
                wait_left[1] <= '0;
            end else if (start) begin
                state         <= SELECT;
                measuring_l10 <= 1'b0;
                first         <= '1;
                done          <= '0;
                last_line     <= 1'b1;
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
                    code[0] <= bounded(WIDE'(level01));
                    code[1] <= bounded(WIDE'(level00));
                end else begin
                    code[0] <= bounded(WIDE'(code[0]) + WIDE'(FIRST_OFFSET) - WIDE'(start_h1));
                    code[1] <= bounded(WIDE'(code[1]) - WIDE'(FIRST_OFFSET));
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
                                if (!line_last) begin
                                    measuring_l10   <= 1'b1;
                                    sum00           <= level_sum;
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
                        else if (trained_outside)
                            failed_clamp <= 1'b1;
                        else
                            finished <= 1'b1;
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
