Eyes of neighbouring PRBS7 periods differ
=========================================

1 Failure
---------

The lane prints the eyes of the compared window and of the PRBS7 period before it, and DR-8 asks that they agree within 5 %. They differed by 6.2 % at tt and 8.7 % at ss (``signoff sim signoff/cotbin.toml lane``, schematic, 384 bits), and by 4.5 % at ff.

2 Cause
-------

Two effects were found. The bench starts from the operating point with every word at zero, so the line sits at the lowest duo-binary level and then steps to the PRBS mean, and the cable's skin-effect tail takes more than one period to settle. The model, started the same way, shows the eyes of the second period 8.8 % off and those of the third and fourth periods equal, so two periods of warm-up are enough for the tail.

The larger effect is in the slice. PRBS7 has 127 bits, an odd number, so each period moves every bit between the even and the odd half-rate path. The two paths differ (the 2 GHz clock at the fixed corrector code has a small duty error, and E and O have their own latches), so the eyes of odd and even periods differ. A run of 512 bits at tt gave 43.8 and 36.9 mV in the second period, 44.0 and 34.7 mV in the third and 45.7 and 36.8 mV in the fourth: periods of the same parity agree within 4 %, and neighbouring ones do not. At ss the third period was 8 % smaller than the second and the fourth.

3 Fix
-----

The lane keeps two periods of warm-up, so the compared window is the third period, which carries the smaller eye at tt and ss. The tap signs of DR-15 (the design note on the tap signs) opened the eyes far enough that the difference between the two paths costs little, and the row ``eye_window_drift`` has been met and out of the pending list since then. The CI run of commit a38ab34 gives 1.81 % at worst, at ff (``signoff run signoff/cotbin.toml``, schematic, 384 bits). The lane now runs at the corrector code that the duty loop finds at its corner (DR-19), and the CI run of commit 14feb98 gives 1.63 % at worst, at ss, with the taps chosen for random data.
