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

No change tried so far brings the floor under 0.01 dB at ss, and the row stays unmet. The changes below were tried in single post-code transients of the bench deck at ss and 105 C (main code 27, schematic, 21 bits, without the sign-off tool's simulator settings), with post code 0 for the floor and 31 for the span.

=================================================  ===========  ===========
Change                                             Floor (dB)   Span (dB)
=================================================  ===========  ===========
post 8.5 mA, no gate caps                          0.017        7.98
post 8.5 mA and gate caps (the design)             0.052        8.04
main predriver size 4                              0.037        8.04
cross-coupled 8 um PMOS loads in the predriver     0.050        8.04
predriver input pair twice as wide                 0.054        8.04
100 fF more on the main source node                0.088        8.06
=================================================  ===========  ===========

The gate caps of the tail DACs triple the floor, because the kicks on the undecoupled gate lines lowered every tail in the transition UI and so hid part of the main overshoot. They stay, because without them the span falls under 8 dB at main code 27 and the tail currents carry a memory of nanoseconds into the lane. The remaining levers are a predriver output that settles within about 30 ps, for example a faster pull-up of the rising side, and a main DAC with less drain capacitance.
