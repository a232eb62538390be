module duty_cal #(
    parameter int WIDTH = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              restart,
    input  logic              start,
    input  logic              enable,
    input  logic              up,
    output logic signed [4:0] duty,
    output logic              chop,
    output logic              finished,
    output logic              failed
);

    localparam int SAMPLES   = 4;
    localparam int REVERSALS = 2;

    // three time constants of the detector's 2 ns average after a code step, then the synchronizer
    localparam int CODE_SETTLE = 96 / WIDTH + 2;

    // up_synced shows the new chop state's decision at most 3 cycles after chop changes (the model
    // bench's detector_latency_cycles at its worst corner); the wait holds one cycle more than that
    localparam int CHOP_SETTLE = 4;

    localparam logic signed [4:0] DUTY_MAX = 5'sd15;

    typedef enum logic [2:0] {IDLE, SETTLE_CODE, SAMPLE_LOW, SETTLE_CHOP, SAMPLE_HIGH} state_t;

    state_t     state;
    logic [4:0] timer;
    logic [4:0] ones;
    logic [4:0] total;
    logic       sample;
    logic       raise;
    logic       balanced;
    logic       direction;
    logic       have_direction;
    logic       reversal;
    logic [1:0] reversals;

    // up ^ chop asks for a higher code in both chop states; a split within one decision of even
    // means the error is inside the detector's own offset and noise, so the code is kept; the limits
    // on total are tested on the stored count, one lower where the new sample is 1, to keep the adder
    // out of the decision
    assign sample   = up ^ chop;
    assign total    = ones + 5'(sample);
    assign raise    = sample ? ones >= 5'(SAMPLES + 1) : ones > 5'(SAMPLES + 1);
    assign balanced = sample ? ones >= 5'(SAMPLES - 2) && ones <= 5'(SAMPLES)
                             : ones >= 5'(SAMPLES - 1) && ones <= 5'(SAMPLES + 1);
    assign reversal = have_direction && raise != direction;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            duty           <= '0;
            chop           <= 1'b0;
            timer          <= '0;
            ones           <= '0;
            direction      <= 1'b0;
            have_direction <= 1'b0;
            reversals      <= '0;
            finished       <= 1'b0;
            failed         <= 1'b0;
        end else begin
            finished <= 1'b0;
            failed   <= 1'b0;
            if (restart) begin
                state <= IDLE;
                duty  <= '0;
                chop  <= 1'b0;
            end else if (start) begin
                state          <= SETTLE_CODE;
                timer          <= 5'(CODE_SETTLE - 1);
                chop           <= 1'b0;
                have_direction <= 1'b0;
                reversals      <= '0;
            end else if (!enable) begin
                state <= IDLE;
                chop  <= 1'b0;
            end else begin
                case (state)
                    SETTLE_CODE:
                        if (timer == '0) begin
                            state <= SAMPLE_LOW;
                            timer <= 5'(SAMPLES - 1);
                            ones  <= '0;
                        end else begin
                            timer <= timer - 5'd1;
                        end

                    SAMPLE_LOW: begin
                        ones <= total;
                        if (timer == '0) begin
                            state <= SETTLE_CHOP;
                            timer <= 5'(CHOP_SETTLE - 1);
                            chop  <= 1'b1;
                        end else begin
                            timer <= timer - 5'd1;
                        end
                    end

                    SETTLE_CHOP:
                        if (timer == '0) begin
                            state <= SAMPLE_HIGH;
                            timer <= 5'(SAMPLES - 1);
                        end else begin
                            timer <= timer - 5'd1;
                        end

                    SAMPLE_HIGH:
                        if (timer != '0) begin
                            ones  <= total;
                            timer <= timer - 5'd1;
                        end else if (balanced || reversal && reversals == 2'(REVERSALS - 1)) begin
                            state    <= IDLE;
                            chop     <= 1'b0;
                            finished <= 1'b1;
                        end else if (raise ? duty == DUTY_MAX : duty == -DUTY_MAX) begin
                            state  <= IDLE;
                            chop   <= 1'b0;
                            failed <= 1'b1;
                        end else begin
                            duty           <= raise ? duty + 5'sd1 : duty - 5'sd1;
                            direction      <= raise;
                            have_direction <= 1'b1;
                            if (reversal)
                                reversals <= reversals + 2'd1;
                            state <= SETTLE_CODE;
                            timer <= 5'(CODE_SETTLE - 1);
                            chop  <= 1'b0;
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
