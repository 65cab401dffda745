// ------------------------------------------------------------------------------
// prbs_check.sv    Self-synchronising PRBS7 error counter
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module prbs_check (
    input  logic        clock,
    input  logic        reset,
    input  logic        word_strobe,
    input  logic        enable,
    input  logic        clear,
    input  logic [31:0] data,
    output logic [15:0] error_count
);

    // The history holds the last seven bits received, oldest at bit 0. It is
    // trusted only once a word has been taken since the last clear.
    logic [6:0]  history;
    logic        primed;
    logic [38:0] run;
    logic [31:0] mismatch;
    logic [5:0]  word_errors;
    logic [16:0] total;

    // d[n] against d[n-6] xor d[n-7]
    always_comb begin
        run = {data, history};
        for (int i = 0; i < 32; i++)
            mismatch[i] = run[i + 7] ^ run[i + 1] ^ run[i];
        if (!primed)
            mismatch[6:0] = '0;
    end

    // errors in this word
    always_comb begin
        word_errors = '0;
        for (int i = 0; i < 32; i++)
            word_errors = word_errors + {5'b0, mismatch[i]};
        total = {1'b0, error_count} + {11'b0, word_errors};
    end

    // A clear in a strobe cycle drops that word, so the first seven bits of
    // the next word go unchecked.
    always_ff @(posedge clock) begin
        if (reset || clear) begin
            history     <= '0;
            primed      <= 1'b0;
            error_count <= '0;
        end else if (word_strobe) begin
            history <= data[31:25];
            primed  <= 1'b1;
            if (enable)
                error_count <= total[16] ? 16'hffff : total[15:0];
        end
    end

endmodule
