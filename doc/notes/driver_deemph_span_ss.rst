Post range short of 8 dB at ss
==============================

1 Failure
---------

With the first sizing (post 8.4 mA at code 31, no gate caps on the tail DACs), single post-code transients of the driver bench deck at ss and 105 C read 7.91 to 7.98 dB at post code 31, with the main code at 26 or 27 as the model then chose it (schematic, 21 bits, without the sign-off tool's simulator settings).

2 Cause
-------

Three effects add up:

- At main code 27, 8.4 mA of post is 0.438 of pre plus main, which gives 8.17 dB with ideal tails. 8 dB needs 0.44, that is 8.43 mA.
- The tails lose current when every pair pulls one pad. In operating points at ss and 105 C (main 27, post 31, schematic), the pre tail fell from 12.68 to 12.45 mA and the post tail from 7.97 to 7.71 mA between the steady and the transition state, which takes about 0.2 dB. Wider pairs (100, 48 and 60 um, then 120, 56 and 72 um) and tail devices of twice the width raised the tail currents but moved the figure by 0.06 dB at most, because the pads and the pair sources then sat lower again.
- Each tail DAC gate line hangs on a minimum switch, so the drain steps of every edge kick it through the overlap capacitance and it recovers over nanoseconds. The transition UI's tail currents read about 0.7 % low, which took another 0.07 dB.

3 Fix
-----

The post full scale is 8.5 mA, so the three full scales add to 28.5 mA at tt, and every DAC gate line carries a MOS cap of three times the gate area of its bit. The single-transient run above then reads 8.04 dB at main code 27. With the model's own codes the bench reads 8.38 dB at ss and 105 C and 8.71 dB at ss and -40 C, both with main code 23 (signoff sim signoff/cotbin.toml driver, schematic, 13 bits in each of 32 transients).

The row still depends on the model's main code. At main code 28, 8 dB needs 8.52 mA of post, and the bench at tt and 105 C, where the model chose 28, reads 7.93 dB.

The DAC widths were set with the sign-off tool's simulator settings (ngspice in its HSPICE-compatible mode), where they give 13.50, 6.50 and 8.49 mA at tt. Plain ngspice gives 13.65, 6.59 and 8.45 mA with the same netlist.

The DAC units were later shortened to l=0.3 and the predriver became two stages, which fixed the de-emphasis floor (see the note on it). The span figures of that design are in that note and in the results of the README.
