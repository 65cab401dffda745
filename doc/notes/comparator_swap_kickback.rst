Comparator offset that the input swap did not cancel
====================================================

1 Failure
---------

The first ``comparator`` was an NMOS StrongARM with a w=4 l=0.5 m=2 input pair, w=1 l=0.3 m=2 latch devices, w=0.84 l=0.15 reset devices and w=0.84 pfet swap gates, and its tail floated while ck was low. Its nominal offset was below 0.1 mV. With mismatch at tt (eight samples, inputs through 10 kohm and 0.5 pF), the offset of the straight inputs had a sigma of 7.3 mV and that of the swapped inputs 11.6 mV. Half the sum of the two, which is what the loops keep after their two searches, had a sigma of 6.9 mV instead of nearly zero.

2 Cause
-------

While ck is low the floating tail rises to about 0.9 V, and the rising edge of ck pulls it to ground. The gate-source capacitance of the pair couples that step into the gate nodes, which fell from 1.40 V to 0.98 V at each rising edge and rose to 1.87 V at each falling edge. The gate nodes recover through the swap gates during the integration, so any mismatch between the on-resistances of the two conducting swap gates turns the common-mode kick into a differential error. A swap puts the other two swap gates in the path, so this part of the offset does not reverse with the swap and the two searches cannot cancel it.

3 Fix
-----

The pair grew to w=8 l=1 m=2, the latch nfets to w=2 l=0.6 m=2 and the reset pfets to w=1.68 l=0.3, and the swap pfets to w=4 for half-period settling at ss, -40 C. An always-on w=0.42 l=0.5 nfet (XM16) keeps a small current in the tail while ck is low, so the tail rises only to 0.63 V there, against 0.76 V without it. The table below gives the offset sigma of these steps (scratch runs of the comparator bench's offset search at tt, 32 samples).

==============================  ===============  ==============  ========================
Cell                            Straight (mV)    Swapped (mV)    Half the sum (mV)
==============================  ===============  ==============  ========================
first cut, 8 samples            7.3              11.6            6.9
larger devices, floating tail   4.2              4.4             2.7
larger devices, XM16            1.8              2.1             0.45
==============================  ===============  ==============  ========================

Two other fixes were tried and dropped. A 200 fF MIM capacitor on each gate node, with XM16, brought the half sum to 0.04 mV but the straight offset to 2.3 mV (16 samples), and the charge that it holds is shared between the two inputs at every swap. A w=1 always-on device brought the half sum to 0.08 mV but made wrong decisions at ss, -40 C.

The figures of the table were drawn while every ``m=2`` device still had the mismatch of one device (the design note "Mismatch of devices scaled by m"), so they are pessimistic. The committed cell, with ``mult`` passed with ``m``, has an offset sigma of 1.20 mV over the 16 samples of ``comparator_offset_sigma`` and a half sum of 0.48 mV sigma (``signoff sim signoff/cotbin.toml comparator --corner tt``, schematic). Without ``mult`` the same samples gave 1.58 mV and 0.48 mV. It still kicks its inputs, by -84 mV and +53 mV of common mode at tt through 10 kohm and 0.5 pF, so a source must recover from that within the settle time of its loop.
