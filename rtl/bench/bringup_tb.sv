// ------------------------------------------------------------------------------
// bringup_tb.sv    Bring-up of the slice on both transistor tables
// ------------------------------------------------------------------------------

`include "rtl/bench/decision_table.svh"

`timescale 1ns / 1ps

module bringup_tb #(
    parameter int CODE_BITS = 8
);

    localparam real PERIOD_NS   = 4.0;
    localparam real DECISION_NS = 1.0;      // comparator answer after a code or swap change
    localparam int  TERM_CODES  = 32;
    localparam int  DUTY_CODES  = 1 << CODE_BITS;
    localparam int  POLL_LIMIT  = 8000;

    localparam logic [2:0] CTRL    = 3'd0;
    localparam logic [2:0] STATUS  = 3'd1;
    localparam logic [2:0] TAPS    = 3'd2;
    localparam logic [2:0] TERM    = 3'd3;
    localparam logic [2:0] DCC     = 3'd4;
    localparam logic [2:0] TIMEOUT = 3'd5;
    localparam logic [2:0] DATA    = 3'd4;

    localparam logic [31:0] ENABLE = 32'h01;
    localparam logic [31:0] START  = 32'h02;

    // ------------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------------

    `include "rtl/bench/logic_instance.svh"

    // ------------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------------

    decision_table #(.CODES (TERM_CODES), .BENCH ("bringup_tb")) term_table ();
    decision_table #(.CODES (DUTY_CODES), .BENCH ("bringup_tb")) duty_table ();

    function automatic logic term_bit(input logic [30:0] legs, input logic swap);
        logic [31:0] entry;
        if ((^{legs, swap}) === 1'bx)
            return 1'bx;
        entry = term_table.entry($countones(legs), swap);
        return entry == term_table.UNFILLED ? 1'bx : entry[0];
    endfunction

    function automatic logic duty_bit(input logic [CODE_BITS-1:0] code, input logic swap);
        logic [31:0] entry;
        if ((^{code, swap}) === 1'bx)
            return 1'bx;
        entry = duty_table.entry(int'(code), swap);
        return entry == duty_table.UNFILLED ? 1'bx : entry[0];
    endfunction

    always @(term_legs, term_swap, term_table.loads)
        term_decision <= #(DECISION_NS) term_bit(term_legs, term_swap);

    always @(dcc_code, duty_swap, duty_table.loads)
        duty_decision <= #(DECISION_NS) duty_bit(dcc_code, duty_swap);

    // ------------------------------------------------------------------------------
    // Search trace
    // ------------------------------------------------------------------------------

    // Each decision a search takes is printed with the code and swap state
    // it was taken at. A duty read also names the code held before it,
    // because the detector settles from there.
    logic [CODE_BITS-1:0] held_code;
    logic [CODE_BITS-1:0] prior_code;
    int                   term_steps = 0;
    int                   duty_steps = 0;

    always @(posedge clock) begin
        if (dut.term_loop.search.sampling) begin
            if (term_table.entry($countones(term_legs), term_swap) == term_table.UNFILLED)
                $fatal(1, "bringup_tb: unfilled termination entry at code %0d, swap %0d", $countones(term_legs),
                       term_swap);
            $display("trace = term %0d %0d %0d %0d", term_steps, $countones(term_legs), term_swap, term_decision);
            term_steps++;
        end
        if (dut.duty_loop.search.sampling) begin
            if (duty_table.entry(int'(dcc_code), duty_swap) == duty_table.UNFILLED)
                $fatal(1, "bringup_tb: unfilled duty entry at code %0d, swap %0d", dcc_code, duty_swap);
            $display("trace = duty %0d %0d %0d %0d %0d", duty_steps, dcc_code, duty_swap, duty_decision,
                     prior_code);
            duty_steps++;
        end
        if (dcc_code !== held_code) begin
            prior_code <= held_code;
            held_code  <= dcc_code;
        end
    end

    // ------------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------------

    `include "rtl/bench/register_port.svh"

    task automatic dump(input string name, input logic [2:0] address);
        logic [31:0] value;
        read_register(address, value);
        $display("register %0s = %08h", name, value);
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        string       term_file;
        string       duty_file;
        logic [31:0] taps;
        logic [31:0] status;
        bit          reached;

        if (!$value$plusargs("term=%s", term_file))
            $fatal(1, "bringup_tb: +term= is missing");
        if (!$value$plusargs("duty=%s", duty_file))
            $fatal(1, "bringup_tb: +duty= is missing");
        term_table.load(term_file, 1'b1);
        duty_table.load(duty_file, 1'b1);

        repeat (2) @(posedge clock);
        @(negedge clock);
        reset = 1'b0;

        // The sequencer loads the tap outputs from TAPS once both loops
        // are done, so the model's taps are written before the start.
        if ($value$plusargs("taps=%h", taps))
            write_register(TAPS, taps);
        write_register(CTRL, ENABLE | START);

        reached = 1'b0;
        for (int poll = 0; poll < POLL_LIMIT && !reached; poll++) begin
            read_register(STATUS, status);
            reached = status[2:0] == DATA;
        end
        if (!reached)
            $fatal(1, "bringup_tb: the sequencer never reached DATA");

        $display("trip = term %0d %0d", dut.term_loop.search.trip_straight, dut.term_loop.search.trip_swapped);
        $display("trip = duty %0d %0d", dut.duty_loop.search.trip_straight, dut.duty_loop.search.trip_swapped);
        $display("pins = %0d %0d %0d %0d %0d", tap_pre, tap_main, tap_post, $countones(term_legs), dcc_code);
        dump("CTRL", CTRL);
        dump("STATUS", STATUS);
        dump("TAPS", TAPS);
        dump("TERM", TERM);
        dump("DCC", DCC);
        dump("TIMEOUT", TIMEOUT);

        $display("bringup_tb: DONE");
        $finish(0);
    end

endmodule
