module handshake (
    input  logic source_clk,
    input  logic source_rst_n,
    input  logic request,
    output logic busy,
    output logic done,

    input  logic target_clk,
    input  logic target_rst_n,
    output logic strobe,
    input  logic acknowledge
);

    logic request_toggle;
    logic request_synced;
    logic request_seen;
    logic acknowledge_toggle;
    logic acknowledge_synced;
    logic acknowledge_seen;

    // source side
    always_ff @(posedge source_clk or negedge source_rst_n)
        if (!source_rst_n) begin
            request_toggle   <= 1'b0;
            acknowledge_seen <= 1'b0;
        end else begin
            if (request && !busy)
                request_toggle <= !request_toggle;
            acknowledge_seen <= acknowledge_synced;
        end

    synchronizer acknowledge_sync (
        .clk(source_clk), .rst_n(source_rst_n), .d(acknowledge_toggle), .q(acknowledge_synced)
    );

    assign busy = request_toggle != acknowledge_synced;
    assign done = acknowledge_synced != acknowledge_seen;

    // target side
    synchronizer request_sync (
        .clk(target_clk), .rst_n(target_rst_n), .d(request_toggle), .q(request_synced)
    );

    always_ff @(posedge target_clk or negedge target_rst_n)
        if (!target_rst_n) begin
            request_seen       <= 1'b0;
            acknowledge_toggle <= 1'b0;
        end else begin
            request_seen <= request_synced;
            if (acknowledge)
                acknowledge_toggle <= !acknowledge_toggle;
        end

    assign strobe = request_synced != request_seen;

endmodule
