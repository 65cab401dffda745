// ------------------------------------------------------------------------------
// term_cal.sv    Termination calibration and tracking in data mode
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module term_cal #(
    parameter int FALLBACK = 15,          // 50 ohm at tt
    parameter int SEPARATION_LIMIT = 7,   // eight sigma of 5 mV at 8 mV a step, plus two
    parameter int SETTLE_CYCLES = 11,     // replica 18.3 ns at ss and the comparator, 8 ns spare, decision registers 3
    parameter int TRACK_CYCLES = 250,     // 1 us period, one leg in two periods at most
    parameter int REST_PERIODS = 32       // no step down for 32 us after a step up
) (
    input  logic        clock,
    input  logic        reset,
    input  logic        run,
    input  logic        abort,
    input  logic        abort_fails,
    input  logic        track,
    input  logic [15:0] step_limit,
    input  logic        decision,
    output logic        swap,
    output logic [4:0]  code,
    output logic        busy,
    output logic        finished,
    output logic        failed,
    output logic        timed_out
);

    cal_search #(
        .N                (5),
        .FALLBACK         (FALLBACK),
        .SEPARATION_LIMIT (SEPARATION_LIMIT),
        .SETTLE_CYCLES    (SETTLE_CYCLES),
        .TRACK_CYCLES     (TRACK_CYCLES),
        .REST_PERIODS     (REST_PERIODS)
    ) search (
        .clock         (clock),
        .reset         (reset),
        .run           (run),
        .abort         (abort),
        .abort_fails   (abort_fails),
        .track         (track),
        .step_limit    (step_limit),
        .decision      (decision),
        .swap          (swap),
        .code          (code),
        .busy          (busy),
        .finished      (finished),
        .failed        (failed),
        .timed_out     (timed_out),
        .trip_straight (),
        .trip_swapped  ()
    );

endmodule
