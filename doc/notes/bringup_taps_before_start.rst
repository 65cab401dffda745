Taps written after bring-up never reached the tap pins
======================================================

1 Failure
---------

The first bring-up testbench wrote the model's taps to TAPS once the sequencer had reached DATA. The register read back 31, 20 and 27, while the logic's tap pins stayed at 31, 0 and 0, and the bench stopped on the check that the pins equal the registers (``tests/test_bringup.py``, the testbench on the model's tables).

2 Cause
-------

The tap outputs load from TAPS only in the sequencer's TAP_LOAD state, which comes once after both loops and before DATA, so that a tap change never reaches the driver in the middle of data. A write in DATA changes the register and not the pins until the next start.

3 Fix
-----

The testbench writes TAPS after reset and before the start, as a line card's firmware must, and the second bring-up loads them in TAP_LOAD. Both loops calibrate again in that run on the same tables, and the bench checks that they find the same codes as in the first run.
