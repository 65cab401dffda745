Cotbin termination calibration
==============================

1 Design
--------

Each pad's termination is a fixed res_high_po part in parallel with 31 thermometer legs, each with its own switch (``tx_driver``). The logic's termination loop sets the thermometer code from the decisions of a clocked comparator that compares a scaled replica of one pad side against a bench reference resistor. The replica, ``term_replica``, copies the fixed part and the 31 legs at 85 times their resistance, at the same code, so its poly heads and switches keep their share of each leg. A mirror of the 100 uA bench reference sinks 1.2 times the reference from the replica and from the reference resistor of 85 x 50 ohm, which stands for an off-chip precision part. The comparator (``comparator``) sees the reference node (``cmpn``) on its positive input and the replica node (``cmpp``) on its negative input. A replica above 50 ohm drops further below vdd than the reference, so a decision of 1 means that the pad resistance lies above 50 ohm and the code must rise.

The comparator's kickback moves both swap states the same way when its two inputs have unequal source impedances, and the swap cannot cancel that. The reference node therefore reaches the comparator through a 4.25 kohm res_high_po and a 0.7 pF MIM capacitor, which match the replica node's own resistance and capacitance at the crossing (0.5 pF of MIM capacitance on ``cmpp`` plus the legs). The first replica had no such filter and landed two codes high at ff and 105 C (48.2 ohm).

One step near 50 ohm is 8.5 to 9.2 mV at the comparator at every corner, above the 8 mV that the loop's separation limit assumes (DR-5), and the replica sits about 0.51 V below vdd, against about 0.45 V at the pads.

2 Bench
-------

2.1 Decks
~~~~~~~~~

The termination bench (``signoff sim signoff/cotbin.toml termination``) runs a pad deck and one or more decision decks with the run's mismatch sample. Every deck is written alike up to and including the replica, so ngspice draws the same replica devices in each, and the bench checks in every decision deck that the replica's voltages agree with the pad deck at codes 0 and 31. The first deck sweeps the pads and the replica in DC. Its driver has every tail off, so a fixed 1.1 V stands for the driver's bias line, and ``bias_gen``, whose loop needs gmin stepping at every DC point at -40 C, is left out. The decision decks run the comparator on the logic's 250 MHz clock, each decision in a transient of its own, and only for the decisions that the loop reads (section 2.3). The logic's ``term_cal`` then calibrates on those decisions in Icarus, and the pad resistance of each side is taken at the found code from the DC sweep at the operating common mode. The bench also records the decisions at the other temperature end in the same netlist, lets the loop track to them in data mode, and gives the resistance at the tracked code (DR-7).

2.2 Decisions at the loop's wait
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each decision transient starts from the operating point at the code and swap state held before the decision. The new code and swap state are launched 0.5 ns after a clock edge, as the logic's flip-flops give them, and the comparator's output is read 0.2 ns before the edge at which the synchroniser's first stage samples it. That edge comes W cycles after the launch, where W is ``SETTLE_CYCLES`` of ``term_cal`` less ``STAGES`` of the synchroniser and less the search's decision register (``DECISION_REGISTERS`` of ``cal_search``), all three read from the logic sources at every run. The decision read is therefore the one that the comparator took one clock period before that edge, and no decision is taken from a settled code.

At the calibration temperature every decision is taken after the code that the search holds before it. The first straight decision follows the fallback code 15, the top code follows code 0, the mid code follows the top code, and each later probe follows the probe before it. The top code is read again after code 30 when every probe says 1, because the last probe then lands on it. Code 0 of the swapped search follows the code on which the straight search ended. At the other temperature end the decisions are taken as tracking reads them: the straight decision on a code held for a microsecond, and the swapped decision after the swap state alone has changed. An output that lies between 10 % and 90 % of vdd at its read is counted as unsettled.

2.3 Decisions simulated
~~~~~~~~~~~~~~~~~~~~~~~

A decision transient costs about 2.5 CPU s, so the bench simulates only the decisions that the logic reads. The DC sweep predicts each decision from the sign of the comparator input at its code. The bench then walks the logic on these predictions: the straight search from the fallback code, the swapped search from the code on which the straight search ended, and, in the termination bench, tracking at the other temperature end from the calibrated code. The calibrated code is the mean of the two trip codes rounded down, or the fallback code when a search ends at a range end or the trip codes lie more than ``SEPARATION_LIMIT`` apart, in which case tracking stays off. Tracking is walked one code at a time while a period's straight and swapped decisions agree on a direction, until the code holds or returns to a code already visited, so the walk holds every code that the testbench can reach in its 40 us.

The first decision deck simulates every decision that these walks read. The walks are then taken again on the simulated decisions, with predictions only where nothing was simulated, and a further deck simulates any decision read but not yet simulated. This repeats until the walks read nothing new. The bench fails after 8 decision decks. The termination bench places the two settling runs in its first deck, and the bring-up leaves them out.

The logic's tables hold the decisions that the final walks read, and every other entry holds the word f, which the testbench loads as a partial table. ``termination_tb`` and ``bringup_tb`` stop with ``$fatal`` when the termination search samples an entry that holds f, so a read of a decision that was not simulated fails the bench. The bench also stops with an error if the logic's trip codes, found code or fail flag differ from those of the walks, if the tracked code is not one that the tracking walk visited, or if the two readings of the top code differ where a search reads both.

2.4 Replica settling
~~~~~~~~~~~~~~~~~~~~

Two more transients at the calibration temperature step the code from 0 to 31, the search's range-end check, and from 31 to 16, its first probe. The comparator clock is held low in both, because its kickback at every edge is larger than the band. The settling time runs from the launch of the code until the comparator input stays within half a step of its final value, and the step is the smaller change of the input in the DC sweep between the code about which the comparator decides and its neighbours. The margin is the wait less the 0.5 ns launch, less one clock period for the comparator, and less the settling. The comparator takes the whole period because it decides on the edge before the synchroniser samples, and its output needs up to 3.5 ns of that period (row ``comparator_settle``). The row ``termination_replica_settle`` holds the smaller of the two margins at zero or more at ss and 105 C, where the replica's time constant is longest.

The bench's figures on the loop's timing are given in the table below.

=========================  ======================================================================
Figure                     Meaning
=========================  ======================================================================
wait_cycles, wait_ns       clock cycles and ns from the launch edge to the synchroniser's sample
replica_settle_rise_ns     replica settling after the step from code 0 to 31
replica_settle_fall_ns     replica settling after the step from code 31 to 16
replica_margin_ns          the smaller margin of the two steps
decisions_simulated        decision transients of all decision decks
decisions_unsettled        comparator outputs between 10 % and 90 % of vdd at their read
=========================  ======================================================================

3 Results
---------

3.1 Decisions at the loop's wait
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop's decision is sampled 8 cycles (32 ns) after each code change, so the comparator decides 27.5 ns after the code reaches the replica. The results at every corner are given in the table below (``signoff sim signoff/cotbin.toml termination --corner tt --samples 0 -j 2``, then ss and ff, schematic, with the comparator whose swap gates conduct in a window after its reset, one decision deck a point with 22 to 24 decisions, none unsettled, 73.9 to 101.8 CPU s a point). The rise and fall columns are the replica's settling after the steps from 0 to 31 and from 31 to 16. The tracked column is the code and resistance after tracking to the other temperature end.

======  ========  ====  ==========  ====  ==========  =========  =========  ===========  =================
Corner  Temp (C)  Code  Trip codes  Flag  R per side  Rise (ns)  Fall (ns)  Margin (ns)  Tracked code, R
======  ========  ====  ==========  ====  ==========  =========  =========  ===========  =================
tt      -40       15    15, 15      0     49.43 ohm   14.875     13.275     12.625       17, 50.12 ohm
tt      105       18    18, 18      0     49.07 ohm   14.925     12.875     12.575       14, 50.25 ohm
ss      -40       21    22, 21      0     50.20 ohm   18.025     16.075     9.475        23, 50.57 ohm
ss      105       24    24, 24      0     49.64 ohm   17.925     15.825     9.575        21, 50.20 ohm
ff      -40       6     6, 6        0     49.71 ohm   13.025     11.075     14.475       8, 50.91 ohm
ff      105       9     9, 9        0     49.98 ohm   12.925     10.425     14.575       5, 50.67 ohm
======  ========  ====  ==========  ====  ==========  =========  =========  ===========  =================

Every termination row of the bench is met at these corners, ``termination_replica_settle`` with 9.475 ns at ss and -40 C, the smallest margin. The mismatch samples run in CI. Against the comparator whose swap gates conducted whenever its clock was low (the design note "Comparator swap window after the reset"), the code at tt and -40 C moved from 14 to 15 (50.25 to 49.43 ohm), the straight trip code at ss and -40 C from 21 to 22, and the tracked code at ss and 105 C from 20 to 21 (51.13 to 50.20 ohm). The replica's settling times and the codes at ff are unchanged. With the earlier wait of two cycles (8 ns) the replica had not come down to the reference by the time the top code was decided after code 0, so both searches stopped at the top range end at ss and at tt and 105 C, and the loop kept its fallback code with the fail flag set (the design note "Termination search misled by an unsettled replica").

3.2 Decisions from settled codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the synchroniser, the bench recorded every decision from a settled code, one clock period after stepping through the codes in order. The found codes and resistances of that bench at each corner and temperature end are given in the table below (``signoff sim signoff/cotbin.toml termination`` on the schematic, every corner and the eight mismatch samples at tt). They show where the crossing lies, not what the loop finds at its wait. The loop's result is the mean of the two trip codes, rounded down.

======  ========  ====  ===========  ==========  =======  =============  ======================
Corner  Temp (C)  Code  Trip codes   R per side  Step     Tracked code   R after tracking
======  ========  ====  ===========  ==========  =======  =============  ======================
tt      -40       14    15, 14       50.25 ohm   8.5 mV   17 at 105 C    50.12 ohm
tt      105       17    18, 17       50.12 ohm   8.5 mV   14 at -40 C    50.25 ohm
ss      -40       21    22, 21       50.20 ohm   9.2 mV   24 at 105 C    49.64 ohm
ss      105       24    25, 24       49.64 ohm   9.2 mV   21 at -40 C    50.20 ohm
ff      -40       6     7, 5         49.71 ohm   9.1 mV   9 at 105 C     49.98 ohm
ff      105       9     10, 9        49.98 ohm   9.1 mV   6 at -40 C     49.71 ohm
======  ========  ====  ===========  ==========  =======  =============  ======================

Every point lands on the code nearest 50 ohm. Over the eight mismatch samples at tt in the same run the positive side lies between 49.43 and 50.51 ohm and the negative side between 49.44 and 50.61 ohm, with no calibration flagged and one step of 8.6 to 8.8 mV. The rows ``termination_step`` (at least 8 mV) and ``termination_tracked_p`` and ``termination_tracked_n`` (45 to 55 ohm after tracking) hold these figures in the sign-off configuration. A replica whose fixed units are 11 % short is the planted fault of the sign-off configuration, and fails ``termination_p``.

The comparator behind these decisions, with its swap gates conducting in a window after its reset, has an offset sigma of 1.488 mV over 16 samples at tt and settles within 1.344 ns of its clock edge at tt, 2.146 ns at ss and 1.014 ns at ff, at both temperature ends (``signoff sim signoff/cotbin.toml comparator --corner tt -j 2``, then ss and ff with ``--samples 0``, schematic). With the swap gated by the clock alone the same 16 samples gave 1.456 mV and the cell settled within 1.282 ns at tt, and before that 1.196 mV and 1.46 ns at every corner and temperature end. Before ``mult`` was passed with the ``m`` of its paired devices, each of them drew the mismatch of a single device, and the same 16 samples gave 1.58 mV.
