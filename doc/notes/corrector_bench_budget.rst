Corrector bench over its CPU budget
===================================

1 Failure
---------

In the CI rehearsal of commit 09e9a66 the corrector bench took 20447 of the run's 35834 CPU s, where the CPU budget of the architecture plan (section 7) gives it 2.5 L over all its runs, about 2500 s on the machine of that run, or about 65 s a point over its 38 points. A corner point took about 200 to 260 CPU s, a point with the replay check about 1 900 s, and the eight-phase point about 2 200 s.

2 Cause
-------

The bench simulated every entry that the logic read. A calibration reads 20 decisions, and the bench replayed about 45 entries a point (the entries the logic read and those it planned ahead) and ran the tree at 20 to 33 codes, each from its own operating point at about 2 CPU s a code and 2 to 3 CPU s an entry. Most of those decisions lie tens of millivolts from balance, where no simulation can change them. The replay check held six codes for the loop's whole wait of 152 ns on the tree's 5 ps step ceiling, about 1 550 CPU s, and the eight-phase point replayed every entry again at each phase. The detector's AC, settling and ripple runs ran at every point, also where no row reads them.

3 Fix
-----

The bench predicts each decision from a model of the corrector's detector input against the code, fitted to the codes it simulates, and simulates only the decisions that lie within a guard of balance (the duty calibration document, section 3.2). The logic's walks are taken again on the simulated decisions and the predictions until they read nothing new, so every decision read near balance is simulated from the code held before it. Every simulated code checks the model, and a miss widens it. The replay check is replaced by short checks of only the decisions read near balance, each from its code's operating point with the detector preset (section 5.1). The detector's runs stand at the twelve corner points alone, and the eight-phase point shares its tree runs and predictions over its phases. The CPU time before and after is given in section 5.4 of the duty calibration document.
