Checker count still a ripple after pipelining
=============================================

1 Failure
---------

The first pipelined checker registered the mismatch bits and four partial sums, and added the four sums and the count in the last stage. OpenSTA on the flow's synthesised netlist (``flow/run.sh synth``, ss_100C_1v60, ideal clock, no wire load) gave the count 13.4 ns against the 7.6 ns of its two cycles, a slack of -5.8 ns.

2 Cause
-------

Yosys merges a chain of additions whose intermediate sums have no other load into one multi-operand adder. The sums and the 16-bit count became one adder, and the platform's adder map turned it into the kit's full and half adder cells in a ripple, about 1 ns a full adder and 0.4 ns a half adder at the slow corner. The upper ten bits of the count rippled through half adders behind the sums.

3 Fix
-----

The word's sum got a stage of its own, so the count adds one registered 6-bit operand and stays a two-input adder. The flow no longer maps adders to the kit's cells (``ADDER_MAP_FILE`` left empty), so ABC builds each adder for speed. The same netlist check then showed no path between checker stages among the violations at either corner. PRBS_ERR latency is three words.
