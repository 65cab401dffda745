Offset source swapped with the signal
=====================================

1 Failure
---------

The first offset point of the corrector bench (ss, 105 C, 55 % input, schematic) put the separation limit's offset, 34.93 mV, on the comparator's positive input pin as a fixed source. Its calibration ended with both trip codes at 117 and no flag, where the point without offset finds code 96, so the offset moved the result by 21 codes instead of pulling the two trip codes apart.

2 Cause
-------

The comparator swaps its two input pins ahead of its input pair (XM3 to XM10 of ``comparator``). A source on a pin is swapped together with the detector's output, so it adds to the duty error in both swap states, and the two searches cannot cancel it. The comparator's own offset lies in the pair behind the swap, where the swap turns it over, which is what the separation limit is sized for.

3 Fix
-----

The bench's offset is a B source on the positive input pin whose sign turns over with the swap line, so that it stands for a fixed offset at the pair. The run was stopped and the point rerun with that source.
