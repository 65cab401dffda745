Kit ESD diodes stalled the driver transient
===========================================

1 Failure
---------

A schematic transient at tt of the predrivers, driver and pads stopped at 94 ps with "timestep too small", and a shorter run took 500 time points for 0.3 ns of a static circuit. The same circuit without the two diodes of ``tx_pad`` ran at the full step.

2 Cause
-------

``sky130_fd_pr__diode_pw2nd_05v5`` and ``sky130_fd_pr__diode_pd2nw_05v5`` set their series resistance to ``rs_int``, about 1 nohm. The resistance creates an internal node whose time constant with the junction capacitance is near 1e-23 s, which the trapezoidal rule cannot step past.

3 Fix
-----

``tx_pad`` passes ``rs_int=0`` to both diodes, as the kit's own ``_esd`` wrappers do, so no internal node is made. The runs of ``benches/driver_pulse.py`` and of the driver bench then took 5 ps steps, and gear and trapezoidal integration agree within 3 mV on the pulse responses.
