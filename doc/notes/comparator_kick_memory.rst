Comparator kick that remembers the last decision
================================================

1 Failure
---------

Near balance the duty comparator's output alternates from one 250 MHz edge to the next for the whole 38-cycle wait of the duty loop, so the decision that the synchroniser samples depends on the phase of the alternation. At ss, -40 C and 55 % input this made 3 of the 6 decisions of the replay check differ from the replayed ones at codes 89 and 90, whose detector differences were +0.008 and +1.23 mV against a corrector step of about 1.3 mV (the design note "Duty decisions that toggle next to the crossing"). The row ``duty_replay`` misses there.

2 Cause
-------

Scratch decks held the detector's inputs at a fixed difference, with both sides at the clock's mean (vdd - 0.451 V at tt, vdd - 0.432 V at ss), and clocked the comparator on the 250 MHz logic clock for 38 cycles from the settled operating point (schematic, no mismatch). The comparator sees ``detn`` on its positive input, as in the corrector bench. Each evaluation kicks the gate nodes by about 66 fC of common mode, which the reset returns, and by a differential charge that follows the decision. At tt the differential output of the detector rose by up to 3.1 mV during the evaluation and by up to 6.2 mV during the reset after a decision of 1, and fell back within about 1.3 ns each time (scratch run ``mech_tt27``, 2 mV input). The detector has no DC path other than its source, so its mean over a cycle stays at the input, and the flat part before the next edge lies below the mean by the area of those two bumps over the period. That is 1.07 mV against a decision of 1 and the same in the other direction after a 0, so a decision always pushes the next one towards the other answer.

At ss and -40 C a second memory lies in the comparator itself. The reset does not finish in half a period, because XM16 keeps a current in the pair while the reset pfets pull ``dp`` and ``dn`` up, and ``dp - dn`` still held about 6.7 mV of the last decision at the next rising edge. The gate nodes were still settling through the swap gates from that difference and stood 1.2 mV from the detector at the edge, while the detector's own difference there alternated by only 0.04 mV.

3 Attempts
----------

Every attempt was judged on the same scratch sweep of the fixed input difference over +-0.05 to +-3 mV. The alternation threshold is the smallest difference from which every larger one, in the same sign, gave 38 decisions that all agree with the input. The shift is the difference before the 38th edge less the input, with 3 mV held on the input, and it has the same size and the opposite sign for -3 mV. The power is that of the comparator from vdd at 3 mV. The results are given in the table below (scratch decks run with ``ngspice -b`` outside the repository, one deck for each input point, label in parentheses, corner and temperature, each holding the detector driven from DC sources and the comparator with that label's change, schematic, 38 decisions an input point, 28 points a sweep).

===========================================  ======  ========  ==============  ===========  ======
Comparator and detector                      Corner  Temp (C)  Threshold (mV)  Shift        Power
===========================================  ======  ========  ==============  ===========  ======
as built (``base``)                          tt      27        -1.2, +1.2      1.07 mV      210 uW
as built                                     ss      -40       -1.5, +1.5      0.21 mV      171 uW
equalised reset (``eq``)                     tt      27        -1.0, +1.0      0.83 mV      214 uW
equalised reset                              ss      -40       -0.6, +0.5      0.57 mV      175 uW
detector second capacitor 1.2 pF (``c2x2``)  tt      27        -0.8, +0.8      0.56 mV      211 uW
10 kohm and 0.5 pF at each pin (``pin10k``)  tt      27        -1.5, +1.5      0.10 mV      209 uW
equalised reset, gated swap (``tree``)       tt      27        -0.2, +0.2      0.14 mV      177 uW
equalised reset, gated swap                  ss      -40       -0.15, +0.05    0.15 mV      148 uW
equalised reset, gated swap                  ss      105       -0.3, +0.3      0.10 mV      144 uW
equalised reset, gated swap, swap high       tt      27        -0.2, +0.2      0.13 mV      177 uW
equalised reset, gated swap, swap high       ss      -40       -0.05, +0.15    0.15 mV      148 uW
===========================================  ======  ========  ==============  ===========  ======

The threshold is given in the grid of the sweep. At ss and -40 C the comparator's own offset of about 0.1 mV, which reverses with the swap, moves both ends, so the band in which the decisions alternate is 0.2 mV wide there. At ss and 105 C the decisions at +0.2 and -0.2 mV disagreed with the input at 2 and 6 of the 38 edges.

The equalised reset adds a w=1 l=0.15 pfet from ``dp`` to ``dn`` and another from ``op`` to ``on``, both on while ck is low. It removes the difference left inside the comparator at ss and -40 C (``dp - dn`` fell from 6.7 to 0.4 mV at the edge) but leaves the kick into the detector almost as it was, so the threshold at tt hardly moved.

A larger second capacitor of the detector halves the shift for twice the capacitance, because the shift is the kick's charge times the time for which it stays, over the capacitance and the period. A shift of 0.2 mV at tt would need about 3.2 pF, and with 10 kohm ahead of it the slower pole of the detector would move far past the 24 ns of margin that the wait leaves at ss and 105 C. A series resistor of 10 kohm with a 0.5 pF MIM capacitor at each comparator pin kept the detector itself almost free of the kick (0.10 mV) but made the threshold worse, because the memory then lies on the local capacitor that the comparator reads. Only the capacitance on the comparator's side of the source holds the kick, and the extra section also adds a third pole to the detector.

The gated swap drives the swap gates from nand(``ckb``, ``swapb``) and nand(``ckb``, ``swap``), so they conduct only while ck is low. Two more inverters ahead of ``cki`` open the swap gates before the tail turns on. The evaluation's kick then stays on the gate nodes. Both drains are near ground by the end of the evaluation, so little of that kick is left when the gates conduct again at the falling edge, and the equalised reset keeps the kick of the reset to common mode. A preamplifier ahead of the pair would also isolate the detector, but it draws static current and adds an offset ahead of the latch, and it was not tried.

4 Comparator bench
------------------

The comparator with the equalised reset and the gated swap was run through the comparator bench (``signoff sim signoff/cotbin.toml comparator --corner tt -j 1``, schematic, 16 mismatch samples). Its figures against the cell as built are given in the table below.

===========================================  ==========  ====================
Figure                                       As built    Gated swap
===========================================  ==========  ====================
decision errors, -40 and 105 C               0           0
settling, worst of -40 and 105 C             1.145 ns    1.282 ns
offset sigma (``comparator_offset_sigma``)   1.196 mV    1.456 mV
offset sigma, swapped                        1.65 mV     1.55 mV
swap residual sigma                          0.479 mV    0.14 mV
analysis CPU time of the bench               204 s       407 s
===========================================  ==========  ====================

The three rows of the comparator are met. The offset of one state grew by about a fifth, most likely from the charge that the swap gates inject as they open onto the held gate nodes, while the half sum that the loops keep fell to less than a third. The CPU time of the second run was taken on a more heavily loaded machine.

5 Fix
-----

The comparator gates its swap gates with the clock and equalises ``dp``, ``dn``, ``op`` and ``on`` in reset. In the scratch runs this brings the alternation threshold from +-1.2 mV at tt and +-1.5 mV at ss and -40 C down to +-0.2 mV at tt, -0.15 and +0.05 mV at ss and -40 C and +-0.3 mV at ss and 105 C, and the shift at the detector from 1.07 mV to 0.15 mV or less. The detector, its settling and the wait of the duty loop stay as they are.

The termination loop uses the same cell, and its reference node was matched to the replica node's recovery from the kick (the design note "Termination that landed below 50 ohm"). The termination bench at tt, ss and ff met every row with the new cell (the document on termination, section 3.1). The corrector bench first stopped on the operating point of its decks with the tree (the design note "Operating point of the gated swap"). Once that was mended, its replayed decisions no longer alternated, and the replay check showed that the replay itself stood about one code step above the transistor loop, which the design note "Replayed decisions biased by their step ceiling" follows up.

The gated swap still opened about 0.1 ns before the reset began and left about 0.2 mV of the last decision at the pins through 10 kohm and 0.5 pF at -40 C. The swap gates now conduct only in a window after the reset has equalised both sides (the design note "Comparator swap window after the reset").
