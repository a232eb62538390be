module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        start,
    input  logic        enable,
    input  logic        busy,
    input  logic        measured,
    input  logic [19:0] pair_ones,
    output logic [47:0] trims_next,
    output logic [1:0]  force_next,
    output logic        request,
    output logic        finished,
    output logic        failed
);

    localparam logic signed [5:0] TRIM_MAX = 6'sd31;
    localparam logic [4:0]        HALF     = 5'd8;
    localparam logic [1:0]        FORCE_P  = 2'b11;
    localparam logic [1:0]        FORCE_N  = 2'b10;

    typedef enum logic [1:0] {IDLE, ISSUE, WAIT} state_t;

    state_t      state;
    logic [47:0] trims;
    logic        group;
    logic [7:0]  direction;
    logic [7:0]  decided;
    logic [7:0]  settled;
    logic [31:0] spread;

    logic [47:0] stepped_trims;
    logic [31:0] next_spread;
    logic [7:0]  next_direction;
    logic [7:0]  next_decided;
    logic [7:0]  next_settled;
    logic        range_end;
    logic        group_p_done;
    logic        group_n_done;
    logic        following_group;
    logic        group_next;

    // one step for the four slicers of the measured group, s = 2 pair + group; where the decision
    // turns, the code of the two whose 16 decisions split more evenly is nearer zero offset and is
    // kept, and on equal splits the code before the turn, so the second pass keeps the first pass's
    // code unless its decisions say otherwise
    always_comb begin
        stepped_trims  = trims;
        next_direction = direction;
        next_decided   = decided;
        next_settled   = settled;
        next_spread    = spread;
        range_end      = 1'b0;
        for (int s = 0; s < 8; s++) begin
            logic [4:0]        ones;
            logic              decision;
            logic              raise;
            logic [3:0]        distance;
            logic signed [5:0] code;
            ones     = pair_ones[5*(s/2) +: 5];
            decision = ones > HALF;
            raise    = decided[s] ? direction[s] : decision;
            distance = 4'(decision ? ones - HALF : HALF - ones);
            code     = trims[6*s +: 6];
            // each slicer has step logic of its own that its group enables, because shared logic
            // steered by the group register does not fit in a clk cycle
            if (group == 1'(s % 2) && !settled[s]) begin
                next_decided[s]       = 1'b1;
                next_direction[s]     = raise;
                next_spread[4*s +: 4] = distance;
                if (decided[s] && decision != direction[s]) begin
                    next_settled[s] = 1'b1;
                    if (spread[4*s +: 4] <= distance)
                        stepped_trims[6*s +: 6] = raise ? code - 6'sd1 : code + 6'sd1;
                end else if (raise ? code == TRIM_MAX : code == -TRIM_MAX)
                    range_end = 1'b1;
                else
                    stepped_trims[6*s +: 6] = raise ? code + 6'sd1 : code - 6'sd1;
            end
        end
    end

    assign group_p_done = next_settled[0] && next_settled[2] && next_settled[4] && next_settled[6];
    assign group_n_done = next_settled[1] && next_settled[3] && next_settled[5] && next_settled[7];

    // alternate the groups, so one group's new codes pass through the slice while the other is measured
    assign following_group = group ? group_p_done : !group_n_done;

    // the pin registers load the loop's next trims and force, so the pins change with the request
    always_comb begin
        trims_next = trims;
        group_next = group;
        request    = 1'b0;
        if (restart)
            trims_next = '0;
        else if (start)
            group_next = 1'b0;
        else if (enable)
            case (state)
                ISSUE:
                    request = !busy;
                WAIT:
                    if (measured) begin
                        trims_next = stepped_trims;
                        if (!range_end && !(group_p_done && group_n_done)) begin
                            group_next = following_group;
                            request    = 1'b1;
                        end
                    end
                default:
                    ;
            endcase
    end

    assign force_next = group_next ? FORCE_N : FORCE_P;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            group     <= 1'b0;
            trims     <= '0;
            direction <= '0;
            decided   <= '0;
            spread    <= '0;
            settled   <= '0;
            finished  <= 1'b0;
            failed    <= 1'b0;
        end else begin
            finished <= 1'b0;
            failed   <= 1'b0;
            trims    <= trims_next;
            group    <= group_next;
            if (restart) begin
                state <= IDLE;
            end else if (start) begin
                state   <= ISSUE;
                decided <= '0;
                settled <= '0;
            end else if (!enable) begin
                state <= IDLE;
            end else begin
                case (state)
                    ISSUE:
                        if (!busy)
                            state <= WAIT;

                    WAIT:
                        if (measured) begin
                            direction <= next_direction;
                            decided   <= next_decided;
                            settled   <= next_settled;
                            spread    <= next_spread;
                            if (range_end) begin
                                state  <= IDLE;
                                failed <= 1'b1;
                            end else if (group_p_done && group_n_done) begin
                                state    <= IDLE;
                                finished <= 1'b1;
                            end
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
