Corrector bench stopped by a carry that steps back
==================================================

1 Failure
---------

The first mismatch run of the corrector bench at tt, with the seven-bit corrector, ended with an error in 7 of its 24 points, each reporting that the duty did not rise with the code. In sample 2 at 50 % input the duty read 49.52 % at code 63 and 48.74 % at code 64, and in sample 8 49.33 % and 49.15 %.

2 Cause
-------

With mismatch, bit 6 of the seven-bit corrector can carry less than the 63 units below it, so the duty steps back at the main carry by up to 0.78 % (4.4 steps at tt). The bench placed the crossing for its next codes by interpolating between the simulated codes, and it required a rising duty for that.

3 Fix
-----

The bench places the crossing with a straight line fitted through every simulated code, which needs only a duty that rises over the whole range. The estimate only chooses which codes are simulated ahead, so the logic still calibrates on decisions alone. A corrector that steps back by 0.78 % can leave a residual of that size where the crossing falls on the carry, which is within the 1.5 % limit. The step back itself belongs to the ``dcc`` cell's current cells and is not changed here.
