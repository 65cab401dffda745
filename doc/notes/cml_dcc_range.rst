Duty range and step of the corrector
====================================

1 Failure
---------

The first ``dcc`` was a clock buffer of eight units with sharp output edges. It needed a differential offset current of about 650 uA (0.33 V) for 10 % of duty, which is most of the 0.4 V swing. The next version, with a slowed output and one minimum-size steering switch for each bit, was not monotonic at the main carry. Code 64 gave 0.27 % less duty than code 63, where one step was 0.27 %.

2 Cause
-------

A crossing shift equals the offset voltage over the slope of the differential output at the crossing, so a fast edge needs a large offset. In the second version the 64 cells of bit 6 shared one minimum switch and those of bit 0 had one to themselves. The cell drain voltages then differed with the switch current, and the 64 cells carried about 1.5 % less than 64 times one cell (estimated from the duty steps).

3 Fix
-----

The buffer of the corrector has four units and 1 kohm loads, and its output is left slow on purpose into two clock buffers, so the crossing falls on a near-sinusoidal part of the wave. The next buffer squares it again. Every current cell has its own steering switch, so each bit carries exactly its weight, and a fixed cell on ``op`` makes code 64 a zero offset. A DC run gives 1.833 mV of differential offset per code with no step error. The duty at the corrector output for a 50 % input is given below (scratch runs, schematic, two clock cycles averaged, output loaded by two clock buffers and 10 fF).

=====  ==========  ==========  ==========
Code   tt (%)      ss (%)      ff (%)
=====  ==========  ==========  ==========
0      38.33       34.31       40.70
1      38.52       34.57       40.85
32     44.31       42.42       45.48
63     49.77       49.72       49.82
64     49.99       49.97       50.01
65     50.16       50.20       50.15
96     55.40       57.23       54.32
126    60.58       64.24       58.47
127    60.76       64.49       58.62
=====  ==========  ==========  ==========

At tt the range is -11.7 % to +10.8 % and the largest step is 0.22 % (code 63 to 64), so the corrector meets its range of +-10.5 % and step of 0.25 % there. The duty per code follows the RC time constant of the output, which moves by about 1.7 times between ss and ff. At ss the largest step is 0.26 % and at ff the range is only -9.3 % to +8.6 %. Seven bits left both rows open, and the fix below adds an eighth bit.

4 Eighth bit
------------

The code has eight bits (code7 to code0), and the fixed cell makes code 128 the zero offset. The cell current was lowered to 0.62 uA at tt by a reference of 24 cells in place of 15, which is 0.625 of the seven-bit cell. The range in duty is then about 1.6 times the seven-bit one at tt.

A cell current of 0.88 of the seven-bit one (17 reference cells) was tried first (scratch runs, schematic, two clock periods averaged, with the earlier swing reference of two ninths of vdd). It gave a range of -25.1 % to +23.5 % at ff, far beyond the 10.5 % needed, and steps of 0.36 % at ss and 0.33 % with ff transistors and high resistors near code 0. The duty per unit of offset grows toward both ends of a range that wide, so the largest step is at the ends and not at the carries.

The same runs showed a fault that seven bits had hidden. The outputs couple into the switch gates through their overlap capacitance, and a gate line that moves drags the cell node behind the switch with it. The error depends on which driver holds the line that is high (the 1 kohm code source or the minimum inverter of the complement), so it changes when a large bit flips. At tt the step from code 63 to 64 was 0.30 % and the step from 191 to 192 was 0.03 %, against 0.22 to 0.23 % on either side. An NMOS capacitor of 0.5 pF on every code line and its complement holds the lines. It has its full gate capacitance while its line is high, which is the only state in which a line holds switches on. With the capacitors the main carry (127 to 128) is the only step that stands out, and it is 0.006 % smaller than its neighbour at tt.

The duty at the corrector output for a 50 % input is given below (``signoff sim signoff/cotbin.toml dcc``, schematic, two clock periods averaged, output loaded by two clock buffers and 10 fF).

=====  ==========  ==========  ==========
Code   tt (%)      ss (%)      ff (%)
=====  ==========  ==========  ==========
0      31.54       27.81       34.57
1      31.70       28.01       34.70
64     41.08       39.30       42.57
127    49.87       49.84       49.89
128    50.00       50.00       50.00
129    50.14       50.17       50.12
192    58.89       60.66       57.39
254    67.99       71.64       64.99
255    68.14       71.83       65.12
=====  ==========  ==========  ==========

The range and step at the sign-off corners and at the crossed corners are given below. The crossed corners were run once with ``signoff sim corners/crossed.toml dcc --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4``, with the crossed-corner configuration that Cotbin crossed corners, section 1, describes. The bench measures 35 codes (both ends, the middle and both sides of every carry of the upper four bits).

==========  ==========  ==========  ===============  ======================
Corner      Code 0 (%)  Code 255    Largest step     Smallest step (%)
                        (%)         (%, codes)       at 127 to 128
==========  ==========  ==========  ===============  ======================
tt          31.54       68.14       0.158, 0 to 1    0.132
ss          27.81       71.83       0.192, 0 to 1    0.160
ff          34.57       65.12       0.133, 0 to 1    0.111
ss_cold     30.49       69.22       0.165, 0 to 1    0.142
ff_hot_low  32.58       66.98       0.155, 0 to 1    0.119
ss_rc_low   34.57       65.21       0.132, 0 to 1    0.111
ff_rc_high  28.23       71.22       0.189, 0 to 1    0.153
==========  ==========  ==========  ===============  ======================

Every measured step is positive, so the code is monotonic, and the clock toggles at both ends at every corner. The narrowest range is -15.4 % to +15.1 % (ff), against 10.5 %, and the largest step is 0.192 % (ss), against 0.25 %. A cell current that follows the output time constant was not built. With seven bits it would have to hold the duty per code between 0.164 % (10.5 % in 64 codes) and 0.25 % at every corner against a spread of 1.7 times in the time constant, and the gate-line error at the carries would remain.
