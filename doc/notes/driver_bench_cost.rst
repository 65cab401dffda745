Driver bench over its CPU budget
================================

1 Failure
---------

The first command version of the driver bench took 229 to 271 CPU seconds a run at tt (signoff sim signoff/cotbin.toml driver --corner tt, schematic, 21 bits in each of 32 transients), against about 120 seconds. With three corners and two temperatures it would have held CI for half an hour of CPU.

2 Cause
-------

The bench kept a second copy of ``tx_driver`` with its tails off as the probe of the termination sweep. That copy doubled the devices of every transient, although it only serves one DC sweep. Each transient also carried 21 bits under a 5 ps ceiling on the time step.

3 Fix
-----

The termination sweep pins both pads through bench switches that are open in every other analysis, with the tap codes at 0, so no second driver is needed. Each transient carries 13 bits, one run of five of each polarity, and the time step is held under 10 ps, which reads every post code within 0.0003 dB of a 5 ps run (ss, 105 C, schematic, 13 bits). A run now takes 44 to 85 CPU seconds, of which 9 to 12 seconds are the model's code choice (signoff sim at tt, ss and ff, -40 and 105 C).
