Logic bench time against the tracking rest
==========================================

1 Failure
---------

The first logic bench with the clocked comparators, a rest of 256 tracking periods and every tracking case taken there and back ran past the 300 s limit that the bench sets on Icarus. With a rest of 32 periods and the same cases it took 75.3 CPU s, over the 60 s that the project's test of the bench allows.

2 Cause
-------

``cotbin_logic`` simulates at about 2 500 clock cycles per CPU second in Icarus on this machine, and 50 000 cycles of the top alone, with its register port idle, take about 17 s. A tracking case must wait out the rest before any step down and then two periods a code, so a downward leg at 256 periods costs 64 000 cycles by itself. The search for the largest accepted offset also took 6.7 s in Python when it stepped the offset by 10 uV.

3 Fix
-----

The rest is 32 periods, and the four tracking cases at the largest accepted offset go from one temperature end to the other only, while the tracking case without offset still goes there and back. The offset is found by bisection. The bench then took 49.2 CPU s for 25 cases, and 59.2 s once a 26th case was added. The testbench's own reference of the lane source and its duo-binary decoding then worked bit by bit in loops, and doing both a whole word at a time brought the 26 cases to 38.4 CPU s. The waits of each tracking leg are worked out from the table's true code, two periods a code and four more, with the rest added on the way down.
