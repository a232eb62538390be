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

    // a result falls below, at or above an even split, and all but its sums follow from that alone
    localparam int BELOW = 0;
    localparam int EVEN  = 1;
    localparam int ABOVE = 2;

    // a move takes the whole step, half of it or one code
    localparam int WHOLE = 0;
    localparam int HALF_STEP = 1;
    localparam int ONE = 2;

    // the flow builds each add as a ripple of full adders, about 70 ps a bit at the slow corner, so
    // no add in one cycle is much wider than a byte, and the wait counts down in two halves
    localparam int WAIT_BITS = 18;
    localparam int WAIT_HALF = WAIT_BITS / 2;
    localparam int LOW_BITS  = 8;

    localparam logic [WIDE-1:0] ROUNDING      = WIDE'(1 << FRACTION);
    localparam logic [WIDE-1:0] OPENING_LIMIT = -WIDE'({OPENING_MIN, FRACTION'(0)});

    typedef enum logic [1:0] {IDLE, SELECT, WAIT, FINISH} state_t;
    typedef enum logic [1:0] {COARSE, HALVE, FINE} phase_t;

    typedef struct packed {
        logic       turn;
        logic       move;
        logic [6:0] moved;
        logic [4:0] next_step;
        logic       averaging;
        logic       mean;
        logic       level_done;
        logic       failing;
    } outcome_t;

    // line 0 is VREFP (force 11: L01), line 1 is VREFN (force 10: L00 then L10); L11 lies within
    // tens of mV of VDDQ on a POD line, so no slicer is put there and L11 = L01 + L10 - L00
    state_t      state;
    phase_t      phase [2];
    logic [6:0]  code [2];
    logic [4:0]  step [2];
    logic [WAIT_BITS-1:0] wait_left [2];
    logic [1:0]  settled;
    logic [1:0]  low_empty;
    logic [6:0]  previous_code [2];
    logic [5:0]  previous_ones [2];
    logic [EIGHTHS+1:0] previous_sample [2];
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
    logic        line_last;

    // the measured line, registered
    phase_t      current_phase;
    logic [6:0]  current_code;
    logic [4:0]  current_step;
    logic        current_first;
    logic        current_direction;
    logic [6:0]  current_previous_code;
    logic [5:0]  current_previous_ones;
    logic [2:0]  current_count;
    logic [EIGHTHS+1:0] current_gathered;
    logic        current_last;
    logic [2:0]  count_next;

    // what its next result can do
    logic        current_above;
    logic        current_apart;
    logic [7:0]  raised [3];
    logic signed [8:0] lowered [3];
    logic [6:0]  sample_base;
    logic [7:0]  last_jump_base;
    logic [8:0]  mean_jump_base;
    logic        mean_double;
    outcome_t    judged [3];
    logic [EIGHTHS:0]   mean_half;
    logic [EIGHTHS+1:0] mean_jump_half;
    logic [EIGHTHS-6:0] mean_half_high_next;

    // the start h1 and its offsets
    logic [7:0]  start_h1;
    logic signed [8:0] h1_less4;
    logic signed [9:0] twice_h1_less3;
    logic signed [8:0] first_offset_p;

    // the other levels' share of the trained codes, for the measured line
    logic signed [WIDE-1:0] rest_of_p;
    logic signed [WIDE-1:0] rest_of_n;
    logic signed [WIDE-1:0] less_l00;
    logic [LOW_BITS+1:0]    rest_p_low;
    logic [LOW_BITS+1:0]    rest_n_low;
    logic [LOW_BITS+1:0]    rest_opening_low;
    logic signed [WIDE-1:0] rest_p;
    logic signed [WIDE-1:0] rest_n;
    logic signed [WIDE-1:0] rest_opening;

    // the result
    logic [5:0]  ones;
    logic        up;
    logic        tie;
    outcome_t    verdict;
    logic        failing;
    logic        level_done;
    logic        last_level;
    logic [EIGHTHS-1:0] last_half_now;
    logic [6:0]  mean_low_now;
    logic [EIGHTHS:0]   mean_half_now;
    logic [SUM_BITS-1:0] level_now;
    logic [6:0]  jump_low_now [2];

    // its sums, a cycle later
    logic        taken;
    logic        taken_line;
    logic        taken_average;
    logic        taken_level;
    logic        taken_l00;
    logic [EIGHTHS-1:0] last_half;
    logic [EIGHTHS:0]   mean_half_sum;
    logic [SUM_BITS-1:0] level_sum;
    logic        jump_landing;
    logic        jump_last;
    logic [6:0]  jump_low;
    logic [5:0]  jump_high;
    logic [11:0] jump_sum;
    logic [6:0]  jump_code;

    // the trained codes, two cycles later
    logic        finishing;
    logic [LOW_BITS:0]      p_low;
    logic [WIDE-LOW_BITS-1:0] p_high;
    logic [WIDE-LOW_BITS-1:0] p_high_next;
    logic [LOW_BITS:0]      n_low;
    logic [WIDE-LOW_BITS-1:0] n_high;
    logic [WIDE-LOW_BITS-1:0] n_high_next;
    logic        opening_carry;
    logic        opening_negative;
    logic        opening_negative_next;
    logic signed [WIDE-1:0] code_p_sum;
    logic signed [WIDE-1:0] code_n_sum;
    logic signed [WIDE-1:0] code_p_wide;
    logic signed [WIDE-1:0] code_n_wide;
    logic [6:0]  trained_p;
    logic [6:0]  trained_n;
    logic        trained_outside;
    logic        opening_small;
    logic        clamp_failed;

    // starts, waits and levels, ahead of use
    logic [LOW_BITS+1:0]  five_settle_low;
    logic [WAIT_BITS-LOW_BITS-1:0] five_settle_high;
    logic [WAIT_BITS-1:0] jump_settle;
    logic signed [8:0]    start_sum_p;
    logic [6:0]  start_code [2];
    logic [6:0]  second_jump;
    logic [LOW_BITS+1:0]    sum11_low;
    logic signed [WIDE-1:0] sum11;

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

    // a sum over two cycles: the low byte with its carries, then the bits above it
    function automatic logic [LOW_BITS+1:0] low_sum(input logic [LOW_BITS-1:0] a, input logic [LOW_BITS-1:0] b,
                                                   input logic [LOW_BITS-1:0] c, input logic carry_in);
        return (LOW_BITS+2)'(a) + (LOW_BITS+2)'(b) + (LOW_BITS+2)'(c) + (LOW_BITS+2)'(carry_in);
    endfunction

    function automatic logic [WIDE-1:0] high_sum(input logic [WIDE-LOW_BITS-1:0] a, input logic [WIDE-LOW_BITS-1:0] b,
                                                input logic [WIDE-LOW_BITS-1:0] c, input logic [LOW_BITS+1:0] low);
        return {a + b + c + (WIDE-LOW_BITS)'(low[LOW_BITS+1:LOW_BITS]), low[LOW_BITS-1:0]};
    endfunction

    // a first-pass jump is ready a cycle after its result and the trained codes two, so each goes
    // straight out in that cycle and reaches the pin registers on the same edge as a move
    assign code_p = finishing ? trained_p : code[0];
    assign code_n = finishing ? trained_n : jump_landing ? jump_code : code[1];

    assign line_pattern[0] = 2'b01;
    assign line_pattern[1] = measuring_l10 ? 2'b10 : 2'b00;

    // a line is measured once its ladder line has settled; the other line goes first when both can
    assign ready[0] = !done[0] && settled[0];
    assign ready[1] = !done[1] && settled[1];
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

    // L01 is the only level of VREFP, L10 the second of VREFN
    assign line_last = !line || measuring_l10;

    assign count_next = current_count == '0 ? 3'd2 : current_count + 3'd1;

    // what a result does to the line, given only where it falls against an even split
    function automatic outcome_t judge(input logic up_split, input logic tie_split);
        outcome_t verdict_split;
        logic     turn;
        logic     raise;
        logic     hold;
        logic     clamp;
        logic     either_side;
        int       move_size;

        // an even split puts the line at the median, so in the first pass it holds and counts as a
        // turn; in the second it moves up, so the code keeps stepping around the median
        turn  = tie_split || !current_first && up_split != current_direction;
        raise = current_phase == FINE ? up_split || tie_split : up_split;
        hold  = current_phase != FINE && tie_split;

        case (current_phase)
            COARSE:  move_size = turn && current_step != 5'd1 ? HALF_STEP : WHOLE;
            HALVE:   move_size = HALF_STEP;
            default: move_size = ONE;
        endcase
        case (move_size)
            WHOLE:     verdict_split.next_step = current_step;
            HALF_STEP: verdict_split.next_step = current_step >> 1;
            default:   verdict_split.next_step = 5'd1;
        endcase

        // a move stops at the bounds
        if (raise)
            verdict_split.moved = raised[move_size] > 8'(LINE_HIGH) ? LINE_HIGH : 7'(raised[move_size]);
        else
            verdict_split.moved = lowered[move_size] < 9'(LINE_LOW) ? LINE_LOW : 7'(lowered[move_size]);

        // the lower of the two measurements at or above the split, the higher at or below it
        either_side = current_apart && (current_above ? current_previous_ones >= HALF && !up_split
                                                      : (up_split || tie_split) && current_previous_ones <= HALF);

        // second pass: averaging starts with the sample before the first turn
        verdict_split.averaging = current_phase == FINE && (current_count != '0 || either_side);

        // a first-pass level is the mean of the last two samples when they lie either side of it,
        // else the last sample
        verdict_split.mean = current_phase == FINE || either_side;

        case (current_phase)
            COARSE:  verdict_split.level_done = turn && verdict_split.next_step == 5'd1;
            HALVE:   verdict_split.level_done = verdict_split.next_step == 5'd1;
            default: verdict_split.level_done = verdict_split.averaging
                                              && count_next == (current_last ? SAMPLES_MANY : SAMPLES_FEW);
        endcase

        clamp = !hold && (raise ? current_code == LINE_HIGH : current_code == LINE_LOW);
        verdict_split.failing = clamp && !verdict_split.level_done;
        verdict_split.move    = !verdict_split.level_done && !hold;
        verdict_split.turn    = turn;
        return verdict_split;
    endfunction

    // all a result needs but its ones is worked out ahead from the measured line, in stages that
    // settle four cycles after the line or its state changes; a result returns no sooner than six
    // cycles after its request, across the handshake's four synchronizer stages and a counted word,
    // so the stages have settled whenever measured rises
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current_phase         <= COARSE;
            current_code          <= '0;
            current_step          <= '0;
            current_first         <= 1'b0;
            current_direction     <= 1'b0;
            current_previous_code <= '0;
            current_previous_ones <= '0;
            current_count         <= '0;
            current_gathered      <= '0;
            current_last          <= 1'b0;
            rest_of_p             <= '0;
            rest_of_n             <= '0;
            current_above         <= 1'b0;
            current_apart         <= 1'b0;
            for (int m = 0; m < 3; m++) begin
                raised[m]  <= '0;
                lowered[m] <= '0;
                judged[m]  <= '0;
            end
            sample_base           <= '0;
            last_jump_base        <= '0;
            mean_jump_base        <= '0;
            mean_double           <= 1'b0;
            mean_half             <= '0;
            mean_jump_half        <= '0;
            mean_half_high_next   <= '0;
        end else begin
            // the line
            current_phase         <= phase[line];
            current_code          <= code[line];
            current_step          <= step[line];
            current_first         <= first[line];
            current_direction     <= direction[line];
            current_previous_code <= previous_code[line];
            current_previous_ones <= previous_ones[line];
            current_count         <= count[line];
            current_gathered      <= count[line] == '0 ? previous_sample[line] : sum[line];
            current_last          <= line_last;
            rest_of_p             <= line ? WIDE'(sum01) : WIDE'({sum10, 1'b0});
            rest_of_n             <= line ? WIDE'(sum01) : WIDE'(0);

            // the last two measurements lie either side of the level, one or two codes apart
            current_above <= current_code > current_previous_code;
            current_apart <= !current_first && (current_code == current_previous_code + 7'd1
                                                || current_code == current_previous_code + 7'd2
                                                || current_previous_code == current_code + 7'd1
                                                || current_previous_code == current_code + 7'd2);

            // moves
            raised[WHOLE]      <= 8'(current_code) + 8'(current_step);
            raised[HALF_STEP]  <= 8'(current_code) + 8'(current_step >> 1);
            raised[ONE]        <= 8'(current_code) + 8'd1;
            lowered[WHOLE]     <= 9'(current_code) - 9'(current_step);
            lowered[HALF_STEP] <= 9'(current_code) - 9'(current_step >> 1);
            lowered[ONE]       <= 9'(current_code) - 9'd1;

            // a sample is 8 (code - 4) + 2 ones in eighths of a code
            sample_base    <= current_code - 7'd4;
            last_jump_base <= 8'(signed'(9'(current_code) + h1_less4));
            mean_jump_base <= 9'(signed'(10'(current_code) + twice_h1_less3));
            mean_double    <= !(current_phase == FINE && current_last);

            // outcomes
            judged[BELOW] <= judge(1'b0, 1'b0);
            judged[EVEN]  <= judge(1'b0, 1'b1);
            judged[ABOVE] <= judge(1'b1, 1'b0);

            // half the sum of the samples so far and the next, less its ones
            mean_half      <= (EIGHTHS+1)'(current_gathered >> 1) + (EIGHTHS+1)'({sample_base, 2'b00});
            mean_jump_half <= (EIGHTHS+2)'(current_gathered >> 1) + (EIGHTHS+2)'({mean_jump_base, 2'b00});
            mean_half_high_next <= mean_half[EIGHTHS:6] + 1'b1;
        end

    // the start h1, written before a bring-up
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_h1       <= '0;
            h1_less4       <= '0;
            twice_h1_less3 <= '0;
            first_offset_p <= '0;
        end else begin
            start_h1       <= start_p > start_n ? 8'(start_p) - 8'(start_n) : 8'd0;
            h1_less4       <= 9'(start_h1) - 9'd4;
            twice_h1_less3 <= 10'({start_h1, 1'b0}) - 10'd3;
            first_offset_p <= 9'(FIRST_OFFSET) - 9'(start_h1);
        end

    // the trained codes less the level a result on the measured line completes: for L01, 2 L10 - L00
    // and L00 and -L00, for L10, L01 - L00 and L01 + L00, each with the rounding half, and less the
    // opening limit
    assign less_l00 = ~WIDE'(sum00);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rest_p_low       <= '0;
            rest_n_low       <= '0;
            rest_opening_low <= '0;
            rest_p           <= '0;
            rest_n           <= '0;
            rest_opening     <= '0;
        end else begin
            rest_p_low       <= low_sum(rest_of_p[LOW_BITS-1:0], less_l00[LOW_BITS-1:0], ROUNDING[LOW_BITS-1:0], 1'b1);
            rest_n_low       <= low_sum(rest_of_n[LOW_BITS-1:0], sum00[LOW_BITS-1:0], ROUNDING[LOW_BITS-1:0], 1'b0);
            rest_opening_low <= low_sum(rest_of_n[LOW_BITS-1:0], less_l00[LOW_BITS-1:0], OPENING_LIMIT[LOW_BITS-1:0], 1'b1);
            rest_p           <= high_sum(rest_of_p[WIDE-1:LOW_BITS], less_l00[WIDE-1:LOW_BITS], ROUNDING[WIDE-1:LOW_BITS],
                                         rest_p_low);
            rest_n           <= high_sum(rest_of_n[WIDE-1:LOW_BITS], (WIDE-LOW_BITS)'(sum00[SUM_BITS-1:LOW_BITS]),
                                         ROUNDING[WIDE-1:LOW_BITS], rest_n_low);
            rest_opening     <= high_sum(rest_of_n[WIDE-1:LOW_BITS], less_l00[WIDE-1:LOW_BITS],
                                         OPENING_LIMIT[WIDE-1:LOW_BITS], rest_opening_low);
        end

    // the handshake holds level_ones from a cycle before measured rises, so a copy taken on every
    // edge has settled when it is read; decisions of a 16-sample measurement count double
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            ones <= '0;
        else
            ones <= whole ? level_ones : {level_ones[4:0], 1'b0};

    assign up  = ones > HALF;
    assign tie = ones == HALF;

    assign verdict    = judged[up ? ABOVE : tie ? EVEN : BELOW];
    assign failing    = verdict.failing;
    assign level_done = verdict.level_done;
    assign last_level = level_done && line_last;

    // a sample of the level: the code plus half a code, the slope of a typical level, for every
    // 16th of the decisions over an even split; lines stay within LINE_LOW..LINE_HIGH, so a sample
    // never reaches either end of the ladder; the sums below are halved, so the ones add at bit 0
    assign last_half_now = EIGHTHS'({sample_base, 2'b00}) + EIGHTHS'(ones);
    assign mean_low_now  = 7'(mean_half[5:0]) + 7'(ones);
    assign mean_half_now = {mean_low_now[6] ? mean_half_high_next : mean_half[EIGHTHS:6], mean_low_now[5:0]};
    assign level_now     = !verdict.mean ? SUM_BITS'({last_half_now, 3'b000})
                         : mean_double   ? SUM_BITS'({mean_half_now, 2'b00})
                                         : SUM_BITS'({mean_half_now, 1'b0});

    // only the first pass jumps to L10, to the level rounded to a code plus h1, which is
    // (s / 2 + 2 + 4 h1) / 4 from a last sample s and (t / 2 + 4 + 8 h1) / 8 from two summing to t
    assign jump_low_now[0] = 7'({last_jump_base[3:0], 2'b10}) + 7'(ones);
    assign jump_low_now[1] = 7'(mean_jump_half[5:0]) + 7'(ones);
    assign jump_sum  = {jump_high + 6'(jump_low[6]), jump_low[5:0]};
    assign jump_code = bounded(jump_last ? WIDE'(jump_sum >> 2) : WIDE'(jump_sum >> 3));

    // VREF + h1 = (L10 + L11) / 2 = L10 + (L01 - L00) / 2 and VREF - h1 = (L01 + L00) / 2, rounded
    // to nearest; a trained line beyond the bounds is held at the bound and fails
    assign code_p_sum      = {p_low[LOW_BITS] ? p_high_next : p_high, p_low[LOW_BITS-1:0]};
    assign code_n_sum      = {n_low[LOW_BITS] ? n_high_next : n_high, n_low[LOW_BITS-1:0]};
    assign code_p_wide     = code_p_sum >>> (FRACTION + 1);
    assign code_n_wide     = code_n_sum >>> (FRACTION + 1);
    assign trained_p       = bounded(code_p_wide);
    assign trained_n       = bounded(code_n_wide);
    assign trained_outside = code_p_wide != WIDE'(trained_p) || code_n_wide != WIDE'(trained_n);

    // the opening L11 - L10 equals L01 - L00
    assign opening_small = opening_carry ? opening_negative_next : opening_negative;

    assign finished       = finishing && !opening_small && !trained_outside;
    assign failed_opening = finishing && opening_small;
    assign failed_clamp   = clamp_failed || finishing && !opening_small && trained_outside;

    // the result's sums, and a cycle later the trained codes with both carries into their high bits
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_half             <= '0;
            mean_half_sum         <= '0;
            level_sum             <= '0;
            jump_last             <= 1'b0;
            jump_low              <= '0;
            jump_high             <= '0;
            p_low                 <= '0;
            p_high                <= '0;
            p_high_next           <= '0;
            n_low                 <= '0;
            n_high                <= '0;
            n_high_next           <= '0;
            opening_carry         <= 1'b0;
            opening_negative      <= 1'b0;
            opening_negative_next <= 1'b0;
        end else begin
            last_half     <= last_half_now;
            mean_half_sum <= mean_half_now;
            level_sum     <= level_now;
            jump_last     <= !verdict.mean;
            jump_low      <= jump_low_now[verdict.mean];
            jump_high     <= verdict.mean ? mean_jump_half[EIGHTHS+1:6] : 6'(last_jump_base[7:4]);

            // L10 counts twice in code_p, and neither code_n nor the opening
            p_low       <= (LOW_BITS+1)'(rest_p[LOW_BITS-1:0])
                         + (LOW_BITS+1)'(taken_line ? {level_sum[LOW_BITS-2:0], 1'b0} : level_sum[LOW_BITS-1:0]);
            p_high      <= rest_p[WIDE-1:LOW_BITS]
                         + (WIDE-LOW_BITS)'(taken_line ? level_sum[SUM_BITS-1:LOW_BITS-1] : level_sum[SUM_BITS-1:LOW_BITS]);
            p_high_next <= rest_p[WIDE-1:LOW_BITS]
                         + (WIDE-LOW_BITS)'(taken_line ? level_sum[SUM_BITS-1:LOW_BITS-1] : level_sum[SUM_BITS-1:LOW_BITS])
                         + 1'b1;
            n_low       <= (LOW_BITS+1)'(rest_n[LOW_BITS-1:0]) + (LOW_BITS+1)'(taken_line ? '0 : level_sum[LOW_BITS-1:0]);
            n_high      <= rest_n[WIDE-1:LOW_BITS] + (WIDE-LOW_BITS)'(taken_line ? '0 : level_sum[SUM_BITS-1:LOW_BITS]);
            n_high_next <= rest_n[WIDE-1:LOW_BITS] + (WIDE-LOW_BITS)'(taken_line ? '0 : level_sum[SUM_BITS-1:LOW_BITS])
                         + 1'b1;
            opening_carry         <= 1'((9'(rest_opening[LOW_BITS-1:0]) + 9'(taken_line ? '0 : level_sum[LOW_BITS-1:0]))
                                            >> LOW_BITS);
            opening_negative      <= 1'((rest_opening[WIDE-1:LOW_BITS]
                                         + (WIDE-LOW_BITS)'(taken_line ? '0 : level_sum[SUM_BITS-1:LOW_BITS]))
                                        >> (WIDE - LOW_BITS - 1));
            opening_negative_next <= 1'((rest_opening[WIDE-1:LOW_BITS]
                                         + (WIDE-LOW_BITS)'(taken_line ? '0 : level_sum[SUM_BITS-1:LOW_BITS]) + 1'b1)
                                        >> (WIDE - LOW_BITS - 1));
        end

    // starts, waits and levels
    assign five_settle_high = (WAIT_BITS-LOW_BITS)'(settle[15:LOW_BITS]) + (WAIT_BITS-LOW_BITS)'(settle[15:LOW_BITS-2])
                            + (WAIT_BITS-LOW_BITS)'(five_settle_low[LOW_BITS+1:LOW_BITS]);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            five_settle_low <= '0;
            jump_settle     <= '0;
            start_sum_p     <= '0;
            start_code[0]   <= '0;
            start_code[1]   <= '0;
            second_jump     <= '0;
            sum11_low       <= '0;
            sum11           <= '0;
            level11         <= '0;
            level01         <= '0;
            level10         <= '0;
            level00         <= '0;
        end else begin
            // a level starts after a jump of up to 34 codes, and the line settles longer: two settling
            // times in the first pass, five in the second, which averages from its first measurement
            five_settle_low <= (LOW_BITS+2)'(settle[LOW_BITS-1:0]) + (LOW_BITS+2)'({settle[LOW_BITS-3:0], 2'b00});
            jump_settle     <= second ? {five_settle_high, five_settle_low[LOW_BITS-1:0]} : WAIT_BITS'({settle, 1'b0});

            start_sum_p <= 9'(code[0]) + first_offset_p;
            if (second) begin
                start_code[0] <= bounded(WIDE'(level01));
                start_code[1] <= bounded(WIDE'(level00));
            end else begin
                start_code[0] <= bounded(WIDE'(start_sum_p));
                start_code[1] <= bounded(WIDE'(code[1]) - WIDE'(FIRST_OFFSET));
            end
            second_jump <= bounded(WIDE'(level10));

            sum11_low <= low_sum(sum01[LOW_BITS-1:0], sum10[LOW_BITS-1:0], less_l00[LOW_BITS-1:0], 1'b1);
            sum11     <= high_sum((WIDE-LOW_BITS)'(sum01[SUM_BITS-1:LOW_BITS]), (WIDE-LOW_BITS)'(sum10[SUM_BITS-1:LOW_BITS]),
                                  less_l00[WIDE-1:LOW_BITS], sum11_low);
            level11 <= sum11 < 0 ? 7'd0
                     : int'(sum11) >= int'(CODE_MAX) << FRACTION ? CODE_MAX
                     : rounded(SUM_BITS'(sum11));
            level01 <= rounded(sum01);
            level10 <= rounded(sum10);
            level00 <= rounded(sum00);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state              <= IDLE;
            phase[0]           <= COARSE;
            phase[1]           <= COARSE;
            code[0]            <= 7'd83;
            code[1]            <= 7'd65;
            step[0]            <= FIRST_STEP;
            step[1]            <= FIRST_STEP;
            wait_left[0]       <= '0;
            wait_left[1]       <= '0;
            settled            <= '1;
            low_empty          <= '1;
            previous_code[0]   <= '0;
            previous_code[1]   <= '0;
            previous_ones[0]   <= '0;
            previous_ones[1]   <= '0;
            previous_sample[0] <= '0;
            previous_sample[1] <= '0;
            count[0]           <= '0;
            count[1]           <= '0;
            sum[0]             <= '0;
            sum[1]             <= '0;
            measuring_l10      <= 1'b0;
            direction          <= '0;
            first              <= '1;
            done               <= '0;
            line               <= 1'b0;
            last_line          <= 1'b1;
            force_code         <= FORCE_P;
            whole              <= 1'b0;
            sum01              <= '0;
            sum10              <= '0;
            sum00              <= '0;
            taken              <= 1'b0;
            taken_line         <= 1'b0;
            taken_average      <= 1'b0;
            taken_level        <= 1'b0;
            taken_l00          <= 1'b0;
            jump_landing       <= 1'b0;
            finishing          <= 1'b0;
            clamp_failed       <= 1'b0;
        end else begin
            clamp_failed <= 1'b0;
            taken        <= 1'b0;
            jump_landing <= 1'b0;
            finishing    <= 1'b0;

            // the high half steps down as the low half runs out, on a flag kept a cycle ahead
            for (int l = 0; l < 2; l++)
                if (!settled[l]) begin
                    if (low_empty[l]) begin
                        wait_left[l] <= {wait_left[l][WAIT_BITS-1:WAIT_HALF] - 1'b1, {WAIT_HALF{1'b1}}};
                        low_empty[l] <= 1'b0;
                    end else begin
                        wait_left[l][WAIT_HALF-1:0] <= wait_left[l][WAIT_HALF-1:0] - 1'b1;
                        low_empty[l]                <= wait_left[l][WAIT_HALF-1:0] == WAIT_HALF'(1);
                    end
                    settled[l] <= wait_left[l] == WAIT_BITS'(1);
                end

            // the sums of the last result; a restart or a start, below, overrides them
            if (taken) begin
                previous_sample[taken_line] <= (EIGHTHS+2)'({last_half, 1'b0});
                if (taken_average)
                    sum[taken_line] <= {mean_half_sum, 1'b0};
                if (taken_level) begin
                    if (taken_l00)       sum00 <= level_sum;
                    else if (taken_line) sum10 <= level_sum;
                    else                 sum01 <= level_sum;
                end
            end
            if (jump_landing)
                code[1] <= jump_code;
            if (finishing) begin
                code[0] <= trained_p;
                code[1] <= trained_n;
            end

            if (restart) begin
                state        <= IDLE;
                code[0]      <= bounded(WIDE'(start_p));
                code[1]      <= bounded(WIDE'(start_n));
                wait_left[0] <= '0;
                wait_left[1] <= '0;
                settled      <= '1;
                low_empty    <= '1;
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
                    settled[l]   <= jump_settle == '0;
                    low_empty[l] <= jump_settle[WAIT_HALF-1:0] == '0;
                    code[l]      <= start_code[l];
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
                            clamp_failed <= 1'b1;
                        end else if (measured) begin
                            first[line]         <= 1'b0;
                            previous_code[line] <= code[line];
                            previous_ones[line] <= ones;
                            if (!tie)
                                direction[line] <= up;
                            taken         <= 1'b1;
                            taken_line    <= line;
                            taken_average <= verdict.averaging && !level_done;
                            taken_level   <= level_done;
                            taken_l00     <= !line_last;

                            // move
                            step[line] <= verdict.next_step;
                            if (verdict.move) begin
                                code[line]      <= verdict.moved;
                                wait_left[line] <= WAIT_BITS'(settle);
                                settled[line]   <= settle == '0;
                                low_empty[line] <= settle[WAIT_HALF-1:0] == '0;
                            end
                            if (phase[line] == COARSE && verdict.turn)
                                phase[line] <= HALVE;
                            if (verdict.averaging)
                                count[line] <= count_next;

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
                                    wait_left[line] <= jump_settle;
                                    settled[line]   <= jump_settle == '0;
                                    low_empty[line] <= jump_settle[WAIT_HALF-1:0] == '0;
                                    if (second)
                                        code[line] <= second_jump;
                                    else
                                        jump_landing <= 1'b1;
                                end else begin
                                    done[line] <= 1'b1;
                                end
                            end

                            if (last_level && done[other])
                                state <= FINISH;
                            else if (!request)
                                state <= SELECT;
                        end

                    FINISH: begin
                        state     <= IDLE;
                        finishing <= 1'b1;
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
