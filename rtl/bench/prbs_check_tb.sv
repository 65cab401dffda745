// ------------------------------------------------------------------------------
// prbs_check_tb.sv    Error counts of the PRBS7 checker
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module prbs_check_tb;

    localparam real PERIOD_NS       = 4.0;
    localparam int  CLEAN_WORDS     = 127;     // 32 whole PRBS7 periods
    localparam int  CLEAN_ONES      = 32 * 64;
    localparam int  RAMP_WORDS      = 2048;    // ends at 65529, one word short of saturation
    localparam int  SATURATED_WORDS = 16;

    logic        clock           = 1'b0;
    logic        reset           = 1'b1;
    logic        generator_reset = 1'b1;
    logic [6:0]  seed            = 7'h01;
    logic        word_strobe;
    logic [31:0] generated;
    logic [31:0] pattern         = '0;
    logic        use_pattern     = 1'b0;
    logic [31:0] flip            = '0;
    logic [31:0] data;
    logic        enable          = 1'b0;
    logic        clear           = 1'b0;
    logic [15:0] error_count;

    int checks              = 0;
    int failures            = 0;
    int unknown             = 0;
    int clean_bits          = 0;
    int clean_errors        = 0;
    int flip_min            = 1000;
    int flip_max            = -1;
    int boundary            = -1;
    int cleared_flip        = -1;
    int strobe_cleared_flip = -1;
    int saturated           = -1;

    // ------------------------------------------------------------------------------
    // Source and checker
    // ------------------------------------------------------------------------------

    always #(PERIOD_NS / 2) clock = ~clock;

    // word strobe as lane_source makes it
    always_ff @(posedge clock) begin
        if (reset)
            word_strobe <= 1'b1;
        else
            word_strobe <= ~word_strobe;
    end

    prbs_gen generator (
        .clock       (clock),
        .reset       (generator_reset),
        .word_strobe (word_strobe),
        .seed        (seed),
        .data        (generated)
    );

    assign data = (use_pattern ? pattern : generated) ^ flip;

    prbs_check dut (
        .clock       (clock),
        .reset       (reset),
        .word_strobe (word_strobe),
        .enable      (enable),
        .clear       (clear),
        .data        (data),
        .error_count (error_count)
    );

    // unknown monitor
    always @(negedge clock)
        if (!reset && (^{error_count, dut.history, dut.primed}) === 1'bx)
            unknown++;

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------

    task automatic expect_value(input string label, input int got, input int wanted);
        checks++;
        if (got != wanted) begin
            failures++;
            $display("fail %s: got %0d, expected %0d", label, got, wanted);
        end
    endtask

    // Every step starts and ends at a negative edge. This one waits for the
    // negative edge before a strobe edge, flips the masked bits of the word
    // taken there, and returns that word with its errors already counted.
    task automatic take_word(input logic [31:0] mask, output logic [31:0] taken);
        while (word_strobe !== 1'b1)
            @(negedge clock);
        taken = data ^ mask;
        flip  = mask;
        @(negedge clock);
        flip  = '0;
    endtask

    task automatic take_words(input int count);
        logic [31:0] taken;
        repeat (count)
            take_word('0, taken);
    endtask

    task automatic pulse_clear(input logic on_strobe);
        while (word_strobe !== on_strobe)
            @(negedge clock);
        clear = 1'b1;
        @(negedge clock);
        clear = 1'b0;
    endtask

    // The generator's reset word of zero is taken first and the clear drops
    // its history, so counting starts at the seed.
    task automatic restart_generator(input logic [6:0] value);
        seed            = value;
        generator_reset = 1'b1;
        @(negedge clock);
        generator_reset = 1'b0;
        take_words(1);
        pulse_clear(1'b0);
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    initial begin
        logic [6:0]  seeds [3];
        logic [31:0] taken;
        int          base;
        int          ones;
        int          own_word;
        int          delta;
        int          first_wrong;

        repeat (2) @(posedge clock);
        @(negedge clock);
        reset = 1'b0;
        expect_value("count after reset", error_count, 0);

        // clean stream of each seed
        seeds  = '{7'h01, 7'h2b, 7'h37};
        enable = 1'b1;
        foreach (seeds[s]) begin
            restart_generator(seeds[s]);
            ones = 0;
            for (int w = 0; w < CLEAN_WORDS; w++) begin
                take_word('0, taken);
                ones += $countones(taken);
            end
            clean_bits   += 32 * CLEAN_WORDS;
            clean_errors += error_count;
            expect_value($sformatf("ones of seed %h", seeds[s]), ones, CLEAN_ONES);
            expect_value($sformatf("clean count of seed %h", seeds[s]), error_count, 0);
        end

        // one flipped bit at every position
        for (int p = 0; p < 32; p++) begin
            base     = error_count;
            own_word = 1 + (p + 6 < 32) + (p + 7 < 32);
            take_word(32'd1 << p, taken);
            expect_value($sformatf("flip %0d, own word", p), error_count - base, own_word);
            take_words(1);
            expect_value($sformatf("flip %0d, next word", p), error_count - base, 3);
            take_words(1);
            delta = error_count - base;
            expect_value($sformatf("flip %0d, after", p), delta, 3);
            flip_min = (delta < flip_min) ? delta : flip_min;
            flip_max = (delta > flip_max) ? delta : flip_max;
        end

        // With bit 31 and the next bit 0 flipped, errors fall at n, n + 1, n + 6
        // and n + 8. The check at n + 7 sees both flips and passes.
        base = error_count;
        take_word(32'h8000_0000, taken);
        expect_value("boundary, first word", error_count - base, 1);
        take_word(32'h0000_0001, taken);
        expect_value("boundary, second word", error_count - base, 4);
        take_words(1);
        boundary = error_count - base;
        expect_value("boundary, after", boundary, 4);

        // enable low
        base   = error_count;
        enable = 1'b0;
        repeat (4)
            take_word(32'h0001_0010, taken);
        expect_value("disabled, flipped words", error_count, base);
        enable = 1'b1;
        take_words(4);
        expect_value("enabled again, clean words", error_count, base);

        // clear between strobes, then a flip among the unchecked bits
        expect_value("count before clear is above zero", error_count > 0, 1);
        pulse_clear(1'b0);
        expect_value("count after clear", error_count, 0);
        take_word(32'd1 << 2, taken);
        expect_value("flip 2 after clear, own word", error_count, 2);
        take_words(2);
        cleared_flip = error_count;
        expect_value("flip 2 after clear, after", cleared_flip, 2);

        // A clear in a strobe cycle drops that word, so the flip below still
        // falls among the seven unchecked bits.
        pulse_clear(1'b1);
        expect_value("count after clear on strobe", error_count, 0);
        take_word(32'd1 << 2, taken);
        take_words(2);
        strobe_cleared_flip = error_count;
        expect_value("flip 2 after clear on strobe", strobe_cleared_flip, 2);

        // All ones fail every check, so 25 errors in the first word and 32 in
        // each one after it. The ramp runs in full, about 4 k cycles.
        pulse_clear(1'b0);
        use_pattern = 1'b1;
        pattern     = '1;
        first_wrong = -1;
        for (int w = 0; w < RAMP_WORDS; w++) begin
            take_words(1);
            if (first_wrong < 0 && error_count != 25 + 32 * w)
                first_wrong = w;
        end
        expect_value("first word off the ramp", first_wrong, -1);
        expect_value("count at the top of the ramp", error_count, 65529);
        take_words(1);
        expect_value("count past the top", error_count, 16'hffff);
        take_words(SATURATED_WORDS);
        saturated = error_count;
        expect_value("count held at saturation", saturated, 16'hffff);
        enable = 1'b0;
        take_words(1);
        expect_value("disabled at saturation", error_count, 16'hffff);
        pulse_clear(1'b0);
        expect_value("count after clear from saturation", error_count, 0);
        use_pattern = 1'b0;

        // figures
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_cycles = %0d", unknown);
        $display("clean_bits = %0d", clean_bits);
        $display("clean_errors = %0d", clean_errors);
        $display("single_flip_errors_min = %0d", flip_min);
        $display("single_flip_errors_max = %0d", flip_max);
        $display("boundary_flip_errors = %0d", boundary);
        $display("cleared_flip_errors = %0d", cleared_flip);
        $display("strobe_cleared_flip_errors = %0d", strobe_cleared_flip);
        $display("saturated_count = %0d", saturated);

        if (failures != 0 || unknown != 0)
            $fatal(1, "prbs_check_tb: FAIL");
        $display("prbs_check_tb: PASS");
        $finish(0);
    end

endmodule
