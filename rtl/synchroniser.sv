// ------------------------------------------------------------------------------
// synchroniser.sv    Two-flop synchroniser for a comparator decision
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module synchroniser #(
    parameter int STAGES = 2
) (
    input  logic clock,
    input  logic reset,
    input  logic in,
    output logic out
);

    // Near balance the comparator can still be resolving at the edge, so the
    // first stage may go metastable. Nothing but the second stage reads it.
    logic [STAGES-1:0] stage;

    // The first stage has no reset, so no gate stands between the pin and
    // its D input. It samples the pin in every cycle, reset included.
    always_ff @(posedge clock) begin
        stage[0] <= in;
        if (reset)
            stage[STAGES-1:1] <= '0;
        else
            stage[STAGES-1:1] <= stage[STAGES-2:0];
    end

    assign out = stage[STAGES-1];

endmodule
