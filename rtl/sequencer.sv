// ------------------------------------------------------------------------------
// sequencer.sv    Bring-up sequence from calibration to data
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
    input  logic       clock,
    input  logic       reset,
    input  logic       enable,
    input  logic       start,
    input  logic       override,
    input  logic       term_finished,
    input  logic       duty_finished,
    output logic       term_run,
    output logic       duty_run,
    output logic       abort,
    output logic       abort_fails,
    output logic       track,
    output logic       load_taps,
    output logic [2:0] state,
    output logic       done
);

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] TERM_CAL = 3'd1;
    localparam logic [2:0] DUTY_CAL = 3'd2;
    localparam logic [2:0] TAP_LOAD = 3'd3;
    localparam logic [2:0] DATA     = 3'd4;

    logic [2:0] next;
    logic       calibrating;
    logic       overridden;

    // next state
    always_comb begin
        next = state;
        if (!enable)
            next = IDLE;
        else if (start)
            next = TERM_CAL;
        else begin
            // A finish in the cycle of a run pulse comes from the search that
            // the run replaces, so it is not taken.
            case (state)
                TERM_CAL: if (term_finished && !term_run) next = DUTY_CAL;
                DUTY_CAL: if (duty_finished && !duty_run) next = TAP_LOAD;
                TAP_LOAD: next = DATA;
                DATA:     next = DATA;
                default:  next = IDLE;
            endcase
        end
    end

    // Override in a calibration makes the loops see the written codes, so
    // the search in progress is aborted as failed. Its finish then moves the
    // sequence on, as after any failed calibration.
    assign calibrating = state == TERM_CAL || state == DUTY_CAL;
    assign overridden  = enable && !start && override && calibrating;

    // state, run pulses and abort
    always_ff @(posedge clock) begin
        if (reset) begin
            state       <= IDLE;
            term_run    <= 1'b0;
            duty_run    <= 1'b0;
            abort       <= 1'b0;
            abort_fails <= 1'b0;
            load_taps   <= 1'b0;
        end else begin
            state       <= next;
            term_run    <= enable & start;
            abort       <= !enable || start || overridden;
            abort_fails <= overridden;
            duty_run    <= next == DUTY_CAL && state == TERM_CAL;
            load_taps   <= next == TAP_LOAD;
        end
    end

    assign track = state == DATA;
    assign done  = state == DATA;

endmodule
