// ------------------------------------------------------------------------------
// cal_search.sv    Offset-cancelling calibration by two binary searches
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_search #(
    parameter int N                = 5,     // code width
    parameter int FALLBACK         = 15,    // 50 ohm at tt
    parameter int SEPARATION_LIMIT = 7,     // eight sigma of 5 mV at 8 mV a step, plus two
    parameter int SETTLE_CYCLES    = 4      // replica and comparator, 16 ns
) (
    input  logic         clock,
    input  logic         reset,
    input  logic         run,
    input  logic [15:0]  step_limit,
    input  logic         decision,
    output logic         swap,
    output logic [N-1:0] code,
    output logic         busy,
    output logic         finished,
    output logic         failed,
    output logic         timed_out,
    output logic [N:0]   trip_straight,
    output logic [N:0]   trip_swapped
);

    localparam int SETTLE_WIDTH = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
    localparam int STEP_WIDTH   = $clog2(2 * (N + 2) + 1);

    localparam logic [N-1:0] TOP_CODE    = '1;
    localparam logic [N-1:0] FIRST_PROBE = 1 << (N - 1);
    localparam logic [N:0]   NO_TRIP     = 1 << N;

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] FINISH = 2'd2;

    localparam logic [1:0] LOW_END  = 2'd0;
    localparam logic [1:0] HIGH_END = 2'd1;
    localparam logic [1:0] BITS     = 2'd2;

    logic [1:0]              state;
    logic [1:0]              phase;
    logic [N-1:0]            probe;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [STEP_WIDTH-1:0]   steps;
    logic                    range_end;

    logic         decided;
    logic         sampling;
    logic         out_of_steps;
    logic         last_probe;
    logic [N-1:0] kept;
    logic         search_done;
    logic         at_range_end;
    logic [N:0]   trip;
    logic [1:0]   next_phase;
    logic [N-1:0] next_probe;
    logic [N-1:0] next_code;

    logic [N+1:0] trip_sum;
    logic [N:0]   separation;
    logic [N-1:0] mean;
    logic         too_far;

    // ------------------------------------------------------------------------------
    // One step of the search
    // ------------------------------------------------------------------------------

    // The swapped search inverts what the comparator says, so a 1 always
    // means that the target lies above the code under test.
    assign decided      = decision ^ swap;
    assign sampling     = state == SETTLE && settle_count == SETTLE_WIDTH'(SETTLE_CYCLES - 1);
    assign out_of_steps = steps >= step_limit;
    assign last_probe   = probe[0];
    assign kept         = decided ? code : code & ~probe;

    // range ends, then one bit a step from the top
    always_comb begin
        search_done  = 1'b0;
        at_range_end = 1'b0;
        trip         = '0;
        next_phase   = phase;
        next_probe   = probe >> 1;
        next_code    = kept | (probe >> 1);
        case (phase)
            LOW_END: begin
                next_phase = HIGH_END;
                next_code  = TOP_CODE;
                if (!decided) begin
                    search_done  = 1'b1;
                    at_range_end = 1'b1;
                end
            end
            HIGH_END: begin
                next_phase = BITS;
                next_probe = FIRST_PROBE;
                next_code  = FIRST_PROBE;
                if (decided) begin
                    search_done  = 1'b1;
                    at_range_end = 1'b1;
                    trip         = NO_TRIP;
                end
            end
            default: begin
                if (last_probe) begin
                    search_done  = 1'b1;
                    trip         = {1'b0, kept} + 1'b1;
                    // A comparator that said 0 at the top code and 1 at every
                    // probe since would otherwise wrap the mean to code 0.
                    at_range_end = trip == NO_TRIP;
                end
            end
        endcase
    end

    // ------------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------------

    // Each trip code is the first code past its crossing, so both lie up to one
    // code high. The mean is rounded down to take that back.
    assign trip_sum   = trip_straight + trip_swapped;
    assign mean       = trip_sum[N:1];
    assign separation = trip_straight > trip_swapped ? trip_straight - trip_swapped
                                                     : trip_swapped - trip_straight;
    assign too_far    = separation > SEPARATION_LIMIT;

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    always_ff @(posedge clock) begin
        if (reset) begin
            state         <= IDLE;
            phase         <= LOW_END;
            probe         <= '0;
            settle_count  <= '0;
            steps         <= '0;
            range_end     <= 1'b0;
            swap          <= 1'b0;
            code          <= N'(FALLBACK);
            busy          <= 1'b0;
            finished      <= 1'b0;
            failed        <= 1'b0;
            timed_out     <= 1'b0;
            trip_straight <= '0;
            trip_swapped  <= '0;
        end else begin
            finished <= 1'b0;

            // start, or restart when busy
            if (run) begin
                phase         <= LOW_END;
                probe         <= '0;
                settle_count  <= '0;
                steps         <= STEP_WIDTH'(1);
                range_end     <= 1'b0;
                swap          <= 1'b0;
                code          <= '0;
                failed        <= 1'b0;
                timed_out     <= 1'b0;
                trip_straight <= '0;
                trip_swapped  <= '0;
                if (step_limit == '0) begin
                    state     <= IDLE;
                    steps     <= '0;
                    code      <= N'(FALLBACK);
                    busy      <= 1'b0;
                    finished  <= 1'b1;
                    failed    <= 1'b1;
                    timed_out <= 1'b1;
                end else begin
                    state <= SETTLE;
                    busy  <= 1'b1;
                end

            // settle, then one decision
            end else if (state == SETTLE && !sampling) begin
                settle_count <= settle_count + 1'b1;

            end else if (sampling) begin
                settle_count <= '0;
                if (search_done)
                    range_end <= range_end | at_range_end;

                if (search_done && swap) begin
                    trip_swapped <= trip;
                    swap         <= 1'b0;
                    state        <= FINISH;
                end else if (out_of_steps) begin
                    state     <= IDLE;
                    swap      <= 1'b0;
                    code      <= N'(FALLBACK);
                    busy      <= 1'b0;
                    finished  <= 1'b1;
                    failed    <= 1'b1;
                    timed_out <= 1'b1;
                end else if (search_done) begin
                    trip_straight <= trip;
                    swap          <= 1'b1;
                    code          <= '0;
                    phase         <= LOW_END;
                    steps         <= steps + 1'b1;
                end else begin
                    code  <= next_code;
                    probe <= next_probe;
                    phase <= next_phase;
                    steps <= steps + 1'b1;
                end

            // mean of the two trip codes, or the fallback
            end else if (state == FINISH) begin
                state    <= IDLE;
                busy     <= 1'b0;
                finished <= 1'b1;
                if (range_end || too_far) begin
                    code   <= N'(FALLBACK);
                    failed <= 1'b1;
                end else begin
                    code <= mean;
                end
            end
        end
    end

endmodule
