Cotbin logic
============

1 Design
--------

The logic of the slice is one SystemVerilog top, ``cotbin_logic``, on the bench's 250 MHz clock. The word logic advances on a 125 MHz word strobe, so each 32-bit word takes two clock cycles. The top sends the precoded PRBS7 words to the 16:4 tree, checks its own generator's words, holds the registers, runs the bring-up sequence and closes the termination and corrector loops. Its codes are static outputs to the slice, and the two comparator decisions and swap controls are its only analog-facing pins. The modules are listed in the table below.

==============  ==================================================================  ===========
Module          Function                                                            Flip-flops
==============  ==================================================================  ===========
prbs_gen        PRBS7 generator, 32 bits a word                                     39
precoder        duo-binary precoder folded across the word                          32
ser32to16       32:16 stage, bits 15:0 first                                        32
prbs_check      self-synchronising PRBS7 checker, pipelined on the word strobe      81
regs            register block, registered on both sides of its port                100
sequencer       bring-up sequence                                                   8
synchroniser    two flip-flops on a comparator decision, one for each loop          2
cal_search      two binary searches, straight and swapped, the mean, and tracking
term_cal        cal_search for the termination, with tracking in data mode          145
dcc_loop        cal_search for the corrector, with tracking in data mode            193
cotbin_logic    the top                                                             644
==============  ==================================================================  ===========

The flip-flop counts come from Yosys synthesis of each module alone, as the project's tests run it. The top has 2419 cells.

Every register takes ``reset`` synchronously from the port, except the first stage of each synchroniser and the register port's address and write data, which take their inputs in every cycle. The host must hold ``reset`` high for at least two clock cycles. One rising edge with reset high is enough for every register today (the reset test applies exactly one), so the rule leaves one cycle of margin.

2 Registers
-----------

The register port takes an access in a cycle with ``reg_select`` high, and it can take one in every cycle. The port is registered on both sides. ``reg_select``, ``reg_write``, ``reg_address`` and ``reg_write_data`` are taken into registers at the rising edge that samples the access, the access is decoded in the cycle after it, and ``reg_read_data`` and ``reg_error`` are driven from registers. The read latency is two cycles. TERM and DCC read the codes in use as they stood one cycle before the decode, because those two are registered after the override select. The timing of one access is given in the table below, counted in rising edges from the edge that samples ``reg_select`` high (edge 0).

=====  ==========================================================================
Edge   Event
=====  ==========================================================================
0      the access is taken into the port registers
1      a write reaches its field, and a start or insert_error pulse begins
1      ``reg_read_data`` and ``reg_error`` are loaded from the fields as they
       stand in the cycle before this edge
2      the host takes ``reg_read_data`` and ``reg_error``
=====  ==========================================================================

A read sampled at edge 1 or later returns the value of a write sampled at edge 0. ``reg_read_data`` holds the data of the last access until the next one, and ``reg_error`` is high for the one cycle after edge 1. The registers are given in the table below.

====  ========  ======  =====================================================================  ==============
Addr  Name      Access  Bits                                                                   Reset
====  ========  ======  =====================================================================  ==============
0     CTRL      rw      [0] enable, [1] start, [2] prbs_on, [3] override, [4] insert_error     0
1     STATUS    r       [2:0] state, [3] done, [4] term_fail, [5] duty_fail,                   0
                        [6] term_timeout, [7] duty_timeout
2     TAPS      rw      [4:0] pre, [9:5] main, [14:10] post                                    31, 0, 0
3     TERM      rw      [4:0] termination code                                                 15
4     DCC       rw      [7:0] corrector code                                                   128
5     TIMEOUT   rw      [15:0] step limit of each calibration                                  64
6     PRBS_ERR  r       [15:0] checker error count, saturating                                 0
====  ========  ======  =====================================================================  ==============

Writing start or insert_error as 1 gives a one-cycle pulse, and both read 0. TERM and DCC read the written code while override is set and the loop's code otherwise, and the slice gets the same code. Override set during a calibration fails that calibration (section 4.3). An inserted error inverts bit 0 of the next word that the checker takes, which the self-synchronising rule counts three times. A write to STATUS or PRBS_ERR, and any access to address 7, changes nothing, reads 0 and raises ``reg_error``.

The checker is pipelined in four stages, each a register that loads on the word strobe: the word's mismatch bits, four partial sums of eight bits each, the word's sum, and the count. PRBS_ERR latency is therefore three words. A word's errors reach the count at the third strobe after the one that takes the word, six clock cycles later, and a read of PRBS_ERR adds the two cycles of the register port. A clear zeroes the count at once and empties the pipeline, so no word taken before the clear is counted after it.

3 Bring-up
----------

The sequencer runs the states below in order. Reset, or enable low, returns it to IDLE. A start in any later state recalibrates from the beginning. A start and enable low also abort a search in progress (section 4.3). Override set in TERM_CAL or DUTY_CAL fails the calibration in progress, and the sequence goes on to the next state as after any failed calibration.

=====  =========  ======================================================================
Code   State      Action
=====  =========  ======================================================================
0      IDLE       waits for start with enable set
1      TERM_CAL   runs the termination loop until it finishes or fails
2      DUTY_CAL   runs the corrector loop until it finishes or fails
3      TAP_LOAD   loads the tap outputs from TAPS for one cycle, clears the checker
4      DATA       done; the checker counts if prbs_on is set, and both loops track
=====  =========  ======================================================================

4 Calibration loops
-------------------

4.1 Search
~~~~~~~~~~

Each loop searches its code twice, once with the comparator inputs straight and once with them swapped and the decision inverted. A decision of 1 means that the target lies above the code under test (pad resistance above 50 ohm, or duty below 50 %). Each search first tests the two ends of the range and then one bit a step from the top, and its trip code is the first code whose decision is 0. The loop loads the mean of the two trip codes rounded down, because each trip code lies up to one code past its crossing, so the comparator offset cancels and the result lies within one code of the crossing.

The loop sets its fail flag and loads its fallback code when a search ends at a range end, when the two trip codes lie further apart than the separation limit, or when the loop uses more steps than TIMEOUT allows. A time-out also sets the loop's time-out flag. The result takes four cycles after the last decision. The sum and the difference of the low halves of the two trip codes are registered in the first cycle with their carry and borrow, the high halves follow in the second, the separation compare and the range-end flag are registered in the third, and the choice between the mean and the fallback is made in the fourth. The decision step itself reads only registers prepared during the wait. The decision arrives registered with the swap taken out, the sampling flag is registered a cycle ahead of its edge, and both possible outcomes of the decision (done, range end, trip code and next code) are registered from the code, the probe and the phase, as are both possible trip codes (the lower one over two cycles), both range-end flags and the codes one above and one below the present code are registered in every cycle, because the code and the probe hold for the whole wait. The step count is compared with TIMEOUT in three registered stages (TIMEOUT taken into the loop, the count's upper and lower bits compared apart, then the flag), which the search reads only at a decision, at least two cycles after the count last changed. The count advances at every decision, the last one and a time-out included, so its enable does not depend on the decision. Tracking's rest has its end and its count down registered, so a tick only selects the count down. No path from a register to a register then holds more than one add or compare of at most 5 bits and its carry, or an 8-bit increment, as DR-20 asks for the slow corner (sky130_fd_sc_hd, ss_100C_1v60, 4 ns with a 5 % derate). The flow's figures are given in the document on the logic flow. The parameters of both loops are given in the table below.

===========  ====  ========  ==========  =============  ======================================================
Loop         Bits  Fallback  Separation  SETTLE_CYCLES  Reason of the separation limit
===========  ====  ========  ==========  =============  ======================================================
termination  5     15        7 codes     11             eight sigma of a 5 mV comparator offset at 8 mV a
                                                        step, plus two
corrector    8     128       47 codes    41             eight sigma of 5 mV at 8 mV per 1 % of duty and
                                                        0.111 % a code (ff, code 127 to 128), plus two
===========  ====  ========  ==========  =============  ======================================================

The limit is counted in codes at the corner where a code is smallest, so that a healthy comparator never trips it at any corner. Its 5 mV sigma is the limit of the row ``comparator_offset_sigma``, not a measured figure. The comparator measures 1.20 mV over 16 samples at tt on the schematic, and 1.58 mV before ``mult`` was passed with the ``m`` of its paired devices (``signoff sim signoff/cotbin.toml comparator --corner tt``). A normal calibration takes 14 decisions and 158 cycles (632 ns) for the termination and 20 decisions and 824 cycles (3.30 us) for the corrector. ``SETTLE_CYCLES`` must be 4 at least, because the outcomes are ready three cycles after a change.

4.2 Settle time and the synchroniser
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each comparator decision reaches its loop through ``synchroniser`` (``STAGES`` = 2), and the search registers it once more with the swap taken out (``DECISION_REGISTERS`` = 1 in ``cal_search``). A code or swap change launched at clock edge 0 is followed by the decision that the synchroniser's first stage samples at edge W = ``SETTLE_CYCLES`` - ``STAGES`` - ``DECISION_REGISTERS``, and that is the decision the loop acts on, at edge ``SETTLE_CYCLES``. The comparator made that decision at its own edge W - 1 and must have settled within the following 4 ns. The next code or swap change is launched at edge ``SETTLE_CYCLES``, so every step of the search and of tracking takes exactly ``SETTLE_CYCLES`` cycles. The wait of both loops is given in the table below, with the code or swap change taken to reach the analog side 0.5 ns after edge 0.

===========  =============  ==  ===============  ==================  ========================================
Loop         SETTLE_CYCLES  W   Comparator edge  Input settled for   Slowest settling it must cover
===========  =============  ==  ===============  ==================  ========================================
termination  11             8   7                27.5 ns             replica, 18.3 ns to half a step after
                                                                     code 0 to 31 at ss and -40 C
corrector    41             38  37               147.5 ns            detector, 72.5 to 123.5 ns to a quarter
                                                                     code after code 0 to 255
===========  =============  ==  ===============  ==================  ========================================

Both counts hold the comparator's 3.5 ns from its edge to a settled decision inside the cycle before edge W. The termination needs at least 6 cycles of settling and the corrector at least 36 with the comparator (the design notes "Termination search misled by an unsettled replica" and "Duty detector settling against the loop's settle time"). Each keeps two cycles more above its slowest settling, 9.2 ns for the replica and 24 ns for the detector, so a slower sample of the replica or the detector than the schematic's still decides on a settled input.

4.3 Tracking
~~~~~~~~~~~~

Both loops track in DATA. Once a microsecond (``TRACK_CYCLES`` = 250) a loop takes one straight and one swapped decision at its code, each after its own ``SETTLE_CYCLES``. The period says up when both decisions ask for a higher code, down when both ask for a lower one, and hold otherwise. The loop steps by one code only when two periods in a row say the same, and it then starts afresh, so it moves at most one code in 2 us and never past either end of its range. After a step up, and after a calibration, a step down is refused for ``REST_PERIODS`` = 32 periods. The code below was then just seen to lie under the crossing, and stepping back onto it is what toggled the code when the two trip codes were equal (DR-36). With equal trip codes and no offset the code therefore rests for 32 us at the calibrated code, steps down for two periods and returns, so it spends 2 us of about every 35 us one code below the crossing (the design note "Tracking toggles between two codes at equal trip codes").

Tracking is frozen while override is set, because the replica and the detector then see the written codes. The period and the agreement start afresh at the release, so the first step can come 2 us after it. A loop whose calibration failed does not track, so a stuck comparator can't walk the fallback code to an end of the range. A start, or enable going low, aborts a search in progress, which then returns to its fallback code with busy low and no finish, and the sequencer takes a finish only when no run pulse is being issued to that loop, so a finish of a replaced search is never taken for the new one (DR-21, DR-22).

Override set in TERM_CAL or DUTY_CAL aborts the search in progress as failed, because the replica and the detector then see the written codes, and a decision taken then answers for the written code instead of the probe (DR-40). The sequencer registers the abort together with ``abort_fails`` one cycle after override is set, and in the next cycle the loop loads its fallback code, sets its fail flag and gives its finish. A decision taken on a written code needs at least three more cycles through the synchroniser and the decision register, so none reaches the search. The sequencer takes that finish as it takes any failed calibration, and goes on to DUTY_CAL after the termination loop and to TAP_LOAD and DATA after the corrector. A search that starts while override is still set fails in the same way, so a start written with override set fails both loops, and so does override held from the termination search into DUTY_CAL. The sequence then ends in DATA with done set and the fail flags readable in STATUS, and the failed loops hold their fallback codes without tracking until the next start. The timeout flags stay low. A start or enable going low in the same cycle takes precedence and aborts with no flag, and override in IDLE, TAP_LOAD or DATA aborts nothing.

4.4 Dead band
~~~~~~~~~~~~~

With an offset, tracking rests where the straight and the swapped decision disagree, up to the offset away from the crossing. The largest offset that each separation limit accepts, and the residual that tracking leaves after the model's table changes from one temperature end to the other, are given in the table below for a positive offset (the negative offset gives the same codes). The figures come from the model of the analog side with no circuit simulated, and ``signoff sim signoff/cotbin.toml logic`` prints their worst cases with the run of section 5.1. The corrector runs at 55 % input with a duty drift of 7 steps of 0.173 % over -40 to 105 C at every corner, as the transistor loop found at ss.

===========  ======  ==============  ===============  ===========  =========  =========  =============
Loop         Corner  From, to (C)    Largest offset   Calibrated   At rest    True code  Residual
===========  ======  ==============  ===============  ===========  =========  =========  =============
termination  tt      -40, 105        30.79 mV         12           12         16         +3.448 ohm
termination  tt      105, -40        29.30 mV         16           16         12         -4.152 ohm
termination  ss      -40, 105        26.85 mV         19           20         24         +2.621 ohm
termination  ss      105, -40        25.03 mV         23           23         19         -3.681 ohm
termination  ff      -40, 105        36.51 mV         4            4          8          +3.996 ohm
termination  ff      105, -40        33.96 mV         8            8          4          -4.296 ohm
corrector    tt      -40, 105        27.24 mV         89           89         98         -1.246 %
corrector    tt      105, -40        27.18 mV         98           98         90         +1.253 %
corrector    ss      -40, 105        32.85 mV         96           96         103        -1.173 %
corrector    ss      105, -40        32.85 mV         103          103        96         +1.243 %
corrector    ff      -40, 105        22.61 mV         82           82         92         -1.161 %
corrector    ff      105, -40        22.70 mV         92           92         82         +1.245 %
===========  ======  ==============  ===============  ===========  =========  =========  =============

Both rows hold on the model, the termination within 45.70 to 54.00 ohm and the duty within 1.253 %. A three-sigma offset (15 mV) calibrates without a flag at every corner. At these offsets the corrector's dead band (2.8 to 4.1 % of duty) is wider than the whole drift over temperature (1.21 %), so tracking does not move the corrector code at all, and its residual is the calibration residual plus the drift. On transistors the offset at the limit leaves 1.0407 % at ss after tracking, and with the largest mismatch residual of the same CI run (+0.3263 %) the sum would be about 1.37 %, inside the 1.5 % row, while the crossed corner ss_rc_low leaves 1.6439 % with no mismatch at all (the document on crossed corners, section 8). No separation limit can close the gap at that corner while it still accepts three sigma, because the dead band in codes is set by the limit alone. A limit of 10 codes keeps the dead band within 0.99 % of duty, and accepting three sigma within it needs a detector gain of about 34 mV per 1 % of duty, or a comparator trimmed to an offset sigma of about 1.2 mV at the present 8 mV per 1 %. The untrimmed comparator now measures about that (section 4.1), but 16 samples leave its sigma uncertain by about 18 %, and the limit of 47 codes still rests on 5 mV, so this alone does not close the gap.

A decision that settles too late for the first stage's edge reaches the loop one cycle later, as with any asynchronous input, so the counts above do not rely on it.

5 Verification
--------------

5.1 Logic bench
~~~~~~~~~~~~~~~

The logic bench (``make logic``) brings the whole top up through its register port on decision tables of the model of the analog side, and checks every register and code against the table's expected code. The model gives the pad resistance against code from the driver bench's figures at tt (67.0 ohm at code 0 and 37.4 ohm at code 31), the sheet factor of res_high_po at each corner and a body coefficient of 5.4e-4 per K. The model's replica carries 100 uA into 85 times the pad leg against 85 times 50 ohm, which makes one step 8.0 to 8.5 mV near 50 ohm. The transistor replica carries 1.2 times the reference through its switch stacks, and gives 8.5 to 9.2 mV (termination bench). The corrector's duty moves 0.144, 0.173 and 0.120 % a code at tt, ss and ff (the mean step from code 0 to code 255), and the detector gives 8 mV per 1 % of duty. Both comparators get an offset as a parameter. The corrector's duty drifts by -0.0083 % per K before correction, 7 steps at ss over the temperature range, as the transistor loop found at 55 % input (DR-26).

The comparators are clocked on the rising edge of the logic clock and settle as the transistor circuits do. A code or swap change reaches the analog side 0.5 ns after its edge, and the comparator input then follows it through one pole, 3.7 ns for the replica and 17.8 ns for the detector, which brings a change from code 0 to code 255 to a quarter code in 123.5 ns. Each comparator decides on its input at its edge, and the decision appears 3.5 ns later, so it reaches the synchroniser's first stage at the next edge. A loop that waited less than section 4.2 gives decides on an input still settling, and the project's tests require the bench to fail with the termination loop at 4 cycles (case ss at 105 C) and the corrector at 16 cycles (case duty after a full step). The bench refuses any table whose comparator inputs, once settled, do not give the table's own decisions.

The codes found at each corner and temperature end, with no comparator offset, are given in the table below (``signoff sim signoff/cotbin.toml logic`` at commit f520bc2, RTL in Icarus, 30 cases, 812 checks, 0 failures, 8 calibrations flagged as expected, 21.7 CPU s).

======  =============  ==============  ============  =============
Corner  TERM at -40 C  TERM at 105 C   DCC at -40 C  DCC at 105 C
======  =============  ==============  ============  =============
tt      12             16              128           128
ss      19             24              128           128
ff      4              8               128           128
======  =============  ==============  ============  =============

The other cases of the same run are given in the table below.

==============================  ==================================================  ======  ========  =======
Case                            Conditions                                          TERM    DCC       Flagged
==============================  ==================================================  ======  ========  =======
offset +20 mV, offset -20 mV    tt, both comparators                                13, 13  128, 128  no
three sigma                     15 mV on both comparators                           14      128       no
stuck high, stuck low           both comparators                                    15, 15  128, 128  yes
duty 45 %, duty 55 %            0.5 % buffer error, 20 mV offset                    14, 14  159, 90   no
range                           resistors 20 % high at ss and 105 C, so no code     15      128       yes
                                reaches 50 ohm
time-out                        TIMEOUT = 3                                         15      128       yes
duty beyond range               10 % input and 10 % buffer error, past the          14      128       yes
                                corrector's 18.4 % at tt
duty after a full step          -0.5 % input error, so the crossing lies 3.5 codes  14      132       no
                                above code 128, the probe that follows code 255
override at the start           ss, 27 C, 55 % input, override written with the     15      128       yes
                                start and released in DATA
override in the termination     the same, override held for 11 cycles over the      15      128       yes
search                          second bit of the swapped termination search, so
                                the corrector starts under it too
override in the corrector       the same, override held for 41 cycles over the      21      128       yes
search                          second bit of the swapped corrector search
tracking                        ss, calibrated at -40 C, then 105 C and back,       19, 24  128       no
                                TERM 24 at 105 C
override held                   TERM 7 and DCC 200 under override for 4 us, then    14      128       no
                                6 us after the release
restart sweep                   a second start 0 to 938 cycles after the first,     14      128       no
                                every 67 cycles, and enable low 60 and 540 cycles
                                after a start
equal trips                     tt, no offset, both codes steady for 10 us          14      128       no
equal trips over 40 us          ss, 27 C, 55 % input, no offset, tracked for 40 us  21      100       no
                                in DATA, 2 TERM and 2 DCC steps, codes 21 and 20,
                                100 and 99, worst 50.494 ohm and +0.167 %
termination tracking at the     ss, +26.85 mV and -26.85 mV, calibrated at -40 C,   19, 20  128       no
largest offset                  then 105 C (true code 24)
corrector tracking at the       ss, 55 % input, +32.85 mV and -32.85 mV,            21      96, 96    no
largest offset                  calibrated at -40 C, then 105 C (true code 103)
data mode                       PRBS count 0, then 3 after one inserted error,      14      128       no
                                override, restart in DATA
==============================  ==================================================  ======  ========  =======

Each case that must succeed is checked for a result within one code of the true code, a pad resistance of 45 to 55 ohm or a residual duty within 1.5 %, and clear flags. A tracking case with an offset is held to the row alone, since tracking rests anywhere in its dead band, and every tracking step is checked to be one code and at least 1 us after the last. The case over 40 us counts the steps of each code against the count that ``TRACK_CYCLES``, ``REST_PERIODS`` and the two-period rule give (a step down at the 32nd period after the calibration, back up at the 34th and down again only at the 66th, so two steps of each code in 40 us), and holds every code visited to the calibrated code and the one below and to its row on the model. After each start of the restart sweep both searches must be idle in DATA with the codes of the first calibration, and done must have risen exactly once. The bench prints the failed checks of each case as ``misses_`` followed by the case's name, the code each tracking case reached as ``tracked_code_``, the steps, lowest and highest codes and worst values of the case over 40 us (``term_steps_``, ``term_lowest_code_``, ``term_worst_milliohm_``, ``dcc_worst_residual_milli_pct_`` and the like), and the figures of section 4.4. Each case that can't succeed is checked for its flag and the fallback code, and is followed by one that must succeed, so that the flags are seen to clear. The override cases write TERM 7 and DCC 200, check that the pins carry them while override is set, and check after the release that every failed loop holds its fallback code for 4 us. Override is set about two cycles into the wait of the decision it covers and held for that loop's settle count. The RTL of commit ab6a9a0, in which override only froze tracking, gave TERM 23 and DCC 82 with no flag in the two cases held over a decision, where a clean start at the same point gives 21 and 100 (the design note "Override during a calibration loaded a wrong code"). The words on ``word_out`` are compared in every cycle with an independent model of the lane source, and both streams are decoded as the far end decodes them.

A precoder that drops its carry across the word boundary is a planted fault of the sign-off configuration. With it, the bench's word check fails, and every decoded error lies on the first bit of a word (``decoded_errors_first_bit`` above 0, ``decoded_errors_other_bits`` 0).

5.2 Reset test
~~~~~~~~~~~~~~

The reset test applies one reset edge from power-up and then, for 40 cycles, compares every output of the top and 660 register bits of its modules against X and Z, and the outputs against their reset values bit by bit. It prints ``reset_unknown_outputs = 0`` and ``reset_value_mismatches = 0``.

5.3 Block testbenches
~~~~~~~~~~~~~~~~~~~~~

Each module has a self-checking Icarus testbench that the project's tests run, and each test also plants faults in a copy of its module and requires the testbench to catch them. The counts are given below.

==============  ======  ===================================================================================
Testbench       Checks  Main cases
==============  ======  ===================================================================================
prbs_check_tb   126     clean streams of every seed, PRBS_ERR latency in words, one flipped bit at each
                        position (3 errors), a flip across the word boundary, enable, clear, a clear with
                        a flipped word at each stage of the pipeline, saturation
regs_tb         411     reset values, read back, unused bits, pulses and their read back, read-only and
                        out-of-range accesses, read latency, one-cycle error
cal_search_tb   10413   869 calibrations: offsets, three sigma, stuck comparators, targets beyond either
                        end, separation at and above the limit, step limits, tracking of both loops,
                        equal trip codes through the rest and the probe below, aborts with and without
                        the fail flag, abort_fails alone
sequencer_tb    443     every transition, start in every state, enable low from every state, finishes
                        in the cycle of a run pulse, abort, override in every state and with a start or
                        enable low
==============  ======  ===================================================================================
