Driver bench runs that no row reads
===================================

1 Failure
---------

In a CI rehearsal on the measuring machine (``bash .ci/run``) the driver bench took 3302 CPU s over its six points (tt, ss and ff at -40 and 105 C), about 1.5 L. The architecture document's CPU budget (section 7, Budgets) gives the driver 1.5 L with the drawn driver extracted, and extraction makes its decks slower, so the schematic bench is held to 1 L.

2 Cause
-------

Every point ran the whole deck: the termination sweep, three static operating points, the two AC runs of the return loss and one 13-bit transient for each of the 32 post codes. Only the return loss is read at tt and ff. The de-emphasis rows stand at ss alone, because the specification sets the post-tap range at the slow corner, and so do the steering and pad low rows of the design review. The deck took 48 to 95 CPU s a point, nearly all of it in the transients, and the bring-up that chooses the codes took 158 to 196 CPU s a point on top (``signoff sim signoff/cotbin.toml driver --corner C -j 2`` at tt, ss and ff, schematic, commit ab6a9a0, on a machine shared with other runs).

3 Fix
-----

The bench decides from its corner name whether the slow rows are read there, by one rule in the bench with its reason. At ss, and at every corner outside the sign-off set, it runs the whole deck as before. The crossed corners are outside the set, because ``signoff sim --corner`` holds every row of the bench at the corner it names. At tt and ff it runs the two AC runs of the return loss alone, at the operating codes and the logic's termination code. A test reads the rows of both configuration files and fails if a driver row stands at a corner where its figure is not run.

The parts of the deck were timed alone, each in a deck of its own cut from the ss decks of the run before the cut (``signoff sim signoff/cotbin.toml driver --corner ss -j 2``, schematic, commit ab6a9a0) and run with signoff's ngspice settings. Their CPU seconds are given in the table below. The first line is the netlist load, and the others are net of it.

=====================================  ==============  ==============
Part                                   ss, -40 C (s)   ss, 105 C (s)
=====================================  ==============  ==============
netlist load and set-up                1.2             0.8
termination sweep (64 DC points)       13.8            6.5
three static operating points          0.7             0.3
return loss (two AC runs)              0.2             0.2
32 post-code transients, 10 ps         61.0            53.1
=====================================  ==============  ==============

The time-step ceiling stays at 10 ps. A 20 ps ceiling saved 29 % of the transients but moved ``deemph_floor_db`` from 0.00014 to 0.00257 dB at ss and -40 C (ss, 105 C: 0.00658 to 0.00638 dB). The termination sweep stays at ss, because it finds the code nearest 55 ohm at which the pad low level is taken. Outside the bring-up the six points now take 114.2 CPU s against 381.2 CPU s, and every figure printed at ss is the same as before (the document on the output driver, section 5). The bring-up is shared with the lane and the eye budget and is unchanged, so it is now about 90 % of the bench's time.
