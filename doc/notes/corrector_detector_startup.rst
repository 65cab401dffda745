Clock duty pulled by the detector after the operating point
===========================================================

1 Failure
---------

In the first tree transients of the corrector bench, the duty at a held code crept upwards for tens of nanoseconds. At tt, code 64 of the seven-bit corrector and 50 % input it read 49.49 % one nanosecond after the start, 49.81 % at 10 ns and 49.93 % at 29 ns, with a time constant of about 9 ns, so a code measured early in the transient read up to 0.4 % low.

2 Cause
-------

The operating point holds the bench clock with one side high and the other low, so the detector's capacitors start near those static levels, about 0.2 V either side of the clock's mean. Once the clock runs, the detector draws its settling current through its 5 kohm inputs from the clock nets, which shifts the differential level of the last buffers and with it their crossing, until the capacitors reach the mean.

3 Fix
-----

The tree deck starts the four detector nodes at 0.4 V below vdd with ``.ic``, which is the clock's mean on either side to within 30 mV. The same code then reads 49.956 % one period after the start and 49.97 % after 10 ns. Every code's transient starts that way. In the loop itself the detector has settled on the previous code, so this start-up does not occur there.
