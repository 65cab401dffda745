// ------------------------------------------------------------------------------
// logic_reset_tb.sv    Known outputs and registers of the top after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD_NS = 4.0;
    localparam int  CYCLES    = 40;
    localparam int  SLOTS     = 128;

    localparam logic [6:0]  SEED       = 7'h7f;
    localparam logic [30:0] LEGS_RESET = 31'h0000_7fff;

    logic        clock          = 1'b0;
    logic        reset          = 1'b1;
    logic        reg_select     = 1'b0;
    logic        reg_write      = 1'b0;
    logic [2:0]  reg_address    = 3'd0;
    logic [31:0] reg_write_data = '0;
    logic        term_decision  = 1'b0;
    logic        duty_decision  = 1'b0;

    logic [31:0] reg_read_data;
    logic        reg_error;
    logic [15:0] word_out;
    logic [4:0]  tap_pre;
    logic [4:0]  tap_main;
    logic [4:0]  tap_post;
    logic [30:0] term_legs;
    logic [7:0]  dcc_code;
    logic        term_swap;
    logic        duty_swap;
    logic [15:0] reference_word;

    int unknown       = 0;
    int mismatches    = 0;
    int register_bits = 0;
    int slot;
    bit unknown_seen  [SLOTS];
    bit mismatch_seen [SLOTS];

    cotbin_logic #(
        .SEED (SEED)
    ) dut (
        .clock          (clock),
        .reset          (reset),
        .reg_select     (reg_select),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .reg_error      (reg_error),
        .word_out       (word_out),
        .tap_pre        (tap_pre),
        .tap_main       (tap_main),
        .tap_post       (tap_post),
        .term_legs      (term_legs),
        .dcc_code       (dcc_code),
        .term_decision  (term_decision),
        .duty_decision  (duty_decision),
        .term_swap      (term_swap),
        .duty_swap      (duty_swap)
    );

    // word_out must match the lane source with the same seed
    lane_source reference (
        .clock    (clock),
        .reset    (reset),
        .seed     (SEED),
        .word_out (reference_word)
    );

    always #(PERIOD_NS / 2) clock = ~clock;

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    function automatic string bit_text(input logic [63:0] value, input int width);
        string text = "";
        for (int i = width - 1; i >= 0; i--)
            text = {text, value[i] === 1'bx ? "x" : value[i] === 1'bz ? "z" :
                          value[i] ? "1" : "0"};
        return text;
    endfunction

    // Icarus 13 can return 1 from $isunknown of a concatenation whose bits
    // are all known, so the checks use the reduction XOR instead. Each signal
    // takes the next slot, so it is counted once however many cycles fail.
    task automatic known(input string name, input logic [63:0] value, input int width,
                         input int cycle, input bit is_register);
        if ((^value) === 1'bx && !unknown_seen[slot]) begin
            unknown_seen[slot] = 1'b1;
            unknown++;
            $display("unknown %s at cycle %0d: %s", name, cycle, bit_text(value, width));
        end
        if (cycle < 0 && is_register)
            register_bits += width;
        slot++;
    endtask

    task automatic output_is(input string name, input logic [63:0] value,
                             input logic [63:0] want, input int width, input int cycle);
        if (value !== want && !mismatch_seen[slot]) begin
            mismatch_seen[slot] = 1'b1;
            mismatches++;
            $display("%s at cycle %0d: %s, expected %s", name, cycle,
                     bit_text(value, width), bit_text(want, width));
        end
        known(name, value, width, cycle, 1'b0);
    endtask

    task automatic register_is_known(input string name, input logic [63:0] value,
                                     input int width, input int cycle);
        known(name, value, width, cycle, 1'b1);
    endtask

    task automatic check(input int cycle);
        slot = 0;

        // outputs against their reset values
        output_is("reg_read_data", reg_read_data, 64'd0, 32, cycle);
        output_is("reg_error", reg_error, 64'd0, 1, cycle);
        output_is("word_out", word_out, reference_word, 16, cycle);
        output_is("tap_pre", tap_pre, 64'd31, 5, cycle);
        output_is("tap_main", tap_main, 64'd0, 5, cycle);
        output_is("tap_post", tap_post, 64'd0, 5, cycle);
        output_is("term_legs", term_legs, LEGS_RESET, 31, cycle);
        output_is("dcc_code", dcc_code, 64'd128, 8, cycle);
        output_is("term_swap", term_swap, 64'd0, 1, cycle);
        output_is("duty_swap", duty_swap, 64'd0, 1, cycle);

        // top
        register_is_known("word_strobe", dut.word_strobe, 1, cycle);
        register_is_known("flip_pending", dut.flip_pending, 1, cycle);
        register_is_known("tap_pre", dut.tap_pre, 5, cycle);
        register_is_known("tap_main", dut.tap_main, 5, cycle);
        register_is_known("tap_post", dut.tap_post, 5, cycle);

        // word path
        register_is_known("generator.state", dut.generator.state, 7, cycle);
        register_is_known("generator.data", dut.generator.data, 32, cycle);
        register_is_known("coder.coded", dut.coder.coded, 32, cycle);
        register_is_known("serializer.word_out", dut.serializer.word_out, 16, cycle);
        register_is_known("serializer.upper", dut.serializer.upper, 16, cycle);

        // checker
        register_is_known("verifier.history", dut.verifier.history, 7, cycle);
        register_is_known("verifier.primed", dut.verifier.primed, 1, cycle);
        register_is_known("verifier.error_count", dut.verifier.error_count, 16, cycle);
        register_is_known("verifier.word_mismatch", dut.verifier.word_mismatch, 32, cycle);
        register_is_known("verifier.partial_errors",
                          {dut.verifier.partial_errors[0], dut.verifier.partial_errors[1],
                           dut.verifier.partial_errors[2], dut.verifier.partial_errors[3]}, 16, cycle);
        register_is_known("verifier.word_errors", dut.verifier.word_errors, 6, cycle);
        register_is_known("verifier.partial_valid", dut.verifier.partial_valid, 1, cycle);
        register_is_known("verifier.word_valid", dut.verifier.word_valid, 1, cycle);

        // register port; bits 31:16 of the write data and read data have no
        // load or are held at 0, and synthesis drops them
        register_is_known("registers.port_select", dut.registers.port_select, 1, cycle);
        register_is_known("registers.port_write", dut.registers.port_write, 1, cycle);
        register_is_known("registers.port_address", dut.registers.port_address, 3, cycle);
        register_is_known("registers.port_write_data", dut.registers.port_write_data[15:0], 16, cycle);
        register_is_known("registers.read_data", dut.registers.read_data[15:0], 16, cycle);
        register_is_known("registers.term_read", dut.registers.term_read, 5, cycle);
        register_is_known("registers.dcc_read", dut.registers.dcc_read, 8, cycle);
        register_is_known("registers.access_error", dut.registers.access_error, 1, cycle);

        // registers
        register_is_known("registers.enable", dut.registers.enable, 1, cycle);
        register_is_known("registers.prbs_on", dut.registers.prbs_on, 1, cycle);
        register_is_known("registers.override", dut.registers.override, 1, cycle);
        register_is_known("registers.start", dut.registers.start, 1, cycle);
        register_is_known("registers.insert_error", dut.registers.insert_error, 1, cycle);
        register_is_known("registers.tap_pre", dut.registers.tap_pre, 5, cycle);
        register_is_known("registers.tap_main", dut.registers.tap_main, 5, cycle);
        register_is_known("registers.tap_post", dut.registers.tap_post, 5, cycle);
        register_is_known("registers.term_written", dut.registers.term_written, 5, cycle);
        register_is_known("registers.dcc_written", dut.registers.dcc_written, 8, cycle);
        register_is_known("registers.timeout", dut.registers.timeout, 16, cycle);

        // sequencer
        register_is_known("bring_up.state", dut.bring_up.state, 3, cycle);
        register_is_known("bring_up.term_run", dut.bring_up.term_run, 1, cycle);
        register_is_known("bring_up.duty_run", dut.bring_up.duty_run, 1, cycle);
        register_is_known("bring_up.abort", dut.bring_up.abort, 1, cycle);
        register_is_known("bring_up.abort_fails", dut.bring_up.abort_fails, 1, cycle);
        register_is_known("bring_up.load_taps", dut.bring_up.load_taps, 1, cycle);

        // synchronisers
        register_is_known("term_sync.stage", dut.term_sync.stage, 2, cycle);
        register_is_known("duty_sync.stage", dut.duty_sync.stage, 2, cycle);

        // termination search and tracking
        register_is_known("term_loop.search.state", dut.term_loop.search.state, 2, cycle);
        register_is_known("term_loop.search.phase", dut.term_loop.search.phase, 2, cycle);
        register_is_known("term_loop.search.probe", dut.term_loop.search.probe, 5, cycle);
        register_is_known("term_loop.search.settle_count", dut.term_loop.search.settle_count,
                          $bits(dut.term_loop.search.settle_count), cycle);
        register_is_known("term_loop.search.steps", dut.term_loop.search.steps,
                          $bits(dut.term_loop.search.steps), cycle);
        register_is_known("term_loop.search.limit_reached", dut.term_loop.search.limit_reached, 1, cycle);
        register_is_known("term_loop.search.range_end", dut.term_loop.search.range_end, 1, cycle);
        register_is_known("term_loop.search.sampling", dut.term_loop.search.sampling, 1, cycle);
        register_is_known("term_loop.search.trip_if_high", dut.term_loop.search.trip_if_high, 6, cycle);
        register_is_known("term_loop.search.trip_if_low", dut.term_loop.search.trip_if_low, 6, cycle);
        register_is_known("term_loop.search.code_down", dut.term_loop.search.code_down, 6, cycle);
        register_is_known("term_loop.search.track_allowed", dut.term_loop.search.track_allowed, 1, cycle);
        register_is_known("term_loop.search.decided", dut.term_loop.search.decided, 1, cycle);
        register_is_known("term_loop.search.limit_small", dut.term_loop.search.limit_small, 1, cycle);
        register_is_known("term_loop.search.limit_low", dut.term_loop.search.limit_low,
                          $bits(dut.term_loop.search.limit_low), cycle);
        register_is_known("term_loop.search.steps_above", dut.term_loop.search.steps_above, 1, cycle);
        register_is_known("term_loop.search.steps_level", dut.term_loop.search.steps_level, 1, cycle);
        register_is_known("term_loop.search.steps_low_reached", dut.term_loop.search.steps_low_reached, 1, cycle);
        register_is_known("term_loop.search.outcome_if_high", dut.term_loop.search.outcome_if_high, 13, cycle);
        register_is_known("term_loop.search.outcome_if_low", dut.term_loop.search.outcome_if_low, 13, cycle);
        register_is_known("term_loop.search.judged", dut.term_loop.search.judged, 1, cycle);
        register_is_known("term_loop.search.reject", dut.term_loop.search.reject, 1, cycle);
        register_is_known("term_loop.search.tick", dut.term_loop.search.tick, 1, cycle);
        register_is_known("term_loop.search.kept_if_low", dut.term_loop.search.kept_if_low, 5, cycle);
        register_is_known("term_loop.search.rest_over", dut.term_loop.search.rest_over, 1, cycle);
        register_is_known("term_loop.search.upper_half", dut.term_loop.search.upper_half, 1, cycle);
        register_is_known("term_loop.search.sum_low", dut.term_loop.search.sum_low, 3, cycle);
        register_is_known("term_loop.search.difference_low", dut.term_loop.search.difference_low, 3, cycle);
        register_is_known("term_loop.search.sum_carry", dut.term_loop.search.sum_carry, 1, cycle);
        register_is_known("term_loop.search.borrow", dut.term_loop.search.borrow, 1, cycle);
        register_is_known("term_loop.search.mean", dut.term_loop.search.mean, 5, cycle);
        register_is_known("term_loop.search.difference", dut.term_loop.search.difference, 6, cycle);
        register_is_known("term_loop.search.swap", dut.term_loop.search.swap, 1, cycle);
        register_is_known("term_loop.search.code", dut.term_loop.search.code, 5, cycle);
        register_is_known("term_loop.search.busy", dut.term_loop.search.busy, 1, cycle);
        register_is_known("term_loop.search.finished", dut.term_loop.search.finished, 1, cycle);
        register_is_known("term_loop.search.failed", dut.term_loop.search.failed, 1, cycle);
        register_is_known("term_loop.search.timed_out", dut.term_loop.search.timed_out, 1, cycle);
        register_is_known("term_loop.search.trip_straight", dut.term_loop.search.trip_straight, 6, cycle);
        register_is_known("term_loop.search.trip_swapped", dut.term_loop.search.trip_swapped, 6, cycle);
        register_is_known("term_loop.search.period", dut.term_loop.search.period,
                          $bits(dut.term_loop.search.period), cycle);
        register_is_known("term_loop.search.track_phase", dut.term_loop.search.track_phase, 2, cycle);
        register_is_known("term_loop.search.straight_high", dut.term_loop.search.straight_high, 1, cycle);
        register_is_known("term_loop.search.last_verdict", dut.term_loop.search.last_verdict, 2, cycle);
        register_is_known("term_loop.search.rest", dut.term_loop.search.rest,
                          $bits(dut.term_loop.search.rest), cycle);
        register_is_known("term_loop.search.rest_down", dut.term_loop.search.rest_down,
                          $bits(dut.term_loop.search.rest_down), cycle);

        // corrector search and tracking
        register_is_known("duty_loop.search.state", dut.duty_loop.search.state, 2, cycle);
        register_is_known("duty_loop.search.phase", dut.duty_loop.search.phase, 2, cycle);
        register_is_known("duty_loop.search.probe", dut.duty_loop.search.probe, 8, cycle);
        register_is_known("duty_loop.search.settle_count", dut.duty_loop.search.settle_count,
                          $bits(dut.duty_loop.search.settle_count), cycle);
        register_is_known("duty_loop.search.steps", dut.duty_loop.search.steps,
                          $bits(dut.duty_loop.search.steps), cycle);
        register_is_known("duty_loop.search.limit_reached", dut.duty_loop.search.limit_reached, 1, cycle);
        register_is_known("duty_loop.search.range_end", dut.duty_loop.search.range_end, 1, cycle);
        register_is_known("duty_loop.search.sampling", dut.duty_loop.search.sampling, 1, cycle);
        register_is_known("duty_loop.search.trip_if_high", dut.duty_loop.search.trip_if_high, 9, cycle);
        register_is_known("duty_loop.search.trip_if_low", dut.duty_loop.search.trip_if_low, 9, cycle);
        register_is_known("duty_loop.search.code_down", dut.duty_loop.search.code_down, 9, cycle);
        register_is_known("duty_loop.search.track_allowed", dut.duty_loop.search.track_allowed, 1, cycle);
        register_is_known("duty_loop.search.decided", dut.duty_loop.search.decided, 1, cycle);
        register_is_known("duty_loop.search.limit_small", dut.duty_loop.search.limit_small, 1, cycle);
        register_is_known("duty_loop.search.limit_low", dut.duty_loop.search.limit_low,
                          $bits(dut.duty_loop.search.limit_low), cycle);
        register_is_known("duty_loop.search.steps_above", dut.duty_loop.search.steps_above, 1, cycle);
        register_is_known("duty_loop.search.steps_level", dut.duty_loop.search.steps_level, 1, cycle);
        register_is_known("duty_loop.search.steps_low_reached", dut.duty_loop.search.steps_low_reached, 1, cycle);
        register_is_known("duty_loop.search.outcome_if_high", dut.duty_loop.search.outcome_if_high, 19, cycle);
        register_is_known("duty_loop.search.outcome_if_low", dut.duty_loop.search.outcome_if_low, 19, cycle);
        register_is_known("duty_loop.search.judged", dut.duty_loop.search.judged, 1, cycle);
        register_is_known("duty_loop.search.reject", dut.duty_loop.search.reject, 1, cycle);
        register_is_known("duty_loop.search.tick", dut.duty_loop.search.tick, 1, cycle);
        register_is_known("duty_loop.search.kept_if_low", dut.duty_loop.search.kept_if_low, 8, cycle);
        register_is_known("duty_loop.search.rest_over", dut.duty_loop.search.rest_over, 1, cycle);
        register_is_known("duty_loop.search.upper_half", dut.duty_loop.search.upper_half, 1, cycle);
        register_is_known("duty_loop.search.sum_low", dut.duty_loop.search.sum_low, 4, cycle);
        register_is_known("duty_loop.search.difference_low", dut.duty_loop.search.difference_low, 4, cycle);
        register_is_known("duty_loop.search.sum_carry", dut.duty_loop.search.sum_carry, 1, cycle);
        register_is_known("duty_loop.search.borrow", dut.duty_loop.search.borrow, 1, cycle);
        register_is_known("duty_loop.search.mean", dut.duty_loop.search.mean, 8, cycle);
        register_is_known("duty_loop.search.difference", dut.duty_loop.search.difference, 9, cycle);
        register_is_known("duty_loop.search.swap", dut.duty_loop.search.swap, 1, cycle);
        register_is_known("duty_loop.search.code", dut.duty_loop.search.code, 8, cycle);
        register_is_known("duty_loop.search.busy", dut.duty_loop.search.busy, 1, cycle);
        register_is_known("duty_loop.search.finished", dut.duty_loop.search.finished, 1, cycle);
        register_is_known("duty_loop.search.failed", dut.duty_loop.search.failed, 1, cycle);
        register_is_known("duty_loop.search.timed_out", dut.duty_loop.search.timed_out, 1, cycle);
        register_is_known("duty_loop.search.trip_straight", dut.duty_loop.search.trip_straight, 9, cycle);
        register_is_known("duty_loop.search.trip_swapped", dut.duty_loop.search.trip_swapped, 9, cycle);
        register_is_known("duty_loop.search.period", dut.duty_loop.search.period,
                          $bits(dut.duty_loop.search.period), cycle);
        register_is_known("duty_loop.search.track_phase", dut.duty_loop.search.track_phase, 2, cycle);
        register_is_known("duty_loop.search.straight_high", dut.duty_loop.search.straight_high, 1, cycle);
        register_is_known("duty_loop.search.last_verdict", dut.duty_loop.search.last_verdict, 2, cycle);
        register_is_known("duty_loop.search.rest", dut.duty_loop.search.rest,
                          $bits(dut.duty_loop.search.rest), cycle);
        register_is_known("duty_loop.search.rest_down", dut.duty_loop.search.rest_down,
                          $bits(dut.duty_loop.search.rest_down), cycle);
    endtask

    // ------------------------------------------------------------------------------
    // Script
    // ------------------------------------------------------------------------------

    initial begin
        // exactly one reset edge from power-up
        @(posedge clock);
        @(negedge clock);
        reset = 1'b0;
        check(-1);

        for (int k = 0; k < CYCLES; k++) begin
            @(negedge clock);
            check(k);
        end

        $display("reset_unknown_outputs = %0d", unknown);
        $display("reset_value_mismatches = %0d", mismatches);
        $display("reset_register_bits = %0d", register_bits);
        // The counts carry the verdict, so a failing run still ends normally.
        if (unknown != 0 || mismatches != 0)
            $display("logic_reset_tb: FAIL");
        else
            $display("logic_reset_tb: PASS");
        $finish(0);
    end

endmodule
