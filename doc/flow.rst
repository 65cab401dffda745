Cotbin logic in the stock flow
==============================

1 Flow
------

The logic top ``cotbin_logic`` is taken from RTL to a routed block on sky130hd by the kit's stock OpenROAD flow, driven by one short script (``flow/run.sh``). The script reads the sources of the Makefile's LOGIC list as they stand, so every run synthesises the current RTL, and it writes every output under ``build/flow/``. Yosys reads the SystemVerilog through its built-in slang frontend. The flow places, builds the clock tree, repairs timing, routes, extracts parasitics with OpenRCX and times the block at a slow and a fast Liberty corner in one session. It runs as one process with two threads at most.

The settings that differ from the platform's defaults are given in the table below.

=======================  ======================================  ===============================================
Setting                  Value                                   Reason
=======================  ======================================  ===============================================
CORNERS                  slow fast                               repair and final timing at both ends
SLOW_LIB_FILES           sky130_fd_sc_hd__ss_100C_1v60           below the slice's 1.71 V and above its 105 C
FAST_LIB_FILES           sky130_fd_sc_hd__ff_n40C_1v95           above the slice's 1.89 V, at -40 C
CORE_UTILIZATION         40 %                                    core sized from the synthesised cell area
PLACE_DENSITY            0.60                                    platform default
SETUP_SLACK_MARGIN       0.05 ns
HOLD_SLACK_MARGIN        0.05 ns
SKIP_CTS_REPAIR_TIMING   1                                       repair runs after the port delays move to the
                                                                 built tree (section 2)
NUM_CORES                2
=======================  ======================================  ===============================================

2 Constraints
-------------

The clock is the bench's 250 MHz on ``clock``, with 0.10 ns of setup and 0.05 ns of hold uncertainty. A derate of 5 % for on-chip variation is applied to cell and net delays, 0.95 early and 1.05 late.

The register host, the comparators and the 16:4 tree all take the logic's clock, so the port delays count from the mean clock arrival at the registers rather than from the clock pin. Before the tree is built they count from the ideal clock. Once it is built, the constraints are read again and refer each delay to the register nearest the mean arrival at both corners, and timing repair runs after that. The port delays are given in the table below.

==========================================  ==========  ==========  ====================================================
Ports                                       Max (ns)    Min (ns)    Reason
==========================================  ==========  ==========  ====================================================
reset, reg_select, reg_write, reg_address,  1.2 in      0.1 in      register host on the same clock, 30 % of the
reg_write_data                                                      period for its launch and wiring
reg_read_data, reg_error                    1.2 out     0.0 out     reads are combinational and taken by the host at
                                                                    the next edge
term_decision, duty_decision                3.5 in      0.1 in      the comparator's clock-to-decision limit in the
                                                                    specification table
word_out                                    1.0 out     -1.0 out    taken by the 16:4 tree on the falling edge, a
                                            (fall)      (fall)      quarter of the word clear of it on both sides
tap_pre, tap_main, tap_post, term_legs,     0.0 out     0.0 out     settled within one period, so that three of the
dcc_code, term_swap, duty_swap                                      four settle cycles of the termination loop remain
==========================================  ==========  ==========  ====================================================

Inputs are driven by a buf_2. The word outputs are loaded with 20 fF and the other outputs with 10 fF.

The generator and the precoder load only on the word strobe, which is a register that toggles every clock cycle, and their loads in the precoder, the 32:16 stage and the checker also take a new word only on the strobe. Paths from the generator and precoder registers to those registers therefore get two cycles for setup, with hold kept at the launch edge. The upper half of the 32:16 stage and the checker's own registers are not starting points of the exception, because the lower half takes the upper half in the cycle after each strobe, and a clear of the checker or a pending inserted error can come in any cycle.

3 Results
---------

The figures of one run of the flow bench (``signoff sim signoff/cotbin.toml flow``, RTL with the seven-bit corrector code) are given in the table below. The slack figures are the worst setup and hold paths of each corner's final report, after extraction. The violation count is the detailed router's after its last iteration. The cell count leaves out the 539 tap cells and the fill cells.

============================  ==================  ========================
Figure                        Value               Specification
============================  ==================  ========================
route_violations              0                   at most 0
setup_slack_slow_ns           -13.498 ns          at least 0
hold_slack_slow_ns            0.564 ns            at least 0
setup_slack_fast_ns           -1.177 ns           at least 0
hold_slack_fast_ns            0.214 ns            at least 0
derate_pct                    5 %                 at least 5 %
cell_count                    2540
core_area_um2                 41853 um2
============================  ==================  ========================

The run took 1077 s of wall time and 1757 CPU seconds, with two threads. Routing and hold are clean at both corners. Setup fails at both corners. The three kinds of path behind the failures are given in the table below, with the worst slack of each in the same run.

================================================  ============  ============  ===================================
Paths                                             Slow (ns)     Fast (ns)     Cause
================================================  ============  ============  ===================================
flip_pending and the checker's registers to its   -13.50        -1.18         word error count in one cycle
error count
term_decision and duty_decision to the searches   -3.36         -0.91         decision used before any register
reg_address and registers to reg_read_data and    -0.98         met           combinational register read
reg_error
================================================  ============  ============  ===================================

The checker sums the 32 mismatch bits of a word one bit after another and adds the sum to its 16-bit count in the same cycle. Yosys maps this to 13 full adders and 6 half adders in series, and the path from ``flip_pending`` takes 17.1 ns from its clock edge at the slow corner. The path can't take two cycles as written, because an inserted error or a clear can reach the checker between strobes. An adder tree would still put five full adders in series ahead of the 16-bit add, about 5 ns at the slow corner by the delays above, so the count needs a pipeline stage, or inputs that change only on the strobe so that the whole checker can take two cycles.

Each comparator decision passes the swap XOR, the kept-code select, the trip increment and the range-end compare before it reaches the search registers, about 3.4 ns at the slow corner. The comparator may take 3.5 ns of the 4 ns period, which leaves the logic about 0.4 ns. The logic needs a register on each decision pin, whose extra cycle the settle counts can absorb. With the comparator's measured 1.46 ns in place of its limit, the same paths would still miss by about 1.3 ns at the slow corner.

Register reads are combinational. At the slow corner the read takes 2.5 ns from ``reg_address`` to ``reg_read_data``, and 3.6 ns from the clock edge at a register (``override``, through the TERM and DCC selects). A host that launches the address and takes the data within one period leaves them 1.5 ns and 2.7 ns. Registered read data, or a read that takes two cycles, would remove the miss.

The repair also left two small misses at the slow corner, besides the three kinds above: register writes from ``reg_address`` (-0.30 ns) and ``word_out`` (-0.03 ns, a flip-flop and its output buffer against the 0.9 ns that the 16:4 tree allows). An earlier run, which held the code outputs to half a period, met both, so these two move with the repair's choices.

4 Running
---------

``make flow`` runs the bench through ``signoff sim``. The bench runs ``flow/run.sh`` and prints the figures above, each read from the flow's own outputs: the final path report of each corner (written at the end of the flow, one file a corner, each path tagged with its corner), the detailed router's log, the final constraints for the derate and the final metrics for the cell count and the core area. The bench empties ``build/flow/`` and runs the flow there every time, so no figure of an earlier run can be printed, and it refuses any argument. A missing report, figure or line, a path of the other corner, or a slack whose sign disagrees with its verdict stops the bench.
