Replay check cut off by the bench time-out
==========================================

1 Failure
---------

The first run of the corrector bench with its replay check (``signoff sim signoff/cotbin.toml corrector --corner ss --samples 0 --at duty_in=55 -j 2``, schematic) lost both temperature points. Each was stopped by the sign-off tool's time-out of 30 minutes a run, the 105 C point while it simulated the replayed decisions after a check transient of 26 minutes of wall time, and the -40 C point still inside its check transient.

2 Cause
-------

The check holds each of its six codes for the loop's wait of 38 cycles (152 ns), so its transient of the clock tree, the detector and the comparator runs for 914.5 ns at the tree's own 5 ps step ceiling. A 52 ns transient of the same tree at ss and 105 C took 67 CPU s, about 1.3 CPU s a nanosecond, and the check transient wrote 218610 time points. Its cost therefore follows from the six waits and cannot be cut without shortening the wait or the step ceiling, which would no longer check the decisions that the logic reads.

3 Fix
-----

The corrector bench now has ``minutes = 60`` in the sign-off configuration. The cost of the check stays, about 1 050 to 1 560 CPU s a point at ss, and it is given in section 5.4 of the duty calibration document.
