Operating point of the gated swap
=================================

1 Failure
---------

The first corrector run with the comparator's swap gated by its clock (``signoff sim signoff/cotbin.toml corrector --corner ss,tt,ff --samples 0 -j 6``, schematic) stopped at every point before its first decision. In each deck with the clock tree, the detector and the comparator, ngspice printed "Dynamic gmin stepping failed" for the operating point of the first transient, and at some codes "True gmin stepping failed" as well, before source stepping converged. The bench stops on any line with "failed" in it, so all 18 points ended with an error and no figure. The comparator bench and the termination bench, whose decks hold the same cell, converged at the first gmin stepping.

2 Cause
-------

Scratch copies of the first transient of five decks (tt, ss and ff at -40 C, and the tracking decks of ss at 105 C and of the ff offset point) were run with parts of the cell replaced, all at the same code and swap state low. In the tt deck the cell before this change converged, and so did a cell with the equalised reset and the longer clock chain whose swap gates were driven straight from ``swap`` and ``swapb``. The gated swap failed with or without the equalised reset and with or without the two extra clock inverters. In the ff deck the gated cell converged with ideal sources on the four swap gate lines, and with ideal sources on the two nand outputs ahead of the inverters, but not with the nand gates kept and only their inputs made ideal. Turning each nand stack round, so that the clock device sits next to ground and no stack node is held only by leakage, left one "failed" line in each of the five decks, where true gmin stepping then converged. The deck with the tree needed gmin stepping before this change as well, so its operating point was already close to failing, and which node of the gate logic tips it was not found.

Other remedies were tried on the same decks. A Newton iteration limit of 400 (``itl1``) cleared the tt deck alone, spice3 gmin stepping (``gminsteps`` of 100) cleared three decks and not the two at ff, and 100 source steps cleared none of the four decks other than tt. A node set on the swap gate lines, or an initial condition on the two gate nodes, still failed at tt. Initial conditions on the swap gate lines, the gate nodes and the output latch together cleared the ff deck, but they tie the bench to the state of the cell at each swap setting.

3 Fix
-----

Every deck of the corrector bench with the comparator in it sets ``option rshunt=1e12``, one teraohm from each node to ground. It draws at most 1.8 pA from a node and gives a gate node of the comparator, held while the clock is high, a time constant of about 0.25 s against a 2 ns evaluation. On the cell before this change, the first transient of the tt deck gave the same clock at the selector inputs with and without the shunt, within 0.1 uV. With it all five scratch decks converged in the first gmin stepping, for the cell as built and for the cell with the stacks turned round. The scratch decks ran in ngspice's own mode, without the HSPICE-compatible mode that the sign-off tool sets, and the sign-off run of the corrector at tt, ss and ff with the shunt then ran every point to its end. The bench still stops on any "failed" line. The cell keeps the clock device next to the output in each nand, because the clock is the late input.
