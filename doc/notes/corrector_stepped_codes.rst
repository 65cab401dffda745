Corrector codes read too early in a stepped transient
=====================================================

1 Failure
---------

With the eight-bit corrector, the first corrector bench point at tt, -40 C and 55 % input found code 64 with both trip codes at 64 and a residual of +1.405 %, close to the 1.5 % limit. Its tree transient gave 46.42 % at code 63 and 51.40 % at code 64, and codes 76 to 79 decided above 50 % while 80 to 83 decided below.

2 Cause
-------

The bench stepped the corrector through its codes in one transient and measured each code 1 ns after the change, which held for the seven-bit cell. The eight-bit cell holds every code line with 0.5 pF, and its long current cells recover from a moving code line far more slowly, so a code read 1 ns after a change carried part of the codes before it. The loop itself waits 16 cycles before a decision.

3 Fix
-----

Each code now has a transient of its own in the same ngspice process, which starts from the operating point at that code and measures one 2 GHz period 2 ns later. The devices stay those of the run's sample. The same point then found code 86 with a residual of +0.073 %. A code costs about 6 CPU s this way, against 2 s in the stepped transient.
