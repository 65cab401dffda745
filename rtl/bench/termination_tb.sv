// ------------------------------------------------------------------------------
// termination_tb.sv    Termination loop on transistor decision tables
// ------------------------------------------------------------------------------

`include "rtl/bench/decision_table.svh"

`timescale 1ns / 1ps

module termination_tb #(
    parameter int CODE_BITS = 8
);

    localparam real PERIOD_NS   = 4.0;
    localparam real DECISION_NS = 1.0;      // comparator answer after a code or swap change
    localparam int  TERM_CODES  = 32;
    localparam int  DUTY_MID    = 128;
    localparam int  POLL_LIMIT  = 4000;
    localparam int  TRACK_NS    = 40000;    // 31 tracking steps at one a microsecond, and more

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] TERM   = 3'd3;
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

    decision_table #(.CODES (TERM_CODES), .BENCH ("termination_tb")) decisions ();

    function automatic logic table_bit(input logic [30:0] legs, input logic swap);
        logic [31:0] entry;
        if ((^{legs, swap}) === 1'bx)
            return 1'bx;
        entry = decisions.entry($countones(legs), swap);
        return entry == decisions.UNFILLED ? 1'bx : entry[0];
    endfunction

    always @(term_legs, term_swap, decisions.loads)
        term_decision <= #(DECISION_NS) table_bit(term_legs, term_swap);

    // A decision that the bench did not simulate must never be read.
    always @(posedge clock)
        if (dut.term_loop.search.sampling && decisions.entry($countones(term_legs), term_swap) == decisions.UNFILLED)
            $fatal(1, "termination_tb: unfilled termination entry at code %0d, swap %0d", $countones(term_legs),
                   term_swap);

    // The corrector loop is not under test here. Its comparator answers as
    // one without offset whose crossing lies at the mid code.
    always @(dcc_code, duty_swap)
        duty_decision <= #(DECISION_NS) (int'(dcc_code) < DUTY_MID) ^ duty_swap;

    // ------------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------------

    `include "rtl/bench/register_port.svh"

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        string       calibrate_file;
        string       track_file;
        logic [31:0] status;
        logic [31:0] code;
        bit          reached;

        if (!$value$plusargs("calibrate=%s", calibrate_file))
            $fatal(1, "termination_tb: +calibrate= is missing");
        if (!$value$plusargs("track=%s", track_file))
            $fatal(1, "termination_tb: +track= is missing");

        // calibration at the first temperature
        decisions.load(calibrate_file, 1'b1);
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
            $fatal(1, "termination_tb: the sequencer never reached DATA");

        read_register(TERM, code);
        if (term_legs !== 31'((64'd1 << code[4:0]) - 1))
            $fatal(1, "termination_tb: term_legs %b are not the thermometer of TERM %0d", term_legs, code[4:0]);
        $display("term_code = %0d", code[4:0]);
        $display("term_fail = %0d", status[4]);
        $display("trip_straight = %0d", dut.term_loop.search.trip_straight);
        $display("trip_swapped = %0d", dut.term_loop.search.trip_swapped);

        // tracking in data mode at the other temperature
        decisions.load(track_file, 1'b1);
        #(TRACK_NS);
        read_register(STATUS, status);
        read_register(TERM, code);
        if (status[2:0] != DATA)
            $fatal(1, "termination_tb: the sequencer left DATA while tracking");
        $display("term_code_tracked = %0d", code[4:0]);

        $display("termination_tb: DONE");
        $finish(0);
    end

endmodule
