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
    localparam int  COUNT_LATENCY   = 3;       // strobes from a word's own to its count
    localparam int  LATENCY_LIMIT   = 10;
    localparam int  WORD_SLOTS      = 8192;    // strobe edges of the whole run, with room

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
    int latency             = -1;
    int dropped             = -1;

    // Strobe edges are numbered from reset, and a word takes the number of
    // the edge that takes it.
    int strobe_edges        = 0;
    int last_word           = -1;
    int counts   [WORD_SLOTS];
    bit recorded [WORD_SLOTS];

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

    // count of each word, as it shows COUNT_LATENCY strobes later
    always @(posedge clock)
        if (!reset && word_strobe)
            strobe_edges <= strobe_edges + 1;

    always @(negedge clock) begin
        int word;
        word = strobe_edges - 1 - COUNT_LATENCY;
        if (!reset && !word_strobe && word >= 0) begin
            if (word >= WORD_SLOTS)
                $fatal(1, "prbs_check_tb: more than %0d words", WORD_SLOTS);
            counts[word]   = error_count;
            recorded[word] = 1'b1;
        end
    end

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
    // taken there, and returns that word. Its number is left in last_word.
    task automatic take_word(input logic [31:0] mask, output logic [31:0] taken);
        while (word_strobe !== 1'b1)
            @(negedge clock);
        taken     = data ^ mask;
        flip      = mask;
        last_word = strobe_edges;
        @(negedge clock);
        flip      = '0;
    endtask

    // The count once the given word has reached it. The words taken while
    // this waits are unflipped.
    task automatic count_at(input int word, output int value);
        while (!recorded[word])
            @(negedge clock);
        value = counts[word];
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
        int          first;
        int          value;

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
            count_at(last_word, value);
            clean_bits   += 32 * CLEAN_WORDS;
            clean_errors += value;
            expect_value($sformatf("ones of seed %h", seeds[s]), ones, CLEAN_ONES);
            expect_value($sformatf("clean count of seed %h", seeds[s]), value, 0);
        end

        // strobes from a flipped word to its count
        base = error_count;
        take_word(32'd1 << 20, taken);
        latency = 0;
        while (error_count == base && latency < LATENCY_LIMIT) begin
            take_words(1);
            latency++;
        end
        expect_value("count latency in words", latency, COUNT_LATENCY);
        expect_value("errors after the latency", error_count - base, 3);

        // one flipped bit at every position
        for (int p = 0; p < 32; p++) begin
            own_word = 1 + (p + 6 < 32) + (p + 7 < 32);
            take_word(32'd1 << p, taken);
            first = last_word;
            count_at(first - 1, base);
            count_at(first, value);
            expect_value($sformatf("flip %0d, own word", p), value - base, own_word);
            count_at(first + 1, value);
            expect_value($sformatf("flip %0d, next word", p), value - base, 3);
            count_at(first + 2, value);
            delta = value - base;
            expect_value($sformatf("flip %0d, after", p), delta, 3);
            flip_min = (delta < flip_min) ? delta : flip_min;
            flip_max = (delta > flip_max) ? delta : flip_max;
        end

        // With bit 31 and the next bit 0 flipped, errors fall at n, n + 1, n + 6
        // and n + 8. The check at n + 7 sees both flips and passes.
        take_word(32'h8000_0000, taken);
        first = last_word;
        take_word(32'h0000_0001, taken);
        expect_value("boundary, consecutive words", last_word, first + 1);
        count_at(first - 1, base);
        count_at(first, value);
        expect_value("boundary, first word", value - base, 1);
        count_at(first + 1, value);
        expect_value("boundary, second word", value - base, 4);
        count_at(first + 2, value);
        boundary = value - base;
        expect_value("boundary, after", boundary, 4);

        // enable low
        enable = 1'b0;
        take_word(32'h0001_0010, taken);
        first = last_word;
        repeat (3)
            take_word(32'h0001_0010, taken);
        enable = 1'b1;
        take_words(4);
        count_at(first - 1, base);
        count_at(first + 3, value);
        expect_value("disabled, flipped words", value, base);
        count_at(last_word, value);
        expect_value("enabled again, clean words", value, base);

        // clear between strobes, then a flip among the unchecked bits
        expect_value("count before clear is above zero", error_count > 0, 1);
        pulse_clear(1'b0);
        expect_value("count after clear", error_count, 0);
        take_word(32'd1 << 2, taken);
        count_at(last_word, value);
        expect_value("flip 2 after clear, own word", value, 2);
        take_words(2);
        count_at(last_word, cleared_flip);
        expect_value("flip 2 after clear, after", cleared_flip, 2);

        // A clear in a strobe cycle drops that word, so the flip below still
        // falls among the seven unchecked bits.
        pulse_clear(1'b1);
        expect_value("count after clear on strobe", error_count, 0);
        take_word(32'd1 << 2, taken);
        take_words(2);
        count_at(last_word, strobe_cleared_flip);
        expect_value("flip 2 after clear on strobe", strobe_cleared_flip, 2);

        // A clear drops the words still in the pipeline at every stage, and
        // the clean words after it count nothing.
        dropped = 0;
        for (int stage = 0; stage < COUNT_LATENCY; stage++) begin
            take_word(32'd1 << 20, taken);
            take_words(stage);
            pulse_clear(1'b0);
            take_words(1);
            count_at(last_word, value);
            expect_value($sformatf("flipped word %0d words before a clear", stage), value, 0);
            dropped = (value > dropped) ? value : dropped;
        end

        // All ones fail every check, so 25 errors in the first word and 32 in
        // each one after it. The ramp runs in full, about 4 k cycles.
        pulse_clear(1'b0);
        use_pattern = 1'b1;
        pattern     = '1;
        first_wrong = -1;
        take_words(1);
        first = last_word;
        for (int w = 0; w < RAMP_WORDS; w++) begin
            count_at(first + w, value);
            if (first_wrong < 0 && value != 25 + 32 * w)
                first_wrong = w;
        end
        expect_value("first word off the ramp", first_wrong, -1);
        expect_value("count at the top of the ramp", value, 65529);
        count_at(first + RAMP_WORDS, value);
        expect_value("count past the top", value, 16'hffff);
        count_at(first + RAMP_WORDS + SATURATED_WORDS, saturated);
        expect_value("count held at saturation", saturated, 16'hffff);
        enable = 1'b0;
        take_words(1);
        count_at(last_word, value);
        expect_value("disabled at saturation", value, 16'hffff);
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
        $display("count_latency_words = %0d", latency);
        $display("dropped_flip_errors = %0d", dropped);

        if (failures != 0 || unknown != 0)
            $fatal(1, "prbs_check_tb: FAIL");
        $display("prbs_check_tb: PASS");
        $finish(0);
    end

endmodule
