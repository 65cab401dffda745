Replayed decisions biased by their step ceiling
===============================================

1 Failure
---------

With the comparator's swap gated by its clock, the replay check still found decisions that differ from the replayed ones: 2 of 6 at tt, 1 at ss and none at ff, each at 55 % input and -40 C (``signoff sim signoff/cotbin.toml corrector --corner ss,tt,ff --samples 0 -j 8``, schematic). At tt the check decided 0 at code 86 in both swap states where the replay decided 1 and 0. The detector's difference (``detn - detp``, averaged over the logic period before the read) was -0.815 mV in the check and +0.557 mV in the replayed straight entry, and codes 87 and 88 were 1.44 and 1.33 mV lower in the check than in the replay as well. So the replay stood about one code step, 0.17 % of duty, above the transistor loop at every code, and no longer toggling decisions.

2 Cause
-------

Each replayed decision is a transient whose time step was held to at most 50 ps (``DECIDE_MAX_S``), while the check and the tree decks use 5 ps. The detector's nodes move slowly, so ngspice took steps near the ceiling, ten to a period of the 2 GHz clock that the replay's sources feed to the detector's input resistors, and the integration of that clock left a DC error at the detector's output. Rerunning the first replayed entry at tt (code 86, straight, after code 87, from the tree decks with 22 ns of settling) with only the ceiling changed gave the detector differences in the table below (scratch runs, schematic, one decision each).

==============================  ======================  ==========
Replayed clock                  Step ceiling            detn - detp
==============================  ======================  ==========
mean and 10 harmonics           50 ps                   +0.678 mV
mean and 10 harmonics           20 ps                   -0.230 mV
mean and 10 harmonics           10 ps                   -0.288 mV
mean and 10 harmonics           5 ps                    -0.314 mV
mean and 3 harmonics            5 ps                    -0.314 mV
mean and 3 harmonics            50 ps                   +0.501 mV
mean and the fundamental        50 ps                   +0.419 mV
mean and the fundamental        20 ps                   -0.246 mV
mean alone                      50 ps                   -0.300 mV
mean alone                      5 ps                    -0.312 mV
mean and 10 harmonics, Gear     50 ps                   +2.441 mV
mean and 10 harmonics, Gear     20 ps                   +0.247 mV
==============================  ======================  ==========

The check gave -0.339 mV at the same code. The harmonics above the third move the result by less than 0.003 mV at 5 ps, and the mean alone is right at any ceiling, so the detector is linear enough and the error is the integration of the clock's fundamental at a coarse step. Gear integration made it worse. The deck of that one entry took 2.9, 5.0, 8.8 and 14.0 CPU s at 50, 20, 10 and 5 ps.

A second, smaller error lay in the tree decks. Each code's clock is taken from the last 2 GHz period of a 3.1 ns transient from its own operating point, 2 ns after the start, and the clock's mean there still rings by a few tenths of a millivolt before it settles at about 20 ns. At tt and -40 C the clock's mean difference at code 86, from the operating point, moved from +0.03 to +0.55 mV over the four periods after 2 ns and settled at +0.32 mV after about 20 ns of a 150 ns scratch run, and a tree deck with 22 ns of settling gave +0.300 mV.

3 Fix
-----

A replayed entry now feeds the detector the clock's mean alone, which the 50 ps ceiling integrates within 0.012 mV of a 5 ps run, and adds the clock's ripple where the comparator sees it: a source in series with each comparator pin carries the first three harmonics of that side's replayed clock, each scaled and turned by the detector's transfer at its frequency. The deck takes the transfer from a small-signal analysis of the positive side before its first entry, with the comparator in its reset phase, and the gate that switches the replay to the new code switches the ripple too. The detector is linear enough for this (the mean alone gave -0.312 mV at 5 ps against -0.314 mV with every harmonic), and its third harmonic reaches the pins at under 1 uV. The runs that measure the detector's own ripple and settling still feed it the harmonics. A ceiling of 10 ps on the old replay would have cost about five times the decision time of a point.

With this replay and the 2 ns tree settling, the replay check and the eight-phase point gave the results below (the bench run directly on the sign-off tool's model header and netlist of each point, schematic, 55 % input and -40 C, and 50 % input at 27 C for the phases). These direct runs, the scratch runs of section 2 and the comparison table below did not read the start-up file in which the sign-off tool sets ngspice's HSPICE-compatible mode, so they ran in ngspice's own mode, whose model bins differ slightly. Their found codes and counts therefore differ from a sign-off run of the same point, while the step and settling errors that they show do not depend on the mode. The sign-off figures of the change are those of the CI rehearsal of section 4..

=======  ==========  ===========================  =================================
Corner   Found code  Replay check                 Eight comparator phases
=======  ==========  ===========================  =================================
tt       86          2 of 6 differ, at code 86    code 129 at every phase, spread 0
ss       91          0 of 6 differ                not run
ff       82          0 of 6 differ                not run
=======  ==========  ===========================  =================================

Before the change the eight phases at tt found codes 128 and 129 (0.1642 %), and the phase-dependent offset of about a millivolt that the design note "Duty loop result that moves with the comparator clock phase" describes was this integration error: the comparator's clock edges set the time grid, and its phase against the 2 GHz clock moved the error.

At tt code 86 the replayed straight and swapped decisions both lie on the other side of the crossing from the check's. The check read -0.339 mV there, while the replayed detector alternated about 0 mV from one logic period to the next. The replayed clock of code 86 had a mean difference of +0.032 mV between its sides, where a tree deck with 22 ns of settling gave +0.300 mV and the 150 ns scratch run of section 2 gave +0.32 mV, so the tree deck's 2 ns from the operating point end inside the ringing of section 2 and leave about 0.3 mV of error at that code. The other runs of this study, each at 55 % input and -40 C on the same model headers, gave these counts of differing decisions:

========================================================  ====  ====  =======
Replay                                                    tt    ss    ff
========================================================  ====  ====  =======
harmonics into the detector, 50 ps, trees settled 2 ns    2     1     0
harmonics into the detector, 50 ps, trees settled 22 ns   2     0     1
harmonics into the detector, 10 ps, trees settled 2 ns    0     0     not run
ripple at the pins, 50 ps, trees settled 2 ns             2     0     0
========================================================  ====  ====  =======

No replay run had both the settled trees and an accurate decision step. A 22 ns settle costs about 300 CPU s more a point at 14 s a code, which the CI time does not allow at the 60 corrector points of a sign-off run, and the 10 ps ceiling would cost about five times the decision time. The row ``duty_replay`` stays in ``signoff/pending`` with this reason. The next step is a tree deck that reaches the settled clock sooner, for example from the operating point of a clock already running, and then the replay at the pins on settled trees.

4 Sign-off figures
------------------

The CI rehearsal of this change (``bash .ci/run`` on a clean clone of commit 09e9a66, with the sign-off tool's own mode, schematic) gave these replay checks at 55 % input and -40 C.

======  ==========  =========================================================================
Corner  Found code  Replay check
======  ==========  =========================================================================
tt      86          0 of 6 differ
ss      90          1 of 6 differs: code 90 straight, check -0.040 mV, replay -0.121 mV
ff      82          0 of 6 differ
======  ==========  =========================================================================

At ss the check decided 1 at code 90 in both swap states, and the replay decided 0 in the straight state, so the comparator's threshold in that state lies between the two detector readings, 0.08 mV apart. That is the size of the error that the tree decks' 2 ns of settling leave (section 2), and the row ``duty_replay`` stays in ``signoff/pending`` for it.

5 Outcome
---------

The difference at code 90 came from the check, not from the replay. The check's swap change inside one transient kicked the detector by about 0.2 mV near balance (the design note "Near-balance check kicked by its own swap change"), and the comparator still carried part of its last decision (the design note "Comparator swap window after the reset"). With the swap window in the comparator and each swap state checked from its own operating point, the CI rehearsal of commit 749111a (``bash .ci/run``, schematic) took 92 near-balance decisions again on transistors at the 12 corner points, code 90 at ss and -40 C among them, and none differed from the table. The row ``duty_replay`` is met and has left the pending list.
