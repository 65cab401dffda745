// ------------------------------------------------------------------------------
// termination_tb.sv    Termination loop on transistor decision tables
// ------------------------------------------------------------------------------

`include "rtl/bench/decision_table.svh"

`timescale 1ns / 1ps

module termination_tb;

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

    logic        clock = 1'b0;
    logic        reset = 1'b1;
    logic        reg_select = 1'b0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    logic [31:0] reg_read_data;
    logic        reg_error;
    logic [15:0] word_out;
    logic [4:0]  tap_pre, tap_main, tap_post;
    logic [30:0] term_legs;
    logic [7:0]  dcc_code;
    logic        term_decision = 1'b0;
    logic        duty_decision = 1'b0;
    logic        term_swap, duty_swap;

    cotbin_logic dut (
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

    always #(PERIOD_NS / 2) clock = ~clock;

    // ------------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------------

    decision_table #(.CODES (TERM_CODES), .BENCH ("termination_tb")) decisions ();

    function automatic logic table_bit(input logic [30:0] legs, input logic swap);
        logic [31:0] entry;
        if ((^{legs, swap}) === 1'bx)
            return 1'bx;
        entry = decisions.entry($countones(legs), swap);
        return entry[0];
    endfunction

    always @(term_legs, term_swap, decisions.loads)
        term_decision <= #(DECISION_NS) table_bit(term_legs, term_swap);

    // The corrector loop is not under test here. Its comparator answers as
    // one without offset whose crossing lies at the mid code.
    always @(dcc_code, duty_swap)
        duty_decision <= #(DECISION_NS) (int'(dcc_code) < DUTY_MID) ^ duty_swap;

    // ------------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------------

    task automatic access(input logic write, input logic [2:0] address, input logic [31:0] data,
                          output logic [31:0] read);
        @(negedge clock);
        reg_select     = 1'b1;
        reg_write      = write;
        reg_address    = address;
        reg_write_data = data;
        #1;
        read = reg_read_data;
        if (reg_error !== 1'b0)
            $fatal(1, "termination_tb: register access to %0d raised reg_error", address);
        @(negedge clock);
        reg_select = 1'b0;
        reg_write  = 1'b0;
    endtask

    task automatic write_register(input logic [2:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        access(1'b1, address, data, ignored);
    endtask

    task automatic read_register(input logic [2:0] address, output logic [31:0] data);
        access(1'b0, address, '0, data);
    endtask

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
        decisions.load(calibrate_file, 1'b0);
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
        decisions.load(track_file, 1'b0);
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
