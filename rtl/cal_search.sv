// ------------------------------------------------------------------------------
// cal_search.sv    Offset-cancelling calibration search and data-mode tracking
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_search #(
    parameter int N                = 5,     // code width
    parameter int FALLBACK         = 15,    // 50 ohm at tt
    parameter int SEPARATION_LIMIT = 7,     // eight sigma of 5 mV at 8 mV a step, plus two
    parameter int SETTLE_CYCLES    = 11,    // cycles from a code or swap change to the decision taken, 4 at least (term_cal sets 11, dcc_loop 41)
    parameter int TRACK_CYCLES     = 250,   // 1 us tracking period
    parameter int REST_PERIODS     = 32     // periods before a step down from a confirmed code
) (
    input  logic         clock,
    input  logic         reset,
    input  logic         run,
    input  logic         abort,
    input  logic         abort_fails,
    input  logic         track,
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

    // The synchronised decision is registered once more, with the swap
    // taken out, before the search acts on it.
    localparam int DECISION_REGISTERS = 1;

    localparam int SETTLE_WIDTH = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
    localparam int STEP_WIDTH   = $clog2(2 * (N + 2) + 1);
    localparam int PERIOD_WIDTH = $clog2(TRACK_CYCLES);
    localparam int REST_WIDTH   = $clog2(REST_PERIODS + 1);
    localparam int LOW_BITS     = (N + 1) / 2;
    localparam int HIGH_BITS    = N - LOW_BITS;

    localparam logic [SETTLE_WIDTH-1:0] BEFORE_SAMPLE = SETTLE_WIDTH'(SETTLE_CYCLES - 2);

    localparam logic [N-1:0] TOP_CODE    = '1;
    localparam logic [N-1:0] FIRST_PROBE = 1 << (N - 1);
    localparam logic [N:0]   NO_TRIP     = 1 << N;

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;
    localparam logic [1:0] CHOOSE  = 2'd3;

    localparam logic [1:0] LOW_END  = 2'd0;
    localparam logic [1:0] HIGH_END = 2'd1;
    localparam logic [1:0] BITS     = 2'd2;

    localparam logic [1:0] WAIT     = 2'd0;
    localparam logic [1:0] STRAIGHT = 2'd1;
    localparam logic [1:0] SWAPPED  = 2'd2;

    localparam logic [1:0] HOLD = 2'd0;
    localparam logic [1:0] UP   = 2'd1;
    localparam logic [1:0] DOWN = 2'd2;

    // search
    logic [1:0]              state;
    logic [1:0]              phase;
    logic [N-1:0]            probe;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic                    sampling;
    logic [STEP_WIDTH-1:0]   steps;
    logic                    limit_reached;
    logic                    limit_small;
    logic [STEP_WIDTH-1:0]   limit_low;
    logic                    steps_above;
    logic                    steps_level;
    logic                    steps_low_reached;
    logic                    range_end;

    // candidates for the next decision
    logic [N:0]   trip_if_high;
    logic [N:0]   trip_if_low;
    logic [N-1:0] kept_if_low;
    logic [2*N+2:0] outcome_if_high;
    logic [2*N+2:0] outcome_if_low;
    logic [N:0]   code_down;
    logic         top_if_high;
    logic         top_if_low;

    // result, low half first
    logic                upper_half;
    logic                judged;
    logic                reject;
    logic [LOW_BITS-1:0] sum_low;
    logic [LOW_BITS-1:0] difference_low;
    logic                sum_carry;
    logic                borrow;
    logic [N-1:0]        mean;
    logic [N:0]          difference;

    // tracking
    logic [PERIOD_WIDTH-1:0] period;
    logic                    tick;
    logic [1:0]              track_phase;
    logic                    straight_high;
    logic [1:0]              last_verdict;
    logic [REST_WIDTH-1:0]   rest;
    logic [REST_WIDTH-1:0]   rest_down;
    logic                    rest_over;
    logic                    track_allowed;

    logic         decided;
    logic         last_probe;
    logic         search_done;
    logic         at_range_end;
    logic [N:0]   trip;
    logic [1:0]   next_phase;
    logic [N-1:0] next_probe;
    logic [N-1:0] next_code;
    logic [HIGH_BITS:0] sum_high;
    logic [HIGH_BITS:0] difference_high;
    logic         too_far;
    logic         tracking;
    logic [1:0]   verdict;

    // ------------------------------------------------------------------------------
    // One step of the search
    // ------------------------------------------------------------------------------

    assign last_probe = probe[0];

    // The top bit of a trip code is set only past the top code.
    assign top_if_high = trip_if_high[N];
    assign top_if_low  = trip_if_low[N];

    // Outcome of one decision of the search: done, at a range end, the trip
    // code and the next code, in that order.
    function automatic logic [2*N+2:0] outcome(input logic high);
        logic         done;
        logic         at_end;
        logic [N:0]   trip_code;
        logic [N-1:0] code_next;
        done      = 1'b0;
        at_end    = 1'b0;
        trip_code = '0;
        code_next = (high ? code : kept_if_low) | (probe >> 1);
        case (phase)
            LOW_END: begin
                code_next = TOP_CODE;
                if (!high) begin
                    done   = 1'b1;
                    at_end = 1'b1;
                end
            end
            HIGH_END: begin
                code_next = FIRST_PROBE;
                if (high) begin
                    done      = 1'b1;
                    at_end    = 1'b1;
                    trip_code = NO_TRIP;
                end
            end
            default: begin
                if (last_probe) begin
                    done      = 1'b1;
                    trip_code = high ? trip_if_high : trip_if_low;
                    // A comparator that said 0 at the top code and 1 at every
                    // probe since would otherwise wrap the mean to code 0.
                    at_end    = high ? top_if_high : top_if_low;
                end
            end
        endcase
        return {done, at_end, trip_code, code_next};
    endfunction

    assign {search_done, at_range_end, trip, next_code} = decided ? outcome_if_high : outcome_if_low;

    // range ends, then one bit a step from the top
    always_comb begin
        next_phase = phase;
        next_probe = probe >> 1;
        case (phase)
            LOW_END:  next_phase = HIGH_END;
            HIGH_END: begin
                next_phase = BITS;
                next_probe = FIRST_PROBE;
            end
            default:  ;
        endcase
    end

    // ------------------------------------------------------------------------------
    // Result over three cycles
    // ------------------------------------------------------------------------------

    // Sum and difference of the two trip codes without their top bit, which
    // is set only at a range end, where the fallback is loaded. Each half
    // takes a cycle of its own, because a full-width add misses the slow
    // corner.
    assign sum_high        = {1'b0, trip_straight[N-1:LOW_BITS]} + {1'b0, trip_swapped[N-1:LOW_BITS]}
                           + (HIGH_BITS+1)'(sum_carry);
    assign difference_high = {1'b0, trip_straight[N-1:LOW_BITS]} - {1'b0, trip_swapped[N-1:LOW_BITS]}
                           - (HIGH_BITS+1)'(borrow);

    // separation beyond the limit
    assign too_far = $signed(difference) > $signed((N+1)'(SEPARATION_LIMIT))
                  || $signed(difference) < -$signed((N+1)'(SEPARATION_LIMIT));

    // ------------------------------------------------------------------------------
    // Tracking verdict
    // ------------------------------------------------------------------------------

    // Tracking stays off after a failed calibration, so the fallback code
    // holds instead of following a comparator that could not be trusted.
    assign tracking = track_allowed && !run && !abort;

    // straight high and swapped inverted high ask for a higher code
    always_comb begin
        if (straight_high && decided)
            verdict = UP;
        else if (!straight_high && !decided)
            verdict = DOWN;
        else
            verdict = HOLD;
    end

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    always_ff @(posedge clock) begin
        if (reset) begin
            state         <= IDLE;
            phase         <= LOW_END;
            probe         <= '0;
            settle_count  <= '0;
            sampling      <= 1'b0;
            steps         <= '0;
            limit_reached <= 1'b0;
            limit_small   <= 1'b0;
            limit_low     <= '0;
            steps_above   <= 1'b0;
            steps_level   <= 1'b0;
            steps_low_reached <= 1'b0;
            range_end     <= 1'b0;
            trip_if_high  <= '0;
            trip_if_low   <= '0;
            kept_if_low   <= '0;
            outcome_if_high <= '0;
            outcome_if_low  <= '0;
            decided       <= 1'b0;
            code_down     <= '0;
            track_allowed <= 1'b0;
            rest_over     <= 1'b1;
            rest_down     <= '1;
            upper_half    <= 1'b0;
            judged        <= 1'b0;
            reject        <= 1'b0;
            sum_low       <= '0;
            difference_low <= '0;
            sum_carry     <= 1'b0;
            borrow        <= 1'b0;
            mean          <= '0;
            difference    <= '0;
            swap          <= 1'b0;
            code          <= N'(FALLBACK);
            busy          <= 1'b0;
            finished      <= 1'b0;
            failed        <= 1'b0;
            timed_out     <= 1'b0;
            trip_straight <= '0;
            trip_swapped  <= '0;
            period        <= '0;
            tick          <= 1'b0;
            track_phase   <= WAIT;
            straight_high <= 1'b0;
            last_verdict  <= HOLD;
            rest          <= '0;
        end else begin
            finished <= 1'b0;

            // Step count against TIMEOUT, in three registered stages with
            // the count's two low bits apart. It is read only at a sampling
            // edge, at least two cycles after steps last changed.
            limit_small       <= step_limit[15:STEP_WIDTH] == '0;
            limit_low         <= step_limit[STEP_WIDTH-1:0];
            steps_above       <= steps[STEP_WIDTH-1:2] > limit_low[STEP_WIDTH-1:2];
            steps_level       <= steps[STEP_WIDTH-1:2] == limit_low[STEP_WIDTH-1:2];
            steps_low_reached <= steps[1:0] >= limit_low[1:0];
            limit_reached     <= limit_small && (steps_above || (steps_level && steps_low_reached));

            // Candidates for the next decision. Code and probe hold for the
            // whole settle count, so each is ready a cycle after they change.
            // The lower trip code takes two cycles after a change.
            trip_if_high <= {1'b0, code} + 1'b1;
            kept_if_low  <= code & ~probe;
            trip_if_low  <= {1'b0, kept_if_low} + 1'b1;

            // Both outcomes of the coming decision, ready three cycles after
            // a change of code, probe or phase.
            outcome_if_high <= outcome(1'b1);
            outcome_if_low  <= outcome(1'b0);
            code_down    <= {1'b0, code} - 1'b1;

            // Tracking's enable and rest are registered. Each is read at a
            // tracking decision, at least a settle count after it changed,
            // and a run or an abort stops tracking in its own cycle.
            track_allowed <= track && !failed && state == IDLE && !run && !abort;

            // The swapped search and tracking's swapped decision invert what
            // the comparator says, so a 1 always means that the target lies
            // above the code under test. The swap holds for the whole wait.
            decided <= decision ^ swap;

            // The rest's end and its count down are registered too. The rest
            // changes only at a tick, at a step up and at a calibration's
            // end, never in the cycle before a tick.
            rest_over <= rest == '0;
            rest_down <= rest - 1'b1;

            // start, or restart when busy
            if (run) begin
                phase         <= LOW_END;
                probe         <= '0;
                settle_count  <= '0;
                sampling      <= 1'b0;
                upper_half    <= 1'b0;
                judged        <= 1'b0;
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
                    code      <= N'(FALLBACK);
                    busy      <= 1'b0;
                    finished  <= 1'b1;
                    failed    <= 1'b1;
                    timed_out <= 1'b1;
                end else begin
                    state <= SETTLE;
                    busy  <= 1'b1;
                end

            // Abort a search with no finish, or with abort_fails as failed
            // and with a finish. The flag rides on the data of this branch
            // rather than on a branch of its own, because the decision's path
            // through the branch priority sets the slow corner's setup margin.
            end else if (abort && state != IDLE) begin
                state        <= IDLE;
                settle_count <= '0;
                sampling     <= 1'b0;
                upper_half   <= 1'b0;
                judged       <= 1'b0;
                swap         <= 1'b0;
                code         <= N'(FALLBACK);
                busy         <= 1'b0;
                finished     <= abort_fails;
                failed       <= abort_fails;
                timed_out    <= 1'b0;

            // settle, then one decision
            end else if (state == SETTLE && !sampling) begin
                settle_count <= settle_count + 1'b1;
                sampling     <= settle_count == BEFORE_SAMPLE;

            end else if (state == SETTLE) begin
                settle_count <= '0;
                sampling     <= 1'b0;

                // Every decision counts, the last one and a time-out too, so
                // the count's enable does not wait for the decision. Nothing
                // reads the count after the last decision before a new run.
                steps <= steps + 1'b1;
                if (search_done)
                    range_end <= range_end | at_range_end;

                if (search_done && swap) begin
                    trip_swapped <= trip;
                    swap         <= 1'b0;
                    state        <= MEASURE;
                end else if (limit_reached) begin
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
                end else begin
                    code  <= next_code;
                    probe <= next_probe;
                    phase <= next_phase;
                end

            // Mean and difference of the two trip codes. Each trip code is the
            // first code past its crossing, so both lie up to one code high, and
            // the mean is rounded down to take that back.
            end else if (state == MEASURE && !upper_half) begin
                {sum_carry, sum_low}   <= {1'b0, trip_straight[LOW_BITS-1:0]} + {1'b0, trip_swapped[LOW_BITS-1:0]};
                {borrow, difference_low} <= {1'b0, trip_straight[LOW_BITS-1:0]} - {1'b0, trip_swapped[LOW_BITS-1:0]};
                upper_half             <= 1'b1;

            end else if (state == MEASURE) begin
                mean       <= {sum_high, sum_low[LOW_BITS-1:1]};
                difference <= {difference_high, difference_low};
                upper_half <= 1'b0;
                state      <= CHOOSE;

            // mean of the two trip codes, or the fallback
            end else if (state == CHOOSE && !judged) begin
                reject <= range_end || too_far;
                judged <= 1'b1;

            end else if (state == CHOOSE) begin
                judged       <= 1'b0;
                state        <= IDLE;
                busy         <= 1'b0;
                finished     <= 1'b1;
                last_verdict <= HOLD;
                rest         <= REST_WIDTH'(REST_PERIODS);
                if (reject) begin
                    code   <= N'(FALLBACK);
                    failed <= 1'b1;
                end else begin
                    code <= mean;
                end
            end

            // ------------------------------------------------------------------------------
            // Tracking in data mode
            // ------------------------------------------------------------------------------

            if (!tracking) begin
                period       <= '0;
                tick         <= 1'b0;
                track_phase  <= WAIT;
                last_verdict <= HOLD;
                if (state == IDLE && !run) begin
                    swap         <= 1'b0;
                    settle_count <= '0;
                    sampling     <= 1'b0;
                end
            end else begin
                // The period's last cycle is flagged a cycle ahead.
                period <= tick ? '0 : period + 1'b1;
                tick   <= !tick && period == PERIOD_WIDTH'(TRACK_CYCLES - 2);
                if (tick && !rest_over)
                    rest <= rest_down;

                case (track_phase)
                    // one straight and one swapped decision a period
                    WAIT: begin
                        settle_count <= '0;
                        sampling     <= 1'b0;
                        if (tick)
                            track_phase <= STRAIGHT;
                    end

                    STRAIGHT: begin
                        settle_count <= settle_count + 1'b1;
                        sampling     <= settle_count == BEFORE_SAMPLE;
                        if (sampling) begin
                            straight_high <= decided;
                            swap          <= 1'b1;
                            settle_count  <= '0;
                            sampling      <= 1'b0;
                            track_phase   <= SWAPPED;
                        end
                    end

                    // Step only when two periods in a row agree. A step down
                    // waits out the rest after a step up or a calibration,
                    // because the code below was then seen to lie under the
                    // crossing, and stepping onto it would toggle.
                    default: begin
                        settle_count <= settle_count + 1'b1;
                        sampling     <= settle_count == BEFORE_SAMPLE;
                        if (sampling) begin
                            last_verdict <= verdict;
                            if (verdict == UP && last_verdict == UP && !top_if_high) begin
                                code         <= trip_if_high[N-1:0];
                                last_verdict <= HOLD;
                                rest         <= REST_WIDTH'(REST_PERIODS);
                            end else if (verdict == DOWN && last_verdict == DOWN && !code_down[N] && rest_over) begin
                                code         <= code_down[N-1:0];
                                last_verdict <= HOLD;
                            end
                            swap         <= 1'b0;
                            settle_count <= '0;
                            sampling     <= 1'b0;
                            track_phase  <= WAIT;
                        end
                    end
                endcase
            end
        end
    end

endmodule
