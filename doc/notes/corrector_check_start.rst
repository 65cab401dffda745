Near-balance check kicked by the tree's operating point
=======================================================

1 Failure
---------

The first short checks of near-balance decisions (``signoff sim signoff/cotbin.toml corrector --corner tt --samples 0 --at duty_in=45 --at temp=105 --at comparator_phases=1``, schematic) disagreed with the table at code 164 in both swap states, and at the offset point of the same run at codes 139 and 187. At code 164 the table's input was -0.360 mV, and the check's detector difference (``detn - detp``) rose from -0.40 mV at the start to +3.78 mV at the first comparator edge and +4.80 mV at 6 ns.

2 Cause
-------

Each check starts from the operating point at its code with the detector preset at the means that the tree run found there. The operating point holds the bench clock with one side high and the other low, so until the clock runs the tree drives about 0.2 V of difference into the detector's first section. That charge is not undone when the clock starts, and the detector's slow pole keeps it for tens of nanoseconds, far longer than a short check. The tree decks meet the same start (the design note "Clock duty pulled by the detector after the operating point"), but they read the clock and not the detector.

3 Fix
-----

The check holds the detector at its preset until the tree's clock has run for 2 ns, and then connects it through a switch of 1 ohm on each side. It connects at the instant of the tree run's measured period at which the first section's node, in its periodic state, passes its mean, so the preset matches the running ladder. At code 164 the detector difference then stayed within -0.40 to -0.45 mV over the 11 ns of that check, and both checked decisions agreed with the table.
