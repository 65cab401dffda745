Near-balance check kicked by its own swap change
================================================

1 Failure
---------

At the offset point (``signoff sim signoff/cotbin.toml corrector --corner ss --samples 0``, ss, 55 % input, 105 C, 39.97 mV of bench offset, schematic) the check of code 72 in the swapped state decided 1 where the table held 0. Its input in that state was -1.1 mV, well outside the 0.5 mV band.

2 Cause
-------

The check took the straight decision first and changed the swap 0.5 ns after it, as the logic does, to take the swapped decision two periods later in the same transient. During the straight decision the comparator's gate nodes held the straight input, 81 mV of difference under the bench offset. When the swap gates next conducted, those nodes met the other pins, and the charge they shared with the detector's 0.6 pF output capacitors moved the detector's difference from +42.1 to +34.0 mV, which its slow pole returns over tens of nanoseconds. The same deck with the swap held at 1 from its operating point kept the detector at +41.0 to +41.6 mV and decided 0, as the table did. Without the bench offset the kick scales with the input, about a tenth of twice the input, and so reaches the 0.5 mV band within a few millivolts of balance. In the loop the decision that follows a swap change is read after the whole wait, by which the kick has decayed.

3 Fix
-----

Each swap state of a check runs as a transient of its own from its operating point, with the swap held, and its decision is read at the first comparator edge after the detector is connected. The offset point then decided 0 at code 72 in the swapped state, as the table did (section 5 of the duty calibration document).
