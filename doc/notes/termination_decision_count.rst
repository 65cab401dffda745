Termination decisions that no search reads
==========================================

1 Failure
---------

The sign-off run in CI (``make test``, then ``signoff run``) no longer finished within its 120-minute limit. The termination decisions were the largest single cost. A termination point at ss took 825.0 CPU s at 105 C and 824.1 CPU s at -40 C for 146 decision transients, and the bring-up of the lane, budget and driver benches ran the calibration part of the same deck again at every corner.

2 Cause
-------

The decision deck simulated every entry that a search could read from every code that could be held before it (82 at the calibration temperature, among them code 0 of the swapped search after each of the 17 codes on which a straight search can end) and every tracking entry at the other temperature end (64). A search reads 14 of them and tracking a few more. One transient costs about 2.5 CPU s alone and 5 to 6 CPU s when eight ngspice runs share the machine. Model evaluation of the replica's 155 pfets dominates that time, so the transient itself cannot be made much cheaper. The bring-up also ran the two replica settling runs, whose figure only the termination bench prints.

3 Fix
-----

The bench predicts every decision from the DC sweep, walks the straight search, the swapped search and tracking on the predictions, and simulates only what the walks read. It walks again on the simulated decisions and simulates in a further deck whatever is read but missing, until nothing is missing, and it fails after 8 decision decks. Every entry off the walks is marked unfilled in the logic's tables, and ``termination_tb`` and ``bringup_tb`` stop with ``$fatal`` when the termination search samples one. The bring-up leaves the settling runs out.

At ss (``signoff sim signoff/cotbin.toml termination --corner ss --samples 0 -j 2``, schematic) one decision deck was enough at each point. It held 24 decisions at 105 C and 22 at -40 C, and the points took 147.4 and 141.8 CPU s. Every other figure equals the last run that simulated all 146 decisions.
