module word_align #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] word,
    input  logic [WIDTH-1:0] next_word,
    output logic             aligned,
    output logic [3:0]       rotation,
    output logic [WIDTH-1:0] aligned_word,
    output logic [WIDTH-1:0] rx_data,
    output logic             rx_valid
);

    localparam logic [WIDTH-1:0] TRAINING = {{(WIDTH / 2){1'b0}}, {(WIDTH / 2){1'b1}}};
    localparam logic [2:0]       MATCHES  = 3'd4;

    logic [WIDTH-1:0]   previous;
    logic [2*WIDTH-1:0] window;
    logic               found;
    logic [3:0]         found_rotation;
    logic [3:0]         candidate;
    logic [2:0]         run;

    // previous word in the low bits, so bit 0 of the window is the earliest
    assign window = {word, previous};

    // search every rotation
    always_comb begin
        found          = 1'b0;
        found_rotation = '0;
        for (int r = WIDTH - 1; r >= 0; r--)
            if (window[r +: WIDTH] == TRAINING) begin
                found          = 1'b1;
                found_rotation = 4'(r);
            end
    end

    // accept after consecutive matches at one rotation
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous  <= '0;
            aligned   <= 1'b0;
            rotation  <= '0;
            candidate <= '0;
            run       <= '0;
        end else begin
            previous <= word;
            if (!enable) begin
                aligned <= 1'b0;
                run     <= '0;
            end else if (!aligned) begin
                if (!found) begin
                    run <= '0;
                end else if (run != '0 && found_rotation == candidate) begin
                    run <= run + 3'd1;
                    if (run == MATCHES - 3'd1) begin
                        aligned  <= 1'b1;
                        rotation <= candidate;
                    end
                end else begin
                    candidate <= found_rotation;
                    run       <= 3'd1;
                end
            end
        end

    // The aligned word leaves a register. The next window, whose newer half is the falling-edge
    // capture, is shifted over the half cycle by the candidate, which equals the rotation from the edge
    // that aligns on, so only words taken while unaligned see another rotation.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            aligned_word <= '0;
        else
            aligned_word <= WIDTH'({next_word, word} >> candidate);

    // delivered words
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rx_data  <= '0;
            rx_valid <= 1'b0;
        end else begin
            rx_data  <= aligned_word;
            rx_valid <= aligned;
        end

endmodule
