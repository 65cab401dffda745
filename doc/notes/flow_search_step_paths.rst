Search registers missing setup at the slow corner
=================================================

1 Failure
---------

With the checker pipelined, the register port registered and the search's result split over two states, the flow bench (``signoff sim signoff/cotbin.toml flow``, slow corner ss_100C_1v60, 5 % derate) still missed setup by 1.24 ns at 74 endpoints, every one a register of ``term_loop.search`` or ``duty_loop.search``. Once those paths were shortened, a second run missed by 0.46 ns at 36 endpoints, again in the searches and in one read-data bit of the register block.

2 Cause
-------

Three kinds of path were left.

* The sampling flag was a compare of the settle count, and it fanned out into every branch of the search's next state, so the compare, the branch decode and the code, trip and probe muxes sat in one cycle. The trip code (the kept code plus one) and the range-end flag were computed after the decision arrived.
* The mean and the difference of the two trip codes were full-width adds. The synthesised carry chain of maj3 cells takes about 0.7 ns a bit at the slow corner, and the difference missed by 1.40 ns.
* Tracking's enable was a decode of the sequencer's state, the fail flag, the run and the abort, and its rest counter was compared with zero, both inside the cycle that moves the code. The end of the tracking period was a compare of the period counter in the same cycle as the rest's count. The register block selected between the written and the found codes under override and then between the registers in one cycle.
* After those changes a third run missed by 0.45 ns at 17 endpoints. The synchronised decision still went through the swap's inversion and the search's case on the phase into the code, and the separation compare fed the choice of the code in the same cycle.
* A fourth run, stopped after global routing, showed -0.20 ns on the step-limit flag alone. The compare of the step count with TIMEOUT was a carry chain of four maj3 cells from the register block's TIMEOUT register.

3 Fix
-----

Every value that the decision step needs and that does not depend on the decision is registered during the wait, because the code, the probe and the phase hold for the whole settle count. That covers the sampling flag (set a cycle ahead), both possible outcomes of the decision (done, range end, trip code and next code), and the code one below, so the decision only selects between two registers. The decision itself is registered once after the synchroniser with the swap taken out, and the loops' settle counts rose by one cycle to keep their waits. The result takes four cycles, the low halves of the sum and the difference with their carry and borrow in the first, the high halves in the second, the separation compare in the third and the choice in the fourth. Tracking's enable, the end of its rest and the end of its period are registered, and a run or an abort still stops tracking in its own cycle. TIMEOUT is taken into each loop, and the step count is compared with it in two parts before the flag is registered. The register block registers the codes in use before its read select. The figures of the run on the repaired logic are given in the document on the logic flow.
