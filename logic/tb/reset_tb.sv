`timescale 1ps / 1ps

module reset_tb;

    parameter int WIDTH = 16;

    localparam int PERIOD          = WIDTH * 125 / 2;
    localparam int RX_PHASE        = PERIOD * 37 / 100;
    localparam int RESET_CYCLES    = 8;
    localparam int CHECKED_CYCLES  = 64;
    localparam int SEED            = 20241;
    localparam int WORD_CHANGE     = 30;

    localparam int OUTPUT_BITS = 16 + WIDTH + WIDTH + 1 + 1 + 48 + 5 + 7 + 7 + 2 + 1 + 1 + 1 + 1;

    logic             clk = 1'b0;
    logic             rx_word_clk = 1'b0;
    logic             rst_n = 1'b1;
    logic             reg_write = 1'b0;
    logic [4:0]       reg_addr = '0;
    logic [15:0]      reg_wdata = 16'h0000;
    logic [WIDTH-1:0] tx_data = '0;
    logic [WIDTH-1:0] rx_word = '0;
    logic             up = 1'b0;

    logic [15:0]      reg_rdata;
    logic [WIDTH-1:0] tx_word;
    logic [WIDTH-1:0] rx_data;
    logic             rx_valid;
    logic             chop;
    logic [47:0]      trim;
    logic [4:0]       duty;
    logic [6:0]       code_p;
    logic [6:0]       code_n;
    logic [1:0]       dfe_force;
    logic             cal;
    logic             odt_en;
    logic             trained;
    logic             failed;

    dq_logic #(.WIDTH(WIDTH)) dut (
        .clk(clk), .rst_n(rst_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .tx_data(tx_data), .tx_word(tx_word),
        .rx_word_clk(rx_word_clk), .rx_word(rx_word), .rx_data(rx_data), .rx_valid(rx_valid),
        .up(up), .chop(chop), .trim(trim), .duty(duty), .code_p(code_p), .code_n(code_n),
        .dfe_force(dfe_force), .cal(cal), .odt_en(odt_en), .trained(trained), .failed(failed)
    );

    // clocks at one word a cycle, the word clock at an unrelated phase
    always #(PERIOD / 2) clk = !clk;

    initial begin
        #(RX_PHASE);
        forever #(PERIOD / 2) rx_word_clk = !rx_word_clk;
    end

    // inputs
    integer seed = SEED;

    // the word changes after the rising edge, as rx_des4to16 drives it
    always @(posedge rx_word_clk)
        rx_word <= #(WORD_CHANGE) WIDTH'($random(seed));

    always @(negedge clk) begin
        tx_data  <= WIDTH'($random(seed));
        up       <= !up;
        reg_addr <= reg_addr + 5'd1;
    end

    // unknown output bits, each reported once
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    int cycle = 0;
    int checked = 0;

    task automatic check(input string name, input logic [63:0] value, input int width, input int first);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1 && !seen_unknown[first + i]) begin
                seen_unknown[first + i] = 1'b1;
                $display("reset_tb: unknown %s[%0d] = %b at cycle %0d", name, i, value[i], cycle);
            end
    endtask

    task automatic check_outputs;
        int first;
        first = 0;
        check("reg_rdata", 64'(reg_rdata), 16, first);    first += 16;
        check("tx_word",   64'(tx_word), WIDTH, first);    first += WIDTH;
        check("rx_data",   64'(rx_data), WIDTH, first);    first += WIDTH;
        check("rx_valid",  64'(rx_valid), 1, first);       first += 1;
        check("chop",      64'(chop), 1, first);           first += 1;
        check("trim",      64'(trim), 48, first);          first += 48;
        check("duty",      64'(duty), 5, first);           first += 5;
        check("code_p",    64'(code_p), 7, first);         first += 7;
        check("code_n",    64'(code_n), 7, first);         first += 7;
        check("dfe_force", 64'(dfe_force), 2, first);      first += 2;
        check("cal",       64'(cal), 1, first);            first += 1;
        check("odt_en",    64'(odt_en), 1, first);         first += 1;
        check("trained",   64'(trained), 1, first);        first += 1;
        check("failed",    64'(failed), 1, first);         first += 1;
        if (first != OUTPUT_BITS)
            $fatal(1, "reset_tb: %0d output bits listed, %0d declared", first, OUTPUT_BITS);
    endtask

    // reset asserted between edges, released between edges, then checked in both clock domains
    initial begin
        #(PERIOD * 3 + PERIOD / 5);
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b1;
        repeat (CHECKED_CYCLES) begin
            @(negedge clk);
            cycle += 1;
            check_outputs();
            @(negedge rx_word_clk);
            check_outputs();
            checked += 1;
        end
        $display("reset_tb: width %0d output_bits %0d cycles %0d", WIDTH, OUTPUT_BITS, checked);
        $display("reset_tb: unknown_bits %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
