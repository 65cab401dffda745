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
    logic [CODE_BITS-1:0] held_code;
    logic [CODE_BITS-1:0] prior_code;
    int                   reads = 0;

    always @(posedge clock) begin
        if (dut.duty_loop.search.sampling) begin
            if (decisions.entry(int'(dcc_code), duty_swap) == decisions.UNFILLED)
                $fatal(1, "corrector_tb: unfilled entry at code %0d, swap %0d, after code %0d",
                       dcc_code, duty_swap, prior_code);
            $display("read = %0d %0d %0d", dcc_code, duty_swap, prior_code);
            reads++;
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

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        string       table_file;
        logic [31:0] status;
        logic [31:0] code;
        bit          reached;

        if (!$value$plusargs("table=%s", table_file))
            $fatal(1, "corrector_tb: +table= is missing");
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

        $display("corrector_tb: DONE");
        $finish(0);
    end

endmodule
