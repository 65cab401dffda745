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
* Tracking's enable was a decode of the sequencer's state, the fail flag, the run and the abort, and its rest counter was compared with zero, both inside the cycle that moves the code. The register block selected between the written and the found codes under override and then between the registers in one cycle.

3 Fix
-----

Every value that the decision step needs and that does not depend on the decision is registered during the wait, because the code and the probe hold for the whole settle count. That covers the sampling flag (set a cycle ahead), both possible trip codes with their top bit as the range-end flag, and the code one below. The result takes three cycles, the low halves of the sum and the difference with their carry and borrow in the first, the high halves in the second and the choice in the third. Tracking's enable and the end of its rest are registered, and a run or an abort still stops tracking in its own cycle. The register block registers the codes in use before its read select. The figures of the run on the repaired logic are given in the document on the logic flow.
