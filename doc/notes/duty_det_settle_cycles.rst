Duty detector settling against the loop's settle time
=====================================================

1 Failure
---------

The duty loop decides 16 logic cycles (64 ns) after each code change, which leaves the comparator's deciding edge 59.5 ns after the code reaches the detector. With the eight-bit corrector, the detector as built settles to within a quarter of one corrector step after a change from code 0 to the top code in 72.5 to 77.5 ns at ff, 93 to 99.5 ns at tt and 115 to 123.5 ns at ss (``duty_det_settle``), so it does not meet that time at any corner. With the seven-bit corrector it took 66.5 to 112.5 ns.

2 Cause
-------

The detector's ripple falls with the product of its two time constants and its settling rises with its slower pole. The res_high_po resistors and MIM capacitors move the time constants by a factor of 1.8 between ff at -40 C and ss at 105 C. Sections short enough to settle in 60 ns at ss would leave about 0.09 % of ripple at ff, above the 0.05 % of the design review. A full-range change is 255 steps, so a quarter step needs the error to fall by a factor of about 1000, which is about 7 time constants of the slower pole.

3 Fix
-----

The sections are sized for the ripple at ff (0.034 % at most), and the duty loop's ``SETTLE_CYCLES`` must rise from 16 to 36, after which the comparator decides 139.5 ns after the code change, with 16 ns to spare at ss. A calibration then takes 20 decisions of 37 cycles, about 3 us. The loop itself tolerates the shorter time in practice, because only the first probe follows a change of half the range or more, and the bench found every corner point within 0.55 % with 16 cycles. With the seven-bit corrector at 50 % input and tt, the first probe at code 64 follows code 127 and its detector still read 1.2 mV high after 60 ns.

The synchroniser between the comparator and the loop takes two of the loop's cycles, so the loop now acts on the decision sampled 14 cycles after a code change, and the comparator decides 51.5 ns after it. The corrector bench reads that wait from the logic and prints the detector's margin against it, -63.5 to -72.0 ns at ss (``signoff sim signoff/cotbin.toml corrector --corner ss --samples 0``, schematic, 20 decisions a point). With the synchroniser, 123.5 ns of settling needs ``SETTLE_CYCLES`` of at least 34, and 36 leaves 8 ns at ss and 105 C.

