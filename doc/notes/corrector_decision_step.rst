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

A second, smaller error lay in the tree decks. Each code's clock is taken from the last 2 GHz period of a 3.1 ns transient from its own operating point, 2 ns after the start, and the clock's mean there still rings by a few tenths of a millivolt before it settles at about 20 ns. At tt and -40 C the mean of code 86 was +0.41 mV at 2 ns and +0.30 mV at 22 ns, against +0.32 mV over 150 ns of a scratch run.
