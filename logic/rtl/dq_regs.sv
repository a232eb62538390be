module dq_regs #(
    parameter int WIDTH = 16
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        start,
    output logic        prbs31,
    output logic        user,
    output logic [15:0] check_bits,
    output logic [15:0] settle,
    output logic [6:0]  start_p,
    output logic [6:0]  start_n,

    input  logic        busy,
    input  logic        trained,
    input  logic        failed,
    input  logic        locked,
    input  logic        aligned,
    input  logic [3:0]  step,
    input  logic [3:0]  cause,
    input  logic [15:0] train_cycles,
    input  logic [27:0] levels,

    input  logic        counts_clear,
    input  logic        counts_update,
    input  logic        rotation_update,
    input  logic [15:0] errors,
    input  logic [15:0] bits,
    input  logic [3:0]  rotation,

    input  logic [47:0] trained_trim,
    input  logic [4:0]  trained_duty,
    input  logic [6:0]  trained_code_p,
    input  logic [6:0]  trained_code_n,
    input  logic [1:0]  trained_force,
    input  logic        trained_cal,
    input  logic        trained_odt,

    output logic [47:0] trim,
    output logic [4:0]  duty,
    output logic [6:0]  code_p,
    output logic [6:0]  code_n,
    output logic [1:0]  dfe_force,
    output logic        cal,
    output logic        odt_en
);

    localparam logic [4:0] CTRL         = 5'h00;
    localparam logic [4:0] STATUS       = 5'h01;
    localparam logic [4:0] ERRORS       = 5'h02;
    localparam logic [4:0] BITS         = 5'h03;
    localparam logic [4:0] CHECK_BITS   = 5'h04;
    localparam logic [4:0] SETTLE       = 5'h05;
    localparam logic [4:0] TRAIN_CYCLES = 5'h06;
    localparam logic [4:0] ROTATION     = 5'h07;
    localparam logic [4:0] TRIM_FIRST   = 5'h08;
    localparam logic [4:0] TRIM_LAST    = 5'h0F;
    localparam logic [4:0] DUTY         = 5'h10;
    localparam logic [4:0] CODE_P       = 5'h11;
    localparam logic [4:0] CODE_N       = 5'h12;
    localparam logic [4:0] MODE         = 5'h13;
    localparam logic [4:0] LEVEL_FIRST  = 5'h14;
    localparam logic [4:0] LEVEL_LAST   = 5'h17;

    localparam logic [15:0] SETTLE_RESET = 16'(128 / WIDTH);

    logic        override;
    logic [47:0] trim_override;
    logic [4:0]  duty_override;
    logic [3:0]  mode_override;
    logic [15:0] error_count;
    logic [15:0] bit_count;
    logic [3:0]  rotation_found;
    logic [2:0]  trim_index;
    logic [1:0]  level_index;
    logic [15:0] read_data;

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start         <= 1'b0;
            prbs31        <= 1'b0;
            user          <= 1'b0;
            override      <= 1'b0;
            check_bits    <= 16'd4096;
            settle        <= SETTLE_RESET;
            trim_override <= '0;
            duty_override <= '0;
            start_p       <= 7'd83;
            start_n       <= 7'd65;
            mode_override <= '0;
        end else begin
            start <= reg_write && reg_addr == CTRL && reg_wdata[0];
            if (reg_write)
                case (reg_addr)
                    CTRL: begin
                        prbs31   <= reg_wdata[1];
                        user     <= reg_wdata[2];
                        override <= reg_wdata[3];
                    end
                    CHECK_BITS: check_bits <= reg_wdata;
                    SETTLE:     settle     <= reg_wdata;
                    DUTY:       duty_override <= reg_wdata[4:0];
                    CODE_P:     start_p    <= reg_wdata[6:0];
                    CODE_N:     start_n    <= reg_wdata[6:0];
                    MODE:       mode_override <= reg_wdata[3:0];
                    default:
                        if (reg_addr >= TRIM_FIRST && reg_addr <= TRIM_LAST)
                            trim_override[6*reg_addr[2:0] +: 6] <= reg_wdata[5:0];
                endcase
        end

    // counts from the word clock domain
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            error_count    <= '0;
            bit_count      <= '0;
            rotation_found <= '0;
        end else begin
            if (counts_clear) begin
                error_count <= '0;
                bit_count   <= '0;
            end else if (counts_update) begin
                error_count <= errors;
                bit_count   <= bits;
            end
            if (rotation_update)
                rotation_found <= rotation;
        end

    // code pins
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim      <= '0;
            duty      <= '0;
            code_p    <= 7'd83;
            code_n    <= 7'd65;
            dfe_force <= '0;
            cal       <= 1'b0;
            odt_en    <= 1'b0;
        end else if (override) begin
            trim      <= trim_override;
            duty      <= duty_override;
            code_p    <= start_p;
            code_n    <= start_n;
            dfe_force <= mode_override[1:0];
            cal       <= mode_override[2];
            odt_en    <= mode_override[3];
        end else begin
            trim      <= trained_trim;
            duty      <= trained_duty;
            code_p    <= trained_code_p;
            code_n    <= trained_code_n;
            dfe_force <= trained_force;
            cal       <= trained_cal;
            odt_en    <= trained_odt;
        end

    // reads, registered: reg_rdata carries from each clk rise the register addressed before it
    assign trim_index  = reg_addr[2:0];
    assign level_index = reg_addr[1:0];

    always_comb
        case (reg_addr)
            CTRL:         read_data = {12'd0, override, user, prbs31, 1'b0};
            STATUS:       read_data = {cause, step, 3'd0, aligned, locked, failed, trained, busy};
            ERRORS:       read_data = error_count;
            BITS:         read_data = bit_count;
            CHECK_BITS:   read_data = check_bits;
            SETTLE:       read_data = settle;
            TRAIN_CYCLES: read_data = train_cycles;
            ROTATION:     read_data = {12'd0, rotation_found};
            DUTY:         read_data = {11'd0, duty};
            CODE_P:       read_data = {9'd0, code_p};
            CODE_N:       read_data = {9'd0, code_n};
            MODE:         read_data = {12'd0, odt_en, cal, dfe_force};
            default:
                if (reg_addr >= TRIM_FIRST && reg_addr <= TRIM_LAST)
                    read_data = {10'd0, trim[6*trim_index +: 6]};
                else if (reg_addr >= LEVEL_FIRST && reg_addr <= LEVEL_LAST)
                    read_data = {9'd0, levels[7*level_index +: 7]};
                else
                    read_data = '0;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_data;

endmodule
