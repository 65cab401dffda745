Termination that landed below 50 ohm
====================================

1 Failure
---------

The first termination bench on transistors found codes one to two steps above the code nearest 50 ohm, and its two trip codes were always equal. The pad resistance at the found code was 48.2 to 49.4 ohm at every corner and temperature end (CI run of the first replica, schematic), and 48.2 ohm at ff and 105 C, where the loop landed two codes high.

2 Cause
-------

The comparator kicks both of its inputs at every clock edge (about -84 mV and +53 mV of common mode through 10 kohm and 0.5 pF at tt). The replica node ``cmpp`` recovers through about 4.25 kohm and its own capacitance, while the reference node ``cmpn`` was fed through a metal line from the reference resistor and the capacitance of its pin. The two nodes therefore recovered at different rates, and at the decision the difference added to the replica's error. The swap exchanges the comparator's inputs, but each node keeps its own source, so this error has the same sign in both swap states and the mean of the two trip codes keeps it.

3 Fix
-----

``cmpn`` is fed through a 4.25 kohm res_high_po, the replica's resistance at the crossing, and both nodes carry MIM capacitance. ``cmpp`` has 0.5 pF besides the legs' own capacitance, and ``cmpn`` has 0.7 pF, which stands for both, so the two nodes recover alike. The table below compares the two versions at the temperature end where each corner was worst (``signoff sim signoff/cotbin.toml termination``, schematic).

======  ========  ===================  ===================
Corner  Temp (C)  Before (code, ohm)   After (code, ohm)
======  ========  ===================  ===================
tt      105       18, 49.07            17, 50.12
ss      105       25, 48.75            24, 49.64
ff      105       11, 48.23            9, 49.98
======  ========  ===================  ===================

The trip codes of the two swap states now differ by up to two codes (7 and 5 at ff and -40 C), which is the comparator's own offset, and their mean lands on the code nearest 50 ohm at every point.
