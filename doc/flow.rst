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
BUFFER_PORTS_ARGS        -inputs                                 outputs driven by their own registers or
                                                                 gates, because a port buffer behind a word
                                                                 register takes about 0.25 ns of the 0.9 ns
                                                                 left at the slow corner
SETUP_SLACK_MARGIN       0.05 ns
HOLD_SLACK_MARGIN        0.05 ns
SKIP_CTS_REPAIR_TIMING   1                                       repair runs after the port delays move to the
                                                                 built tree (section 2)
ADDER_MAP_FILE           empty                                   ABC builds each adder for speed, where the
                                                                 kit's full adder cells would ripple at about
                                                                 1 ns a bit at the slow corner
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
reg_read_data, reg_error                    1.2 out     0.0 out     driven from registers and taken by the host at
                                                                    the next edge
term_decision, duty_decision                3.5 in      0.1 in      the comparator's clock-to-decision limit in the
                                                                    specification table
word_out                                    1.0 out     -1.0 out    taken by the 16:4 tree on the falling edge, a
                                            (fall)      (fall)      quarter of the word clear of it on both sides
tap_pre, tap_main, tap_post, term_legs,     0.0 out     0.0 out     settled within one period, so that 6 cycles
dcc_code, term_swap, duty_swap                                      remain before the comparator edge whose decision
                                                                    the termination loop takes (11 settle cycles,
                                                                    41 for the corrector)
==========================================  ==========  ==========  ====================================================

Inputs are driven by a buf_2. The word outputs are loaded with 20 fF and the other outputs with 10 fF.

The register port is registered on both sides, so its budgets start and end at the port registers of the register block, and no path runs from a port to a port or from a port to a field in one cycle.

Each comparator decision enters through a two-flop synchroniser, and near balance the comparator resolves at any time relative to the edge. The path from the decision pin to the first stage (``stage[0]`` of ``term_sync`` and ``duty_sync``) is therefore treated as asynchronous. It has no hold check, and its setup is replaced by a bound without clock latency of the 3.5 ns budget plus one period, so that a decision settled within its budget reaches the first stage within one period after it. OpenSTA counts the reference pin's clock arrival into the input delay even under that bound, so the bound is pessimistic by the tree's latency. The path from the first stage to the second is timed as usual.

The generator and the precoder load only on the word strobe, which is a register that toggles every clock cycle, and their loads in the precoder, the 32:16 stage and the checker also take a new word only on the strobe. Paths from the generator and precoder registers to those registers therefore get two cycles for setup, with hold kept at the launch edge. The upper half of the 32:16 stage is not a starting point of the exception, because the lower half takes the upper half in the cycle after each strobe.

The registers named in these exceptions are found as the drivers of their nets, because synthesis does not name every flip-flop after its register. A count of registers other than the expected one stops the flow.

The checker's pipeline stages are starting points too. The mismatch bits, the partial sums and the word's sum load on the strobe alone, and a clear leaves them as they are. The count loads on the strobe only when the word's sum belongs to a word taken since the last clear. A clear in any other cycle zeroes the count, but the next strobe can't load it, so the count's path to itself still has two cycles. The checker's history and its valid flags are not starting points, because a clear or a pending inserted error reaches them in any cycle.

3 Results
---------

The figures of one run of the flow bench (``signoff sim signoff/cotbin.toml flow``, the logic of commit 55ea34f, in which override fails a calibration in progress) are given in the table below. The slack figures are the worst setup and hold paths of each corner's final report, after extraction. The violation count is the detailed router's after its last iteration. The cell count leaves out the 931 tap cells and the fill cells.

============================  ==================  ========================
Figure                        Value               Specification
============================  ==================  ========================
route_violations              0                   at most 0
setup_slack_slow_ns           0.046 ns            at least 0
hold_slack_slow_ns            0.309 ns            at least 0
setup_slack_fast_ns           0.624 ns            at least 0
hold_slack_fast_ns            0.126 ns            at least 0
derate_pct                    5 %                 at least 5 %
cell_count                    3351
core_area_um2                 68946 um2
============================  ==================  ========================

The run took 590 s of wall time and 881 CPU seconds, with two threads. Every row is met at both corners. The setup margin at the slow corner is small, and the worst path runs from the 32:16 stage's register to ``word_out[3]``. Two runs on the way to this logic missed setup at the slow corner, by 0.050 ns at the search's step count and by 0.097 ns at tracking's rest counter, on paths whose logic the abort had not changed, and the changes that closed them are given in the design note "Step count and tracking rest missing setup at the slow corner". Four earlier runs missed by 1.85, 1.24, 0.46 and 0.45 ns, all in the searches, and the changes that closed them are given in the design note "Search registers missing setup at the slow corner". The checker, the register port and the decisions, which missed by up to 13.5 ns, 0.98 ns and 3.36 ns before the pipeline, the port registers and the synchroniser, meet at both corners.

4 Running
---------

``make flow`` runs the bench through ``signoff sim``. The bench runs ``flow/run.sh`` and prints the figures above, each read from the flow's own outputs: the final path report of each corner (written at the end of the flow, one file a corner, each path tagged with its corner), the detailed router's log, the final constraints for the derate and the final metrics for the cell count and the core area. The bench empties ``build/flow/`` and runs the flow there every time, so no figure of an earlier run can be printed, and it refuses any argument. A missing report, figure or line, a path of the other corner, or a slack whose sign disagrees with its verdict stops the bench.
