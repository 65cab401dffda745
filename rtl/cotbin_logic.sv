// ------------------------------------------------------------------------------
// cotbin_logic.sv    Logic top of the transmit slice
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module cotbin_logic #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clock,
    input  logic        reset,
    input  logic        reg_select,
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,
    output logic        reg_error,
    output logic [15:0] word_out,
    output logic [4:0]  tap_pre,
    output logic [4:0]  tap_main,
    output logic [4:0]  tap_post,
    output logic [30:0] term_legs,
    output logic [7:0]  dcc_code,
    input  logic        term_decision,
    input  logic        duty_decision,
    output logic        term_swap,
    output logic        duty_swap
);

    // word path
    logic        word_strobe;
    logic [31:0] data;
    logic [31:0] coded;
    logic [31:0] checked;
    logic        flip_pending;
    logic [15:0] error_count;

    // register fields
    logic        enable;
    logic        prbs_on;
    logic        override;
    logic        insert_error;
    logic        start;
    logic [4:0]  tap_pre_written;
    logic [4:0]  tap_main_written;
    logic [4:0]  tap_post_written;
    logic [4:0]  term_written;
    logic [7:0]  dcc_written;
    logic [15:0] timeout;

    // sequence and loops
    logic [2:0]  state;
    logic        done;
    logic        term_run;
    logic        duty_run;
    logic        abort;
    logic        abort_fails;
    logic        track;
    logic        loops_track;
    logic        load_taps;
    logic        term_finished;
    logic        duty_finished;
    logic        term_fail;
    logic        duty_fail;
    logic        term_timeout;
    logic        duty_timeout;
    logic [4:0]  term_found;
    logic [7:0]  dcc_found;
    logic [4:0]  term_code;
    logic        term_decided;
    logic        duty_decided;

    // ------------------------------------------------------------------------------
    // Word path
    // ------------------------------------------------------------------------------

    // The generator, precoder and serializer are wired as in lane_source, so
    // word_out matches lane_source with the same seed. The checker needs the
    // generator's data word, which lane_source does not bring out.
    always_ff @(posedge clock) begin
        if (reset)
            word_strobe <= 1'b1;
        else
            word_strobe <= ~word_strobe;
    end

    prbs_gen generator (
        .clock       (clock),
        .reset       (reset),
        .word_strobe (word_strobe),
        .seed        (SEED),
        .data        (data)
    );

    precoder coder (
        .clock       (clock),
        .reset       (reset),
        .word_strobe (word_strobe),
        .data        (data),
        .coded       (coded)
    );

    ser32to16 serializer (
        .clock       (clock),
        .reset       (reset),
        .word_strobe (word_strobe),
        .word_in     (coded),
        .word_out    (word_out)
    );

    // ------------------------------------------------------------------------------
    // PRBS checker
    // ------------------------------------------------------------------------------

    // The insert_error pulse can fall between strobes, so it is held until the
    // checker takes the next word, whose bit 0 is then inverted.
    always_ff @(posedge clock) begin
        if (reset)
            flip_pending <= 1'b0;
        else if (insert_error)
            flip_pending <= 1'b1;
        else if (word_strobe)
            flip_pending <= 1'b0;
    end

    assign checked = {data[31:1], data[0] ^ flip_pending};

    // cleared in TAP_LOAD, so the count starts from zero in DATA
    prbs_check verifier (
        .clock       (clock),
        .reset       (reset),
        .word_strobe (word_strobe),
        .enable      (done & prbs_on),
        .clear       (load_taps),
        .data        (checked),
        .error_count (error_count)
    );

    // ------------------------------------------------------------------------------
    // Registers and sequence
    // ------------------------------------------------------------------------------

    regs registers (
        .clock        (clock),
        .reset        (reset),
        .select       (reg_select),
        .write        (reg_write),
        .address      (reg_address),
        .write_data   (reg_write_data),
        .read_data    (reg_read_data),
        .access_error (reg_error),
        .enable       (enable),
        .prbs_on      (prbs_on),
        .override     (override),
        .insert_error (insert_error),
        .start        (start),
        .tap_pre      (tap_pre_written),
        .tap_main     (tap_main_written),
        .tap_post     (tap_post_written),
        .term_written (term_written),
        .dcc_written  (dcc_written),
        .timeout      (timeout),
        .state        (state),
        .done         (done),
        .term_fail    (term_fail),
        .duty_fail    (duty_fail),
        .term_timeout (term_timeout),
        .duty_timeout (duty_timeout),
        .term_found   (term_found),
        .dcc_found    (dcc_found),
        .prbs_errors  (error_count)
    );

    sequencer bring_up (
        .clock         (clock),
        .reset         (reset),
        .enable        (enable),
        .start         (start),
        .override      (override),
        .term_finished (term_finished),
        .duty_finished (duty_finished),
        .term_run      (term_run),
        .duty_run      (duty_run),
        .abort         (abort),
        .abort_fails   (abort_fails),
        .track         (track),
        .load_taps     (load_taps),
        .state         (state),
        .done          (done)
    );

    // ------------------------------------------------------------------------------
    // Calibration loops
    // ------------------------------------------------------------------------------

    // Both loops freeze under override, because the replica and the detector
    // then see the written codes rather than the loops' own.
    assign loops_track = track && !override;

    synchroniser term_sync (
        .clock (clock),
        .reset (reset),
        .in    (term_decision),
        .out   (term_decided)
    );

    synchroniser duty_sync (
        .clock (clock),
        .reset (reset),
        .in    (duty_decision),
        .out   (duty_decided)
    );

    term_cal term_loop (
        .clock       (clock),
        .reset       (reset),
        .run         (term_run),
        .abort       (abort),
        .abort_fails (abort_fails),
        .track       (loops_track),
        .step_limit  (timeout),
        .decision    (term_decided),
        .swap        (term_swap),
        .code        (term_found),
        .busy        (),
        .finished    (term_finished),
        .failed      (term_fail),
        .timed_out   (term_timeout)
    );

    dcc_loop duty_loop (
        .clock       (clock),
        .reset       (reset),
        .run         (duty_run),
        .abort       (abort),
        .abort_fails (abort_fails),
        .track       (loops_track),
        .step_limit  (timeout),
        .decision    (duty_decided),
        .swap        (duty_swap),
        .code        (dcc_found),
        .busy        (),
        .finished    (duty_finished),
        .failed      (duty_fail),
        .timed_out   (duty_timeout)
    );

    // ------------------------------------------------------------------------------
    // Taps and codes out
    // ------------------------------------------------------------------------------

    always_ff @(posedge clock) begin
        if (reset) begin
            tap_pre  <= 5'd31;
            tap_main <= 5'd0;
            tap_post <= 5'd0;
        end else if (load_taps) begin
            tap_pre  <= tap_pre_written;
            tap_main <= tap_main_written;
            tap_post <= tap_post_written;
        end
    end

    assign term_code = override ? term_written : term_found;
    assign dcc_code  = override ? dcc_written  : dcc_found;

    // thermometer, legs 0 to code - 1 on
    always_comb begin
        for (int leg = 0; leg < 31; leg++)
            term_legs[leg] = leg < term_code;
    end

endmodule
