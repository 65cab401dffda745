Termination search misled by an unsettled replica
=================================================

1 Failure
---------

With the decisions taken at the loop's own wait, the termination loop at ss ends both searches at the top range end (trip codes 32 and 32), flags the calibration and loads the fallback code 15. The pads are then 59.483 ohm at 105 C and 56.366 ohm at -40 C, against 45 to 55 ohm (``signoff sim signoff/cotbin.toml termination --corner ss --samples 0``, schematic, 146 decisions at each temperature end). The bench that recorded every decision from a settled code found code 24 at 105 C and code 21 at -40 C in the same corner. At tt and 105 C, with the crossing at code 18, the loop fails in the same way (``--corner tt``, 52.36 ohm, flagged).

2 Cause
-------

The loop's ``SETTLE_CYCLES`` of 4 less the synchroniser's two stages leaves a wait of two clock cycles, so the comparator decides on the clock edge 3.5 ns after a code change. The replica node settles to half a step in 18.075 ns after the range-end jump from code 0 to 31 and in 15.925 ns after the first probe from 31 to 16 (ss, 105 C), a margin of -14.575 ns. After the jump to code 31 the replica still lies above the reference, so the range-end check reads that the crossing lies above the top code, and both searches stop there.

3 Fix
-----

The fix lies in ``term_cal``, whose ``SETTLE_CYCLES`` must rise until the row ``termination_replica_settle`` holds a margin of zero or more at ss and 105 C. With the settling above, that needs a wait of at least 6 cycles after the synchroniser, so ``SETTLE_CYCLES`` of at least 8. The benches read the new count from the logic and need no change.

``term_cal`` now has ``SETTLE_CYCLES`` of 11, a wait of 8 cycles after the two synchroniser stages and the search's decision register, which leaves the replica 27.5 ns before the comparator's edge and about 9 ns above the slowest settling measured at ss. The figures of the row at that count come from the CI run that the logic document names.
