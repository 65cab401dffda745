// ------------------------------------------------------------------------------
// decision_table.svh    Comparator decision table of one calibration loop
// ------------------------------------------------------------------------------

`ifndef DECISION_TABLE_SVH
`define DECISION_TABLE_SVH

`timescale 1ns / 1ps

// Header words: code count, true code, reachable, window low, window high.
// Then straight, swapped and value at every code. A partial table may mark
// an entry that was not simulated with UNFILLED.
module decision_table #(
    parameter int CODES = 32,
    parameter     BENCH = "testbench"
);

    localparam int          HEADER   = 5;
    localparam int          WORDS    = HEADER + 3 * CODES;
    localparam logic [31:0] UNFILLED = 32'hf;

    logic [31:0] words [0:WORDS - 1];
    int          loads = 0;

    task automatic load(input string file, input bit partial);
        int          handle;
        logic [31:0] decision;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "%0s: cannot open table %0s", BENCH, file);
        $fclose(handle);

        for (int word = 0; word < WORDS; word++)
            words[word] = 'x;
        $readmemh(file, words);
        for (int word = 0; word < WORDS; word++)
            if ((^words[word]) === 1'bx)
                $fatal(1, "%0s: table %0s is short or garbled at word %0d", BENCH, file, word);
        if (words[0] != CODES)
            $fatal(1, "%0s: table %0s holds %0d codes, not %0d", BENCH, file, words[0], CODES);

        for (int code = 0; code < CODES; code++)
            for (int swap = 0; swap < 2; swap++) begin
                decision = words[HEADER + 3 * code + swap];
                if (decision > 1 && !(partial && decision == UNFILLED))
                    $fatal(1, "%0s: table %0s has a decision other than 0 or 1 at code %0d", BENCH, file, code);
            end
        loads++;
    endtask

    // The raw word, so that a caller can tell an unfilled entry from a decision
    function automatic logic [31:0] entry(input int code, input logic swap);
        return words[HEADER + 3 * code + int'(swap)];
    endfunction

endmodule

`endif
