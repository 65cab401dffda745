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

    always_ff @(posedge clock) begin
        if (reset)
            stage <= '0;
        else
            stage <= {stage[STAGES-2:0], in};
    end

    assign out = stage[STAGES-1];

endmodule
