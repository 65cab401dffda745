Driver tails starved at the lowest pad level
============================================

1 Failure
---------

In schematic DC runs with the tails built from the vbn_drv unit (nfet_01v8, w=4, l=0.5), the main pair could not keep its tail in saturation at ss, 105 C, 1.71 V and 55 ohm with every tap at full scale. The unit needs about 0.5 V across it at ss before its current flattens, and the lowest pad level leaves at most 0.3 V under the pairs. A pair wide enough to hold its source at 0.5 V with its drain at 0.57 V would have been several hundred micrometres wide.

A first local mirror with a regular pfet_01v8 diode then failed too. Its diode needed 1.46 V at 258 uA, which left the reference unit with 0.25 V and cut every tail to 58 % of its current.

2 Cause
-------

The vbn_drv line runs its unit at about 0.6 V of overdrive (1.16 V of gate voltage at tt, 1.23 V at ss), and the saturation voltage follows the overdrive, not the width. The regular PMOS has a threshold near 1 V at that corner.

3 Fix
-----

``tx_driver`` keeps one vbn_drv unit as its reference and mirrors its current through an lvt PMOS pair (w=48 and 50, l=1) onto a local unit of w=12, l=0.5, which carries the same current at about 0.3 V of saturation voltage. The local diode has 1.4 kohm in its drain, so that it sits near 0.5 V like the tails it sets, and the PMOS output is 4 % wider to make up the lower drain voltages. The interface is unchanged: vbn_drv still drives a w=4, l=0.5 unit. A vbn_drv unit of w=16 in ``bias_gen`` would remove the local mirror and its 0.5 mA.

The local unit and every DAC unit were later shortened to l=0.3 at 0.71 of the width (local unit w=8.5), to cut the drain capacitance on the common sources, as the note on the de-emphasis floor describes.
