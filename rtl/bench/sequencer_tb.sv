// ------------------------------------------------------------------------------
// sequencer_tb.sv    Every state transition of the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD_NS = 4.0;

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] TERM_CAL = 3'd1;
    localparam logic [2:0] DUTY_CAL = 3'd2;
    localparam logic [2:0] TAP_LOAD = 3'd3;
    localparam logic [2:0] DATA     = 3'd4;

    logic       clock         = 1'b0;
    logic       reset         = 1'b1;
    logic       enable        = 1'b0;
    logic       start         = 1'b0;
    logic       override      = 1'b0;
    logic       term_finished = 1'b0;
    logic       duty_finished = 1'b0;
    logic       term_run;
    logic       duty_run;
    logic       abort;
    logic       abort_fails;
    logic       track;
    logic       load_taps;
    logic [2:0] state;
    logic       done;

    int checks   = 0;
    int failures = 0;
    int pulses   = 0;

    sequencer dut (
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

    always #(PERIOD_NS / 2) clock = ~clock;

    // ------------------------------------------------------------------------------
    // Pulse monitor
    // ------------------------------------------------------------------------------

    // Every pulse must be high for one cycle only and in its own state. The
    // script never asks for two pulses of one kind in adjacent cycles.
    logic [2:0] previous = 3'b000;

    always @(negedge clock) begin
        if (!reset) begin
            checks++;
            if (({term_run, duty_run, load_taps} & previous) != 3'b000) begin
                failures++;
                $display("pulse longer than one cycle: run %b%b%b at %0t",
                         term_run, duty_run, load_taps, $time);
            end
            if ((term_run && state !== TERM_CAL) || (duty_run && state !== DUTY_CAL)
                    || (load_taps !== (state === TAP_LOAD))) begin
                failures++;
                $display("pulse outside its state: state %0d run %b%b%b at %0t",
                         state, term_run, duty_run, load_taps, $time);
            end
            pulses += term_run + duty_run + load_taps;
        end
        previous = {term_run, duty_run, load_taps};
    end

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    task automatic compare(input string name, input logic [2:0] want_state,
                           input logic want_term_run, want_duty_run, want_load);
        logic [7:0] seen;
        logic [7:0] want;
        seen = {state, term_run, duty_run, load_taps, track, done};
        want = {want_state, want_term_run, want_duty_run, want_load,
                want_state == DATA, want_state == DATA};
        checks++;
        if ((^seen) === 1'bx || seen !== want) begin
            failures++;
            $display({"%s: state %0d run %b%b%b track %b done %b, ",
                      "expected state %0d run %b%b%b track %b done %b"},
                     name, seen[7:5], seen[4], seen[3], seen[2], seen[1], seen[0],
                     want[7:5], want[4], want[3], want[2], want[1], want[0]);
        end
    endtask

    // Inputs change at the falling edge, and the outputs are compared at the
    // next falling edge.
    task automatic step(input string name, input logic en, st, tf, df,
                        input logic [2:0] want_state,
                        input logic want_term_run, want_duty_run, want_load);
        logic [2:0] from_state;
        logic       want_fails;
        from_state    = state;
        enable        = en;
        start         = st;
        term_finished = tf;
        duty_finished = df;
        @(negedge clock);
        compare(name, want_state, want_term_run, want_duty_run, want_load);

        // Abort follows start and enable low one cycle later, and override
        // in a calibration, which alone makes the abort a failure.
        want_fails = en && !st && override && (from_state === TERM_CAL || from_state === DUTY_CAL);
        checks++;
        if (abort !== (!en || st || want_fails) || abort_fails !== want_fails) begin
            failures++;
            $display("%s: abort %b abort_fails %b with enable %b, start %b and override %b in state %0d",
                     name, abort, abort_fails, en, st, override, from_state);
        end
    endtask

    // from IDLE along the normal path
    task automatic reach(input logic [2:0] target);
        step("reach, enable low", 0, 0, 0, 0, IDLE, 0, 0, 0);
        if (target == IDLE)
            return;
        step("reach, start", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("reach, term_cal", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        if (target == TERM_CAL)
            return;
        step("reach, term_finished", 1, 0, 1, 0, DUTY_CAL, 0, 1, 0);
        step("reach, duty_cal", 1, 0, 0, 0, DUTY_CAL, 0, 0, 0);
        if (target == DUTY_CAL)
            return;
        step("reach, duty_finished", 1, 0, 0, 1, TAP_LOAD, 0, 0, 1);
        if (target == TAP_LOAD)
            return;
        step("reach, data", 1, 0, 0, 0, DATA, 0, 0, 0);
    endtask

    // ------------------------------------------------------------------------------
    // Script
    // ------------------------------------------------------------------------------

    initial begin
        // one reset edge
        @(posedge clock);
        @(negedge clock);
        reset = 1'b0;
        compare("after reset", IDLE, 0, 0, 0);

        // idle
        step("idle, start with enable low", 0, 1, 0, 0, IDLE, 0, 0, 0);
        step("idle, enable without start", 1, 0, 0, 0, IDLE, 0, 0, 0);
        step("idle, finished pulses", 1, 0, 1, 1, IDLE, 0, 0, 0);
        step("idle, enable low", 0, 0, 0, 0, IDLE, 0, 0, 0);

        // normal path
        step("idle to term_cal", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("term_cal, run pulse ends", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        step("term_cal, duty_finished", 1, 0, 0, 1, TERM_CAL, 0, 0, 0);
        repeat (4)
            step("term_cal waits", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        step("term_cal to duty_cal", 1, 0, 1, 0, DUTY_CAL, 0, 1, 0);
        step("duty_cal, run pulse ends", 1, 0, 0, 0, DUTY_CAL, 0, 0, 0);
        step("duty_cal, term_finished", 1, 0, 1, 0, DUTY_CAL, 0, 0, 0);
        repeat (4)
            step("duty_cal waits", 1, 0, 0, 0, DUTY_CAL, 0, 0, 0);
        step("duty_cal to tap_load", 1, 0, 0, 1, TAP_LOAD, 0, 0, 1);
        step("tap_load to data", 1, 0, 0, 0, DATA, 0, 0, 0);
        step("data, finished pulses", 1, 0, 1, 1, DATA, 0, 0, 0);
        repeat (4)
            step("data holds", 1, 0, 0, 0, DATA, 0, 0, 0);

        // start in data recalibrates from term_cal
        step("start in data", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("term_cal after data", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        step("term_cal to duty_cal again", 1, 0, 1, 0, DUTY_CAL, 0, 1, 0);
        step("duty_cal again", 1, 0, 0, 0, DUTY_CAL, 0, 0, 0);
        step("duty_cal to tap_load again", 1, 0, 0, 1, TAP_LOAD, 0, 0, 1);
        step("data again", 1, 0, 0, 0, DATA, 0, 0, 0);

        // a finish in the cycle of a run pulse belongs to the search it replaces
        reach(IDLE);
        step("stale finish, start", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("stale term_finished with the run pulse", 1, 0, 1, 0, TERM_CAL, 0, 0, 0);
        step("term_cal to duty_cal after a stale finish", 1, 0, 1, 0, DUTY_CAL, 0, 1, 0);
        step("stale duty_finished with the run pulse", 1, 0, 0, 1, DUTY_CAL, 0, 0, 0);
        step("duty_cal to tap_load after a stale finish", 1, 0, 0, 1, TAP_LOAD, 0, 0, 1);
        reach(DATA);
        step("restart in data", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("stale term_finished after a restart", 1, 0, 1, 0, TERM_CAL, 0, 0, 0);

        // start in a calibration
        reach(TERM_CAL);
        step("start in term_cal", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("term_cal after restart", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        step("start with term_finished", 1, 1, 1, 0, TERM_CAL, 1, 0, 0);
        step("term_cal after second restart", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        reach(DUTY_CAL);
        step("start in duty_cal", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("term_cal after duty_cal", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        reach(DUTY_CAL);
        step("start with duty_finished", 1, 1, 0, 1, TERM_CAL, 1, 0, 0);
        step("term_cal after duty_finished", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        reach(TAP_LOAD);
        step("start in tap_load", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("term_cal after tap_load", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);

        // enable low from every state
        reach(IDLE);
        step("enable low in idle", 0, 0, 0, 0, IDLE, 0, 0, 0);
        reach(TERM_CAL);
        step("enable low in term_cal", 0, 0, 1, 0, IDLE, 0, 0, 0);
        reach(DUTY_CAL);
        step("enable low in duty_cal", 0, 0, 0, 1, IDLE, 0, 0, 0);
        reach(TAP_LOAD);
        step("enable low in tap_load", 0, 0, 0, 0, IDLE, 0, 0, 0);
        reach(DATA);
        step("enable low in data", 0, 0, 0, 0, IDLE, 0, 0, 0);
        reach(DATA);
        step("enable low with start in data", 0, 1, 1, 1, IDLE, 0, 0, 0);
        step("idle after enable low", 1, 0, 1, 1, IDLE, 0, 0, 0);

        // Override aborts a calibration as failed, and each finish then
        // moves the sequence on. A start or enable low aborts without a
        // failure, and override outside a calibration aborts nothing.
        reach(IDLE);
        override = 1'b1;
        step("override in idle", 1, 0, 0, 0, IDLE, 0, 0, 0);
        step("override, start", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("override in term_cal", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        step("override, term_finished", 1, 0, 1, 0, DUTY_CAL, 0, 1, 0);
        step("override in duty_cal", 1, 0, 0, 0, DUTY_CAL, 0, 0, 0);
        step("override, duty_finished", 1, 0, 0, 1, TAP_LOAD, 0, 0, 1);
        step("override in tap_load", 1, 0, 0, 0, DATA, 0, 0, 0);
        step("override in data", 1, 0, 0, 0, DATA, 0, 0, 0);
        step("override, start in data", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("override after the start", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        step("override, start in term_cal", 1, 1, 0, 0, TERM_CAL, 1, 0, 0);
        step("override, enable low in term_cal", 0, 0, 0, 0, IDLE, 0, 0, 0);
        override = 1'b0;
        reach(TERM_CAL);
        step("term_cal after override", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        override = 1'b1;
        step("override set in term_cal", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);
        override = 1'b0;
        step("override cleared in term_cal", 1, 0, 0, 0, TERM_CAL, 0, 0, 0);

        // reset from data, then a full sequence
        reach(DATA);
        reset = 1'b1;
        step("reset in data", 1, 0, 0, 0, IDLE, 0, 0, 0);
        reset = 1'b0;
        step("idle after reset", 1, 0, 0, 0, IDLE, 0, 0, 0);
        reach(DATA);
        step("data after reset", 1, 0, 0, 0, DATA, 0, 0, 0);

        // pulses in the script: 25 term_run, 14 duty_run, 11 load_taps
        checks++;
        if (pulses != 50) begin
            failures++;
            $display("pulse count %0d, expected 50", pulses);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer_tb: FAIL");
        $display("sequencer_tb: PASS");
        $finish(0);
    end

endmodule
