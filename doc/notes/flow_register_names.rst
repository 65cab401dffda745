Checker count register without its name
=======================================

1 Failure
---------

A flow run stopped in synthesis when the constraints were read, with ``expected 70 checker stage registers, found 69``. The checker's stages were then found by the cell names ``verifier.error_count*`` and the like.

2 Cause
-------

The flow names each flip-flop after the register it holds, but not every one. In that netlist the flip-flop of bit 14 of the count was called ``_3995_``, while its output net kept the name ``error_count[14]`` of the top. A missing start would have left that bit's path to one cycle, about 5.5 ns at the slow corner before repair.

3 Fix
-----

The constraints find the registers of their exceptions as the drivers of the registers' nets, and stop if a driver is not a register. The checker stages, the count (by its net in the top) and the first synchroniser stages are found this way, and the count of each is still checked. A test runs the flow's synthesis and checks that the exceptions find their registers, that the stages take two cycles and that a renamed stage stops the synthesis.
