Cost of the corrector bench's decisions
=======================================

1 Failure
---------

The first complete corrector point took 565 CPU s at tt (seven-bit corrector), against a budget of about 120 s. The tree transient took 40 s, and each of the 34 decisions took about 14 s although the decision deck holds only the comparator and the detector.

2 Cause
-------

The clock was replayed into the detector from the tree transient as a sampled waveform, a PWL source of one period every 10 ps repeated over the run. ngspice sets a breakpoint at each PWL point and cuts its time step after each one, so a 64 ns decision took 28000 time points. A B source that summed all entries' waveforms, each with its own enable, then cost more than the comparator itself, because every term was evaluated at every point.

3 Fix
-----

The replay is a chain of SIN sources, the mean and the first ten harmonics of the period (to 20 GHz), whose amplitudes and phases ``alter`` sets before each entry's transient. The mean of the series is exactly the mean of the samples, and the detector passes under 0.03 % of the fundamental. A decision now takes about 0.6 s and 1500 time points. The tree transient uses a 5 ps ceiling on its time step, which kept every duty within 0.002 % of a 2 ps run at tt and took half the time. A point then cost 62 CPU s at tt with the seven-bit corrector. With the eight-bit corrector each code needs a transient of its own (the design note "Corrector codes read too early in a stepped transient"), and a point costs more (section 4 of the duty calibration document).

A point whose crossing lay far from the model's first estimate (tt, 45 %, -40 C) then took six tree transients and 108 CPU s, because each miss added one code. Every miss now plans the search paths of twice as many trip codes around the estimate from the duties already simulated.
