Decision bound counted the tree's latency on one side
=====================================================

1 Failure
---------

The path from each comparator decision to the first synchroniser stage was first bounded by ``set_max_delay -ignore_clock_latency`` of one period. After the clock tree was built, the flow's database (``flow/run.sh``, stage 4_1_cts, slow corner) showed the decision arriving at 4.83 ns against 3.75 ns, a slack of -1.08 ns, through nothing but the input buffer.

2 Cause
-------

The decision's input delay counts from a reference pin at the mean clock arrival of the registers, 1.09 ns into the tree. OpenSTA adds that arrival to the input delay even when the bound ignores clock latency, while the capture side drops its latency. A bound of one period therefore left 3.5 ns of budget and 1.09 ns of tree in 4 ns.

3 Fix
-----

The bound is the decision budget plus one period, so a decision settled within its budget must reach the first stage within one period after it. The bound stays pessimistic by the tree's latency. The path keeps no hold check.
