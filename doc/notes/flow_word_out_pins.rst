Word outputs missed the 16:4 tree's window
==========================================

1 Failure
---------

With the checker and the register port closed, a run of the stock flow (``flow/run.sh``, routed and extracted) still missed setup at the slow corner on ``word_out[10]`` by 0.06 ns, and the clock-tree stage of an earlier run missed on other bits by up to 0.13 ns. The fast corner met.

2 Cause
-------

Each word output comes straight from a register of the 32:16 stage, and the 16:4 tree takes it on the falling edge with a quarter of the word before that edge. That leaves about 0.9 ns at the slow corner for the register's clock-to-output and the wire. The flow put a buffer at each output port (0.22 to 0.25 ns), and it placed the sixteen pins on three edges, up to about 50 um from their registers.

3 Fix
-----

Only the input ports are buffered, and the word outputs sit together and in bit order on one edge (``flow/io.tcl``), so the placer keeps their registers beside the pins. The ports' budgets are unchanged. In the next run of the flow bench every word output met at the slow corner, the worst with 0.05 ns of slack.
