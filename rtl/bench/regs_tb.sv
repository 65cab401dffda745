// ------------------------------------------------------------------------------
// regs_tb.sv    Register map, pulses and access errors
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module regs_tb;

    localparam real PERIOD_NS    = 4.0;
    localparam int  READ_LATENCY = 2;          // cycles from the sampling edge to the data

    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] STATUS   = 3'd1;
    localparam logic [2:0] TAPS     = 3'd2;
    localparam logic [2:0] TERM     = 3'd3;
    localparam logic [2:0] DCC      = 3'd4;
    localparam logic [2:0] TIMEOUT  = 3'd5;
    localparam logic [2:0] PRBS_ERR = 3'd6;
    localparam logic [2:0] UNUSED   = 3'd7;

    // CTRL bits
    localparam logic [31:0] ENABLE       = 32'h01;
    localparam logic [31:0] START        = 32'h02;
    localparam logic [31:0] PRBS_ON      = 32'h04;
    localparam logic [31:0] OVERRIDE     = 32'h08;
    localparam logic [31:0] INSERT_ERROR = 32'h10;

    logic        clock        = 1'b0;
    logic        reset        = 1'b1;
    logic        select       = 1'b0;
    logic        write        = 1'b0;
    logic [2:0]  address      = '0;
    logic [31:0] write_data   = '0;
    logic [31:0] read_data;
    logic        access_error;

    logic        enable;
    logic        prbs_on;
    logic        override;
    logic        insert_error;
    logic        start;
    logic [4:0]  tap_pre;
    logic [4:0]  tap_main;
    logic [4:0]  tap_post;
    logic [4:0]  term_written;
    logic [7:0]  dcc_written;
    logic [15:0] timeout;

    logic [2:0]  state        = '0;
    logic        done         = 1'b0;
    logic        term_fail    = 1'b0;
    logic        duty_fail    = 1'b0;
    logic        term_timeout = 1'b0;
    logic        duty_timeout = 1'b0;
    logic [4:0]  term_found   = 5'd9;
    logic [7:0]  dcc_found    = 8'd177;
    logic [15:0] prbs_errors  = '0;

    int checks        = 0;
    int failures      = 0;
    int unknown       = 0;
    int start_cycles  = 0;
    int insert_cycles = 0;
    int start_pulse   = -1;
    int insert_pulse  = -1;
    int read_latency  = -1;
    int error_latency = -1;
    int error_cycles  = -1;

    // ------------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------------

    always #(PERIOD_NS / 2) clock = ~clock;

    regs dut (
        .clock        (clock),
        .reset        (reset),
        .select       (select),
        .write        (write),
        .address      (address),
        .write_data   (write_data),
        .read_data    (read_data),
        .access_error (access_error),
        .enable       (enable),
        .prbs_on      (prbs_on),
        .override     (override),
        .insert_error (insert_error),
        .start        (start),
        .tap_pre      (tap_pre),
        .tap_main     (tap_main),
        .tap_post     (tap_post),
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
        .prbs_errors  (prbs_errors)
    );

    // fields out, in one vector
    function automatic logic [48:0] fields();
        return {enable, prbs_on, override, insert_error, start, tap_pre, tap_main, tap_post,
                term_written, dcc_written, timeout};
    endfunction

    // pulse and unknown monitor
    always @(negedge clock) begin
        if (!reset) begin
            if ((^{fields(), read_data, access_error}) === 1'bx)
                unknown++;
            start_cycles  += start;
            insert_cycles += insert_error;
        end
    end

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------

    task automatic expect_value(input string label, input logic [63:0] got,
                                input logic [63:0] wanted);
        checks++;
        if (got !== wanted) begin
            failures++;
            $display("fail %s: got %0h, expected %0h", label, got, wanted);
        end
    endtask

    // Each access starts and ends at a negative edge. The request is held
    // for one cycle, and the read data and error are taken READ_LATENCY
    // cycles after the edge that samples it.
    task automatic access(input logic is_write, input logic [2:0] where,
                          input logic [31:0] value, output logic [31:0] read_value,
                          output logic error);
        select     = 1'b1;
        write      = is_write;
        address    = where;
        write_data = value;
        @(negedge clock);
        select     = 1'b0;
        write      = 1'b0;
        write_data = '0;
        repeat (READ_LATENCY - 1)
            @(negedge clock);
        read_value = read_data;
        error      = access_error;
    endtask

    // One read, with the read data and the error watched at every negative
    // edge after the request. Returns the cycles until the data showed, and
    // the cycles that the error was high.
    task automatic time_access(input logic is_write, input logic [2:0] where,
                               input logic [31:0] wanted, output int latency,
                               output int errors);
        latency    = -1;
        errors     = 0;
        select     = 1'b1;
        write      = is_write;
        address    = where;
        write_data = '1;
        for (int cycle = 1; cycle <= 4; cycle++) begin
            @(negedge clock);
            select     = 1'b0;
            write      = 1'b0;
            write_data = '0;
            if (latency < 0 && read_data === wanted)
                latency = cycle;
            errors += access_error;
        end
    endtask

    task automatic write_register(input logic [2:0] where, input logic [31:0] value);
        logic [31:0] read_value;
        logic        error;
        access(1'b1, where, value, read_value, error);
        expect_value($sformatf("error on write of %0d", where), error, 1'b0);
    endtask

    task automatic expect_read(input string label, input logic [2:0] where,
                               input logic [31:0] wanted);
        logic [31:0] read_value;
        logic        error;
        access(1'b0, where, '0, read_value, error);
        expect_value({label, ", read"}, read_value, wanted);
        expect_value({label, ", error"}, error, 1'b0);
    endtask

    // A refused access must read 0, raise the error and leave every register
    // and field out as it was.
    task automatic expect_refused(input string label, input logic is_write,
                                  input logic [2:0] where);
        logic [31:0] read_value;
        logic        error;
        logic [48:0] held;
        logic [6:0][31:0] image_before;
        logic [6:0][31:0] image_after;
        read_all(image_before);
        held = fields();
        access(is_write, where, '1, read_value, error);
        expect_value({label, ", read"}, read_value, 32'd0);
        expect_value({label, ", error"}, error, 1'b1);
        expect_value({label, ", fields out"}, fields(), held);
        read_all(image_after);
        for (int a = 0; a < 7; a++)
            expect_value($sformatf("%s, register %0d", label, a), image_after[a], image_before[a]);
    endtask

    task automatic read_all(output logic [6:0][31:0] image);
        logic error;
        for (int a = 0; a < 7; a++)
            access(1'b0, a[2:0], '0, image[a], error);
    endtask

    // Writes one value to every rw register, then reads the whole map back
    // and checks the fields out.
    task automatic write_map(input string label, input logic [31:0] control,
                             input logic [4:0] pre, input logic [4:0] main,
                             input logic [4:0] post, input logic [4:0] term,
                             input logic [7:0] dcc, input logic [15:0] limit,
                             input logic [31:0] unused);
        logic [31:0] taps;
        logic        with_override;
        taps          = {17'd0, post, main, pre};
        with_override = control[3];

        write_register(CTRL, control | (unused & ~32'h1f));
        write_register(TAPS, taps | (unused & ~32'h7fff));
        write_register(TERM, {27'd0, term} | (unused & ~32'h1f));
        write_register(DCC, {24'd0, dcc} | (unused & ~32'hff));
        write_register(TIMEOUT, {16'd0, limit} | (unused & ~32'hffff));

        expect_read({label, ", CTRL"}, CTRL, control & 32'h0d);
        expect_read({label, ", TAPS"}, TAPS, taps);
        expect_read({label, ", TERM"}, TERM, with_override ? term : term_found);
        expect_read({label, ", DCC"}, DCC, with_override ? dcc : dcc_found);
        expect_read({label, ", TIMEOUT"}, TIMEOUT, limit);

        expect_value({label, ", enable"}, enable, control[0]);
        expect_value({label, ", prbs_on"}, prbs_on, control[2]);
        expect_value({label, ", override"}, override, control[3]);
        expect_value({label, ", tap_pre"}, tap_pre, pre);
        expect_value({label, ", tap_main"}, tap_main, main);
        expect_value({label, ", tap_post"}, tap_post, post);
        expect_value({label, ", term_written"}, term_written, term);
        expect_value({label, ", dcc_written"}, dcc_written, dcc);
        expect_value({label, ", timeout"}, timeout, limit);
    endtask

    // One access, then a read of CTRL right behind it, so that the read
    // samples the fields in the cycle that has the pulses. Start and
    // insert_error are watched for seven cycles.
    task automatic watch_pulses(input string label, input logic is_write,
                                input logic [2:0] where, input logic [31:0] value,
                                input int wanted_start, input int wanted_insert);
        start_cycles  = 0;
        insert_cycles = 0;
        select        = 1'b1;
        write         = is_write;
        address       = where;
        write_data    = value;
        @(negedge clock);
        write         = 1'b0;
        address       = CTRL;
        write_data    = '0;

        // nothing yet in the cycle after the sampling edge
        expect_value({label, ", start before decode"}, start, 1'b0);
        expect_value({label, ", insert_error before decode"}, insert_error, 1'b0);
        @(negedge clock);
        select        = 1'b0;

        // first cycle after the access is decoded
        expect_value({label, ", start"}, start, wanted_start);
        expect_value({label, ", insert_error"}, insert_error, wanted_insert);
        if (wanted_start != 0)
            expect_value({label, ", enable beside start"}, enable, value[0]);
        @(negedge clock);

        // CTRL as read in that cycle
        expect_value({label, ", start and insert_error read"}, read_data & 32'h12, 32'd0);
        expect_value({label, ", CTRL read error"}, access_error, 1'b0);

        repeat (5) @(negedge clock);
        expect_value({label, ", start cycles"}, start_cycles, wanted_start);
        expect_value({label, ", insert_error cycles"}, insert_cycles, wanted_insert);
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    initial begin
        repeat (2) @(posedge clock);
        @(negedge clock);
        reset = 1'b0;

        // reset values
        expect_read("reset CTRL", CTRL, 32'd0);
        expect_read("reset STATUS", STATUS, 32'd0);
        expect_read("reset TAPS", TAPS, 32'd31);
        expect_read("reset TERM without override", TERM, 32'd9);
        expect_read("reset DCC without override", DCC, 32'd177);
        expect_read("reset TIMEOUT", TIMEOUT, 32'd64);
        expect_read("reset PRBS_ERR", PRBS_ERR, 32'd0);
        expect_value("reset fields out", fields(),
                     {5'b00000, 5'd31, 5'd0, 5'd0, 5'd15, 8'd128, 16'd64});
        write_register(CTRL, OVERRIDE);
        expect_read("reset TERM with override", TERM, 32'd15);
        expect_read("reset DCC with override", DCC, 32'd128);

        // read back of every rw register
        write_map("first", ENABLE | OVERRIDE, 5'd5, 5'd17, 5'd26, 5'd23, 8'd229, 16'hbeef, '1);
        write_map("second", PRBS_ON | OVERRIDE, 5'd22, 5'd9, 5'd3, 5'd6, 8'd38, 16'h4172, '1);
        write_map("no override", ENABLE | PRBS_ON, 5'd12, 5'd30, 5'd1, 5'd19, 8'd131, 16'h0a05, '0);
        write_map("all ones", ENABLE | PRBS_ON | OVERRIDE, '1, '1, '1, '1, '1, '1, '1);
        write_map("all zeros", '0, '0, '0, '0, '0, '0, '0, '0);

        // STATUS bits one at a time
        for (int k = 0; k < 8; k++) begin
            {duty_timeout, term_timeout, duty_fail, term_fail, done, state} = 8'd1 << k;
            expect_read($sformatf("STATUS bit %0d", k), STATUS, 32'd1 << k);
        end
        {duty_timeout, term_timeout, duty_fail, term_fail, done, state} = '0;

        // PRBS_ERR, TERM and DCC inputs one bit at a time
        for (int k = 0; k < 16; k++) begin
            prbs_errors = 16'd1 << k;
            expect_read($sformatf("PRBS_ERR bit %0d", k), PRBS_ERR, 32'd1 << k);
        end
        prbs_errors = '0;
        write_register(TERM, 32'd21);
        write_register(DCC, 32'd90);
        for (int k = 0; k < 8; k++) begin
            term_found = (k < 5) ? 5'd1 << k : 5'd0;
            dcc_found  = 8'd1 << k;
            write_register(CTRL, '0);
            expect_read($sformatf("TERM found bit %0d", k), TERM, {27'd0, term_found});
            expect_read($sformatf("DCC found bit %0d", k), DCC, {24'd0, dcc_found});
            write_register(CTRL, OVERRIDE);
            expect_read($sformatf("TERM written beside bit %0d", k), TERM, 32'd21);
            expect_read($sformatf("DCC written beside bit %0d", k), DCC, 32'd90);
        end

        // start and insert_error pulses
        write_register(CTRL, '0);
        watch_pulses("enable and start", 1'b1, CTRL, ENABLE | START, 1, 0);
        start_pulse = start_cycles;
        watch_pulses("insert_error", 1'b1, CTRL, ENABLE | INSERT_ERROR, 0, 1);
        insert_pulse = insert_cycles;
        watch_pulses("both", 1'b1, CTRL, ENABLE | START | INSERT_ERROR, 1, 1);
        watch_pulses("enable alone", 1'b1, CTRL, ENABLE, 0, 0);
        watch_pulses("read of CTRL", 1'b0, CTRL, START | INSERT_ERROR, 0, 0);
        watch_pulses("write to TAPS", 1'b1, TAPS, START | INSERT_ERROR, 0, 0);
        watch_pulses("write to STATUS", 1'b1, STATUS, START | INSERT_ERROR, 0, 0);

        // write without select
        write_register(TAPS, 32'h1234);
        select     = 1'b0;
        write      = 1'b1;
        address    = TAPS;
        write_data = 32'h5678;
        repeat (READ_LATENCY)
            @(negedge clock);
        expect_value("error without select", access_error, 1'b0);
        write      = 1'b0;
        expect_read("TAPS after a write without select", TAPS, 32'h1234);
        address    = UNUSED;
        repeat (READ_LATENCY)
            @(negedge clock);
        expect_value("address 7 without select", access_error, 1'b0);

        // refused accesses
        {duty_timeout, term_timeout, duty_fail, term_fail, done, state} = 8'h5a;
        prbs_errors = 16'h3c96;
        write_map("before refusals", ENABLE | PRBS_ON | OVERRIDE, 5'd7, 5'd18, 5'd27,
                  5'd11, 7'd45, 16'h0321, '0);
        expect_read("STATUS before refusals", STATUS, 32'h5a);
        expect_refused("write to STATUS", 1'b1, STATUS);
        expect_refused("write to PRBS_ERR", 1'b1, PRBS_ERR);
        expect_refused("write to address 7", 1'b1, UNUSED);
        expect_refused("read of address 7", 1'b0, UNUSED);
        expect_read("STATUS after refusals", STATUS, 32'h5a);
        expect_read("PRBS_ERR after refusals", PRBS_ERR, 32'h3c96);

        // read latency, and an error high for one cycle
        write_register(TIMEOUT, 32'h0000_1357);
        expect_read("STATUS before the timed read", STATUS, 32'h5a);
        time_access(1'b0, TIMEOUT, 32'h0000_1357, read_latency, error_cycles);
        expect_value("read latency", read_latency, READ_LATENCY);
        expect_value("error cycles of a read", error_cycles, 0);
        time_access(1'b1, UNUSED, 32'd0, error_latency, error_cycles);
        expect_value("refused write latency", error_latency, READ_LATENCY);
        expect_value("error cycles of a refused write", error_cycles, 1);

        // figures
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_cycles = %0d", unknown);
        $display("start_pulse_cycles = %0d", start_pulse);
        $display("insert_error_pulse_cycles = %0d", insert_pulse);
        $display("read_latency_cycles = %0d", read_latency);

        if (failures != 0 || unknown != 0)
            $fatal(1, "regs_tb: FAIL");
        $display("regs_tb: PASS");
        $finish(0);
    end

endmodule
