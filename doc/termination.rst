Cotbin termination calibration
==============================

1 Design
--------

Each pad's termination is a fixed res_high_po part in parallel with 31 thermometer legs, each with its own switch (``tx_driver``). The logic's termination loop sets the thermometer code from the decisions of a clocked comparator that compares a scaled replica of one pad side against a bench reference resistor. The replica, ``term_replica``, copies the fixed part and the 31 legs at 85 times their resistance, at the same code, so its poly heads and switches keep their share of each leg. A mirror of the 100 uA bench reference sinks 1.2 times the reference from the replica and from the reference resistor of 85 x 50 ohm, which stands for an off-chip precision part. The comparator (``comparator``) sees the reference node (``cmpn``) on its positive input and the replica node (``cmpp``) on its negative input. A replica above 50 ohm drops further below vdd than the reference, so a decision of 1 means that the pad resistance lies above 50 ohm and the code must rise.

The comparator's kickback moves both swap states the same way when its two inputs have unequal source impedances, and the swap cannot cancel that. The reference node therefore reaches the comparator through a 4.25 kohm res_high_po and a 0.7 pF MIM capacitor, which match the replica node's own resistance and capacitance at the crossing (0.5 pF of MIM capacitance on ``cmpp`` plus the legs). The first replica had no such filter and landed two codes high at ff and 105 C (48.2 ohm).

One step near 50 ohm is 8.5 to 9.2 mV at the comparator at every corner, above the 8 mV that the loop's separation limit assumes (DR-5), and the replica sits about 0.51 V below vdd, against about 0.45 V at the pads.

2 Bench
-------

The termination bench (``signoff sim signoff/cotbin.toml termination``) runs two decks with the run's mismatch sample. Both are written alike up to and including the replica, so ngspice draws the same replica devices in each, and the bench checks that the replica's voltages agree at codes 0 and 31. The first deck sweeps the pads and the replica in DC. Its driver has every tail off, so a fixed 1.1 V stands for the driver's bias line, and ``bias_gen``, whose loop needs gmin stepping at every DC point at -40 C, is left out. In the second, one transient steps the thermometer lines through every code in both swap states with the comparator clocked at 250 MHz, and records each decision. The logic's ``term_cal`` then calibrates on that table in Icarus, and the pad resistance of each side is taken at the found code from a DC sweep at the operating common mode. The bench also records the table at the other temperature end in the same netlist, lets the loop track to it in data mode, and gives the resistance at the tracked code (DR-7).

3 Results
---------

The found codes and resistances at each corner and temperature end are given in the table below (``signoff sim signoff/cotbin.toml termination`` on the schematic, every corner and the eight mismatch samples at tt). The loop's result is the mean of the two trip codes, rounded down.

======  ========  ====  ===========  ==========  =======  =============  ======================
Corner  Temp (C)  Code  Trip codes   R per side  Step     Tracked code   R after tracking
======  ========  ====  ===========  ==========  =======  =============  ======================
tt      -40       14    15, 14       50.25 ohm   8.5 mV   17 at 105 C    50.12 ohm
tt      105       17    18, 17       50.12 ohm   8.5 mV   14 at -40 C    50.25 ohm
ss      -40       21    22, 21       50.20 ohm   9.2 mV   24 at 105 C    49.64 ohm
ss      105       24    25, 24       49.64 ohm   9.2 mV   21 at -40 C    50.20 ohm
ff      -40       6     7, 5         49.71 ohm   9.1 mV   9 at 105 C     49.98 ohm
ff      105       9     10, 9        49.98 ohm   9.1 mV   6 at -40 C     49.71 ohm
======  ========  ====  ===========  ==========  =======  =============  ======================

Every point lands on the code nearest 50 ohm. Over the eight mismatch samples at tt in the same run the positive side lies between 49.43 and 50.51 ohm and the negative side between 49.44 and 50.61 ohm, with no calibration flagged and one step of 8.6 to 8.8 mV. The rows ``termination_step`` (at least 8 mV) and ``termination_tracked_p`` and ``termination_tracked_n`` (45 to 55 ohm after tracking) hold these figures in the sign-off configuration. A replica whose fixed units are 11 % short is the planted fault of the sign-off configuration, and fails ``termination_p``.

The comparator behind these decisions has an offset sigma of 1.58 mV over 16 samples at tt and settles within 1.46 ns of its clock edge at every corner and temperature end (comparator deck, schematic).
