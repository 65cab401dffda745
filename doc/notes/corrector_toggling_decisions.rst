Duty decisions that toggle next to the crossing
===============================================

1 Failure
---------

The corrector bench's replay check at ss, -40 C and 55 % input (``signoff sim signoff/cotbin.toml corrector --corner ss --samples 0 --at duty_in=55``, schematic, six decisions) found 3 of its 6 decisions different from the replayed ones, so the row ``duty_replay`` misses there. The calibration found code 90 with both trip codes at 90. The decisions that differ are given in the table below, where a 1 asks for a higher code before the swap is taken out.

=====  ====  ========  ==========  ========
Code   Swap  Previous  Transistor  Replayed
=====  ====  ========  ==========  ========
89     0     90        0           1
90     1     91        1           0
89     1     90        1           0
=====  ====  ========  ==========  ========

At 105 C in the same run all six agreed (found code 96).

2 Cause
-------

At codes 89 and 90 the comparator does not hold one answer during the wait. Read at every logic edge of the 38 cycles, its output alternates (``1010...``) in the check transient and in the replayed entries alike, while at code 91 it holds 0 from the third edge on. The detector difference over the 2 GHz period before the sampling edge was +0.008 mV at code 89 and +1.23 mV at code 90 in the check, against +2.52 mV at code 91, so both codes lie within about 1.3 mV of balance, which is one corrector step at this point. The alternation shows that the comparator's kick into the detector depends on its last decision and favours the other answer, so near balance each decision undoes the one before. The loop samples one decision after its wait, and which phase of the alternation it meets depends on the code held before, the comparator's clock phase and the small differences between the replayed and the real clock. The replay and the real tree therefore agree only by chance at those codes.

3 Fix
-----

None is made here, because the comparator, the detector and the loop stay as they are in this work. The decision would follow the input again if the kick's memory fell well below a corrector step at the detector output, for example with a larger output capacitor of the detector or a reset of the comparator's input nodes between decisions, or if the loop took the majority of several decisions at each code. Until then the row ``duty_replay`` cannot hold at points whose crossing lies within a step of a code.
