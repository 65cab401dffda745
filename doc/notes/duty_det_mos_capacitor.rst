Duty detector capacitors that the MOS models left out
=====================================================

1 Failure
---------

The first ``duty_det`` used nfet_01v8 gates as its capacitors (w=10 l=2 m=6 and w=8 l=2 m=3, gate on the filter node, source, drain and body at vss), which in the oxide of the kit should give about 1 pF and 0.4 pF. An AC run of the detector at tt gave section time constants of 0.21 ns and 0.17 ns instead of about 5 ns.

2 Cause
-------

A single nfet_01v8 of w=10 l=2 at 1.4 V on its gate, driven from an AC source in ngspice at 10 MHz, showed 3.6 fF, and one of w=5 l=1 showed 1.8 fF. The capacitance scaled with the width alone, so only the overlap part was present and the model gave no channel capacitance in that bias.

3 Fix
-----

Both capacitors are cap_mim_m3_1, whose model is a plain capacitor of 2 fF/um2 with its corner and mismatch terms. The MIM capacitors have a wider corner spread than an oxide would (-11 to +12 %), which the ripple and settling figures of every corner include.
