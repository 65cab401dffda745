// ------------------------------------------------------------------------------
// cal_search_tb.sv    Termination and corrector loops on a model comparator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Comparator model
// ------------------------------------------------------------------------------

module comparator_model #(
    parameter int N             = 5,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic         clock,
    input  logic         swap,
    input  logic [N-1:0] code,
    output logic         decision
);

    // trip point and offset in codes, set by the testbench
    real trip       = 0.0;
    real offset     = 0.0;
    bit  stuck_high = 1'b0;
    bit  stuck_low  = 1'b0;
    bit  low_at_top = 1'b0;         // 0 on the first visit to the top code, 1 after, as the loop reads it
    bit  left_top   = 1'b0;

    logic [N:0] last = '0;
    int         age  = 0;

    logic straight_out;
    logic swapped_out;
    logic settled;

    // cycles since the last change of code or swap
    always @(posedge clock) begin
        if ({swap, code} != last)
            age <= 0;
        else if (age < 1000)
            age <= age + 1;
        last <= {swap, code};
        if (code == '0)
            left_top <= 1'b0;
        else if (last[N-1:0] == {N{1'b1}} && code != {N{1'b1}})
            left_top <= 1'b1;
    end

    assign straight_out = trip - $itor(code) + offset > 0.0;
    assign swapped_out  = $itor(code) - trip + offset > 0.0;

    // The answer is wrong until SETTLE_CYCLES rising edges have passed since
    // the inputs changed, so a loop that samples early goes astray.
    assign settled  = {swap, code} == last && age >= SETTLE_CYCLES - 2;
    assign decision = low_at_top ? (code != {N{1'b1}} || left_top) ^ swap :
                      stuck_high ? 1'b1 :
                      stuck_low  ? 1'b0 :
                      (swap ? swapped_out : straight_out) ^ !settled;

endmodule

// ------------------------------------------------------------------------------
// Testbench
// ------------------------------------------------------------------------------

module cal_search_tb;

    localparam real PERIOD_NS    = 4.0;
    localparam int  CYCLE_LIMIT  = 2000;
    localparam int  TRACK_CYCLES = 250;
    localparam int  REST_PERIODS = 32;
    localparam int  TIMEOUT      = 64;

    localparam int  TERM = 0;
    localparam int  DUTY = 1;

    localparam int  HEALTHY = 0;
    localparam int  HIGH    = 1;
    localparam int  LOW     = 2;

    logic        clock = 1'b0;
    logic        reset = 1'b1;

    logic        term_run         = 1'b0;
    logic        term_abort       = 1'b0;
    logic        term_abort_fails = 1'b0;
    logic        term_track       = 1'b0;
    logic [15:0] term_limit       = 16'(TIMEOUT);
    logic        term_decision;
    logic        term_swap;
    logic [4:0]  term_code;
    logic        term_busy;
    logic        term_finished;
    logic        term_failed;
    logic        term_timed_out;

    logic        duty_run         = 1'b0;
    logic        duty_abort       = 1'b0;
    logic        duty_abort_fails = 1'b0;
    logic        duty_track       = 1'b0;
    logic [15:0] duty_limit       = 16'(TIMEOUT);
    logic        duty_decision;
    logic        duty_swap;
    logic [7:0]  duty_code;
    logic        duty_busy;
    logic        duty_finished;
    logic        duty_failed;
    logic        duty_timed_out;

    int checks       = 0;
    int failures     = 0;
    int calibrations = 0;
    int cycle        = 0;

    // last calibration
    int found_code;
    int found_failed;
    int found_timed_out;
    int found_straight;
    int found_swapped;
    int found_steps;
    int found_cycles;    // from the run edge to the finished edge

    // figures
    int  term_steps  = -1;
    int  duty_steps  = -1;
    int  term_cycles = -1;
    int  duty_cycles = -1;
    real term_worst  = 0.0;
    real duty_worst  = 0.0;

    // tracking monitor
    bit watching    = 1'b0;
    int last_code   = 15;
    int last_change = 0;
    int moves;
    int jumps;
    int early_moves;
    int swap_highs;
    bit duty_watching    = 1'b0;
    int duty_last_code   = 128;
    int duty_last_change = 0;
    int duty_moves;
    int duty_jumps;
    int duty_early_moves;

    // ------------------------------------------------------------------------------
    // Loops and comparators
    // ------------------------------------------------------------------------------

    term_cal term (
        .clock       (clock),
        .reset       (reset),
        .run         (term_run),
        .abort       (term_abort),
        .abort_fails (term_abort_fails),
        .track       (term_track),
        .step_limit  (term_limit),
        .decision    (term_decision),
        .swap        (term_swap),
        .code        (term_code),
        .busy        (term_busy),
        .finished    (term_finished),
        .failed      (term_failed),
        .timed_out   (term_timed_out)
    );

    dcc_loop duty (
        .clock       (clock),
        .reset       (reset),
        .run         (duty_run),
        .abort       (duty_abort),
        .abort_fails (duty_abort_fails),
        .track       (duty_track),
        .step_limit  (duty_limit),
        .decision    (duty_decision),
        .swap        (duty_swap),
        .code        (duty_code),
        .busy        (duty_busy),
        .finished    (duty_finished),
        .failed      (duty_failed),
        .timed_out   (duty_timed_out)
    );

    comparator_model #(
        .N             (5),
        .SETTLE_CYCLES (8)
    ) term_comparator (
        .clock    (clock),
        .swap     (term_swap),
        .code     (term_code),
        .decision (term_decision)
    );

    comparator_model #(
        .N             (8),
        .SETTLE_CYCLES (40)
    ) duty_comparator (
        .clock    (clock),
        .swap     (duty_swap),
        .code     (duty_code),
        .decision (duty_decision)
    );

    always #(PERIOD_NS / 2) clock = ~clock;

    always @(posedge clock)
        cycle <= cycle + 1;

    // One step in two periods at most, since two periods must agree, and
    // never more than one code. Every change of the code restarts the
    // interval, the result of a calibration included.
    always @(negedge clock) begin
        if (watching && term_swap)
            swap_highs++;
        if (term_code != last_code) begin
            if (watching) begin
                moves++;
                if (term_code != last_code + 1 && term_code != last_code - 1)
                    jumps++;
                if (cycle - last_change < 2 * TRACK_CYCLES)
                    early_moves++;
            end
            last_code   = term_code;
            last_change = cycle;
        end
        if (duty_code != duty_last_code) begin
            if (duty_watching) begin
                duty_moves++;
                if (duty_code != duty_last_code + 1 && duty_code != duty_last_code - 1)
                    duty_jumps++;
                if (cycle - duty_last_change < 2 * TRACK_CYCLES)
                    duty_early_moves++;
            end
            duty_last_code   = duty_code;
            duty_last_change = cycle;
        end
    end

    // ------------------------------------------------------------------------------
    // Loop access
    // ------------------------------------------------------------------------------

    function automatic int top_of(input int loop);
        return loop == TERM ? 31 : 255;
    endfunction

    function automatic int width_of(input int loop);
        return loop == TERM ? 5 : 8;
    endfunction

    function automatic int fallback_of(input int loop);
        return loop == TERM ? 15 : 128;
    endfunction

    function automatic int separation_of(input int loop);
        return loop == TERM ? 7 : 47;
    endfunction

    function automatic int code_of(input int loop);
        return loop == TERM ? int'(term_code) : int'(duty_code);
    endfunction

    function automatic logic swap_of(input int loop);
        return loop == TERM ? term_swap : duty_swap;
    endfunction

    function automatic logic busy_of(input int loop);
        return loop == TERM ? term_busy : duty_busy;
    endfunction

    function automatic logic finished_of(input int loop);
        return loop == TERM ? term_finished : duty_finished;
    endfunction

    function automatic logic failed_of(input int loop);
        return loop == TERM ? term_failed : duty_failed;
    endfunction

    function automatic logic timed_out_of(input int loop);
        return loop == TERM ? term_timed_out : duty_timed_out;
    endfunction

    task automatic drive_run(input int loop, input logic level);
        if (loop == TERM)
            term_run = level;
        else
            duty_run = level;
    endtask

    task automatic set_comparator(input int loop, input real trip, input real offset,
                                  input int stuck);
        if (loop == TERM) begin
            term_comparator.trip       = trip;
            term_comparator.offset     = offset;
            term_comparator.stuck_high = stuck == HIGH;
            term_comparator.stuck_low  = stuck == LOW;
        end else begin
            duty_comparator.trip       = trip;
            duty_comparator.offset     = offset;
            duty_comparator.stuck_high = stuck == HIGH;
            duty_comparator.stuck_low  = stuck == LOW;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------------

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // decision as the loop reads it, after the swapped one is inverted
    function automatic bit loop_decision(input real trip, input real offset, input int stuck,
                                         input bit swapped, input int code);
        bit raw;
        if (stuck == HIGH)
            raw = 1'b1;
        else if (stuck == LOW)
            raw = 1'b0;
        else if (swapped)
            raw = code - trip + offset > 0.0;
        else
            raw = trip - code + offset > 0.0;
        return raw ^ swapped;
    endfunction

    function automatic int reference_trip(input int top, input real trip, input real offset,
                                          input int stuck, input bit swapped);
        for (int c = 0; c <= top; c++)
            if (!loop_decision(trip, offset, stuck, swapped, c))
                return c;
        return top + 1;
    endfunction

    function automatic int search_steps(input int top, input int width, input int found);
        if (found == 0)
            return 1;
        if (found > top)
            return 2;
        return width + 2;
    endfunction

    // smallest code at or past the zero crossing
    function automatic int true_code(input int top, input real trip);
        for (int c = 0; c <= top; c++)
            if (trip - c <= 0.0)
                return c;
        return top + 1;
    endfunction

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("check failed: %s", what);
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clock);
    endtask

    task automatic calibrate(input int loop, input real trip, input real offset, input int stuck,
                             input int limit, input string name);
        int top;
        int straight;
        int swapped;
        int need;
        int expected;
        int busy_low;
        bit range_end;
        bit too_far;
        bit timeout;
        bit fail;

        top = top_of(loop);
        set_comparator(loop, trip, offset, stuck);
        if (loop == TERM)
            term_limit = 16'(limit);
        else
            duty_limit = 16'(limit);

        // expected outcome
        straight  = reference_trip(top, trip, offset, stuck, 1'b0);
        swapped   = reference_trip(top, trip, offset, stuck, 1'b1);
        need      = search_steps(top, width_of(loop), straight)
                  + search_steps(top, width_of(loop), swapped);
        timeout   = need > limit;
        range_end = straight == 0 || straight > top || swapped == 0 || swapped > top;
        too_far   = straight - swapped > separation_of(loop)
                 || swapped - straight > separation_of(loop);
        fail      = timeout || range_end || too_far;
        expected  = fail ? fallback_of(loop) : (straight + swapped) / 2;

        // one run pulse, then wait for the end
        @(negedge clock);
        drive_run(loop, 1'b1);
        @(negedge clock);
        drive_run(loop, 1'b0);
        found_cycles = 0;
        busy_low     = 0;
        while (finished_of(loop) !== 1'b1 && found_cycles < CYCLE_LIMIT) begin
            if (busy_of(loop) !== 1'b1)
                busy_low++;
            @(negedge clock);
            found_cycles++;
        end

        found_code      = code_of(loop);
        found_failed    = failed_of(loop);
        found_timed_out = timed_out_of(loop);
        found_straight  = loop == TERM ? int'(term.search.trip_straight)
                                       : int'(duty.search.trip_straight);
        found_swapped   = loop == TERM ? int'(term.search.trip_swapped)
                                       : int'(duty.search.trip_swapped);
        found_steps     = (loop == TERM ? int'(term.search.steps) : int'(duty.search.steps)) - 1;

        check(finished_of(loop) === 1'b1,
              $sformatf("%s: no finished pulse within %0d cycles", name, CYCLE_LIMIT));
        check(busy_low == 0 && busy_of(loop) === 1'b0,
              $sformatf("%s: busy low in %0d cycles of the search, %b at the end",
                        name, busy_low, busy_of(loop)));
        check(found_code == expected,
              $sformatf("%s: code %0d, expected %0d (trips %0d and %0d)",
                        name, found_code, expected, straight, swapped));
        check(found_failed == fail,
              $sformatf("%s: failed %0d, expected %0d", name, found_failed, fail));
        check(found_timed_out == timeout,
              $sformatf("%s: timed_out %0d, expected %0d", name, found_timed_out, timeout));
        if (timeout) begin
            check(found_steps == limit,
                  $sformatf("%s: %0d steps before the time-out, limit %0d",
                            name, found_steps, limit));
        end else begin
            check(found_straight == straight && found_swapped == swapped,
                  $sformatf("%s: trips %0d and %0d, expected %0d and %0d",
                            name, found_straight, found_swapped, straight, swapped));
            check(found_steps == need,
                  $sformatf("%s: %0d steps, expected %0d", name, found_steps, need));
        end

        // pulse, held code and swap after the end
        @(negedge clock);
        check(finished_of(loop) === 1'b0, $sformatf("%s: finished longer than one cycle", name));
        check(code_of(loop) == found_code && swap_of(loop) === 1'b0,
              $sformatf("%s: code %0d and swap %b after the end, expected %0d and 0",
                        name, code_of(loop), swap_of(loop), found_code));
        calibrations++;
    endtask

    // a calibration that must succeed within one code of the true code
    task automatic calibrate_near(input int loop, input real trip, input real offset,
                                  input string name);
        int  truth;
        real error;

        calibrate(loop, trip, offset, HEALTHY, TIMEOUT, name);
        truth = true_code(top_of(loop), trip);
        check(found_failed == 0 && found_timed_out == 0, $sformatf("%s: flagged", name));
        check(found_code >= truth - 1 && found_code <= truth + 1,
              $sformatf("%s: code %0d, true code %0d", name, found_code, truth));

        error = magnitude(found_code - trip);
        check(error <= 1.0 + 1e-9, $sformatf("%s: code %0d, crossing at %.3f", name, found_code, trip));
        if (loop == TERM && error > term_worst)
            term_worst = error;
        if (loop == DUTY && error > duty_worst)
            duty_worst = error;
    endtask

    // trip points across the range that no offset pushes past an end
    task automatic sweep(input int loop, input real offset, input real step, input string name);
        real trip;
        real last;

        trip = magnitude(offset) + 0.5;
        last = top_of(loop) - magnitude(offset) - 0.5;
        while (trip <= last) begin
            calibrate_near(loop, trip, offset,
                           $sformatf("%s, T %.2f, offset %.3f", name, trip, offset));
            trip += step;
        end
    endtask

    task automatic start_watch;
        moves       = 0;
        jumps       = 0;
        early_moves = 0;
        swap_highs  = 0;
        watching    = 1'b1;
    endtask

    task automatic check_watch(input string name, input int least_moves, input int most_moves);
        watching = 1'b0;
        check(jumps == 0 && early_moves == 0,
              $sformatf("%s: %0d jumps and %0d moves within %0d cycles of the last",
                        name, jumps, early_moves, TRACK_CYCLES));
        check(moves >= least_moves && moves <= most_moves,
              $sformatf("%s: %0d moves, expected %0d to %0d",
                        name, moves, least_moves, most_moves));
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    initial begin
        int held;

        // one reset edge
        @(posedge clock);
        @(negedge clock);
        reset = 1'b0;
        check(term_code == 15 && duty_code == 128 && term_swap === 1'b0 && duty_swap === 1'b0,
              $sformatf("reset: codes %0d and %0d, swaps %b %b",
                        term_code, duty_code, term_swap, duty_swap));
        check({term_busy, term_finished, term_failed, term_timed_out,
               duty_busy, duty_finished, duty_failed, duty_timed_out} === 8'b0,
              "reset: flags not low");

        // normal calibration and its step count
        calibrate_near(TERM, 17.3, 0.0, "term normal");
        term_steps  = found_steps;
        term_cycles = found_cycles;
        calibrate_near(DUTY, 141.2, 0.0, "duty normal");
        duty_steps  = found_steps;
        duty_cycles = found_cycles;
        check(term_steps == 2 * (5 + 2), $sformatf("term steps %0d", term_steps));
        check(duty_steps == 2 * (8 + 2), $sformatf("duty steps %0d", duty_steps));

        // no offset, 20 mV and three sigma, both signs
        sweep(TERM,  0.0,   0.23, "term");
        sweep(TERM,  2.5,   0.23, "term");
        sweep(TERM, -2.5,   0.23, "term");
        sweep(TERM,  1.875, 0.23, "term");
        sweep(TERM, -1.875, 0.23, "term");
        sweep(DUTY,  0.0,   4.73, "duty");
        sweep(DUTY,  17.4,  4.73, "duty");
        sweep(DUTY, -17.4,  4.73, "duty");
        sweep(DUTY,  13.1,  4.73, "duty");
        sweep(DUTY, -13.1,  4.73, "duty");

        // comparator stuck
        calibrate(TERM, 17.3, 0.0, HIGH, TIMEOUT, "term stuck high");
        check(found_failed == 1 && found_code == 15, "term stuck high: no fallback");
        calibrate(TERM, 17.3, 0.0, LOW,  TIMEOUT, "term stuck low");
        check(found_failed == 1 && found_code == 15, "term stuck low: no fallback");
        calibrate(DUTY, 141.2, 0.0, HIGH, TIMEOUT, "duty stuck high");
        check(found_failed == 1 && found_code == 128, "duty stuck high: no fallback");
        calibrate(DUTY, 141.2, 0.0, LOW,  TIMEOUT, "duty stuck low");
        check(found_failed == 1 && found_code == 128, "duty stuck low: no fallback");

        // target out of range
        calibrate(TERM,  33.4, 0.0, HEALTHY, TIMEOUT, "term above the top");
        check(found_failed == 1 && found_code == 15, "term above the top: no fallback");
        calibrate(TERM,  -1.6, 0.0, HEALTHY, TIMEOUT, "term below 0");
        check(found_failed == 1 && found_code == 15, "term below 0: no fallback");
        calibrate(DUTY, 259.5, 0.0, HEALTHY, TIMEOUT, "duty above the top");
        check(found_failed == 1 && found_code == 128, "duty above the top: no fallback");
        calibrate(DUTY,  -2.2, 0.0, HEALTHY, TIMEOUT, "duty below 0");
        check(found_failed == 1 && found_code == 128, "duty below 0: no fallback");

        // separation at and beyond the limit
        calibrate(TERM, 15.3,  4.0, HEALTHY, TIMEOUT, "term offset +4");
        check(found_failed == 1 && found_straight - found_swapped == 8,
              "term offset +4: separation 8 not flagged");
        calibrate(TERM, 15.3, -4.0, HEALTHY, TIMEOUT, "term offset -4");
        check(found_failed == 1 && found_swapped - found_straight == 8,
              "term offset -4: separation 8 not flagged");
        calibrate(TERM, 15.0,  3.5, HEALTHY, TIMEOUT, "term separation 7");
        check(found_failed == 0 && found_straight - found_swapped == 7,
              "term separation 7: flagged");
        calibrate(DUTY, 120.0, 23.5, HEALTHY, TIMEOUT, "duty separation 47");
        check(found_failed == 0 && found_straight - found_swapped == 47,
              "duty separation 47: flagged");
        calibrate(DUTY, 120.5, 24.0, HEALTHY, TIMEOUT, "duty separation 48");
        check(found_failed == 1 && found_straight - found_swapped == 48,
              "duty separation 48: not flagged");
        calibrate(DUTY, 120.0, -24.0, HEALTHY, TIMEOUT, "duty offset -24");
        check(found_failed == 1, "duty offset -24: not flagged");

        // A comparator that reads 0 at the top code in the range-end test and
        // 1 at every probe after it, the top code among them, must not wrap the
        // mean to code 0.
        term_comparator.low_at_top = 1'b1;
        @(negedge clock);
        drive_run(TERM, 1'b1);
        @(negedge clock);
        drive_run(TERM, 1'b0);
        found_cycles = 0;
        while (finished_of(TERM) !== 1'b1 && found_cycles < CYCLE_LIMIT) begin
            @(negedge clock);
            found_cycles++;
        end
        check(failed_of(TERM) === 1'b1 && code_of(TERM) == 15,
              $sformatf("term low only at the top: failed %0d, code %0d", failed_of(TERM), code_of(TERM)));
        term_comparator.low_at_top = 1'b0;

        // step limit
        calibrate(TERM, 17.3, 0.0, HEALTHY, 14, "term limit 14");
        check(found_failed == 0 && found_timed_out == 0, "term limit 14: flagged");
        calibrate(TERM, 17.3, 0.0, HEALTHY, 13, "term limit 13");
        check(found_failed == 1 && found_timed_out == 1 && found_code == 15,
              "term limit 13: no time-out");
        calibrate(TERM, 17.3, 0.0, HEALTHY, 3, "term limit 3");
        check(found_failed == 1 && found_timed_out == 1 && found_code == 15,
              "term limit 3: no time-out");
        calibrate(TERM, 17.3, 0.0, HEALTHY, 0, "term limit 0");
        check(found_failed == 1 && found_timed_out == 1 && found_code == 15,
              "term limit 0: no time-out");
        calibrate(DUTY, 141.2, 0.0, HEALTHY, 20, "duty limit 20");
        check(found_failed == 0 && found_timed_out == 0, "duty limit 20: flagged");
        calibrate(DUTY, 141.2, 0.0, HEALTHY, 19, "duty limit 19");
        check(found_failed == 1 && found_timed_out == 1 && found_code == 128,
              "duty limit 19: no time-out");
        calibrate(DUTY, 141.2, 0.0, HEALTHY, 3, "duty limit 3");
        check(found_failed == 1 && found_timed_out == 1 && found_code == 128,
              "duty limit 3: no time-out");

        // a good run clears the flags of a failed one
        calibrate(TERM, 17.3, 0.0, HEALTHY, 13, "term before clear");
        calibrate_near(TERM, 9.6, 0.0, "term after a time-out");
        calibrate(DUTY, 141.2, 0.0, LOW, TIMEOUT, "duty before clear");
        calibrate_near(DUTY, 80.4, 0.0, "duty after a stuck comparator");
        calibrate(DUTY, 141.2, 0.0, HEALTHY, 19, "duty time-out before clear");
        calibrate_near(DUTY, 177.8, -7.4, "duty after a time-out");

        // a run while busy starts again
        set_comparator(TERM, 8.7, 0.0, HIGH);
        term_limit = 16'(TIMEOUT);
        @(negedge clock);
        term_run = 1'b1;
        @(negedge clock);
        term_run = 1'b0;
        wait_cycles(11);
        check(term_busy === 1'b1, "restart: not busy");
        calibrate_near(TERM, 8.7, 0.0, "term restarted");

        // tracking up by three codes and back, the way down after the rest
        calibrate_near(TERM, 14.4, 0.0, "term before tracking");
        term_comparator.trip = 17.4;
        start_watch();
        term_track = 1'b1;
        wait_cycles(10 * TRACK_CYCLES);
        check(term_code == 18, $sformatf("tracking up: code %0d for T 17.4", term_code));
        check_watch("tracking up", 3, 3);
        check(swap_highs > 0, "tracking up: swap never asserted");

        term_comparator.trip = 14.4;
        start_watch();
        wait_cycles((REST_PERIODS + 12) * TRACK_CYCLES);
        check(term_code == 14 || term_code == 15,
              $sformatf("tracking down: code %0d for T 14.4", term_code));
        check_watch("tracking down", 3, 5);

        // track low holds
        term_track = 1'b0;
        @(negedge clock);
        held = term_code;
        term_comparator.trip = 20.4;
        start_watch();
        wait_cycles(10 * TRACK_CYCLES);
        check(term_code == held, $sformatf("track low: code %0d, held %0d", term_code, held));
        check_watch("track low", 0, 0);
        check(swap_highs == 0, "track low: swap asserted");

        // offset leaves the code at the edge of its dead band
        calibrate_near(TERM, 10.3, 1.875, "term before offset tracking");
        term_comparator.trip = 13.3;
        term_track = 1'b1;
        wait_cycles(10 * TRACK_CYCLES);
        start_watch();
        wait_cycles(3 * TRACK_CYCLES);
        check_watch("offset tracking", 0, 0);
        check(loop_decision(13.3, 1.875, HEALTHY, 1'b0, term_code)
              != loop_decision(13.3, 1.875, HEALTHY, 1'b1, term_code)
              && magnitude(term_code - 13.3) <= 1.875 + 1.0,
              $sformatf("offset tracking: code %0d outside the dead band", term_code));

        // a calibration while track is high
        calibrate_near(TERM, 20.2, 0.0, "term with track high");

        // Equal trip codes rest at the first code past the crossing for the
        // rest, then step down once and back up.
        calibrate_near(TERM, 14.5, 0.0, "term equal trips");
        check(found_straight == found_swapped, "term equal trips: trip codes differ");
        start_watch();
        wait_cycles((REST_PERIODS - 2) * TRACK_CYCLES);
        check(term_code == found_code, $sformatf("equal trips: code %0d, found %0d", term_code, found_code));
        check_watch("equal trips, resting", 0, 0);
        start_watch();
        wait_cycles(10 * TRACK_CYCLES);
        check(term_code == found_code, $sformatf("equal trips: code %0d after the probe", term_code));
        check_watch("equal trips, probe below", 2, 2);

        // ends of the range
        calibrate_near(TERM, 29.6, 0.0, "term before the top");
        term_comparator.trip = 36.0;
        start_watch();
        wait_cycles(10 * TRACK_CYCLES);
        check(term_code == 31, $sformatf("tracking to the top: code %0d", term_code));
        check_watch("tracking to the top", 1, 1);

        calibrate_near(TERM, 1.3, 0.0, "term before the bottom");
        term_comparator.trip = -5.0;
        start_watch();
        wait_cycles((REST_PERIODS + 10) * TRACK_CYCLES);
        check(term_code == 0, $sformatf("tracking to the bottom: code %0d", term_code));
        check_watch("tracking to the bottom", 2, 2);

        // no tracking after a failed calibration
        calibrate(TERM, 33.4, 0.0, HEALTHY, TIMEOUT, "term failed before tracking");
        start_watch();
        wait_cycles(10 * TRACK_CYCLES);
        check(term_code == 15, $sformatf("tracking after a failure: code %0d", term_code));
        check_watch("tracking after a failure", 0, 0);
        check(swap_highs == 0, "tracking after a failure: swap asserted");
        term_track = 1'b0;

        // duty tracking up by four codes with an offset, then held under track low
        calibrate_near(DUTY, 120.3, 5.2, "duty before tracking");
        duty_comparator.trip = 130.3;
        duty_moves       = 0;
        duty_jumps       = 0;
        duty_early_moves = 0;
        duty_watching    = 1'b1;
        duty_track       = 1'b1;
        wait_cycles(20 * TRACK_CYCLES);
        duty_watching = 1'b0;
        check(loop_decision(130.3, 5.2, HEALTHY, 1'b0, duty_code)
              != loop_decision(130.3, 5.2, HEALTHY, 1'b1, duty_code),
              $sformatf("duty tracking: code %0d outside the dead band", duty_code));
        check(duty_moves >= 1 && duty_jumps == 0 && duty_early_moves == 0,
              $sformatf("duty tracking: %0d moves, %0d jumps, %0d early", duty_moves, duty_jumps, duty_early_moves));
        duty_track = 1'b0;
        @(negedge clock);
        held = duty_code;
        duty_comparator.trip = 160.3;
        wait_cycles(10 * TRACK_CYCLES);
        check(duty_code == held, $sformatf("duty track low: code %0d, held %0d", duty_code, held));

        // an abort stops either search with no finish and the fallback code
        for (int loop = TERM; loop <= DUTY; loop++) begin
            int finishes;
            set_comparator(loop, loop == TERM ? 17.3 : 141.2, 0.0, HEALTHY);
            @(negedge clock);
            drive_run(loop, 1'b1);
            @(negedge clock);
            drive_run(loop, 1'b0);
            wait_cycles(loop == TERM ? 37 : 411);
            if (loop == TERM)
                term_abort = 1'b1;
            else
                duty_abort = 1'b1;
            @(negedge clock);
            term_abort = 1'b0;
            duty_abort = 1'b0;
            finishes = 0;
            for (int wait_cycle = 0; wait_cycle < 1000; wait_cycle++) begin
                finishes += finished_of(loop);
                @(negedge clock);
            end
            check(busy_of(loop) === 1'b0 && finishes == 0 && code_of(loop) == fallback_of(loop)
                  && failed_of(loop) === 1'b0 && swap_of(loop) === 1'b0,
                  $sformatf("abort of loop %0d: busy %b, %0d finishes, code %0d, failed %b", loop,
                            busy_of(loop), finishes, code_of(loop), failed_of(loop)));
            calibrate_near(loop, loop == TERM ? 17.3 : 141.2, 0.0, "after an abort");
        end

        // An abort with abort_fails stops either search as failed, with one
        // finish and the fallback code. Abort_fails alone, or with an abort
        // of an idle loop, changes nothing.
        for (int loop = TERM; loop <= DUTY; loop++) begin
            int finishes;
            int held;
            set_comparator(loop, loop == TERM ? 17.3 : 141.2, 0.0, HEALTHY);
            @(negedge clock);
            drive_run(loop, 1'b1);
            @(negedge clock);
            drive_run(loop, 1'b0);
            term_abort_fails = 1'b1;
            duty_abort_fails = 1'b1;
            wait_cycles(loop == TERM ? 70 : 412);
            if (loop == TERM)
                term_abort = 1'b1;
            else
                duty_abort = 1'b1;
            @(negedge clock);
            term_abort = 1'b0;
            duty_abort = 1'b0;
            finishes = 0;
            for (int wait_cycle = 0; wait_cycle < 1000; wait_cycle++) begin
                finishes += finished_of(loop);
                @(negedge clock);
            end
            check(busy_of(loop) === 1'b0 && finishes == 1 && code_of(loop) == fallback_of(loop)
                  && failed_of(loop) === 1'b1 && timed_out_of(loop) === 1'b0 && swap_of(loop) === 1'b0,
                  $sformatf("failing abort of loop %0d: busy %b, %0d finishes, code %0d, failed %b, timed out %b",
                            loop, busy_of(loop), finishes, code_of(loop), failed_of(loop), timed_out_of(loop)));

            // an abort of the idle loop leaves its flag and code
            if (loop == TERM)
                term_abort = 1'b1;
            else
                duty_abort = 1'b1;
            @(negedge clock);
            term_abort = 1'b0;
            duty_abort = 1'b0;
            held = finished_of(loop);
            wait_cycles(2);
            check(held == 0 && finished_of(loop) === 1'b0 && failed_of(loop) === 1'b1
                  && code_of(loop) == fallback_of(loop),
                  $sformatf("idle abort of loop %0d: finished %b, failed %b, code %0d", loop,
                            finished_of(loop), failed_of(loop), code_of(loop)));

            // abort_fails without an abort, through a whole calibration
            calibrate_near(loop, loop == TERM ? 17.3 : 141.2, 0.0, "abort_fails alone");
            term_abort_fails = 1'b0;
            duty_abort_fails = 1'b0;
            calibrate_near(loop, loop == TERM ? 17.3 : 141.2, 0.0, "after a failing abort");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("calibrations = %0d", calibrations);
        $display("term_steps = %0d", term_steps);
        $display("duty_steps = %0d", duty_steps);
        $display("term_cycles = %0d", term_cycles);
        $display("duty_cycles = %0d", duty_cycles);
        $display("term_worst_error_codes = %.4f", term_worst);
        $display("duty_worst_error_codes = %.4f", duty_worst);
        if (failures != 0)
            $fatal(1, "cal_search_tb: FAIL");
        $display("cal_search_tb: PASS");
        $finish(0);
    end

endmodule
