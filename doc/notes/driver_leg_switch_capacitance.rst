Termination switches loaded the pads
====================================

1 Failure
---------

In schematic AC runs at tt with 14 um PMOS switches and 1.41 um res_high_po legs, the loads alone put about 180 fF on each pad at 1 GHz, and the driver with its pairs reached 280 fF off and 450 fF on, against a budget of 250 fF.

2 Cause
-------

A leg of about 3 kohm does not hide the capacitance at its far end. The switch drain and the resistor body of a leg come to a few femtofarads, whose reactance at 2 GHz is far above 3 kohm, so nearly all of it appears at the pad, 31 times over.

3 Fix
-----

The switches are 4 um (about 0.85 kohm, part of the leg resistance) and the legs are 0.69 um wide, which brought the loads to 74 fF a side at tt. The pairs were narrowed to 90, 44 and 22 um, the least that keeps the main tail above its saturation voltage at ss and 105 C, and the tail unit to w=12, l=0.5. The on side still shows about 320 fF at tt in the driver bench of that time, because the conducting pair adds its channel and its tail drains, and this stays open.
