CML swing below 0.4 V at the slow corner
========================================

1 Failure
---------

The loaded latch of the CML block bench settled at 0.367 V at ss, 1.71 V and 105 C and at 0.384 V at -40 C, against 0.4 V per side. At the crossed corners with slow transistors the swing was 0.384 V (1.71 V, -40 C, high resistors) and 0.389 V (1.80 V, 27 C, low resistors).

2 Cause
-------

``bias_gen`` set the replica drop to two ninths of vdd, which is 0.38 V at 1.71 V, so the target itself was below 0.4 V at the low supply. The swing is a fixed fraction of vdd because the chip has no other voltage reference.

At ss and 105 C the latch also settles below its replica. In the hold phase the clock device on the track side still conducts, because its gate at the clock low level is about 0.7 V above the tail. The track pair then steers that current to the side chosen by the next data bit. When the next bit differs from the held one the settled swing is lowest, so the settled swing of the 16 bits spread from 0.367 V to 0.405 V while the replica dropped 0.401 V. At -40 C the spread is smaller, 0.384 V to 0.399 V.

The error amplifier held the replica 9 to 21 mV over its target at the sign-off corners, and 64 mV over it at ff, 1.71 V and 105 C. There the line needs the least gate drive, and with the 240 um output device the amplifier output sat at 1.49 V, where the mirror output device leaves saturation. The tail current at that corner therefore followed the target only in part.

3 Attempts
----------

Each attempt changed only ``bias_gen`` and was run in the CML block bench at the sign-off corners, and all but one also at the crossed corners (schematic, 16 bits). The ratio is the swing reference as a fraction of vdd, and the output device is the PMOS that feeds the line. The results are listed below.

==========================  ========  =========  =========  ===========  ============  ================================
Ratio                       Output    Swing ss   Swing ss   Headroom ss  Headroom ff,  Result
                            device    105 C (V)  -40 C (V)  105 C (V)    1.71 V, 105
                                                                         C (V)
==========================  ========  =========  =========  ===========  ============  ================================
2/9 (as built)              240 um    0.367      0.384      +0.061       +0.016        swing missed at ss
2/8.25 = 0.242              240 um    0.404      0.419      +0.015       -0.024        headroom missed at ff, 1.71 V
1/4                         240 um    0.417      0.432      -0.002       not run       headroom missed at ss
1/4                         60 um     0.406      0.429      +0.012       +0.020        met
==========================  ========  =========  =========  ===========  ============  ================================

The ratio of 0.242 was made by a bottom segment of four units in parallel. Its swing margin at ss was only 4 mV, and at ff, 1.71 V and 105 C the current rose with the target although the swing was already 0.446 V, because the loop was out of range there. A quarter of vdd with the wide output device gave enough swing but took the headroom at ss below zero, because the amplifier error added current at that corner too. With the output device narrowed to 60 um the amplifier stays in range at every corner, the replica sits within 5 to 12 mV of its target, and the same quarter of vdd meets both rows.

4 Fix
-----

The divider has eight equal segments in place of nine. The clock high level of the replica is one segment below vdd and the swing reference two below (0.225 V and 0.45 V at 1.8 V), so the replica clock device still sits at the level that the clock buffers give, whose level shift is half their swing. The output PMOS is 15 fingers of 4 um (60 um). The line sits near 1 V at every corner, so the narrow device keeps ample drain voltage.

The block bench gives the figures below (``signoff sim signoff/cotbin.toml cml`` and the crossed corners, schematic, 16 bits). Headroom is the lowest tail drain voltage over the run less ``vdsat`` of a unit at the same gate voltage.

=====================================  ==============  ==============  ==============  ==============  =============
Point                                  Swing before    Swing after     Headroom        Headroom        Unit current
                                       (V)             (V)             before (V)      after (V)       after (uA)
=====================================  ==============  ==============  ==============  ==============  =============
tt                                     0.401           0.446           +0.164          +0.106          112.6
ss, 1.71 V, 105 C                      0.367           0.406           +0.061          +0.012          91.2
ss, 1.71 V, -40 C                      0.384           0.429           +0.122          +0.067          97.5
ff, 1.89 V, -40 C                      0.425           0.472           +0.269          +0.206          139.8
ss, 1.71 V, -40 C, high resistors      0.384           0.429           +0.122          +0.067          97.5
ff, 1.71 V, 105 C, low resistors       0.415           0.412           +0.016          +0.020          119.4
ss, 1.80 V, 27 C, low resistors        0.389           0.439           +0.091          +0.028          132.9
ff, 1.80 V, 27 C, high resistors       0.416           0.448           +0.217          +0.175          98.2
=====================================  ==============  ==============  ==============  ==============  =============

The unit carries 112.6 uA at tt in place of 102.6 uA, so every tail on ``vbn_cml`` draws 9.7 % more. The slice has about 450 units on that line (latches, selectors, clock buffers, corrector, converters, predrivers and the bias cell), which adds about 4.5 mA at tt. The clock class moves with the swing, to about vdd - 0.225 V high and vdd - 0.675 V low at 1.8 V.

The predrivers and the corrector's offset cells also sit on ``vbn_cml``. The figures of the other benches that moved are listed below (``signoff sim signoff/cotbin.toml driver`` and ``dcc``, schematic).

=========================================  ==============  ==============
Figure                                     Before          After
=========================================  ==============  ==============
Predriver swing, ss, 105 C                 0.884 V         0.905 V
Steered share, ss, 105 C                   0.99973         0.99982
Pad low level, ss, 105 C                   0.653 V         0.653 V
De-emphasis span, ss, -40 C                8.386 dB        8.495 dB
Corrector duty at code 0, ff               40.85 %         40.82 %
Corrector duty at code 127, ff             58.59 %         58.61 %
Corrector step, ss                         0.251 %         0.257 %
=========================================  ==============  ==============

The span at ss and -40 C moved because the model chose main code 23 in place of 24 there. The corrector's step grows with its offset current, which follows the unit.

The loop was checked again with AC runs broken at the replica node and 1.5 pF on the line (scratch runs, schematic). The figures are listed below.

=============  =============  ===============  ==============  ==========================
Corner         Loop gain      Unity gain       Phase margin    Phase margin with 3 pF
=============  =============  ===============  ==============  ==========================
tt             40 dB          52 MHz           72 degrees      64 degrees
ss, 105 C      36 dB          33 MHz           77 degrees      69 degrees
ss, -40 C      44 dB          65 MHz           69 degrees      60 degrees
ff, -40 C      43 dB          79 MHz           68 degrees      59 degrees
=============  =============  ===============  ==============  ==========================

With the 240 um device the same runs gave 66 degrees at tt, and 48 degrees at ff with 3 pF. The narrow device adds margin because it loads the amplifier output less. From a 5 ns supply ramp with 1.5 pF on the line and 2 pF on the driver line, the line reaches 1 % of its final value in 21 ns at tt, 24 ns at ss and 105 C, 32 ns at ss and -40 C and 21 ns at ff, against 20, 23, 28 and 18 ns before. After a 50 uA step drawn from the line it settles to 1 % of its peak error in 8 to 15 ns, against 9 to 13 ns before.

5 Open point
------------

When the headroom row is swept over temperature at the crossed corners, one point stays below zero: ss, 1.80 V, 105 C and low resistors gives -0.016 V (before +0.043 V), with a swing of 0.417 V (before 0.370 V). The low resistors raise the unit current there to 127 uA, and the higher supply raises the target by 5 %. A reference that is a fixed fraction of vdd cannot meet both this point and 0.4 V at ss, 1.71 V and 105 C. The first needs at most about 125 uA and the second at least about 90 uA, a ratio of 1.38, while the resistor corner and the supply alone give 1.40. Holding that point needs more room in the latch. The lowest tail voltage of every run is found at the clock crossing, where both clock devices carry half the tail and the tail node dips by about 0.08 V. A scratch run with the latch's clock pair at 3 um per unit in place of 2 um (same ``bias_gen``, schematic, 16 bits) gave a headroom of +0.051 V at ss, 1.71 V and 105 C, +0.026 V at ss, 1.80 V, 105 C and low resistors and +0.060 V at ff, 1.71 V, 105 C and low resistors, with a swing of 0.403 V at ss and 105 C. That change adds half again to the clock load of every latch, so it was not made here.

The point was mended later with 3 um clock pairs in the latch, the selector and the replica, and a clock buffer of ten units to drive them. It now reads +0.045 V with a swing of 0.422 V, and ss, 1.71 V and 105 C keeps 0.409 V of swing (CML tail out of saturation on the interface unit, section 4).
