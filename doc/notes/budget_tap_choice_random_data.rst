Tap choice on random data
=========================

1 Failure
---------

The operating codes were chosen on the deterministic eye of the lane's 127-bit PRBS7 window with both aggressors. At those codes the 1e-12 eye of random data without aggressors was 9.9 mV at ss, 10.8 mV at tt and closed at ff (budget bench on commit 402bf96, model on schematic blocks, 384 bits simulated, 127 compared), against 58.5 to 61.6 mV for the codes that the bench chose for its estimates. Those estimate codes had post at 29 or 30, next to the end of its range, while pre stayed at 31.

2 Cause
-------

Precoded PRBS7 has runs of at most seven equal bits, so its eye does not see the skin-effect tail that random data builds up over runs of forty bits and more. The estimate's own search ranked its screen on height and its final choice on the score, never searched pre, and took the interference as Gaussian. The Gaussian tail at 1e-12 overstates a sum of bounded cursors. On the ss pulses a Gaussian screen of heights and widths over every pre, main and post code read 18 to 22 mV and 0.10 to 0.11 UI for its best twenty, whose exact eyes are 55 to 62 mV and 0.28 to 0.30 UI. None of them scores above 0.869 on the exact eye, against 1.120 for the codes now chosen.

With post at the top of its range, the eye no longer scales with the common factor of the codes. A lower pre then lets main and post reach the ratios that the tail needs. At ss the exact eye of 26/26/31 scores 1.097 (45.1 mV, 0.384 UI), against 0.869 for the best code with pre at 31 and post at 31 (31/22/31, 61.7 mV, 0.304 UI).

3 Fix
-----

The codes are now chosen on the 1e-12 eye without aggressors, on the tap search's score. Pre is searched as well when main or post of the best held choice is at 0 or 31. The screen bounds each level with the Chernoff bound instead of a Gaussian tail. On 139 codes at ss it reads heights 0.2 to 7.1 mV below the exact eye (3.4 mV median) and widths within 0.044 UI, with a rank correlation of 0.987. The chosen codes are 24/25/31 at ss, 26/27/31 at tt and 25/27/31 at ff, with post at its range end at every corner (budget bench on commit 88e16c2, model on schematic blocks, 384 bits simulated, 127 compared).

The 1e-12 eye at these codes is 37.2 to 43.2 mV and 0.392 to 0.396 UI. At ss the PRBS7 eyes with both aggressors fell from 103.4 and 91.9 mV and 0.514 and 0.537 UI to 58.75 and 77.0 mV and 0.543 and 0.385 UI. Both still meet the eye rows, the lower width by 0.035 UI. Both aggressors now close the 1e-12 eye at every corner, where the former estimate codes kept 1.3 mV at ss and 12.0 mV at tt.

4 Grid of the exact eye
-----------------------

With the planted fault of an uncrossed post pair, no code opens a 1e-12 eye, and the pre search reached codes as small as 0/1/0. The exact eye at such codes stopped the bench with "the interference outgrows its grid". Each of the 240 cursors widens the distribution by up to one bin past its half, while the grid was sized on the spread alone, so a single main step on the 64 ns record outgrew it. The grid now takes one bin per cursor beyond the spread. Eyes at ordinary codes are unchanged (ss pulses at 24/25/31 and 31/22/23, with and without aggressors). With the fault the budget bench at ss chooses 0/1/0 and misses the model eye rows with -0.85 and -0.8 mV (a copy of commit 88e16c2 with the fault's patch, model on schematic blocks, 384 bits simulated, 127 compared).
