Lane run of 51 CPU minutes
==========================

1 Failure
---------

The first lane with every block on transistors took 3048 CPU seconds at tt for 104 ns of transient, against the plan's budget of about 400 seconds. Three corners would have held CI for close to an hour.

2 Cause
-------

The deck forced a time step of at most 1 ps over the whole run and used ngspice's default sparse solver. The cost grew with the transistor count more than with the signal speed: the twelve CMOS serializer cells alone added about 1300 seconds, because every device is evaluated at every step whether it switches or not.

3 Fix
-----

The same deck (bench sources, codes and aggressors unchanged, 384 bits, tt) was run with other solver settings. The table below gives the eyes of the compared window and the cost.

================================  ============  ==============  ===============  ================
Settings                          Upper (mV)    Lower (mV)      Time points      Rate (ns/min)
================================  ============  ==============  ===============  ================
sparse, step at most 1 ps         50.34         43.81           113368           2.0
KLU, step at most 5 ps            50.22         43.87           35676            5.9
KLU, 2 ps, device bypass          46.40         36.83           61579            4.5
================================  ============  ==============  ===============  ================

The lane now runs with KLU and a 5 ps ceiling, which keeps both eyes within 0.2 mV and both widths within 0.003 UI of the 1 ps run. Device bypass was dropped because it moved the eyes by up to 24 mV.

4 Sampling source and launch-delay step
---------------------------------------

Every corner of a pulse or PWL source is a breakpoint, after which ngspice takes short steps. The far-end sampling clock was a pulse source with four corners a UI, loaded by nothing in the lane, and its breakpoints were expected to cost about a fifth of the lane. The source is no longer in the deck. The evaluation draws the same clock from the clock plan on the lane's own time points: 0 to 1 V, 30 ps ramps, low until its first rising crossing at the first ck250 capture plus 0.21 ns and then rising every UI. The 5 ps step ceiling puts a time point within 15 ps on either side of every crossing, so each crossing falls exactly where the source put it, and the evaluation fails on a coarser time axis. On the waveforms of the unchanged deck the drawn clock crosses within 1e-23 s of the source and gives identical eyes.

The launch-delay deck had no ceiling and ran at the 1 ps step of its tran line. With a 5 ps ceiling the deck alone at tt (schematic) fell from 14323 to 3125 time points and from 64.3 to 13.2 CPU s, and the delay moved from 170.49 ps to 170.59 ps, so the lane's aggressors now launch 0.1 ps later.

The lane was run with ``signoff sim signoff/cotbin.toml lane`` at tt and at ss on the schematic, with 384 bits simulated and 127 compared, at commit 402bf96 (with the sampling source) and at commits fb08b79 and 0336554 (without it). The two later commits differ only in the drawn clock before its first edge. The pairs at 402bf96 and fb08b79 ran at the same time, and the runs at 0336554 ran later beside other lanes. Every run had 0 bit errors. The eyes of the compared window were as follows.

======  ========  ==========  ==========  ==========  ==========  ============  ============
Corner  Commit    Upper (mV)  Lower (mV)  Upper (UI)  Lower (UI)  Upper centre  Lower centre
                                                                  (UI)          (UI)
======  ========  ==========  ==========  ==========  ==========  ============  ============
tt      402bf96   112.67      103.21      0.5117      0.5471      0.0426        0.0806
tt      fb08b79   112.66      103.25      0.5116      0.5472      0.0427        0.0807
tt      0336554   112.66      103.25      0.5116      0.5472      0.0427        0.0807
ss      402bf96   99.38       102.55      0.4776      0.5546      0.2191        0.2469
ss      fb08b79   99.38       102.57      0.4775      0.5548      0.2193        0.2470
ss      0336554   99.38       102.57      0.4775      0.5548      0.2193        0.2470
======  ========  ==========  ==========  ==========  ==========  ============  ============

Both eyes moved by at most 0.04 mV, the widths by at most 0.0002 UI and the centres by at most 0.00015 UI (0.04 ps). The far-end waveform itself changed by up to 0.1 mV with the new time steps, and that change accounts for every difference in the table, because the measurement gives identical figures on identical waveforms.

The cost of the same runs is given in the next table, as printed by the bench (``lane_cpu_seconds`` for the lane deck, ``cpu_seconds`` for the whole bench).

======  ========  ===========  ===============  ===============  ===============
Corner  Commit    Time points  Points per UI    Lane CPU (s)     Bench CPU (s)
======  ========  ===========  ===============  ===============  ===============
tt      402bf96   40516        97.2             1538.4           1658.2
tt      fb08b79   34583        82.9             1357.2           1424.9
tt      0336554   34583        82.9             1579.4           1705.7
ss      402bf96   37764        90.6             1330.5           1444.6
ss      fb08b79   32051        76.9             1283.3           1347.6
ss      0336554   32051        76.9             1475.4           1594.4
======  ========  ===========  ===============  ===============  ===============

The time points fell by 15 % at both corners, somewhat less than the expected fifth. The CPU seconds of the shared machine do not resolve the saving. Run side by side, the lane deck took 12 % less at tt and 4 % less at ss, but the same deck at 0336554 took 16 % more at tt than at fb08b79.

The lower eye's width at tt depends on a tie. Its opening at the phases 0.095 UI and 0.100 UI of the measurement's grid differs by 0.001 mV (103.213 and 103.214 mV at 402bf96), and the threshold, which sets the width, is taken at the larger one, 0.38 mV away from the other. A run at 0336554 with the launch-delay deck of 402bf96 picked 0.095 UI and read a lower width of 0.5505 UI at tt, 0.0034 UI above the unchanged deck, with both heights within 0.01 mV and the centres within 0.0003 UI. The widths above therefore agree within 0.003 UI only because both runs picked the same phase. The eye measurement was left unchanged.
