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
regs            register block, registered on both sides of its port                87
sequencer       bring-up sequence                                                   6
synchroniser    two flip-flops on a comparator decision, one for each loop          2
cal_search      two binary searches, straight and swapped, and the mean
term_cal        cal_search for the termination, with tracking in data mode          58
dcc_loop        cal_search for the corrector                                        53
cotbin_logic    the top                                                             407
==============  ==================================================================  ===========

The flip-flop counts come from Yosys synthesis of each module alone, as the project's tests run it. The top has 1763 cells.

Every register takes ``reset`` synchronously from the port, except the first stage of each synchroniser and the register port's address and write data, which take their inputs in every cycle. The host must hold ``reset`` high for at least two clock cycles. One rising edge with reset high is enough for every register today (the reset test applies exactly one), so the rule leaves one cycle of margin.

2 Registers
-----------

The register port takes an access in a cycle with ``reg_select`` high, and it can take one in every cycle. The port is registered on both sides. ``reg_select``, ``reg_write``, ``reg_address`` and ``reg_write_data`` are taken into registers at the rising edge that samples the access, the access is decoded in the cycle after it, and ``reg_read_data`` and ``reg_error`` are driven from registers. The read latency is two cycles. The timing of one access is given in the table below, counted in rising edges from the edge that samples ``reg_select`` high (edge 0).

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

Writing start or insert_error as 1 gives a one-cycle pulse, and both read 0. TERM and DCC read the written code while override is set and the loop's code otherwise, and the slice gets the same code. An inserted error inverts bit 0 of the next word that the checker takes, which the self-synchronising rule counts three times. A write to STATUS or PRBS_ERR, and any access to address 7, changes nothing, reads 0 and raises ``reg_error``.

The checker is pipelined in four stages, each a register that loads on the word strobe: the word's mismatch bits, four partial sums of eight bits each, the word's sum, and the count. PRBS_ERR latency is therefore three words. A word's errors reach the count at the third strobe after the one that takes the word, six clock cycles later, and a read of PRBS_ERR adds the two cycles of the register port. A clear zeroes the count at once and empties the pipeline, so no word taken before the clear is counted after it.

3 Bring-up
----------

The sequencer runs the states below in order. Reset, or enable low, returns it to IDLE. A start in any later state recalibrates from the beginning.

=====  =========  ======================================================================
Code   State      Action
=====  =========  ======================================================================
0      IDLE       waits for start with enable set
1      TERM_CAL   runs the termination loop until it finishes
2      DUTY_CAL   runs the corrector loop until it finishes
3      TAP_LOAD   loads the tap outputs from TAPS for one cycle, clears the checker
4      DATA       done; the checker counts if prbs_on is set, and the termination tracks
=====  =========  ======================================================================

4 Calibration loops
-------------------

Each loop searches its code twice, once with the comparator inputs straight and once with them swapped and the decision inverted. A decision of 1 means that the target lies above the code under test (pad resistance above 50 ohm, or duty below 50 %). Each search first tests the two ends of the range and then one bit a step from the top, and its trip code is the first code whose decision is 0. The loop loads the mean of the two trip codes rounded down, because each trip code lies up to one code past its crossing, so the comparator offset cancels and the result lies within one code of the crossing.

The loop sets its fail flag and loads its fallback code when a search ends at a range end, when the two trip codes lie further apart than the separation limit, or when the loop uses more steps than TIMEOUT allows. A time-out also sets the loop's time-out flag. A normal calibration takes 14 steps (228 ns) for the termination and 20 steps (1.28 us) for the corrector. The parameters are given in the table below.

===========  ====  ========  ==========  ======  ===================================================================
Loop         Bits  Fallback  Separation  Settle  Reason of the separation limit
===========  ====  ========  ==========  ======  ===================================================================
termination  5     15        7 codes     4       eight sigma of a 5 mV comparator offset at 8 mV a step, plus two
corrector    8     128       47 codes    16      eight sigma of 5 mV at 8 mV per 1 % of duty and 0.111 % a code
                                                 (ff, code 127 to 128, the smallest step), plus two
===========  ====  ========  ==========  ======  ===================================================================

The limit is counted in codes at the corner where a code is smallest, so that a healthy comparator never trips it at any corner. The settle times are clock cycles between a code or swap change and the decision. The corrector's settle time is 64 ns. Its widest code change, from code 0 to code 255, moves the duty by 44 % at ss. Two ideal 5 ns sections would bring that to within half a code (1/550) in about 43 ns, but the detector as built settles to a quarter of a code in 72.5 to 123.5 ns (the document on duty-cycle calibration), so the settle time must rise to 36 cycles. Until then the row ``duty_det_settle`` is pending.

In data mode the termination loop keeps tracking. Once a microsecond it takes one straight and one swapped decision at its code, and it steps up or down by one only when both agree, so it moves at most one thermometer step per microsecond and holds within the comparator offset of the crossing. A loop that has failed does not track, so a stuck comparator can't walk the fallback code to an end of the range.

Each comparator decision enters through a two-flop synchroniser (``term_sync`` and ``duty_sync``), because near balance the comparator can resolve at any time relative to the clock edge. The search sees a decision two cycles after the edge at which the first stage takes it, and a decision that settles too late for that edge reaches it one cycle later.

5 Verification
--------------

5.1 Logic bench
~~~~~~~~~~~~~~~

The logic bench (``make logic``) brings the whole top up through its register port on decision tables of the model of the analog side, and checks every register and code against the table's expected code. The model gives the pad resistance against code from the driver bench's figures at tt (67.0 ohm at code 0 and 37.4 ohm at code 31), the sheet factor of res_high_po at each corner and a body coefficient of 5.4e-4 per K. The model's replica carries 100 uA into 85 times the pad leg against 85 times 50 ohm, which makes one step 8.0 to 8.5 mV near 50 ohm. The transistor replica carries 1.2 times the reference through its switch stacks, and gives 8.5 to 9.2 mV (termination bench). The corrector's duty moves 0.144, 0.173 and 0.120 % a code at tt, ss and ff (the mean step from code 0 to code 255), and the detector gives 8 mV per 1 % of duty. Both comparators get an offset as a parameter.

The codes found at each corner and temperature end, with no comparator offset, are given in the table below (``signoff sim signoff/cotbin.toml logic``, RTL in Icarus, 17 cases, 392 checks, 0 failures, 5.1 CPU s).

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
tracking                        ss, calibrated at -40 C, then 105 C and back        19      128       no
data mode                       PRBS count 0, then 3 after one inserted error,      14      128       no
                                override, restart in DATA
==============================  ==================================================  ======  ========  =======

Each case that must succeed is checked for a result within one code of the true code, a pad resistance of 45 to 55 ohm or a residual duty within 1.5 %, and clear flags. Each case that can't succeed is checked for its flag and the fallback code, and is followed by one that must succeed, so that the flags are seen to clear. The words on ``word_out`` are compared in every cycle with an independent model of the lane source, and both streams are decoded as the far end decodes them.

A precoder that drops its carry across the word boundary is a planted fault of the sign-off configuration. With it, the bench's word check fails, and every decoded error lies on the first bit of a word (``decoded_errors_first_bit`` above 0, ``decoded_errors_other_bits`` 0).

5.2 Reset test
~~~~~~~~~~~~~~

The reset test applies one reset edge from power-up and then, for 40 cycles, compares every output of the top and 407 register bits of its modules against X and Z, and the outputs against their reset values bit by bit. It prints ``reset_unknown_outputs = 0`` and ``reset_value_mismatches = 0``.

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
cal_search_tb   10301   861 calibrations: offsets, three sigma, stuck comparators, targets beyond either
                        end, separation at and above the limit, step limits, tracking
sequencer_tb    228     every transition, start in every state, enable low from every state
==============  ======  ===================================================================================
