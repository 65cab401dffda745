Comparator swap window after the reset
======================================

1 Failure
---------

With its swap gates driven from nand(``ckb``, ``swapb``) and nand(``ckb``, ``swap``), the comparator still carried part of each decision into the next. With 3 mV held through 10 kohm and 0.5 pF on each pin, the pin difference just before the next rising edge lay 0.05 to 0.22 mV from the held difference, always towards the other answer and most at -40 C. Through the duty detector at ss and -40 C the decisions alternated from one edge to the next between -0.15 and +0.05 mV (the design note "Comparator kick that remembers the last decision"), and both readings of the replay check at code 90 lay inside that band.

The shift of that cell is given in the table below (scratch decks of the comparator alone, run with ``ngspice -b`` outside the repository, schematic, 3 mV held at vdd - 0.45 V, read before the eighth rising edge after 7 decisions). The shift with -3 mV held has the opposite sign and the same size within 0.005 mV.

======  ========  ==============  ===============
Corner  Temp (C)  Swap low (mV)   Swap high (mV)
======  ========  ==============  ===============
tt      -40       -0.209          -0.212
tt      105       -0.090          -0.093
ss      -40       -0.210          -0.215
ss      105       -0.145          -0.149
ff      -40       -0.176          -0.176
ff      105       -0.048          -0.049
======  ========  ==============  ===============

2 Cause
-------

The swap gates conducted whenever ck was low, so they opened about 0.1 ns before ``cki`` fell and the reset began. The pair's gate nodes then still held about 32 mV of differential kick from the evaluation, and part of it flowed into the source before the reset had returned both sides to vdd.

In scratch copies of the cell a third nand input was driven from an ideal source, so that the swap gates opened at a set time after the falling crossing of ck and closed when ck rose (3 mV held, swap low, read after 7 decisions). At ss and -40 C the shift was -0.023 mV for an opening at 0.5 ns and -0.006 to -0.009 mV for openings from 0.75 to 1.5 ns. At ss and 105 C it was -0.008 to -0.015 mV from 0.5 ns on. At ff and -40 C it was -0.036 mV at 0.25 ns and -0.012 mV from 0.35 ns on, and at ff and 105 C within 0.021 mV from 0.25 ns on. The ideal source is a scratch aid only, and the cell builds its delay from its own devices.

3 Fix
-----

Each swap nand takes a third input, ``late``, which rises through two slow stages after ``cki`` falls (XM63 to XM68, whose l=1 devices set the slow edges) and falls soon after ``cki`` rises. The window closes when ck rises, through the ``ckb`` pull-up of each nand, which was widened to w=1.68 so that the swap gates still turn off ahead of ``cki`` at ff. The window's timing is given in the table below (scratch decks of the comparator alone as above, times after the falling crossing of ck at half supply, swap low; the swap high state differs by 2 ps or less). The pair's tail turns on when ``cki`` rises, 2 ns after ck falls plus the delay of ``cki``.

======  ========  ==========  ============  =============  ===========  ===================
Corner  Temp (C)  cki falls   Window opens  Window closes  Window open  Closed ahead of cki
======  ========  ==========  ============  =============  ===========  ===================
tt      -40       0.224 ns    0.937 ns      2.137 ns       1.20 ns      93 ps
tt      105       0.224 ns    1.016 ns      2.149 ns       1.13 ns      91 ps
ss      -40       0.297 ns    1.246 ns      2.176 ns       0.93 ns      129 ps
ss      105       0.286 ns    1.354 ns      2.190 ns       0.84 ns      122 ps
ff      -40       0.183 ns    0.739 ns      2.113 ns       1.37 ns      75 ps
ff      105       0.184 ns    0.815 ns      2.124 ns       1.31 ns      74 ps
======  ========  ==========  ============  =============  ===========  ===================

The same scratch decks at the other ends of the supply range (ss at 1.89 V, ff at 1.71 V, each at -40 and 105 C) opened the window 0.94 to 1.14 ns after ck fell, kept it open for 1.03 to 1.19 ns, closed it 83 to 105 ps ahead of ``cki``, and left a shift of 0.021 mV or less. The comparator bench at the crossed corner ff_hot_low (ff at 1.71 V, ``signoff sim signoff/crossed.toml comparator --corner ff_hot_low --samples 0 -j 2``, schematic) met every comparator row at -40 and 105 C, with rows of -0.019 mV (+3 mV held) and +0.0092 mV (-3 mV held) at 105 C and settling within 1.428 ns.

Shorter delays were tried at ss and -40 C in the comparator bench's own deck: with l=0.7 in both slow stages the settling time was 1.934 ns and the shift -0.0176 mV, and with l=0.5 1.850 ns and -0.0113 mV, against 2.146 ns and -0.0225 mV with l=1. The shorter delays open the window 0.48 ns after ck falls at ff and -40 C (l=0.5), close to the 0.35 ns from which the ideal opening kept the shift small there. l=1 keeps the larger margin at ff, and its settling still meets ``comparator_settle``.

3.1 Shift at the pins
~~~~~~~~~~~~~~~~~~~~~

The comparator bench holds 3 mV above and below each swap state's trip point through 10 kohm and 0.5 pF on each pin, at vdd - 0.4 V, and reads the pin difference less the sources' difference just before the rising edge that follows six decisions. The rows ``comparator_kick_shift_high`` and ``comparator_kick_shift_low`` hold the worse swap state of each within 0.05 mV. The figures of both swap states are given in the table below (``signoff sim signoff/cotbin.toml comparator --corner tt``, then ss and ff with ``--samples 0``, schematic, at commit 2bcb845 of the cell).

======  ========  ==========  ==========  ===========  ===========  ===============
Corner  Temp (C)  Low, +3 mV  Low, -3 mV  High, +3 mV  High, -3 mV  Rows high, low
======  ========  ==========  ==========  ===========  ===========  ===============
tt      -40       +0.0105     -0.0102     -0.0234      +0.0240      -0.0234, 0.024
tt      105       -0.0015     +0.0021     +0.0070      -0.0072      0.007, -0.0072
ss      -40       -0.0220     +0.0225     -0.0225      +0.0220      -0.0225, 0.0225
ss      105       -0.0187     +0.0176     -0.0111      +0.0108      -0.0187, 0.0176
ff      -40       +0.0007     -0.0003     +0.0115      -0.0119      0.0115, -0.0119
ff      105       +0.0001     +0.0004     -0.0004      -0.0004      -0.0004, -0.0004
======  ========  ==========  ==========  ===========  ===========  ===============

All figures are in mV, and both rows are met at every corner and temperature end. In the 16 mismatch samples at tt the same figures lie between -0.099 and +0.121 mV. Most of that is a fixed difference at the pins, the same for +3 and -3 mV in one swap state and different in the other, most likely from unequal charge injection of the swap gates, and the offset search, which reads through the same source, already counts it in the offset. Half the difference between the +3 and -3 mV figures of one swap state, which is the part that a decision carries into the next, stays within 0.017 mV in every sample. The rows stand at the corners only.

3.2 Alternation band
~~~~~~~~~~~~~~~~~~~~

The alternation band was taken from a scratch sweep like that of the design note "Comparator kick that remembers the last decision". Each point was one deck, run with ``ngspice -b`` outside the repository, that drives the duty detector's inputs from two DC sources at vdd - 0.45 V with a fixed difference, feeds ``detn`` to the comparator's positive input, clocks it on the 250 MHz logic clock for 38 decisions from the settled operating point, and reads q just before each following edge (schematic, no mismatch, +-0.05, 0.1, 0.2, 0.3 and 0.5 mV). The band is the smallest input from which every larger one in the same sign gave 38 decisions that all agree with its sign. Every point of the sweep agreed at all 38 edges, so the band lies within the sweep's finest point at every corner, as the table below gives.

======  ========  ===================  ====================  =======================  ========================
Corner  Temp (C)  Band, swap low (mV)  Band, swap high (mV)  Shift, swap low (mV)     Shift, swap high (mV)
======  ========  ===================  ====================  =======================  ========================
tt      -40       -0.05, +0.05         -0.05, +0.05          +0.038                   +0.038
tt      105       -0.05, +0.05         -0.05, +0.05          +0.010                   +0.028
ss      -40       -0.05, +0.05         -0.05, +0.05          +0.002                   +0.001
ss      105       -0.05, +0.05         -0.05, +0.05          +0.018                   +0.018
ff      -40       -0.05, +0.05         -0.05, +0.05          +0.029                   +0.029
ff      105       -0.05, +0.05         -0.05, +0.05          +0.016                   +0.015
======  ========  ===================  ====================  =======================  ========================

The shift columns give the detector's difference before the 38th edge less the input, at +-0.5 mV and counted in the direction of the input (the two signs agree within 0.001 mV). What the window leaves now pushes the next decision towards the same answer, by at most 0.042 mV at the detector over the whole sweep (tt, -40 C, 0.05 mV), where before the gated swap the last decision pushed the next one towards the other answer by 1.07 mV at tt and with the gated swap by 0.15 mV at ss and -40 C. The largest figure is about 3 % of a corrector step of 1.3 mV at the detector, so a decision near balance holds instead of alternating.

3.3 Comparator rows
~~~~~~~~~~~~~~~~~~~

The comparator rows before and after the window are given in the table below (``signoff sim signoff/cotbin.toml comparator --corner tt -j 2``, 16 mismatch samples, then ss and ff, schematic). The figures before come from the cell at commit ab6a9a0, run with the same commands.

=============================================  ================  ================
Figure                                         Before            After
=============================================  ================  ================
decision errors, every corner, -40 and 105 C   0                 0
settling at tt, -40 and 105 C                  1.282, 1.281 ns   1.344, 1.317 ns
settling at ss, -40 and 105 C                  1.638, 1.723 ns   2.146, 1.821 ns
settling at ff, -40 and 105 C                  0.941, 0.988 ns   0.966, 1.014 ns
offset sigma (``comparator_offset_sigma``)     1.456 mV          1.488 mV
offset sigma, swapped                          1.55 mV           1.48 mV
swap residual sigma                            0.14 mV           0.16 mV
worst shift at the pins, 3 mV held             0.220 mV          0.0240 mV
=============================================  ================  ================

Every comparator row is met at every corner. The settling time grew most at ss and -40 C, where the window is shortest and the gate nodes follow the stiff source of the decision test for 0.93 ns instead of about 2 ns. The worst shift before comes from the scratch decks of section 1 (ss, -40 C, swap high, -3 mV held), and after it is the bench's.

The bench now runs four more transients of 26 ns a run, about a quarter more simulated time, and the cell holds ten more devices. The deck of one run at tt and -40 C was run side by side before and after the change, twice at different machine loads, and took 17.3 and 28.5 s of analysis time against 10.7 and 21.3 s before. In the second pair the earlier deck with the new cell took 26.4 s, so most of the increase comes from the cell's new devices. The whole tt bench took 1408.5 s over its 18 runs against 182.0 s before, but the run after the change met a load of about 16 on 8 cores, against about 4 to 10 before, so those two totals are not comparable.

3.4 Termination
~~~~~~~~~~~~~~~

The termination loop runs the same cell. Its rows after the change are given in the table below (``signoff sim signoff/cotbin.toml termination --corner tt --samples 0 -j 2``, then ss and ff, schematic, 22 to 24 decisions a point, none unsettled).

======  ========  ====  ==========  ==========  ===========  =================  ===============
Corner  Temp (C)  Code  Trip codes  R per side  Margin (ns)  Tracked code, R    Step
======  ========  ====  ==========  ==========  ===========  =================  ===============
tt      -40       15    15, 15      49.43 ohm   12.625       17, 50.12 ohm      8.483 mV
tt      105       18    18, 18      49.07 ohm   12.575       14, 50.25 ohm      8.483 mV
ss      -40       21    22, 21      50.20 ohm   9.475        23, 50.57 ohm      9.241 mV
ss      105       24    24, 24      49.64 ohm   9.575        21, 50.20 ohm      9.241 mV
ff      -40       6     6, 6        49.71 ohm   14.475       8, 50.91 ohm       9.112 mV
ff      105       9     9, 9        49.98 ohm   14.575       5, 50.67 ohm       9.112 mV
======  ========  ====  ==========  ==========  ===========  =================  ===============

Every termination row is met, with no calibration flagged. Against the gated swap, the code at tt and -40 C moved from 14 to 15 and its tracked code from 18 to 17, the straight trip code at ss and -40 C moved from 21 to 22, and the tracked code at ss and 105 C moved from 20 (51.13 ohm) to 21 (50.20 ohm). The replica's settling times are unchanged.

The corrector bench, whose decks hold the same cell behind the detector, was not run with the window.
