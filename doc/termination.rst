Cotbin termination calibration
==============================

1 Design
--------

Each pad's termination is a fixed res_high_po part in parallel with 31 thermometer legs, each with its own switch (``tx_driver``). The logic's termination loop sets the thermometer code from the decisions of a clocked comparator that compares a scaled replica of one pad side against a bench reference resistor. The replica, ``term_replica``, copies the fixed part and the 31 legs at 85 times their resistance, at the same code, so its poly heads and switches keep their share of each leg. A mirror of the 100 uA bench reference sinks 1.2 times the reference from the replica and from the reference resistor of 85 x 50 ohm, which stands for an off-chip precision part. The comparator (``comparator``) sees the reference node (``cmpn``) on its positive input and the replica node (``cmpp``) on its negative input. A replica above 50 ohm drops further below vdd than the reference, so a decision of 1 means that the pad resistance lies above 50 ohm and the code must rise.

One step near 50 ohm is 8.5 to 9.2 mV at the comparator at every corner, above the 8 mV that the loop's separation limit assumes (DR-5), and the replica sits about 0.51 V below vdd, against about 0.45 V at the pads.

2 Bench
-------

The termination bench (``signoff sim signoff/cotbin.toml termination``) runs two decks with the run's mismatch sample. Both are written alike up to and including the replica, so ngspice draws the same replica devices in each, and the bench checks that the replica's voltages agree at codes 0 and 31. The first deck sweeps the pads and the replica in DC. In the second, one transient steps the thermometer lines through every code in both swap states with the comparator clocked at 250 MHz, and records each decision. The logic's ``term_cal`` then calibrates on that table in Icarus, and the pad resistance of each side is taken at the found code from a DC sweep at the operating common mode. The bench also records the table at the other temperature end in the same netlist, lets the loop track to it in data mode, and gives the resistance at the tracked code (DR-7).

3 Results
---------

The found codes and resistances at each corner and temperature end are given in the table below (``signoff run signoff/cotbin.toml`` in ``.ci/run`` on a clean clone, schematic).

======  ========  ====  ===========  ==========  =======  =============  ======================
Corner  Temp (C)  Code  Trip codes   R per side  Step     Tracked code   R after tracking
======  ========  ====  ===========  ==========  =======  =============  ======================
tt      -40       15    15, 15       49.43 ohm   8.5 mV   18 at 105 C    49.07 ohm
tt      105       18    18, 18       49.07 ohm   8.5 mV   15 at -40 C    49.43 ohm
ss      -40       22    22, 22       49.30 ohm   9.2 mV   25 at 105 C    48.75 ohm
ss      105       25    25, 25       48.75 ohm   9.2 mV   22 at -40 C    49.30 ohm
ff      -40       7     7, 7         48.79 ohm   9.1 mV   10 at 105 C    49.09 ohm
ff      105       11    11, 11       48.23 ohm   9.1 mV   6 at -40 C     49.71 ohm
======  ========  ====  ===========  ==========  =======  =============  ======================

Over the eight mismatch samples at tt in the same run the positive side lies between 48.44 and 49.59 ohm and the negative side between 48.37 and 49.60 ohm, with no calibration flagged. Every point lies within 45 to 55 ohm with more than 3 ohm to spare. A replica whose fixed units are 11 % short is the planted fault of the sign-off configuration, and the same run's fault check found that it fails ``termination_p``.

The comparator behind these decisions has an offset sigma of 1.58 mV over 16 samples at tt and settles within 1.46 ns of its clock edge at every corner and temperature end (comparator deck, schematic).
