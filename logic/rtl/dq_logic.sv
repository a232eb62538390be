module dq_logic #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic             reg_write,
    input  logic [4:0]       reg_addr,
    input  logic [15:0]      reg_wdata,
    output logic [15:0]      reg_rdata,

    input  logic [WIDTH-1:0] tx_data,
    output logic [WIDTH-1:0] tx_word,

    input  logic             rx_word_clk,
    input  logic [WIDTH-1:0] rx_word,
    output logic [WIDTH-1:0] rx_data,
    output logic             rx_valid,

    input  logic             up,
    output logic             chop,
    output logic [47:0]      trim,
    output logic [4:0]       duty,
    output logic [6:0]       code_p,
    output logic [6:0]       code_n,
    output logic [1:0]       dfe_force,
    output logic             cal,
    output logic             odt_en,
    output logic             trained,
    output logic             failed
);

    localparam int COUNT_BITS = $clog2(WIDTH + 1);

    localparam logic [1:0] MODE_OFFSET = 2'd0;
    localparam logic [1:0] MODE_LEVEL  = 2'd1;
    localparam logic [1:0] MODE_CHECK  = 2'd2;

    localparam logic [WIDTH-1:0] TRAINING   = {{(WIDTH / 2){1'b0}}, {(WIDTH / 2){1'b1}}};
    localparam logic [3:0]       FREE_DELAY = 4'd8;

    // resets
    logic clk_rst_n;
    logic rx_rst_n;

    reset_sync clk_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(clk_rst_n));
    reset_sync rx_reset (.clk(rx_word_clk), .rst_n(rst_n), .rst_n_sync(rx_rst_n));

    // registers
    logic        start;
    logic        prbs31;
    logic        user;
    logic [15:0] check_bits;
    logic [15:0] settle;
    logic [6:0]  start_p;
    logic [6:0]  start_n;

    logic [3:0]  step;
    logic [3:0]  cause;
    logic        busy;
    logic [15:0] train_cycles;
    logic        aligned;
    logic        locked;

    logic        snapshot_strobe;
    logic [35:0] snapshot;

    logic [6:0]  level11;
    logic [6:0]  level01;
    logic [6:0]  level10;
    logic [6:0]  level00;

    logic [47:0] trained_trim;
    logic [4:0]  trained_duty;
    logic [6:0]  lms_code_p;
    logic [6:0]  lms_code_n;
    logic [1:0]  trained_force;
    logic        trained_cal;
    logic        odt_on;
    logic        loops_restart;
    logic        duty_enable;
    logic        offset_enable;
    logic        lms_enable;
    logic        send_training;
    logic        send_prbs;
    logic        counting;

    dq_regs #(.WIDTH(WIDTH)) regs (
        .clk(clk), .rst_n(clk_rst_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .start(start), .prbs31(prbs31), .user(user), .check_bits(check_bits), .settle(settle),
        .start_p(start_p), .start_n(start_n),
        .busy(busy), .trained(trained), .failed(failed), .locked(locked), .aligned(aligned),
        .step(step), .cause(cause), .train_cycles(train_cycles),
        .levels({level00, level10, level01, level11}),
        .counts_clear(loops_restart), .counts_update(snapshot_strobe && counting),
        .rotation_update(snapshot_strobe),
        .errors(snapshot[35:20]), .bits(snapshot[19:4]), .rotation(snapshot[3:0]),
        .trained_trim(trained_trim), .trained_duty(trained_duty),
        .trained_code_p(lms_code_p), .trained_code_n(lms_code_n),
        .trained_force(trained_force), .trained_cal(trained_cal), .trained_odt(odt_on),
        .trim(trim), .duty(duty), .code_p(code_p), .code_n(code_n),
        .dfe_force(dfe_force), .cal(cal), .odt_en(odt_en)
    );

    // sequencer
    logic        duty_finished;
    logic        duty_failed;
    logic        offset_finished;
    logic        offset_failed;
    logic        lms_finished;
    logic        lms_failed_clamp;
    logic        lms_failed_opening;
    logic        duty_start;
    logic        offset_start;
    logic        lms_start;
    logic        second;
    logic        check_request;
    logic        align_enable;
    logic        lock_enable;
    logic        count_enable;
    logic        measure_busy;
    logic        measured;
    logic [15:0] check_errors;

    bringup_seq #(.WIDTH(WIDTH)) sequencer (
        .clk(clk), .rst_n(clk_rst_n), .restart(start), .settle(settle), .check_bits(check_bits), .user(user),
        .duty_finished(duty_finished), .duty_failed(duty_failed),
        .offset_finished(offset_finished), .offset_failed(offset_failed),
        .aligned(aligned), .locked(locked),
        .lms_finished(lms_finished), .lms_failed_clamp(lms_failed_clamp), .lms_failed_opening(lms_failed_opening),
        .busy_measure(measure_busy), .measured(measured), .check_errors(check_errors),
        .step(step), .cause(cause), .busy(busy), .trained(trained), .failed(failed), .train_cycles(train_cycles),
        .loops_restart(loops_restart), .duty_start(duty_start), .offset_start(offset_start),
        .lms_start(lms_start), .second(second), .check_request(check_request),
        .align_enable(align_enable), .lock_enable(lock_enable), .count_enable(count_enable), .odt_on(odt_on),
        .duty_enable(duty_enable), .offset_enable(offset_enable), .lms_enable(lms_enable),
        .send_training(send_training), .send_prbs(send_prbs), .counting(counting)
    );

    // duty
    logic              up_synced;
    logic signed [4:0] duty_code;

    synchronizer up_sync (.clk(clk), .rst_n(clk_rst_n), .d(up), .q(up_synced));

    duty_cal #(.WIDTH(WIDTH)) duty_loop (
        .clk(clk), .rst_n(clk_rst_n), .restart(loops_restart), .start(duty_start), .enable(duty_enable),
        .up(up_synced), .duty(duty_code), .chop(chop), .finished(duty_finished), .failed(duty_failed)
    );

    sign_magnitude #(.WIDTH(5)) duty_encode (.value(duty_code), .code(trained_duty));

    // offsets
    logic [47:0] trim_codes;
    logic [1:0]  offset_force;
    logic        offset_request;
    logic [19:0] pair_ones;

    offset_cal offset_loop (
        .clk(clk), .rst_n(clk_rst_n), .restart(loops_restart), .start(offset_start), .enable(offset_enable),
        .busy(measure_busy), .measured(measured), .pair_ones(pair_ones),
        .trims_next(trim_codes), .force_next(offset_force), .request(offset_request),
        .finished(offset_finished), .failed(offset_failed)
    );

    for (genvar s = 0; s < 8; s++) begin : trim_encode
        sign_magnitude #(.WIDTH(6)) encode (.value(trim_codes[6*s +: 6]), .code(trained_trim[6*s +: 6]));
    end

    // levels
    logic [1:0] lms_force;
    logic [1:0] lms_pattern;
    logic       lms_whole;
    logic       lms_request;
    logic [5:0] level_ones;

    vref_lms lms_loop (
        .clk(clk), .rst_n(clk_rst_n), .restart(loops_restart), .start(lms_start), .second(second),
        .enable(lms_enable), .start_p(start_p), .start_n(start_n), .settle(settle),
        .busy(measure_busy), .measured(measured), .level_ones(level_ones),
        .code_p(lms_code_p), .code_n(lms_code_n), .force_next(lms_force), .pattern(lms_pattern), .request_whole(lms_whole),
        .request(lms_request), .level11(level11), .level01(level01), .level10(level10), .level00(level00),
        .finished(lms_finished), .failed_clamp(lms_failed_clamp), .failed_opening(lms_failed_opening)
    );

    // the trims and the force reach the pin registers on the edge that sends the request, so the
    // slice sees them as early as the counting side expects
    assign trained_force = offset_enable ? offset_force : lms_enable ? lms_force : 2'b00;
    assign trained_cal   = offset_enable;

    // transmit
    logic [WIDTH-1:0] prbs_word;

    prbs_gen #(.WIDTH(WIDTH)) generator (.clk(clk), .rst_n(clk_rst_n), .prbs31(prbs31), .word(prbs_word));

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n)
            tx_word <= '0;
        else if (send_training)
            tx_word <= TRAINING;
        else if (send_prbs)
            tx_word <= trained && user ? tx_data : prbs_word;
        else
            tx_word <= '0;

    // measurement command, held while it crosses
    logic        measure_request;
    logic [1:0]  command_mode;
    logic [1:0]  command_pattern;
    logic        command_whole;
    logic [15:0] command_words;
    logic [16:0] check_bits_up;

    assign measure_request = offset_request || lms_request || check_request;
    assign check_bits_up   = 17'(check_bits) + 17'(WIDTH - 1);

    // an offset count reads neither the pattern, the 32-sample flag nor the word count, so those load
    // only with a level or check request and stay off the offset loop's request path
    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            command_mode    <= MODE_OFFSET;
            command_pattern <= '0;
            command_whole   <= 1'b0;
            command_words   <= '0;
        end else begin
            if (measure_request)
                command_mode <= lms_request ? MODE_LEVEL : check_request ? MODE_CHECK : MODE_OFFSET;
            if (lms_request || check_request) begin
                command_pattern <= lms_pattern;
                command_whole   <= lms_whole;
                command_words   <= 16'(check_bits_up >> $clog2(WIDTH));
            end
        end

    logic measure_strobe;
    logic measure_acknowledge;

    handshake measure_link (
        .source_clk(clk), .source_rst_n(clk_rst_n), .request(measure_request), .busy(measure_busy),
        .done(measured),
        .target_clk(rx_word_clk), .target_rst_n(rx_rst_n), .strobe(measure_strobe),
        .acknowledge(measure_acknowledge)
    );

    // word clock domain
    logic align_enable_rx;
    logic lock_enable_rx;
    logic count_enable_rx;
    logic prbs31_rx;

    synchronizer align_sync (.clk(rx_word_clk), .rst_n(rx_rst_n), .d(align_enable), .q(align_enable_rx));
    synchronizer lock_sync (.clk(rx_word_clk), .rst_n(rx_rst_n), .d(lock_enable), .q(lock_enable_rx));
    synchronizer count_sync (.clk(rx_word_clk), .rst_n(rx_rst_n), .d(count_enable), .q(count_enable_rx));
    synchronizer prbs31_sync (.clk(rx_word_clk), .rst_n(rx_rst_n), .d(prbs31), .q(prbs31_rx));

    // rx_des4to16 changes rx_word from about 25 ps to 90 ps after the rising edge, so the word is
    // taken on the falling edge and retimed on the next rising edge. The offset counts take their pair
    // counts on the same falling edge, so offset calibration waits no longer.
    logic [WIDTH-1:0] word_fall;
    logic [WIDTH-1:0] word_rise;

    always_ff @(negedge rx_word_clk or negedge rx_rst_n)
        if (!rx_rst_n)
            word_fall <= '0;
        else
            word_fall <= rx_word;

    always_ff @(posedge rx_word_clk or negedge rx_rst_n)
        if (!rx_rst_n)
            word_rise <= '0;
        else
            word_rise <= word_fall;

    logic             aligned_rx;
    logic [3:0]       rotation;
    logic [WIDTH-1:0] aligned_word;

    word_align #(.WIDTH(WIDTH)) aligner (
        .clk(rx_word_clk), .rst_n(rx_rst_n), .enable(align_enable_rx), .word(word_rise),
        .next_word(word_fall), .aligned(aligned_rx), .rotation(rotation), .aligned_word(aligned_word),
        .rx_data(rx_data), .rx_valid(rx_valid)
    );

    logic                  locked_rx;
    logic [WIDTH-1:0]      predicted_ahead;
    logic                  predicted_ahead_before;
    logic [COUNT_BITS-1:0] last_errors;
    logic [15:0]           error_total;
    logic [15:0]           bit_total;
    logic                  check_word;
    logic [3:0]            free_delay;

    // after training the pattern may switch back from user data, and the checker must not count
    // the user words still in flight, so free counting starts some words after it is enabled
    always_ff @(posedge rx_word_clk or negedge rx_rst_n)
        if (!rx_rst_n)
            free_delay <= '0;
        else if (!count_enable_rx)
            free_delay <= '0;
        else if (free_delay != FREE_DELAY)
            free_delay <= free_delay + 4'd1;

    prbs_chk #(.WIDTH(WIDTH)) prbs_checker (
        .clk(rx_word_clk), .rst_n(rx_rst_n), .enable(lock_enable_rx && aligned_rx), .prbs31(prbs31_rx),
        .word(aligned_word), .count(check_word || free_delay == FREE_DELAY),
        .locked(locked_rx), .predicted_ahead(predicted_ahead), .predicted_ahead_before(predicted_ahead_before),
        .last_errors(last_errors), .error_total(error_total), .bit_total(bit_total)
    );

    decision_count #(.WIDTH(WIDTH)) counter (
        .clk(rx_word_clk), .rst_n(rx_rst_n), .strobe(measure_strobe),
        .mode(command_mode), .pattern(command_pattern), .whole(command_whole), .words(command_words),
        .rx_word(rx_word), .aligned_word(aligned_word), .predicted_ahead(predicted_ahead),
        .predicted_ahead_before(predicted_ahead_before), .last_errors(last_errors),
        .acknowledge(measure_acknowledge), .check_word(check_word),
        .pair_ones(pair_ones), .level_ones(level_ones), .check_errors(check_errors)
    );

    // status back to clk
    synchronizer aligned_sync (.clk(clk), .rst_n(clk_rst_n), .d(aligned_rx), .q(aligned));
    synchronizer locked_sync (.clk(clk), .rst_n(clk_rst_n), .d(locked_rx), .q(locked));

    logic snapshot_busy;

    always_ff @(posedge rx_word_clk or negedge rx_rst_n)
        if (!rx_rst_n)
            snapshot <= '0;
        else if (!snapshot_busy)
            snapshot <= {error_total, bit_total, rotation};

    handshake snapshot_link (
        .source_clk(rx_word_clk), .source_rst_n(rx_rst_n), .request(1'b1), .busy(snapshot_busy),
        /* verilator lint_off PINCONNECTEMPTY */  // snapshots repeat, so their completion is not needed
        .done(),
        /* verilator lint_on PINCONNECTEMPTY */
        .target_clk(clk), .target_rst_n(clk_rst_n), .strobe(snapshot_strobe),
        .acknowledge(snapshot_strobe)
    );

endmodule
