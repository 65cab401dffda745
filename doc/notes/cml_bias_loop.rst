Bias loop of bias_gen without headroom or phase margin
======================================================

1 Failure
---------

The first replica loop of ``bias_gen`` did not regulate. Its error amplifier had a mirror of ``sky130_fd_pr__pfet_01v8`` w=4 l=1, and the loop settled with the replica swing at 0.26 V against 0.40 V at tt. Once that was fixed, an AC run with the loop broken at the replica node gave a phase margin of only 11 to 32 degrees over the corners with 0.5 pF to 1.5 pF on the bias line, and a loop gain of 12 dB at ss and 105 C.

2 Cause
-------

The standard PMOS of the kit needs about 1.5 V of source-gate voltage at 40 uA in that size, so the mirror node sat near 0.3 V and drove the input pair into triode. The loop has two slow nodes: the amplifier output, and the bias line, whose pole is the diode transconductance over the gate load of every tail in the slice. The 10 by 10 um MIM capacitor at the amplifier output did not separate them. At ss and 105 C the bias line sits 0.15 V below vdd, so the PMOS that feeds the diode fell into triode and took most of the gain.

3 Fix
-----

The mirror and the output device are ``sky130_fd_pr__pfet_01v8_lvt``. The output PMOS is 240 um wide so that it stays saturated with 0.15 V across it, and the diode on the line has four units to move the line pole up. The compensation capacitor is a 36 by 36 um MIM capacitor. The loop figures below come from AC runs with the loop broken at the replica node and 1.5 pF on the line (scratch runs, schematic).

=============  =============  ===============  ==============
Corner         Loop gain      Unity gain       Phase margin
=============  =============  ===============  ==============
tt             33 dB          42 MHz           69 degrees
ss, 105 C      18 dB          6.7 MHz          94 degrees
ss, -40 C      44 dB          57 MHz           62 degrees
ff, -40 C      39 dB          79 MHz           57 degrees
=============  =============  ===============  ==============

With 3 pF on the line the margin is still 45 degrees at ff. After a 50 uA step drawn from the line, the line settles within 1 % of the step in 14 ns at tt, 12 ns at ss and -40 C and 11 ns at ff, but in 70 ns at ss and 105 C, where the loop gain is low. A start-up from a 5 ns supply ramp settles in 47 ns at tt and 62 ns at ss and 105 C. Most of that time is the 100 uA reference charging the 2 pF estimate of the driver bias line, which also biases the error amplifier. The loop has no state at zero current. With the line at zero the replica node sits at vdd, which drives the output on. The slow corner remains open until the tail unit of the interface changes (``cml_tail_headroom.rst``).

The output PMOS was later narrowed to 60 um, when the swing reference rose to a quarter of vdd, because the 240 um device held the amplifier at the top of its range at ff, 1.71 V and 105 C. The note on the CML swing at the slow corner gives the loop figures of that version.
