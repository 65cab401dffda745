// ------------------------------------------------------------------------------
// logic_tb.sv    Bring-up of cotbin_logic on model decision tables
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam logic [6:0] SEED    = 7'h7f;
    localparam real PERIOD_NS      = 4.0;
    localparam real LAUNCH_NS      = 0.5;      // code or swap edge to the analog side
    localparam real DECISION_NS    = 3.5;      // comparator edge to a settled decision
    localparam real TRACK_NS       = 1000.0;   // one tracking step at most in this time

    localparam int  HEADER         = 5;
    localparam int  INPUT_HEADER   = 4;
    localparam int  TERM_CODES     = 32;
    localparam int  DUTY_CODES     = 256;
    localparam int  TERM_FALLBACK  = 15;
    localparam int  DUTY_FALLBACK  = 128;
    localparam int  POLL_LIMIT     = 4000;     // STATUS reads while waiting for a state
    localparam int  PERIOD_CYCLES  = 250;      // tracking period of both loops
    localparam int  REST_PERIODS   = 32;       // before a step down from a confirmed code
    localparam int  STEADY_CYCLES  = 2500;     // 10 us with no step
    localparam int  TOGGLE_PERIODS = 40;       // 40 us of tracking at equal trip codes
    localparam int  OVERRIDE_CYCLES = 1000;    // 4 us under override
    localparam int  RELEASE_CYCLES = 1500;     // 6 us after the release
    localparam int  RESTART_SPAN   = 960;      // cycles of TERM_CAL and DUTY_CAL after a start
    localparam int  RESTART_STEP   = 67;
    localparam int  PRBS_CYCLES    = 64;
    localparam int  TERM_SETTLE    = 11;       // SETTLE_CYCLES of each loop, one decision
    localparam int  DUTY_SETTLE    = 41;
    localparam int  TERM_MIDDLE    = 11;       // step of the swapped search's second bit, both loops
    localparam int  DUTY_MIDDLE    = 14;
    localparam int  SEARCH_LIMIT   = 2000;     // cycles to wait for that step

    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] STATUS   = 3'd1;
    localparam logic [2:0] TAPS     = 3'd2;
    localparam logic [2:0] TERM     = 3'd3;
    localparam logic [2:0] DCC      = 3'd4;
    localparam logic [2:0] TIMEOUT  = 3'd5;
    localparam logic [2:0] PRBS_ERR = 3'd6;

    localparam logic [2:0] TERM_CAL = 3'd1;
    localparam logic [2:0] DATA     = 3'd4;

    localparam logic [31:0] ENABLE       = 32'h01;
    localparam logic [31:0] START        = 32'h02;
    localparam logic [31:0] PRBS_ON      = 32'h04;
    localparam logic [31:0] OVERRIDE     = 32'h08;
    localparam logic [31:0] INSERT_ERROR = 32'h10;

    // ------------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------------

    logic        clock = 1'b0;
    logic        reset = 1'b1;
    logic        reg_select = 1'b0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    logic [31:0] reg_read_data;
    logic        reg_error;
    logic [15:0] word_out;
    logic [15:0] reference_word;
    logic [4:0]  tap_pre, tap_main, tap_post;
    logic [30:0] term_legs;
    logic [7:0]  dcc_code;
    logic        term_decision = 1'b0;
    logic        duty_decision = 1'b0;
    logic        term_swap, duty_swap;

    cotbin_logic #(
        .SEED (SEED)
    ) dut (
        .clock          (clock),
        .reset          (reset),
        .reg_select     (reg_select),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .reg_error      (reg_error),
        .word_out       (word_out),
        .tap_pre        (tap_pre),
        .tap_main       (tap_main),
        .tap_post       (tap_post),
        .term_legs      (term_legs),
        .dcc_code       (dcc_code),
        .term_decision  (term_decision),
        .duty_decision  (duty_decision),
        .term_swap      (term_swap),
        .duty_swap      (duty_swap)
    );

    always #(PERIOD_NS / 2) clock = ~clock;

    // ------------------------------------------------------------------------------
    // Decision tables
    // ------------------------------------------------------------------------------

    // Header words: code count, true code, reachable, window low, window high.
    // Then straight, swapped and value (thousandths of an ohm or a percent) at
    // every code.
    logic [31:0] term_words [0:HEADER + 3 * TERM_CODES - 1];
    logic [31:0] duty_words [0:HEADER + 3 * DUTY_CODES - 1];
    int          table_loads = 0;

    // Header words: code count, time constant in ps, stuck level, offset in
    // uV. Then the straight and swapped comparator input in uV at every code.
    logic [31:0] term_inputs [0:INPUT_HEADER + 2 * TERM_CODES - 1];
    logic [31:0] duty_inputs [0:INPUT_HEADER + 2 * DUTY_CODES - 1];

    function automatic int thermometer_code(input logic [30:0] legs);
        return $countones(legs);
    endfunction

    function automatic logic [30:0] thermometer(input int code);
        logic [30:0] legs;
        for (int leg = 0; leg < 31; leg++)
            legs[leg] = leg < code;
        return legs;
    endfunction

    // A table that cannot be opened, is short or holds a bad header stops the
    // run, because no check made on it would mean anything.
    task automatic load_table(input string file, input bit termination);
        int handle;
        int codes;
        int size;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "logic_tb: cannot open table %s", file);
        $fclose(handle);

        codes = termination ? TERM_CODES : DUTY_CODES;
        size = HEADER + 3 * codes;
        if (termination) begin
            for (int word = 0; word < size; word++)
                term_words[word] = 'x;
            $readmemh(file, term_words);
        end else begin
            for (int word = 0; word < size; word++)
                duty_words[word] = 'x;
            $readmemh(file, duty_words);
        end

        for (int word = 0; word < size; word++)
            if ((^(termination ? term_words[word] : duty_words[word])) === 1'bx)
                $fatal(1, "logic_tb: table %s is short or garbled at word %0d", file, word);
        if (table_word(termination, 0) != codes || table_word(termination, 1) > codes ||
            table_word(termination, 2) > 1 || table_word(termination, 3) >= table_word(termination, 4))
            $fatal(1, "logic_tb: table %s has a bad header", file);
        for (int code = 0; code < codes; code++)
            if (table_word(termination, HEADER + 3 * code) > 1 ||
                table_word(termination, HEADER + 3 * code + 1) > 1)
                $fatal(1, "logic_tb: table %s has a decision other than 0 or 1 at code %0d", file, code);

        load_inputs({file.substr(0, file.len() - 5), ".input"}, termination);
        table_loads++;
    endtask

    function automatic int table_word(input bit termination, input int word);
        return termination ? int'(term_words[word]) : int'(duty_words[word]);
    endfunction

    function automatic int input_word(input bit termination, input int word);
        return termination ? int'($signed(term_inputs[word])) : int'($signed(duty_inputs[word]));
    endfunction

    // The inputs must give, once settled, exactly the decisions of the table.
    task automatic load_inputs(input string file, input bit termination);
        int handle;
        int codes;
        int size;
        int stuck;
        bit straight;
        bit swapped;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "logic_tb: cannot open comparator inputs %s", file);
        $fclose(handle);

        codes = termination ? TERM_CODES : DUTY_CODES;
        size = INPUT_HEADER + 2 * codes;
        if (termination) begin
            for (int word = 0; word < size; word++)
                term_inputs[word] = 'x;
            $readmemh(file, term_inputs);
        end else begin
            for (int word = 0; word < size; word++)
                duty_inputs[word] = 'x;
            $readmemh(file, duty_inputs);
        end

        for (int word = 0; word < size; word++)
            if ((^(termination ? term_inputs[word] : duty_inputs[word])) === 1'bx)
                $fatal(1, "logic_tb: comparator inputs %s are short or garbled at word %0d", file, word);
        stuck = input_word(termination, 2);
        if (input_word(termination, 0) != codes || input_word(termination, 1) <= 0 || stuck < 0 || stuck > 2)
            $fatal(1, "logic_tb: comparator inputs %s have a bad header", file);
        for (int code = 0; code < codes; code++) begin
            straight = stuck == 0 ? input_word(termination, INPUT_HEADER + 2 * code) > 0 : stuck == 1;
            swapped  = stuck == 0 ? input_word(termination, INPUT_HEADER + 2 * code + 1) > 0 : stuck == 1;
            if (straight != table_word(termination, HEADER + 3 * code) ||
                swapped != table_word(termination, HEADER + 3 * code + 1))
                $fatal(1, "logic_tb: comparator inputs %s disagree with the table at code %0d", file, code);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Clocked comparators
    // ------------------------------------------------------------------------------

    // Each comparator input follows its code and swap state through one pole,
    // the replica's 3.7 ns or the detector's 17.8 ns, so that a full-range
    // step reaches a quarter code in 123.5 ns. The comparator decides at each
    // rising edge on the input at that instant, and the decision is valid
    // 3.5 ns later, so the synchroniser's first stage takes it at the next edge.
    logic [8:0] term_seen;
    logic [8:0] duty_seen;
    real        term_start_v  = 0.0;
    real        term_target_v = 0.0;
    realtime    term_start_ns = 0.0;
    real        duty_start_v  = 0.0;
    real        duty_target_v = 0.0;
    realtime    duty_start_ns = 0.0;
    bit         term_started  = 1'b0;
    bit         duty_started  = 1'b0;

    always @(term_legs, term_swap)
        term_seen <= #(LAUNCH_NS) ((^{term_legs, term_swap}) === 1'bx) ? 'x
                                  : {3'b0, 5'(thermometer_code(term_legs)), term_swap};

    always @(dcc_code, duty_swap)
        duty_seen <= #(LAUNCH_NS) {dcc_code, duty_swap};

    function automatic real input_target(input bit termination, input logic [8:0] seen);
        int code;
        code = int'(seen[8:1]);
        return input_word(termination, INPUT_HEADER + 2 * code + int'(seen[0])) * 1.0e-6;
    endfunction

    function automatic real lagged(input real start_v, input real target_v, input realtime start_ns,
                                   input bit termination);
        real tau_ns;
        tau_ns = input_word(termination, 1) * 1.0e-3;
        return target_v + (start_v - target_v) * $exp(-($realtime - start_ns) / tau_ns);
    endfunction

    always @(term_seen, table_loads) begin
        if (table_loads > 0 && (^term_seen) !== 1'bx) begin
            term_start_v  = term_started ? lagged(term_start_v, term_target_v, term_start_ns, 1'b1)
                                         : input_target(1'b1, term_seen);
            term_start_ns = $realtime;
            term_target_v = input_target(1'b1, term_seen);
            term_started  = 1'b1;
        end
    end

    always @(duty_seen, table_loads) begin
        if (table_loads > 0 && (^duty_seen) !== 1'bx) begin
            duty_start_v  = duty_started ? lagged(duty_start_v, duty_target_v, duty_start_ns, 1'b0)
                                         : input_target(1'b0, duty_seen);
            duty_start_ns = $realtime;
            duty_target_v = input_target(1'b0, duty_seen);
            duty_started  = 1'b1;
        end
    end

    function automatic logic comparator(input bit termination, input bit started, input real start_v,
                                        input real target_v, input realtime start_ns);
        int stuck;
        stuck = input_word(termination, 2);
        if (!started)
            return 1'bx;
        if (stuck != 0)
            return stuck == 1;
        return lagged(start_v, target_v, start_ns, termination) > 0.0;
    endfunction

    always @(posedge clock) begin
        term_decision <= #(DECISION_NS) comparator(1'b1, term_started, term_start_v, term_target_v, term_start_ns);
        duty_decision <= #(DECISION_NS) comparator(1'b0, duty_started, duty_start_v, duty_target_v, duty_start_ns);
    end

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    int checks = 0;
    int failures = 0;
    int cal_fail_flagged = 0;
    int access_errors = 0;

    task automatic check(input bit passed, input string description);
        checks++;
        if (!passed) begin
            failures++;
            $display("check failed: %s", description);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------------

    // The outputs are taken in the cycle whose fields the read data holds,
    // so that a tracking step cannot fall between them. The port is
    // registered on both sides, so the data is taken two cycles after the
    // sampling edge.
    logic [30:0] legs_seen;
    logic [7:0]  dcc_seen;

    task automatic access(input logic write, input logic [2:0] address, input logic [31:0] data,
                          output logic [31:0] read);
        @(negedge clock);
        reg_select     = 1'b1;
        reg_write      = write;
        reg_address    = address;
        reg_write_data = data;
        @(negedge clock);
        reg_select = 1'b0;
        reg_write  = 1'b0;
        legs_seen  = term_legs;
        dcc_seen   = dcc_code;
        @(negedge clock);
        read = reg_read_data;
        if (reg_error !== 1'b0)
            access_errors++;
    endtask

    task automatic write_register(input logic [2:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        access(1'b1, address, data, ignored);
    endtask

    task automatic read_register(input logic [2:0] address, output logic [31:0] data);
        access(1'b0, address, '0, data);
    endtask

    task automatic wait_for_state(input logic [2:0] state, output bit reached);
        logic [31:0] status;
        reached = 1'b0;
        for (int poll = 0; poll < POLL_LIMIT && !reached; poll++) begin
            read_register(STATUS, status);
            reached = status[2:0] == state;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Tracking monitor
    // ------------------------------------------------------------------------------

    // steps of both codes while watching
    bit      watching = 1'b0;
    int      watched_term;
    int      watched_duty;
    realtime term_step_ns;
    realtime duty_step_ns;
    int      step_faults;
    int      term_steps;
    int      duty_steps;
    int      term_lowest;
    int      term_highest;
    int      duty_lowest;
    int      duty_highest;
    string   first_fault;

    task automatic start_watch();
        watched_term = thermometer_code(term_legs);
        watched_duty = int'(dcc_code);
        term_step_ns = $realtime - TRACK_NS;
        duty_step_ns = $realtime - TRACK_NS;
        step_faults  = 0;
        term_steps   = 0;
        duty_steps   = 0;
        term_lowest  = watched_term;
        term_highest = watched_term;
        duty_lowest  = watched_duty;
        duty_highest = watched_duty;
        first_fault  = "";
        watching     = 1'b1;
    endtask

    task automatic note_step(input string loop, input int from, input int to, inout realtime last_ns);
        if (to - from > 1 || from - to > 1 || $realtime - last_ns < TRACK_NS) begin
            if (step_faults == 0)
                first_fault = $sformatf("%s from %0d to %0d at %0t ns, %0.1f ns after the last",
                                        loop, from, to, $realtime, $realtime - last_ns);
            step_faults++;
        end
        last_ns = $realtime;
    endtask

    always @(negedge clock) begin
        if (watching && thermometer_code(term_legs) != watched_term) begin
            note_step("TERM", watched_term, thermometer_code(term_legs), term_step_ns);
            watched_term = thermometer_code(term_legs);
            term_steps++;
            term_lowest  = watched_term < term_lowest ? watched_term : term_lowest;
            term_highest = watched_term > term_highest ? watched_term : term_highest;
        end
        if (watching && int'(dcc_code) != watched_duty) begin
            note_step("DCC", watched_duty, int'(dcc_code), duty_step_ns);
            watched_duty = int'(dcc_code);
            duty_steps++;
            duty_lowest  = watched_duty < duty_lowest ? watched_duty : duty_lowest;
            duty_highest = watched_duty > duty_highest ? watched_duty : duty_highest;
        end
    end

    // rises of done, for a restart that must finish once
    int   done_rises = 0;
    logic done_before = 1'b0;

    always @(posedge clock) begin
        if (dut.done === 1'b1 && done_before !== 1'b1)
            done_rises++;
        done_before = dut.done;
    end

    // ------------------------------------------------------------------------------
    // Reference words
    // ------------------------------------------------------------------------------

    // The words of lane_source are worked out here once a word, because a
    // lane_source instance would add about 40 % to the CPU time in Icarus.
    bit          comparing = 1'b0;
    int          word_mismatches = 0;
    bit          reference_strobe;
    logic [6:0]  reference_state;
    logic [31:0] reference_data;
    logic [31:0] reference_coded;
    logic [15:0] reference_upper;
    bit          reference_lower;

    always @(posedge clock) begin
        logic [38:0] run;
        logic [31:0] fold;
        logic        carry;

        if (reset) begin
            reference_strobe = 1'b1;
            reference_state  = SEED;
            reference_data   = '0;
            reference_coded  = '0;
            reference_word   = '0;
            reference_upper  = '0;
            reference_lower  = 1'b0;
        end else begin
            reference_lower = reference_strobe;
            if (reference_strobe) begin
                reference_word  = reference_coded[15:0];
                reference_upper = reference_coded[31:16];

                // Prefix xor by doubling, then the carry into every bit.
                // Whole-word steps keep the reference cheap in Icarus.
                carry = reference_coded[31];
                fold  = reference_data;
                for (int shift = 1; shift < 32; shift = 2 * shift)
                    fold = fold ^ (fold << shift);
                reference_coded = fold ^ {32{carry}};

                // six bits a step, each from the two seven and six bits before
                run = {32'b0, reference_state};
                for (int low = 7; low < 39; low += 6)
                    run = run | ((((run >> (low - 6)) ^ (run >> (low - 7))) & 39'h3f) << low);
                reference_data  = run[31:0];
                reference_state = run[38:32];
            end else begin
                reference_word = reference_upper;
            end
            reference_strobe = ~reference_strobe;
        end
    end

    always @(negedge clock)
        if (comparing && word_out !== reference_word)
            word_mismatches++;

    // Duo-binary decoding of both streams, d[n] = b[n] xor b[n-1], shows where
    // a wrong precoded word decodes wrong: bit 0 of the lower half is the
    // first bit of a word.
    int   decoded_first = 0;
    int   decoded_other = 0;
    logic last_sent     = 1'b0;
    logic last_expected = 1'b0;

    always @(negedge clock) begin
        logic [15:0] mismatch;
        logic        sent_before;
        logic        expected_before;

        // whole words at once, and bit by bit only when a bit is unknown
        mismatch = (word_out ^ {word_out[14:0], last_sent}) ^ (reference_word ^ {reference_word[14:0], last_expected});
        if (comparing && (^mismatch) === 1'bx) begin
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                sent_before     = bit_index == 0 ? last_sent : word_out[bit_index - 1];
                expected_before = bit_index == 0 ? last_expected : reference_word[bit_index - 1];
                if ((word_out[bit_index] ^ sent_before) !== (reference_word[bit_index] ^ expected_before)) begin
                    if (reference_lower && bit_index == 0)
                        decoded_first++;
                    else
                        decoded_other++;
                end
            end
        end else if (comparing && mismatch != '0) begin
            decoded_first += int'(reference_lower && mismatch[0]);
            decoded_other += $countones(mismatch) - int'(reference_lower && mismatch[0]);
        end
        last_sent     = word_out[15];
        last_expected = reference_word[15];
    end

    // ------------------------------------------------------------------------------
    // Calibration result against the tables
    // ------------------------------------------------------------------------------

    function automatic int distance(input int first, input int second);
        return first > second ? first - second : second - first;
    endfunction

    task automatic check_code(input string name, input bit termination, input int code, input bit fail,
                              input bit near_required = 1'b1);
        string loop;
        int    fallback;
        int    true_code;
        int    value;
        int    low;
        int    high;

        loop      = termination ? "TERM" : "DCC";
        fallback  = termination ? TERM_FALLBACK : DUTY_FALLBACK;
        true_code = table_word(termination, 1);
        low       = table_word(termination, 3);
        high      = table_word(termination, 4);

        if (fail) begin
            check(code == fallback,
                  $sformatf("%s: %s is %0d, not the fallback %0d", name, loop, code, fallback));
            return;
        end
        value = table_word(termination, HEADER + 3 * code + 2);
        if (near_required)
            check(distance(code, true_code) <= 1,
                  $sformatf("%s: %s is %0d, more than one step from the true code %0d", name, loop, code, true_code));
        check(value >= low && value <= high,
              $sformatf("%s: %s %0d gives %0.3f, outside %0.3f to %0.3f", name, loop, code,
                        value / 1000.0, low / 1000.0, high / 1000.0));
    endtask

    task automatic check_result(input string name, input bit timeout_expected,
                                input logic [14:0] taps_written, input logic [15:0] timeout_written,
                                output int term_code, output int duty_code,
                                input bit term_aborted = 1'b0, input bit duty_aborted = 1'b0);
        logic [31:0] status;
        logic [31:0] data;
        bit          term_fail;
        bit          duty_fail;

        term_fail = !table_word(1, 2) || timeout_expected || term_aborted;
        duty_fail = !table_word(0, 2) || timeout_expected || duty_aborted;

        // status
        read_register(STATUS, status);
        check(status[2:0] == DATA, $sformatf("%s: STATUS state is %0d, not DATA", name, status[2:0]));
        check(status[3] == 1'b1, $sformatf("%s: STATUS done is low in DATA", name));
        check(status[4] == term_fail, $sformatf("%s: term_fail is %0d, expected %0d", name, status[4], term_fail));
        check(status[5] == duty_fail, $sformatf("%s: duty_fail is %0d, expected %0d", name, status[5], duty_fail));
        check(status[6] == timeout_expected,
              $sformatf("%s: term_timeout is %0d, expected %0d", name, status[6], timeout_expected));
        check(status[7] == timeout_expected,
              $sformatf("%s: duty_timeout is %0d, expected %0d", name, status[7], timeout_expected));
        check(status[31:8] == '0, $sformatf("%s: STATUS unused bits read %h", name, status[31:8]));
        if ((term_fail || duty_fail) && status[4] == term_fail && status[5] == duty_fail)
            cal_fail_flagged++;

        // termination code
        read_register(TERM, data);
        term_code = data[4:0];
        check(data[31:5] == '0, $sformatf("%s: TERM unused bits read %h", name, data[31:5]));
        check(legs_seen === thermometer(term_code),
              $sformatf("%s: term_legs %b are not the thermometer of TERM %0d", name, legs_seen, term_code));
        check_code(name, 1'b1, term_code, term_fail);

        // corrector code
        read_register(DCC, data);
        duty_code = data[7:0];
        check(data[31:8] == '0, $sformatf("%s: DCC unused bits read %h", name, data[31:8]));
        check(dcc_seen === data[7:0], $sformatf("%s: dcc_code %0d differs from DCC %0d", name, dcc_seen, data[7:0]));
        check_code(name, 1'b0, duty_code, duty_fail);

        // taps, step limit and checker
        read_register(TAPS, data);
        check(data == {17'b0, taps_written}, $sformatf("%s: TAPS reads %h, written %h", name, data, taps_written));
        check({tap_post, tap_main, tap_pre} === taps_written,
              $sformatf("%s: tap outputs %0d %0d %0d, written %0d %0d %0d", name, tap_pre, tap_main, tap_post,
                        taps_written[4:0], taps_written[9:5], taps_written[14:10]));
        read_register(TIMEOUT, data);
        check(data == {16'b0, timeout_written}, $sformatf("%s: TIMEOUT reads %0d, written %0d", name, data, timeout_written));
        read_register(PRBS_ERR, data);
        check(data == '0, $sformatf("%s: PRBS_ERR reads %0d on the clean sequence", name, data));
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    // unequal tap codes in every case
    function automatic logic [14:0] taps_for(input int index);
        return {5'((20 + 3 * index) % 32), 5'((3 + 5 * index) % 32), 5'(31 - index % 3)};
    endfunction

    task automatic bring_up(input string name, input int index, input int timeout,
                            input bit timeout_expected, output int term_code, output int duty_code);
        logic [14:0] taps_written;
        bit          reached;

        taps_written = taps_for(index);

        write_register(CTRL, '0);
        write_register(TIMEOUT, timeout);
        write_register(TAPS, {17'b0, taps_written});
        write_register(CTRL, ENABLE | START | PRBS_ON);
        wait_for_state(DATA, reached);
        check(reached, $sformatf("%s: STATUS never reached DATA", name));

        check_result(name, timeout_expected, taps_written, 16'(timeout), term_code, duty_code);
    endtask

    // Override during a calibration, either written with the start or held
    // over one decision in the middle of a search, must fail that search with
    // its fallback code. The sequence then goes on, and a search that starts
    // while override is still set fails too. The written codes differ from
    // the fallback codes and from the true codes.
    task automatic override_bring_up(input string name, input int index, input int timeout, input string kind,
                                     output int term_code, output int duty_code);
        logic [14:0] taps_written;
        logic [31:0] data;
        bit          reached;
        bit          term_aborted;
        bit          duty_aborted;
        int          settle;
        int          middle;
        int          waited;

        taps_written = taps_for(index);
        term_aborted = kind != "override_duty";
        duty_aborted = 1'b1;

        write_register(CTRL, '0);
        write_register(TIMEOUT, timeout);
        write_register(TAPS, {17'b0, taps_written});
        write_register(TERM, 32'd7);
        write_register(DCC, 32'd200);

        if (kind == "override_start") begin
            write_register(CTRL, ENABLE | START | PRBS_ON | OVERRIDE);
            wait_for_state(DATA, reached);
            check(reached, $sformatf("%s: STATUS never reached DATA", name));
            check(int'(dut.term_found) == TERM_FALLBACK && int'(dut.dcc_found) == DUTY_FALLBACK,
                  $sformatf("%s: the loops hold %0d and %0d under override, not the fallback codes", name,
                            dut.term_found, dut.dcc_found));
            read_register(TERM, data);
            check(data == 7 && legs_seen === thermometer(7),
                  $sformatf("%s: TERM %0d and legs %b under override, written 7", name, data, legs_seen));
            read_register(DCC, data);
            check(data == 200 && dcc_seen === 8'd200,
                  $sformatf("%s: DCC %0d and dcc_code %0d under override, written 200", name, data, dcc_seen));
        end else begin
            settle = kind == "override_term" ? TERM_SETTLE : DUTY_SETTLE;
            middle = kind == "override_term" ? TERM_MIDDLE : DUTY_MIDDLE;
            write_register(CTRL, ENABLE | START | PRBS_ON);
            waited = 0;
            while (waited < SEARCH_LIMIT &&
                   !(kind == "override_term" ? dut.term_loop.search.busy === 1'b1 && dut.term_loop.search.steps == middle
                                             : dut.duty_loop.search.busy === 1'b1 && dut.duty_loop.search.steps == middle)) begin
                @(posedge clock);
                waited++;
            end
            check(waited < SEARCH_LIMIT, $sformatf("%s: the search never reached step %0d", name, middle));
            write_register(CTRL, ENABLE | PRBS_ON | OVERRIDE);
            repeat (settle) @(posedge clock);
        end

        write_register(CTRL, ENABLE | PRBS_ON);
        wait_for_state(DATA, reached);
        check(reached, $sformatf("%s: STATUS never reached DATA", name));
        check_result(name, 1'b0, taps_written, 16'(timeout), term_code, duty_code, term_aborted, duty_aborted);

        // a failed loop does not track, so its fallback code stays
        repeat (4 * PERIOD_CYCLES) @(posedge clock);
        read_register(TERM, data);
        check(!term_aborted || data == TERM_FALLBACK,
              $sformatf("%s: TERM moved from the fallback to %0d after override", name, data));
        read_register(DCC, data);
        check(data == DUTY_FALLBACK, $sformatf("%s: DCC moved from the fallback to %0d after override", name, data));
    endtask

    // Within a code of the true code only with no offset, because an offset
    // leaves tracking at rest anywhere inside its dead band.
    task automatic track(input string name, input bit termination, input int legs, input string other_file,
                         input string first_file);
        logic [31:0] status;
        logic [31:0] data;
        string       file;
        int          code;
        int          periods;

        // there, and back if asked, each leg two periods a step and the rest first on the way down
        start_watch();
        for (int leg = 0; leg < legs; leg++) begin
            if (leg == 0)
                file = other_file;
            else
                file = first_file;
            code = termination ? thermometer_code(term_legs) : int'(dcc_code);
            load_table(file, termination);
            periods = 2 * distance(code, table_word(termination, 1)) + 4;
            if (table_word(termination, 1) < code)
                periods += REST_PERIODS;
            repeat (periods * PERIOD_CYCLES) @(posedge clock);

            read_register(STATUS, status);
            check(status[2:0] == DATA && status[5:4] == 2'b00,
                  $sformatf("%s: STATUS %h after tracking on %s", name, status[7:0], file));
            read_register(termination ? TERM : DCC, data);
            code = termination ? int'(data[4:0]) : int'(data[7:0]);
            if (termination)
                check(legs_seen === thermometer(code),
                      $sformatf("%s: term_legs %b are not the thermometer of TERM %0d", name, legs_seen, code));
            else
                check(dcc_seen === 8'(code), $sformatf("%s: dcc_code %0d differs from DCC %0d", name, dcc_seen, code));
            check_code($sformatf("%s on %s", name, file), termination, code, 1'b0,
                       input_word(termination, 3) == 0);
            if (leg == 0)
                $display("tracked_code_%s = %0d", name, code);
        end
        watching = 1'b0;
        check(step_faults == 0,
              $sformatf("%s: %0d tracking steps larger than one code or closer than 1 us, first %s",
                        name, step_faults, first_fault));
    endtask

    // Override held for 4 us, in which neither loop may move, then released.
    task automatic override_held(input string name, input int term_found, input int duty_found);
        logic [31:0] data;

        start_watch();
        write_register(TERM, 32'd7);
        write_register(DCC, 32'd200);
        write_register(CTRL, ENABLE | PRBS_ON | OVERRIDE);
        repeat (OVERRIDE_CYCLES) @(posedge clock);
        read_register(TERM, data);
        check(data == 7 && legs_seen === thermometer(7),
              $sformatf("%s: TERM %0d and legs %b under override, written 7", name, data, legs_seen));
        read_register(DCC, data);
        check(data == 200 && dcc_seen === 8'd200,
              $sformatf("%s: DCC %0d and dcc_code %0d under override, written 200", name, data, dcc_seen));
        check(int'(dut.term_found) == term_found && int'(dut.dcc_found) == duty_found,
              $sformatf("%s: the loops moved to %0d and %0d under override, found %0d and %0d", name,
                        dut.term_found, dut.dcc_found, term_found, duty_found));

        write_register(CTRL, ENABLE | PRBS_ON);
        repeat (RELEASE_CYCLES) @(posedge clock);
        read_register(TERM, data);
        check(data[31:5] == '0 && legs_seen === thermometer(data[4:0]),
              $sformatf("%s: TERM %0d and legs %b after override", name, data, legs_seen));
        check_code($sformatf("%s after release", name), 1'b1, int'(data[4:0]), 1'b0);
        read_register(DCC, data);
        check(data[31:8] == '0 && dcc_seen === data[7:0],
              $sformatf("%s: DCC %0d and dcc_code %0d after override", name, data, dcc_seen));
        check_code($sformatf("%s after release", name), 1'b0, int'(data[7:0]), 1'b0);
        watching = 1'b0;
    endtask

    // After the last start both searches must be idle in DATA with the
    // calibrated codes, and done must have risen exactly once.
    task automatic check_restart(input string name, input int term_found, input int duty_found);
        logic [31:0] status;
        logic [31:0] data;
        bit          reached;

        wait_for_state(DATA, reached);
        check(reached, $sformatf("%s: STATUS never reached DATA", name));
        repeat (PRBS_CYCLES) @(posedge clock);
        check(dut.term_loop.busy === 1'b0 && dut.duty_loop.busy === 1'b0,
              $sformatf("%s: busy %b %b in DATA", name, dut.term_loop.busy, dut.duty_loop.busy));
        check(done_rises == 1, $sformatf("%s: done rose %0d times after the last start", name, done_rises));
        read_register(STATUS, status);
        check(status[2:0] == DATA && status[7:4] == 4'b0000,
              $sformatf("%s: STATUS %h in DATA", name, status[7:0]));
        read_register(TERM, data);
        check(data == term_found, $sformatf("%s: TERM %0d, calibrated %0d", name, data, term_found));
        read_register(DCC, data);
        check(data == duty_found, $sformatf("%s: DCC %0d, calibrated %0d", name, data, duty_found));
    endtask

    task automatic restart_sweep(input string name, input int term_found, input int duty_found);
        logic [31:0] status;

        // a second start at every offset across TERM_CAL and DUTY_CAL
        for (int offset = 0; offset < RESTART_SPAN; offset += RESTART_STEP) begin
            write_register(CTRL, ENABLE | START | PRBS_ON);
            repeat (offset) @(posedge clock);
            done_rises = 0;
            write_register(CTRL, ENABLE | START | PRBS_ON);
            check_restart($sformatf("%s, start again after %0d cycles", name, offset), term_found, duty_found);
        end

        // enable low in each search
        for (int offset = 60; offset < RESTART_SPAN; offset += 480) begin
            write_register(CTRL, ENABLE | START | PRBS_ON);
            repeat (offset) @(posedge clock);
            write_register(CTRL, PRBS_ON);
            repeat (4) @(posedge clock);
            read_register(STATUS, status);
            check(status[2:0] == 3'd0 && dut.term_loop.busy === 1'b0 && dut.duty_loop.busy === 1'b0,
                  $sformatf("%s: state %0d, busy %b %b after enable low at %0d cycles", name, status[2:0],
                            dut.term_loop.busy, dut.duty_loop.busy, offset));
            done_rises = 0;
            write_register(CTRL, ENABLE | START | PRBS_ON);
            check_restart($sformatf("%s, enable low after %0d cycles", name, offset), term_found, duty_found);
        end
    endtask

    task automatic check_equal_trips(input string name);
        check(dut.term_loop.search.trip_straight == dut.term_loop.search.trip_swapped &&
              dut.duty_loop.search.trip_straight == dut.duty_loop.search.trip_swapped,
              $sformatf("%s: trip codes %0d, %0d and %0d, %0d are not equal", name,
                        dut.term_loop.search.trip_straight, dut.term_loop.search.trip_swapped,
                        dut.duty_loop.search.trip_straight, dut.duty_loop.search.trip_swapped));
    endtask

    // Equal trip codes on both loops, and neither code moves for 10 us.
    task automatic steady(input string name);
        check_equal_trips(name);
        start_watch();
        repeat (STEADY_CYCLES) @(posedge clock);
        watching = 1'b0;
        check(term_steps == 0 && duty_steps == 0,
              $sformatf("%s: %0d TERM and %0d DCC steps in 10 us", name, term_steps, duty_steps));
    endtask

    // Steps of one loop at equal trip codes in its first periods in DATA,
    // each of PERIOD_CYCLES (TRACK_CYCLES of the loops).
    // Every period says down at the calibrated code and up below it. A step
    // needs two agreeing periods, and a step down also waits out the rest of
    // REST_PERIODS after a calibration or a step up, so the code steps down
    // at period 32 + 34 k and back up two periods later.
    function automatic int toggle_steps(input int periods);
        int steps;
        int down;
        steps = 0;
        down  = REST_PERIODS > 2 ? REST_PERIODS : 2;
        while (down <= periods) begin
            steps += down + 2 <= periods ? 2 : 1;
            down  += REST_PERIODS + 2;
        end
        return steps;
    endfunction

    // Every visited code held to its row, and the value furthest from the
    // middle of the row's window.
    task automatic check_visited(input string name, input bit termination, input int lowest, input int highest,
                                 output int worst);
        int middle;
        int value;

        middle = (table_word(termination, 3) + table_word(termination, 4)) / 2;
        worst  = table_word(termination, HEADER + 3 * highest + 2);
        for (int code = lowest; code <= highest; code++) begin
            value = table_word(termination, HEADER + 3 * code + 2);
            if (distance(value, middle) > distance(worst, middle))
                worst = value;
            check_code($sformatf("%s, visited", name), termination, code, 1'b0, 1'b0);
        end
    endtask

    // Equal trip codes on both loops, tracked for 40 us from the calibration.
    // The watch starts in the first period and ends in the 40th, in which
    // neither loop steps, so that period's decisions may fall either side.
    task automatic toggle(input string name, input int term_found, input int duty_found);
        int expected;
        int term_worst;
        int duty_worst;

        check_equal_trips(name);
        check(int'(dut.term_loop.search.rest) == REST_PERIODS && int'(dut.duty_loop.search.rest) == REST_PERIODS,
              $sformatf("%s: rest at %0d and %0d when the watch starts, not %0d", name,
                        dut.term_loop.search.rest, dut.duty_loop.search.rest, REST_PERIODS));
        start_watch();
        repeat (TOGGLE_PERIODS * PERIOD_CYCLES) @(posedge clock);
        watching = 1'b0;

        expected = toggle_steps(TOGGLE_PERIODS);
        check(term_steps == expected && duty_steps == expected,
              $sformatf("%s: %0d TERM and %0d DCC steps in %0d us, expected %0d each", name, term_steps, duty_steps,
                        TOGGLE_PERIODS, expected));
        check(term_highest == term_found && term_lowest >= term_found - 1,
              $sformatf("%s: TERM visited %0d to %0d, calibrated %0d", name, term_lowest, term_highest, term_found));
        check(duty_highest == duty_found && duty_lowest >= duty_found - 1,
              $sformatf("%s: DCC visited %0d to %0d, calibrated %0d", name, duty_lowest, duty_highest, duty_found));
        check(step_faults == 0,
              $sformatf("%s: %0d tracking steps larger than one code or closer than 1 us, first %s",
                        name, step_faults, first_fault));
        check_visited(name, 1'b1, term_lowest, term_highest, term_worst);
        check_visited(name, 1'b0, duty_lowest, duty_highest, duty_worst);

        $display("term_steps_%s = %0d", name, term_steps);
        $display("dcc_steps_%s = %0d", name, duty_steps);
        $display("term_lowest_code_%s = %0d", name, term_lowest);
        $display("dcc_lowest_code_%s = %0d", name, duty_lowest);
        $display("term_highest_code_%s = %0d", name, term_highest);
        $display("dcc_highest_code_%s = %0d", name, duty_highest);
        $display("term_worst_milliohm_%s = %0d", name, term_worst);
        $display("dcc_worst_residual_milli_pct_%s = %0d", name,
                 duty_worst - (table_word(1'b0, 3) + table_word(1'b0, 4)) / 2);
    endtask

    task automatic restart(input string name, input bit timeout_expected, input int timeout,
                           input string duty_file, input int index);
        bit reached;
        int term_code;
        int duty_code;

        load_table(duty_file, 1'b0);
        write_register(CTRL, ENABLE | START | PRBS_ON);
        wait_for_state(TERM_CAL, reached);
        check(reached, $sformatf("%s: STATUS never showed TERM_CAL after a start in DATA", name));
        wait_for_state(DATA, reached);
        check(reached, $sformatf("%s: STATUS never returned to DATA after the restart", name));
        check_result($sformatf("%s after restart", name), timeout_expected, taps_for(index), 16'(timeout),
                     term_code, duty_code);
    endtask

    task automatic prbs(input string name);
        logic [31:0] data;

        repeat (PRBS_CYCLES) @(posedge clock);
        read_register(PRBS_ERR, data);
        check(data == 0, $sformatf("%s: PRBS_ERR reads %0d without an inserted error", name, data));

        write_register(CTRL, ENABLE | PRBS_ON | INSERT_ERROR);
        read_register(CTRL, data);
        check(data == (ENABLE | PRBS_ON), $sformatf("%s: CTRL reads %h after insert_error", name, data));
        repeat (PRBS_CYCLES) @(posedge clock);
        read_register(PRBS_ERR, data);
        check(data == 3, $sformatf("%s: PRBS_ERR reads %0d after one inserted error, not 3", name, data));

        repeat (PRBS_CYCLES) @(posedge clock);
        read_register(PRBS_ERR, data);
        check(data == 3, $sformatf("%s: PRBS_ERR moved to %0d with no further error", name, data));
        read_register(STATUS, data);
        check(data[2:0] == DATA, $sformatf("%s: STATUS left DATA on a CTRL write without start", name));
    endtask

    task automatic override(input string name, input int duty_found);
        logic [31:0] data;

        write_register(TERM, 32'd7);
        write_register(DCC, 32'd200);
        write_register(CTRL, ENABLE | PRBS_ON | OVERRIDE);
        read_register(CTRL, data);
        check(data == (ENABLE | PRBS_ON | OVERRIDE), $sformatf("%s: CTRL reads %h", name, data));
        read_register(TERM, data);
        check(data == 7 && legs_seen === thermometer(7),
              $sformatf("%s: TERM %0d and legs %b under override, written 7", name, data, legs_seen));
        read_register(DCC, data);
        check(data == 200 && dcc_seen === 8'd200,
              $sformatf("%s: DCC %0d and dcc_code %0d under override, written 200", name, data, dcc_seen));

        write_register(CTRL, ENABLE | PRBS_ON);
        read_register(TERM, data);
        check(data[31:5] == '0 && legs_seen === thermometer(data[4:0]),
              $sformatf("%s: TERM %0d and legs %b after override", name, data, legs_seen));
        read_register(DCC, data);
        check(data == duty_found && dcc_seen === 8'(duty_found),
              $sformatf("%s: DCC %0d and dcc_code %0d after override, found %0d", name, data, dcc_seen, duty_found));
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        string case_file;
        string kind;
        string name;
        string term_file;
        string duty_file;
        string second_file;
        int    handle;
        int    fields;
        int    timeout;
        int    timeout_expected;
        int    index;
        int    term_code;
        int    duty_code;
        int    case_failures;

        if (!$value$plusargs("cases=%s", case_file))
            $fatal(1, "logic_tb: +cases= is missing");
        handle = $fopen(case_file, "r");
        if (handle == 0)
            $fatal(1, "logic_tb: cannot open %s", case_file);

        // reset, with the first tables in place
        fields = $fscanf(handle, "%s %s %d %d %s %s %s\n", kind, name, timeout, timeout_expected,
                         term_file, duty_file, second_file);
        if (fields != 7)
            $fatal(1, "logic_tb: the first case of %s is garbled", case_file);
        load_table(term_file, 1'b1);
        load_table(duty_file, 1'b0);
        repeat (2) @(posedge clock);
        @(negedge clock);
        reset = 1'b0;
        comparing = 1'b1;

        index = 0;
        while (fields == 7) begin
            if (!(kind == "cal" || kind == "track" || kind == "track_term" || kind == "track_duty" || kind == "override" ||
                  kind == "override_start" || kind == "override_term" || kind == "override_duty" ||
                  kind == "restart" || kind == "steady" || kind == "toggle" || kind == "data") ||
                timeout_expected < 0 || timeout_expected > 1 || timeout < 1 || timeout > 16'hffff)
                $fatal(1, "logic_tb: case %s is garbled", name);
            load_table(term_file, 1'b1);
            load_table(duty_file, 1'b0);
            access_errors = 0;
            case_failures = failures;
            if (kind == "override_start" || kind == "override_term" || kind == "override_duty")
                override_bring_up(name, index, timeout, kind, term_code, duty_code);
            else
                bring_up(name, index, timeout, timeout_expected, term_code, duty_code);
            $display("term_code_%s = %0d", name, term_code);
            $display("dcc_code_%s = %0d", name, duty_code);

            // Icarus cannot take a string as a case expression.
            if (kind == "track") begin
                track(name, 1'b1, 2, second_file, term_file);
            end else if (kind == "track_term") begin
                track(name, 1'b1, 1, second_file, term_file);
            end else if (kind == "track_duty") begin
                track(name, 1'b0, 1, second_file, duty_file);
            end else if (kind == "override") begin
                override_held(name, term_code, duty_code);
            end else if (kind == "restart") begin
                restart_sweep(name, term_code, duty_code);
            end else if (kind == "steady") begin
                steady(name);
            end else if (kind == "toggle") begin
                toggle(name, term_code, duty_code);
            end else if (kind == "data") begin
                prbs(name);
                override(name, duty_code);
                restart(name, timeout_expected, timeout, second_file, index);
            end
            check(access_errors == 0, $sformatf("%s: %0d register accesses raised reg_error", name, access_errors));
            $display("misses_%s = %0d", name, failures - case_failures);

            index++;
            fields = $fscanf(handle, "%s %s %d %d %s %s %s\n", kind, name, timeout, timeout_expected,
                             term_file, duty_file, second_file);
            if (fields != 7 && fields != -1)
                $fatal(1, "logic_tb: case %0d of %s is garbled", index + 1, case_file);
        end
        $fclose(handle);
        $display("cases = %0d", index);

        comparing = 1'b0;
        check(word_mismatches == 0,
              $sformatf("word_out differs from lane_source in %0d cycles", word_mismatches));
        check(decoded_first == 0 && decoded_other == 0,
              $sformatf("decoded bits differ: %0d first bits of a word, %0d others", decoded_first, decoded_other));

        $display("decoded_errors_first_bit = %0d", decoded_first);
        $display("decoded_errors_other_bits = %0d", decoded_other);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("cal_fail_flagged = %0d", cal_fail_flagged);

        // The counts carry the verdict, so a failing run still ends normally.
        if (failures != 0)
            $display("logic_tb: FAIL");
        else
            $display("logic_tb: PASS");
        $finish(0);
    end

endmodule
