// ------------------------------------------------------------------------------
// corrector_tb.sv    Corrector loop on a transistor decision table
// ------------------------------------------------------------------------------

`include "rtl/bench/decision_table.svh"

`timescale 1ns / 1ps

module corrector_tb #(
    parameter int CODE_BITS = 8
);

    localparam real PERIOD_NS   = 4.0;
    localparam real DECISION_NS = 1.0;      // comparator answer after a code or swap change
    localparam int  TERM_MID    = 16;
    localparam int  POLL_LIMIT  = 8000;
    localparam int  DUTY_CODES  = 1 << CODE_BITS;
    localparam int  QUIET       = 3;        // tracking periods past the rest before a still code ends a run

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] DCC    = 3'd4;
    localparam logic [2:0] DATA   = 3'd4;

    localparam logic [31:0] ENABLE = 32'h01;
    localparam logic [31:0] START  = 32'h02;

    // ------------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------------

    `include "rtl/bench/logic_instance.svh"

    // ------------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------------

    decision_table #(.CODES (DUTY_CODES), .BENCH ("corrector_tb")) decisions ();

    // The termination loop is not under test here. Its comparator answers as
    // one without offset whose crossing lies at the mid code.
    always @(term_legs, term_swap)
        term_decision <= #(DECISION_NS) ($countones(term_legs) < TERM_MID) ^ term_swap;

    function automatic logic duty_bit(input logic [CODE_BITS-1:0] code, input logic swap);
        logic [31:0] entry;
        if ((^{code, swap}) === 1'bx)
            return 1'bx;
        entry = decisions.entry(int'(code), swap);
        return entry == decisions.UNFILLED ? 1'bx : entry[0];
    endfunction

    always @(dcc_code, duty_swap, decisions.loads)
        duty_decision <= #(DECISION_NS) duty_bit(dcc_code, duty_swap);

    // ------------------------------------------------------------------------------
    // Reads of the table
    // ------------------------------------------------------------------------------

    // The detector settles from the code held before, so each read names it,
    // and the bench checks that its decision was simulated from that code.
    // A tracking read names how long its code has been held instead, because
    // its entry is simulated from that code already settled.
    logic [CODE_BITS-1:0] held_code;
    logic [CODE_BITS-1:0] prior_code;
    int                   held_cycles = 0;
    int                   reads = 0;
    int                   track_reads = 0;
    int                   track_steps = 0;
    bit                   tracking_table = 1'b0;
    bit                   stepped_down = 1'b0;
    bit                   returned = 1'b0;

    always @(posedge clock) begin
        if (dut.duty_loop.search.sampling && dut.duty_loop.search.tracking) begin
            if (!tracking_table)
                $fatal(1, "corrector_tb: tracking read at code %0d before the tracking table was loaded", dcc_code);
            if (decisions.entry(int'(dcc_code), duty_swap) == decisions.UNFILLED)
                $fatal(1, "corrector_tb: unfilled tracking entry at code %0d, swap %0d, held %0d cycles",
                       dcc_code, duty_swap, held_cycles);
            $display("track = %0d %0d %0d", dcc_code, duty_swap, held_cycles);
            track_reads++;
        end else if (dut.duty_loop.search.sampling) begin
            if (decisions.entry(int'(dcc_code), duty_swap) == decisions.UNFILLED)
                $fatal(1, "corrector_tb: unfilled entry at code %0d, swap %0d, after code %0d",
                       dcc_code, duty_swap, prior_code);
            $display("read = %0d %0d %0d", dcc_code, duty_swap, prior_code);
            reads++;
        end
        if (dcc_code !== held_code) begin
            prior_code  <= held_code;
            held_code   <= dcc_code;
            held_cycles <= 1;
            if (tracking_table) begin
                track_steps++;
                returned     <= returned || (stepped_down && dcc_code > held_code);
                stepped_down <= stepped_down || dcc_code < held_code;
            end
        end else begin
            held_cycles <= held_cycles + 1;
        end
    end

    // ------------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------------

    `include "rtl/bench/register_port.svh"

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        string       table_file;
        string       track_file;
        int          track_us;
        bit          track;
        logic [31:0] status;
        logic [31:0] code;
        bit          reached;

        if (!$value$plusargs("table=%s", table_file))
            $fatal(1, "corrector_tb: +table= is missing");
        track = $value$plusargs("track=%s", track_file);
        if (track && !($value$plusargs("track_us=%d", track_us) && track_us > 0))
            $fatal(1, "corrector_tb: +track= needs a positive +track_us=");
        decisions.load(table_file, 1'b1);

        repeat (2) @(posedge clock);
        @(negedge clock);
        reset = 1'b0;
        write_register(CTRL, ENABLE | START);

        reached = 1'b0;
        for (int poll = 0; poll < POLL_LIMIT && !reached; poll++) begin
            read_register(STATUS, status);
            reached = status[2:0] == DATA;
        end
        if (!reached)
            $fatal(1, "corrector_tb: the sequencer never reached DATA");

        // The tracking table is loaded as soon as DATA is seen, a period
        // before the first tracking decision.
        if (track) begin
            decisions.load(track_file, 1'b1);
            tracking_table = 1'b1;
        end
        if (status[4] || status[6])
            $fatal(1, "corrector_tb: the termination loop failed on its model comparator");

        read_register(DCC, code);
        if (dcc_code !== code[CODE_BITS-1:0])
            $fatal(1, "corrector_tb: dcc_code %0d is not the DCC register %0d", dcc_code, code[CODE_BITS-1:0]);
        $display("dcc_code = %0d", code[CODE_BITS-1:0]);
        $display("duty_fail = %0d", status[5]);
        $display("trip_straight = %0d", dut.duty_loop.search.trip_straight);
        $display("trip_swapped = %0d", dut.duty_loop.search.trip_swapped);
        $display("reads = %0d", reads);

        // Tracking in data mode at the other temperature. A step up after a
        // step down starts the loop's probe of the code below, which repeats
        // from then on, and a code held past the rest can no longer move, so
        // either ends the run early.
        if (track) begin
            int tracked_us;
            int still_cycles;
            bit settled;
            still_cycles = (dut.duty_loop.REST_PERIODS + QUIET) * dut.duty_loop.TRACK_CYCLES;
            settled = 1'b0;
            for (tracked_us = 0; tracked_us < track_us && !settled; tracked_us++) begin
                #(1000.0);
                settled = returned || held_cycles >= still_cycles;
            end
            if (!settled)
                $fatal(1, "corrector_tb: tracking still moved after %0d us", track_us);
            read_register(STATUS, status);
            read_register(DCC, code);
            if (status[2:0] != DATA)
                $fatal(1, "corrector_tb: the sequencer left DATA while tracking");
            $display("dcc_code_tracked = %0d", code[CODE_BITS-1:0]);
            $display("track_steps = %0d", track_steps);
            $display("track_reads = %0d", track_reads);
            $display("track_us = %0d", tracked_us);
        end

        $display("corrector_tb: DONE");
        $finish(0);
    end

endmodule
