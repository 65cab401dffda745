// ------------------------------------------------------------------------------
// dcc_loop.sv    Duty-cycle corrector calibration and tracking
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module dcc_loop #(
    parameter int FALLBACK = 128,          // 50 % at tt
    parameter int SEPARATION_LIMIT = 47,   // eight sigma of 5 mV at 8 mV per 1 % and 0.111 % a code (ff, 127 to 128), plus two
    parameter int SETTLE_CYCLES = 41,      // detector up to 123.5 ns (36 cycles with the comparator), decision registers 3, margin 2
    parameter int TRACK_CYCLES = 250,      // 1 us, one step moves an edge by about 1 ps
    parameter int REST_PERIODS = 32        // no step down for 32 us after a step up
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
    output logic [7:0]  code,
    output logic        busy,
    output logic        finished,
    output logic        failed,
    output logic        timed_out
);

    cal_search #(
        .N                (8),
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
