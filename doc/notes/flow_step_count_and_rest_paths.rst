Step count and tracking rest missing setup at the slow corner
=============================================================

1 Failure
---------

With the override abort in the logic, the flow bench (``signoff sim signoff/cotbin.toml flow``, commit 1020e5d) missed setup at the slow corner by 0.050 ns at one endpoint, ``duty_loop.search.steps[4]``, on a path from the registered decision through the outcome select and the search's branch priority. The run before it, on the logic without the abort, had met the same corner with 0.069 ns. Once the step count was changed, a second run (commit 830d55f) missed by 0.097 ns at eight endpoints: ``rest[1]`` and ``rest[5]`` of the termination search (-0.097 and -0.056 ns), from ``rest[0]`` through the rest's compare with zero and its count down, and six trip-code bits of the corrector's ``outcome_if_low`` (-0.016 to -0.001 ns), from the reset port. The paths from the decision then kept at least 0.125 ns.

2 Cause
-------

The slow corner leaves little room on several kinds of path, so a small change of the synthesised logic can move the worst one across zero. The step count advanced at every decision except the last one of the swapped search, so its enable waited for the decision's done flag. The rest counted down one tracking period at a tick only when it was not zero, and both the compare and the decrement ran through the same borrow chain of two or3 cells, about 0.78 ns each at ss, in the cycle of the tick. Neither path had changed with the abort.

3 Fix
-----

The step count now advances at every decision, the last one and a time-out included. Nothing reads it after the last decision before the next run, and the loop testbench takes one from it to report the decisions taken. The rest's count down is registered in every cycle beside its end, and a tick only selects it. The rest changes only at a tick, at a step up and at a calibration's end, and never in the cycle before a tick, so both registers are always current when a tick reads them. The trip-code bits from the reset port were left as they are. They missed by at most 0.016 ns, and their reset cannot be removed while the reset test requires every register bit to be known after one reset edge. The figures of the run on the repaired logic are given in the document on the logic flow.
