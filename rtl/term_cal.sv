// ------------------------------------------------------------------------------
// term_cal.sv    Termination calibration and tracking in data mode
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module term_cal #(
    parameter int FALLBACK         = 15,    // 50 ohm at tt
    parameter int SEPARATION_LIMIT = 7,     // eight sigma of 5 mV at 8 mV a step, plus two
    parameter int SETTLE_CYCLES    = 4,     // replica and comparator, 16 ns
    parameter int TRACK_CYCLES     = 250    // 1 us, at most one leg a microsecond
) (
    input  logic        clock,
    input  logic        reset,
    input  logic        run,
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

    localparam int SETTLE_WIDTH = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
    localparam int PERIOD_WIDTH = $clog2(TRACK_CYCLES);

    localparam logic [1:0] WAIT     = 2'd0;
    localparam logic [1:0] STRAIGHT = 2'd1;
    localparam logic [1:0] SWAPPED  = 2'd2;

    logic [4:0] search_code;
    logic       search_swap;

    logic [4:0]              held;
    logic [PERIOD_WIDTH-1:0] period;
    logic [1:0]              track_state;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic                    track_swap;
    logic                    straight_high;

    logic tracking;
    logic tick;
    logic sampling;
    logic swapped_high;

    // ------------------------------------------------------------------------------
    // Calibration
    // ------------------------------------------------------------------------------

    cal_search #(
        .N                (5),
        .FALLBACK         (FALLBACK),
        .SEPARATION_LIMIT (SEPARATION_LIMIT),
        .SETTLE_CYCLES    (SETTLE_CYCLES)
    ) search (
        .clock         (clock),
        .reset         (reset),
        .run           (run),
        .step_limit    (step_limit),
        .decision      (decision),
        .swap          (search_swap),
        .code          (search_code),
        .busy          (busy),
        .finished      (finished),
        .failed        (failed),
        .timed_out     (timed_out),
        .trip_straight (),
        .trip_swapped  ()
    );

    // The search drives the pads while it runs and in the cycle of its
    // result, and the held code takes over one cycle later.
    assign code = (busy || finished) ? search_code : held;
    assign swap = busy ? search_swap : track_swap;

    // ------------------------------------------------------------------------------
    // Tracking
    // ------------------------------------------------------------------------------

    // Tracking stays off after a failed calibration, so the fallback code
    // holds instead of following a comparator that could not be trusted.
    assign tracking     = track && !run && !busy && !finished && !failed;
    assign tick         = period == PERIOD_WIDTH'(TRACK_CYCLES - 1);
    assign sampling     = settle_count == SETTLE_WIDTH'(SETTLE_CYCLES - 1);
    assign swapped_high = !decision;

    always_ff @(posedge clock) begin
        if (reset) begin
            held          <= 5'(FALLBACK);
            period        <= '0;
            track_state   <= WAIT;
            settle_count  <= '0;
            track_swap    <= 1'b0;
            straight_high <= 1'b0;
        end else if (!tracking) begin
            if (finished)
                held <= search_code;
            period       <= '0;
            track_state  <= WAIT;
            settle_count <= '0;
            track_swap   <= 1'b0;
        end else begin
            period <= tick ? '0 : period + 1'b1;

            case (track_state)
                // one straight and one swapped decision a period
                WAIT: begin
                    settle_count <= '0;
                    if (tick)
                        track_state <= STRAIGHT;
                end

                STRAIGHT: begin
                    settle_count <= settle_count + 1'b1;
                    if (sampling) begin
                        straight_high <= decision;
                        track_swap    <= 1'b1;
                        settle_count  <= '0;
                        track_state   <= SWAPPED;
                    end
                end

                // step only when both agree, within 0 to 31
                default: begin
                    settle_count <= settle_count + 1'b1;
                    if (sampling) begin
                        if (straight_high && swapped_high && held != 5'd31)
                            held <= held + 1'b1;
                        else if (!straight_high && !swapped_high && held != 5'd0)
                            held <= held - 1'b1;
                        track_swap   <= 1'b0;
                        settle_count <= '0;
                        track_state  <= WAIT;
                    end
                end
            endcase
        end
    end

endmodule
