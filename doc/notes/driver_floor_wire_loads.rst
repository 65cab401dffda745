De-emphasis floor over the limit with the estimated wire loads
=============================================================

1 Failure
---------

With the first estimates of the driver's wire loads (42 fF on ``source_pre``, 20 fF on ``source_main``, 24 fF on ``source_post`` and 45 fF on each pad net) and 0.3 ohm on each supply pin, the floor read 0.01184 dB at ss and 105 C against 0.01 dB. The same deck read 0.00751 dB without the loads. Both come from a single post-code transient of the driver bench deck (schematic, 13 bits, codes 26/26/31 and termination code 24 as the bring-up of the baseline run chose them).

2 Cause
-------

The floor is the charge that the common sources draw from the pads late in the UI. The sensitivities in the table below were read in the same deck with 20 fF added to one net at a time.

==================  ===========  ================
Net                 Floor (dB)   Change (mdB/fF)
==================  ===========  ================
none                0.00751      ---
source_main         0.00964      0.107
source_pre          0.00786      0.018
source_post         0.00751      0.000
txp and txn         0.00804      0.026
==================  ===========  ================

Only ``source_main`` matters much, at a third to a half of the 0.2 to 0.36 mdB per fF of the design review, and the pads follow. The floor also follows the main pair's width far more than its junction accounts for. A pair 0.8 times as wide took 1.36 mdB off the floor, where the 6 fF of junction that it removes would give about 0.6 mdB, because the narrower pair is a lighter load on the main predriver, whose outputs relax late in the UI. A pair 1.2 times as wide raised the floor to 0.00959 dB.

3 Fix
-----

The attempts are listed in the table below. Every row is a single post-code transient at ss and 105 C of the deck above (schematic, 13 bits, post code 0 for the floor and 31 for the span), with the supply straps. The loads are those of section 1 unless a row says otherwise. In these rows "shared strips" moves one source strip of each pair device to its drain, which takes the same strip off the common source as the arrangement of the fix, where the pair's end strips are the DAC units' drains.

=============================================================  ===========  ===========  =============
Change                                                         Floor (dB)   Span (dB)    Main tail
                                                                                         (mA, steady)
=============================================================  ===========  ===========  =============
no loads (reference)                                           0.00751      9.29         5.204
loads                                                          0.01184      9.29         5.204
loads, shared strips                                           0.01136      9.29         5.204
loads, shared strips, main pair 0.8 times                      0.00897      9.41         5.021
loads, shared strips, main pair 0.75 times                     0.00806      9.47         4.942
loads, shared strips, main pair 0.7 times                      0.00695      9.54         4.838
loads, shared strips, main pair 0.8 times, pre pair 0.9 times  0.00847      9.52         5.023
loads, shared strips, main pair 0.8 times, main gate caps 0.5  0.00825      9.41         5.021
no loads, every gate cap 0.5                                   0.00687      9.27         5.204
no loads, main pair 0.6 times                                  0.00357      9.75         4.561
the fix, main pair 27 um at nf=6, 43 fF on source_pre          0.00773      9.44         4.987
=============================================================  ===========  ===========  =============

Shared strips are worth only 0.5 mdB, because a row of fingers carries about one common-source strip for every two gates however the pair and the DAC are arranged, so only the pair's two end strips are saved. The narrower main pair is the lever. Its cost is the main tail current in the state where every pair pulls one pad, where the DAC sits at the edge of saturation at ss and 105 C (5.204 mA at full width, 4.942 mA at 0.75, 4.561 mA at 0.6). The gate caps were left alone, because they keep the tail current of one UI independent of the edges before it.

The fix takes the main pair to 27 um a side (0.75 times, nf=6 at the former 4.5 um fingers), counts the shared strips, and puts the estimates of the floor plan in the driver document (45, 20 and 25 fF on the common sources, 28 fF on each pad net). In the same deck, with 43 fF on ``source_pre`` before the shared strips' junction was added to it, the fix gives 0.00773 dB at ss and 105 C (main code 26), 0.0082 dB at main code 24 and 0.0070 dB at main code 28, and 0.00022 dB at ss and -40 C (codes 26/27/31, termination code 21). At tt and 27 C the narrower pair takes 2 % off the main tail (5.428 to 5.318 mA, codes 26/26/31, termination code 15).

The figures of the driver bench with its own bring-up are given in the driver document, section 4.
