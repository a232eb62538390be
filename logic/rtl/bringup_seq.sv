module bringup_seq #(
    parameter int WIDTH = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [15:0] settle,
    input  logic [15:0] check_bits,
    input  logic        user,

    input  logic        duty_finished,
    input  logic        duty_failed,
    input  logic        offset_finished,
    input  logic        offset_failed,
    input  logic        aligned,
    input  logic        locked,
    input  logic        lms_finished,
    input  logic        lms_failed_clamp,
    input  logic        lms_failed_opening,
    input  logic        busy_measure,
    input  logic        measured,
    input  logic [15:0] check_errors,

    output logic [3:0]  step,
    output logic [3:0]  cause,
    output logic        busy,
    output logic        trained,
    output logic        failed,
    output logic [15:0] train_cycles,

    output logic        loops_restart,
    output logic        duty_start,
    output logic        offset_start,
    output logic        lms_start,
    output logic        second,
    output logic        check_request,
    output logic        align_enable,
    output logic        lock_enable,
    output logic        count_enable,
    output logic        odt_on,

    output logic        duty_enable,
    output logic        offset_enable,
    output logic        lms_enable,
    output logic        send_training,
    output logic        send_prbs,
    output logic        counting
);

    localparam logic [3:0] STEP_IDLE    = 4'd0;
    localparam logic [3:0] STEP_DUTY    = 4'd1;
    localparam logic [3:0] STEP_OFFSET  = 4'd2;
    localparam logic [3:0] STEP_ALIGN   = 4'd3;
    localparam logic [3:0] STEP_LOCK    = 4'd4;
    localparam logic [3:0] STEP_LMS     = 4'd5;
    localparam logic [3:0] STEP_OFFSET2 = 4'd6;
    localparam logic [3:0] STEP_LMS2    = 4'd7;
    localparam logic [3:0] STEP_CHECK   = 4'd8;
    localparam logic [3:0] STEP_DONE    = 4'd9;

    localparam logic [3:0] CAUSE_TIMEOUT = 4'd1;
    localparam logic [3:0] CAUSE_TRIM    = 4'd2;
    localparam logic [3:0] CAUSE_DUTY    = 4'd3;
    localparam logic [3:0] CAUSE_LADDER  = 4'd4;
    localparam logic [3:0] CAUSE_OPENING = 4'd5;
    localparam logic [3:0] CAUSE_ERRORS  = 4'd6;

    // step decode for the loops and the transmit pattern
    assign duty_enable   = busy && step == STEP_DUTY;
    assign offset_enable = busy && (step == STEP_OFFSET || step == STEP_OFFSET2);
    assign lms_enable    = busy && (step == STEP_LMS || step == STEP_LMS2);
    assign send_training = busy && step == STEP_ALIGN;
    assign send_prbs     = step >= STEP_LOCK;
    assign counting      = step >= STEP_CHECK;

    // each time-out is the power of two at or above four times the step's training budget, in clk
    // cycles; align and lock each get their shared budget, as do offset2 and lms2, and offset
    // calibration gets eight times, because a trim run to the end of its range in both groups takes
    // 64 measurements and must fail with its own cause; the check's budget is CHECK_BITS, never below
    // the 4096 bits that cover its settling and the crossing
    localparam int TIMEOUT_DUTY    = 1 << $clog2(4 * 2000 / WIDTH);
    localparam int TIMEOUT_OFFSET  = 1 << $clog2(8 * 1700 / WIDTH);
    localparam int TIMEOUT_ALIGN   = 1 << $clog2(4 * 1000 / WIDTH);
    localparam int TIMEOUT_LOCK    = 1 << $clog2(4 * 1000 / WIDTH);
    localparam int TIMEOUT_LMS     = 1 << $clog2(4 * 6500 / WIDTH);
    localparam int TIMEOUT_OFFSET2 = 1 << $clog2(4 * 2500 / WIDTH);
    localparam int TIMEOUT_LMS2    = 1 << $clog2(4 * 2500 / WIDTH);
    localparam int TIMEOUT_CHECK   = 1 << $clog2(4 * 4096 / WIDTH);

    typedef enum logic [2:0] {HALT, BEGIN, SETTLE, RELEASE, RUN} phase_t;

    phase_t      phase;
    logic [15:0] timer;
    logic [15:0] timeout;
    logic [17:0] settle_end;
    logic [15:0] check_above;
    logic [15:0] check_span;
    logic [15:0] check_limit;
    logic [15:0] check_timeout;
    logic        timed_out;

    always_comb
        case (step)
            STEP_DUTY:    timeout = 16'(TIMEOUT_DUTY - 1);
            STEP_OFFSET:  timeout = 16'(TIMEOUT_OFFSET - 1);
            STEP_ALIGN:   timeout = 16'(TIMEOUT_ALIGN - 1);
            STEP_LOCK:    timeout = 16'(TIMEOUT_LOCK - 1);
            STEP_LMS:     timeout = 16'(TIMEOUT_LMS - 1);
            STEP_OFFSET2: timeout = 16'(TIMEOUT_OFFSET2 - 1);
            STEP_LMS2:    timeout = 16'(TIMEOUT_LMS2 - 1);
            default:      timeout = check_timeout;
        endcase

    // The check's time-out less one comes from the ones below the power of two at or above CHECK_BITS,
    // which are found without a carry chain, because a decrement would ripple through 16 bits.
    always_comb begin
        check_above = check_bits;
        for (int shift = 1; shift < 16; shift *= 2)
            check_above = check_above | check_above >> shift;
        check_span  = (check_bits & check_above >> 1) == '0 ? check_above >> 1 : check_above;
        check_limit = 16'(TIMEOUT_CHECK - 1) | 16'({check_span, 2'b00} >> $clog2(WIDTH));
    end

    // the step counter starts at 0 on the step's first cycle, so failed rises exactly the time-out later
    assign timed_out = phase != HALT && phase != BEGIN && timer == timeout;

    // the loops return to their start codes in the idle cycle before a bring-up
    assign loops_restart = phase == BEGIN;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase         <= BEGIN;
            step          <= STEP_IDLE;
            cause         <= '0;
            busy          <= 1'b1;
            trained       <= 1'b0;
            failed        <= 1'b0;
            train_cycles  <= '0;
            timer         <= '0;
            settle_end    <= '0;
            check_timeout <= 16'(TIMEOUT_CHECK - 1);
            duty_start    <= 1'b0;
            offset_start  <= 1'b0;
            lms_start     <= 1'b0;
            second        <= 1'b0;
            check_request <= 1'b0;
            align_enable  <= 1'b0;
            lock_enable   <= 1'b0;
            odt_on        <= 1'b0;
            count_enable  <= 1'b0;
        end else begin
            count_enable  <= trained && !user;
            duty_start    <= 1'b0;
            offset_start  <= 1'b0;
            lms_start     <= 1'b0;
            check_request <= 1'b0;
            timer         <= timer + 16'd1;
            if (busy && train_cycles != 16'hFFFF)
                train_cycles <= train_cycles + 16'd1;

            if (restart) begin
                phase         <= BEGIN;
                step          <= STEP_IDLE;
                cause         <= '0;
                busy          <= 1'b1;
                trained       <= 1'b0;
                failed        <= 1'b0;
                train_cycles  <= '0;
                align_enable  <= 1'b0;
                lock_enable   <= 1'b0;
            end else if (timed_out) begin
                phase  <= HALT;
                cause  <= CAUSE_TIMEOUT;
                busy   <= 1'b0;
                failed <= 1'b1;
            end else begin
                case (phase)
                    BEGIN: begin
                        step       <= STEP_DUTY;
                        timer      <= '0;
                        phase      <= RUN;
                        duty_start <= 1'b1;
                        odt_on     <= 1'b1;
                    end

                    // the step's timer restarts with the wait, so comparing it with settle_end replaces a
                    // down-counter whose zero test did not fit in a clk cycle
                    SETTLE:
                        if (18'(timer) >= settle_end) begin
                            if (step == STEP_OFFSET2) begin
                                phase        <= RUN;
                                offset_start <= 1'b1;
                            end else if (!busy_measure) begin
                                phase         <= RUN;
                                check_request <= 1'b1;
                            end
                        end

                    RELEASE:
                        if (step == STEP_ALIGN && !aligned) begin
                            align_enable <= 1'b1;
                            phase        <= RUN;
                        end else if (step == STEP_LOCK && !locked) begin
                            lock_enable <= 1'b1;
                            phase       <= RUN;
                        end

                    RUN:
                        case (step)
                            STEP_DUTY:
                                if (duty_failed) begin
                                    phase  <= HALT;
                                    cause  <= CAUSE_DUTY;
                                    busy   <= 1'b0;
                                    failed <= 1'b1;
                                end else if (duty_finished) begin
                                    step         <= STEP_OFFSET;
                                    timer        <= '0;
                                    offset_start <= 1'b1;
                                    second       <= 1'b0;
                                end

                            STEP_OFFSET, STEP_OFFSET2:
                                if (offset_failed) begin
                                    phase  <= HALT;
                                    cause  <= CAUSE_TRIM;
                                    busy   <= 1'b0;
                                    failed <= 1'b1;
                                end else if (offset_finished && step == STEP_OFFSET) begin
                                    step  <= STEP_ALIGN;
                                    timer <= '0;
                                    phase <= RELEASE;
                                end else if (offset_finished) begin
                                    step      <= STEP_LMS2;
                                    timer     <= '0;
                                    lms_start <= 1'b1;
                                end

                            STEP_ALIGN:
                                if (aligned) begin
                                    step  <= STEP_LOCK;
                                    timer <= '0;
                                    phase <= RELEASE;
                                end

                            STEP_LOCK:
                                if (locked) begin
                                    step      <= STEP_LMS;
                                    timer     <= '0;
                                    lms_start <= 1'b1;
                                end

                            STEP_LMS, STEP_LMS2:
                                if (lms_failed_clamp || lms_failed_opening) begin
                                    phase  <= HALT;
                                    cause  <= lms_failed_clamp ? CAUSE_LADDER : CAUSE_OPENING;
                                    busy   <= 1'b0;
                                    failed <= 1'b1;
                                end else if (lms_finished && step == STEP_LMS) begin
                                    // the lines move to the trained codes; offset2 waits for them
                                    step        <= STEP_OFFSET2;
                                    timer       <= '0;
                                    second      <= 1'b1;
                                    phase       <= SETTLE;
                                    settle_end  <= {settle, 2'b00};
                                end else if (lms_finished) begin
                                    // the check needs the lines well inside the eye, not within a fraction of a code
                                    step          <= STEP_CHECK;
                                    timer         <= '0;
                                    phase         <= SETTLE;
                                    settle_end    <= 18'({settle, 1'b0});
                                    check_timeout <= check_limit;
                                end

                            STEP_CHECK:
                                if (measured && check_errors != '0) begin
                                    phase  <= HALT;
                                    cause  <= CAUSE_ERRORS;
                                    busy   <= 1'b0;
                                    failed <= 1'b1;
                                end else if (measured) begin
                                    step    <= STEP_DONE;
                                    phase   <= HALT;
                                    busy    <= 1'b0;
                                    trained <= 1'b1;
                                end

                            default:
                                phase <= HALT;
                        endcase

                    default:
                        ;
                endcase
            end
        end

endmodule
