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

    localparam int PARTS      = 4;
    localparam int PART_WIDTH = 32 / PARTS;

    // The history holds the last seven bits received, oldest at bit 0. It is
    // trusted only once a word has been taken since the last clear, and
    // primed then also marks the mismatch bits as a word of its own.
    logic [6:0]  history;
    logic        primed;
    logic [38:0] run;
    logic [31:0] mismatch;

    // pipeline, one stage a strobe
    logic [31:0] word_mismatch;
    logic [3:0]  partial_errors [PARTS];
    logic [3:0]  partial_sums   [PARTS];
    logic [5:0]  word_errors;
    logic [5:0]  word_sum;
    logic        partial_valid;
    logic        word_valid;
    logic [16:0] total;

    // ------------------------------------------------------------------------------
    // Mismatch bits
    // ------------------------------------------------------------------------------

    // d[n] against d[n-6] xor d[n-7]
    always_comb begin
        run = {data, history};
        for (int i = 0; i < 32; i++)
            mismatch[i] = run[i + 7] ^ run[i + 1] ^ run[i];
        if (!primed)
            mismatch[6:0] = '0;
    end

    // ------------------------------------------------------------------------------
    // Sums
    // ------------------------------------------------------------------------------

    // errors in each part of the word
    always_comb begin
        for (int p = 0; p < PARTS; p++) begin
            partial_sums[p] = '0;
            for (int i = 0; i < PART_WIDTH; i++)
                partial_sums[p] = partial_sums[p] + {3'b0, word_mismatch[p * PART_WIDTH + i]};
        end
    end

    // errors in the word
    always_comb begin
        word_sum = '0;
        for (int p = 0; p < PARTS; p++)
            word_sum = word_sum + {2'b0, partial_errors[p]};
    end

    // The count adds one registered operand, so synthesis keeps it a
    // two-input adder with a fast carry rather than a ripple behind the sums.
    assign total = {1'b0, error_count} + {11'b0, word_errors};

    // ------------------------------------------------------------------------------
    // Stages
    // ------------------------------------------------------------------------------

    // A clear in a strobe cycle drops that word, so the first seven bits of
    // the next word go unchecked. A clear also empties the pipeline, so no
    // word taken before it reaches the count.
    always_ff @(posedge clock) begin
        if (reset || clear) begin
            history        <= '0;
            primed         <= 1'b0;
            partial_valid  <= 1'b0;
            word_valid     <= 1'b0;
            error_count    <= '0;
        end else if (word_strobe) begin
            history        <= data[31:25];
            primed         <= 1'b1;
            partial_valid  <= primed;
            word_valid     <= partial_valid;
            if (word_valid)
                error_count <= total[16] ? 16'hffff : total[15:0];
        end
    end

    // These stages load on the strobe alone and a clear leaves them as they
    // are, so each has two cycles to the next.
    always_ff @(posedge clock) begin
        if (reset) begin
            word_mismatch <= '0;
            for (int p = 0; p < PARTS; p++)
                partial_errors[p] <= '0;
            word_errors   <= '0;
        end else if (word_strobe) begin
            word_mismatch <= enable ? mismatch : '0;
            for (int p = 0; p < PARTS; p++)
                partial_errors[p] <= partial_sums[p];
            word_errors   <= word_sum;
        end
    end

endmodule
