Tracking toggles between two codes at equal trip codes
======================================================

1 Failure
---------

With equal trip codes the loop loads the first code past the crossing. Both decisions then ask for a lower code there and for a higher code one below it, so tracking that steps whenever a period's two decisions agree flips the code every microsecond (DR-36). Requiring two periods in a row to agree does not stop it. The loop then steps down after two periods, sees the code below ask for a higher code for two periods and steps back, so it still toggles, once every 2 us. Its mutation in the loops' testbench (``tracking_without_rest`` in the project's loop tests) fails the equal-trip case, which needs the code steady for the whole rest.

2 Cause
-------

At the pad code the two decisions say only on which side of that code the crossing lies. Whether the code below also lies past the crossing can be seen only at the code below, and the replica and the detector see exactly the pad code, so no rule that reads decisions at the pad code alone can both hold still at the first code past the crossing and follow a crossing that moves down.

3 Fix
-----

A step down is refused for 32 tracking periods after a step up or a calibration, when the code below was last seen to lie under the crossing. The code then rests 32 us at the calibrated code, steps down for two periods and returns, 2 us in about every 35 us one code below. A crossing that really moves down is followed after at most 32 us more, which temperature does not outrun. A rest of 256 periods would probe less often but would add 64 000 cycles to every downward tracking case of the logic bench, which runs at about 2 500 cycles per CPU second in Icarus (the design note "Logic bench time against the tracking rest"). Removing the probe altogether needs the replica to take a code of its own, so that tracking can test the codes beside the pad code without moving the pads (DR-23).
