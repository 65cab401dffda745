Offset at the separation limit decided apart from its table
===========================================================

1 Failure
---------

With the largest accepted offset found to 1 uV, the logic bench stopped on the corrector's tracking case at -32.85 mV, because the comparator input written in whole microvolts and the decision table disagreed at code 72. The case at +32.85 mV ran, and its calibration was flagged with duty_fail and loaded the fallback code 128.

2 Cause
-------

At the edge of the separation limit one code's input lies within a microvolt of zero. The table decides on the exact value and the comparator model on the value rounded to a whole microvolt, so the two can differ at exactly that code, and one decision that differs moves a trip code by one and the separation past the limit.

3 Fix
-----

The offset is taken on a 10 uV grid below the edge, and lowered by a further 10 uV while any code's input lies within 2 uV of zero. The bench also refuses any table whose written inputs do not give its decisions once settled.
