De-emphasis floor set by the main tail's source node
====================================================

1 Failure
---------

With the post code at 0 the driver bench reads 0.068 dB of de-emphasis at ss and 105 C and 0.050 dB at ss and -40 C, against the specification's limit of 0.01 dB (signoff sim signoff/cotbin.toml driver, schematic, 13 bits in each of the 32 transients). The same bench reads 0.029 dB at tt and 27 C, and 0.005 and 0.006 dB at ff and -40 and 105 C.

2 Cause
-------

With the post tap off, the transition UI and the steady UI carry the same currents, so the floor is the part of the main edge that has not settled by the late part of its UI. The main pair's common source follows the higher of its two gates. It dips by about 0.15 V at each crossover and recharges as the rising predriver output relaxes towards vdd, and the charge is drawn from the pad that the pair pulls down. At ss the last few percent of that rise take more than 100 ps, because the rising side settles through the load resistor and because the predriver still passes the selector's 400 ohm input pole with a gain near 0.9 at 0.4 V of input.

In a single post-code transient of the bench deck at ss and 105 C (main code 27, post code 0, every DAC gate line held by 5 pF, schematic, 21 bits, without the sign-off tool's simulator settings), the main tail current stayed 3 % above its settled value 120 ps after the crossover. With the gate caps of the design, adding 100 fF to the main source node raised the floor from 0.052 to 0.088 dB, so the floor follows that node's capacitance, which is about 0.14 pF of DAC drains and gate overlap by estimate.

3 Fix
-----

Two changes bring the floor under the limit. With both, the driver bench reads 0.0053 dB at ss and 105 C and 0.0013 dB at ss and -40 C (signoff sim signoff/cotbin.toml driver, schematic, 13 bits in each of the 32 transients, main codes 22 and 24 as the model chose them).

- The predriver has two stages. The input stage is the former cell, and its 0.4 V input leaves the off side conducting, 72 uA of 1.4 mA at ss and 105 C. Its conducting side works in triode with 0.2 V across it, so its tail node follows the falling output down for about 300 ps, and the leak grows from 43 to 72 uA over that time. The rising output overshot vdd less the leak by 7 mV at 225 ps after the source edge and relaxed with a time constant near 100 ps. The output stage has loads of half the resistance and pairs of 4 um a size step, sees the full swing, shuts its off side and settles to vdd within about 30 ps.
- The tail DAC units and the local unit are 0.3 um long instead of 0.5 um, at 0.71 of the width, which cuts the DAC drain capacitance on the common sources by about 30 %. Once its gate has settled, the main common source settles with the time constant of that node's capacitance over the pair's transconductance, about 20 ps before the change by estimate.

The DAC widths were set in ngspice's HSPICE-compatible mode to 13.51, 6.50 and 8.49 mA at tt (28.50 mA, as the former DACs gave in the same operating point), and plain ngspice gives 13.75, 6.65 and 8.46 mA. The predriver stages together draw 19.4 mA at tt against 6.7 mA before (operating point, plain ngspice), which adds about 5.7 pJ/bit to the energy figure by estimate. The lane was not run.

The changes below were tried. The first six rows come from single post-code transients of the bench deck at ss and 105 C (main code 27, schematic, 21 bits, without the sign-off tool's simulator settings). The rows from "design before the fix" on come from single post-code transients of the bench deck at ss in plain ngspice (main code 23, termination code 24 at 105 C and 21 at -40 C, schematic, 13 bits), unless a row names the bench. Each row reads post code 0 for the floor and 31 for the span, and a negative floor means that the steady level sits above the transition level.

=====================================================================  ===========  ===========  ===========  ===========
Change                                                                 Floor 105 C  Span 105 C   Floor -40 C  Span -40 C
                                                                       (dB)         (dB)         (dB)         (dB)
=====================================================================  ===========  ===========  ===========  ===========
post 8.5 mA, no gate caps                                              0.017        7.98         not run      not run
post 8.5 mA and gate caps (the design)                                 0.052        8.04         not run      not run
main predriver size 4                                                  0.037        8.04         not run      not run
cross-coupled 8 um PMOS loads in the predriver                         0.050        8.04         not run      not run
predriver input pair twice as wide                                     0.054        8.04         not run      not run
100 fF more on the main source node                                    0.088        8.06         not run      not run
design before the fix                                                  0.066        8.29         0.053        8.43
main predriver size 8                                                  0.050        8.28         not run      not run
main and pre predrivers size 8                                         0.051        8.28         not run      not run
A: second stage of equal size and 12 um pairs a size step              0.095        8.31         not run      not run
A with the first stage at half size                                    0.096        8.30         not run      not run
B: A with the second stage at twice the size                           0.061        8.30         not run      not run
B with the first stage at half size                                    0.105        8.31         not run      not run
A with stages at 1.5 and 3 times the size                              0.048        8.30         not run      not run
C: B with 6 um pairs a size step in the second stage                   0.024        8.29         not run      not run
C with the first stage at half size                                    0.034        8.29         not run      not run
C with stages at 1 and 3 times the size                                0.014        8.28         not run      not run
C with 4 um PMOS pull-ups on the second stage outputs                  0.031        8.29         not run      not run
C with 8 um PMOS pull-ups on the second stage outputs                  0.040        8.29         not run      not run
C with -50 fF on the pre and main source nodes, a probe                0.013        8.28         not run      not run
C with DAC and local unit at l=0.25, half width                        0.0002       7.74         not run      not run
former predriver with DAC and local unit at l=0.25, half width         0.020        7.78         not run      not run
C with DAC and local unit at l=0.35, 0.7 of the width                  0.0106       8.43         0.0024       8.64
C with DAC and local unit at l=0.3, 0.6 of the width                   0.0071       8.51         not run      not run
D: C at l=0.3, widths reset to the full scales in plain ngspice        0.0075       8.23         0.0021       8.39
D with the second stage at 2.5 times the size                          0.0042       8.24         not run      not run
E: D with 4 um pairs a size step in the second stage                   0.0054       8.23         -0.0004      8.39
E with the first stage at half size                                    0.0095       8.23         not run      not run
E with a 20 um MOS cap on the post source node (main code 19)          0.0067       8.71         not run      not run
E in the driver bench                                                  0.0043       8.77         0.0014       8.46
E with widths set in HSPICE-compatible mode, driver bench (the fix)    0.0053       8.56         0.0013       8.39
=====================================================================  ===========  ===========  ===========  ===========

In row E the main DAC's 3.3 um fingers and 6.7 um total fell in different model bins from the other units in the two simulator modes, so its full scale differed by 6 % between them. The fix gives every unit fingers of 3 to 5 um and at least 7 um in all.

The driver bench gives the figures below for the fix at every corner (signoff sim signoff/cotbin.toml driver, schematic, 13 bits in each of the 32 transients).

======  ======  ==========  =========  =========  ===========  ==========  ===========
Corner  Temp    Main code   Floor      Span       Return loss  Launch      Pad low
        (C)                 (dB)       (dB)       (dB)         (Vppd)      (V)
======  ======  ==========  =========  =========  ===========  ==========  ===========
ss      -40     24          0.0013     8.39       -18.27       1.23        0.605
ss      105     22          0.0053     8.56       -18.12       1.18        0.653
tt      -40     25          0.0018     8.27       -18.58       1.26        0.660
tt      105     23          0.0067     8.50       -18.39       1.23        0.678
ff      -40     20          0.0019     8.85       -18.59       1.22        0.714
ff      105     25          0.026      8.31       -18.36       1.29        0.740
======  ======  ==========  =========  =========  ===========  ==========  ===========

The floor row applies at ss only. At ff and 105 C the floor comes from the post pair, whose tail is off at code 0, so its common source floats near its gate less a threshold. When the main edge drops the low pad, the post device on that side turns on and bleeds the node into the pad. In a single post-code transient at ff and 105 C (main code 25, schematic, 13 bits, plain ngspice) it carried 107 uA in the transition UI against 1.5 uA with the former predriver, whose outputs stopped short of vdd by their leak. The same bleed carries 6 uA at ss and 105 C (main code 22, otherwise the same run) and takes about 0.003 dB off the floor there.
