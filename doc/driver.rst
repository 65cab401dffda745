Cotbin output driver
====================

1 Design
--------

``tx_driver`` is a current-mode driver of three steering pairs, one for each tap. Each pair has a binary tail DAC of 31 units, and every unit is mirrored from one local unit at l=0.3 that the ``vbn_drv`` line sets. Pre and main pull ``txn`` down when their p input is high, so they add, and the post pair is crossed and subtracts. The loads are a fixed res_high_po part and 31 thermometer legs a side (the document on termination calibration).

The pairs and their tails are listed in the table below (full scales at tt).

======  ===========================  ==================  ==========  ===============
Tap     Pair, each side              DAC unit            Full scale  Common source
======  ===========================  ==================  ==========  ===============
pre     w=76, nf=16, l=0.15          w=14.61, nf=4       13.5 mA     ``source_pre``
main    w=27, nf=6, l=0.15           w=7.08, nf=2        6.5 mA      ``source_main``
post    w=46, nf=10, l=0.15          w=8.88, nf=2        8.5 mA      ``source_post``
======  ===========================  ==================  ==========  ===============

With the post code at 0 the transition UI and the steady UI carry the same currents, so the de-emphasis floor is the part of each edge that has not settled late in its UI. A common source follows the higher of its pair's two gates, dips at each crossover and is recharged from the pad that the pair pulls down. Every femtofarad on a common source, and on the main one above all, therefore shows in the floor. The main pair is 27 um a side, narrower than its 0.18 mA/um sizing, because a lighter load lets the main predriver settle sooner and the smaller pair puts less junction on ``source_main``. At ss and 105 C it costs about 4 % of the main tail current in the state where every pair pulls one pad, where the tails sit at the edge of saturation (the design note on the floor with the wire loads).

2 Floor plan
------------

2.1 Arrangement
~~~~~~~~~~~~~~~

Each tap is drawn as one row of fingers on a single diffusion (pre as two rows, each with half of the pair). The pair sits at the centre of its row, interdigitated in pairs of fingers (AABB) with its source strips outside. The DAC fingers lie on both sides in groups of 31, with a unit split between two groups where the count needs it, so each group begins with a drain strip, which is also the pair's end source strip, and ends on a vss strip. Every common-source strip then has a gate on each side. In the schematic the two shared strips are counted in the DAC units' ``ad``, and each pair device carries only its inner source strips.

The rows are stacked (pre, pre, main, post) with the pair groups in one column below the loads. The gate lines of the DAC bits run on metal2 along the vss edge of each row and never cross the source bus or run beside it. The pair gates are fed from the other edge. Each source bus is 0.5 um of metal1 along its row, at least 1 um from other metal1. The pad buses run on metal4 over the pair column to the loads.

The rows are given in the table below, at a gate pitch of 0.59 um for l=0.3 and 0.44 um for l=0.15 (0.29 um contacted strips).

======  ==============  ===========  ===========  ================  ======================
Tap     DAC fingers     Pair         Row length   Common-source     Pair source strips
                                     (um)         strips            in the schematic
======  ==============  ===========  ===========  ================  ======================
pre     124 x 3.65 um   32 x 4.75    2 x 43.6     78                8 a device
main    62 x 3.54 um    12 x 4.50    41.9         37                3 a device
post    62 x 4.44 um    20 x 4.60    45.4         41                5 a device
======  ==============  ===========  ===========  ================  ======================

2.2 Kit values
~~~~~~~~~~~~~~

The capacitances are the nominal values of the extraction section of the kit's Magic technology file ("SkyWater SKY130: Open Source rules and DRC", version 1.0.493), listed in the table below. A bus over the device row is taken as lying over poly, the larger of the values over poly and over diffusion.

=================================  ==============  ==============
Layer, over                        Area (aF/um2)   Fringe (aF/um)
=================================  ==============  ==============
li1 edge onto poly                 ---             51.85
metal1 over poly                   44.81           46.72
metal1 over field                  25.78           40.57
metal4 over metal1                 15.03           42.56
=================================  ==============  ==============

2.3 Estimated wire loads
~~~~~~~~~~~~~~~~~~~~~~~~

Each common-source strip carries li1 over its whole height, which faces a gate on both sides. The shared strips are drawn at the pair's finger width, so their junction beyond the DAC units' ``ad`` is added at the kit's zero-bias 1.35 fF/um2. The estimates are given in the table below, each rounded up to whole femtofarads. A common source never gets less than 15 fF.

==============  ======================  ===============  =====================  ===========  ==========  ==========
Net             li1 on strips           metal1 bus       metal4                 Shared       Sum         Schematic
                (length, fF)            (length, fF)     (length x width, fF)   strips (fF)  (fF)        (fF)
==============  ======================  ===============  =====================  ===========  ==========  ==========
source_pre      304.6 um, 31.59         95.3 um, 11.04   ---                    1.72         44.35       45
source_main     137.7 um, 14.28         41.9 um, 4.86    ---                    0.75         19.89       20
source_post     183.8 um, 19.06         45.4 um, 5.26    ---                    0.13         24.45       25
txp, txn each   74.5 um, 7.73           28.2 um, 3.26    50 x 6 um, 8.77        ---          27.28       28
==============  ======================  ===============  =====================  ===========  ==========  ==========

The pad nets also carry 80 um of 0.5 um metal1 over field along the load legs (7.52 fF), which is in their sum. The metal1 row for ``source_pre`` includes an 8 um link between its two rows. The drawn buses must come out at or below the schematic values, and the extracted driver is then run against the de-emphasis rows.

3 Supply straps
---------------

Extraction gives capacitance only, so the straps from the slice's rails to the driver's ``vdd`` (the loads and legs) and ``vss`` (the tails and the local bias) are budgeted by hand. Each rail must stay at or below 0.3 ohm, about 8.5 mV at the 28.5 mA of full scale. On metal4 at 47 mohm/sq (nominal, from the same technology file) that is at most 6.4 squares, for example a strap 20 um wide and 100 um long (5 squares, 0.24 ohm) with the vias to it in arrays.

The driver bench, the driver pulse deck and the lane deck put 0.3 ohm in series with each of the two pins, from one setting among the shared bench constants (``DRIVER_SUPPLY_OHM``). The lane deck includes a copy of ``tx_slice`` in which the driver instance alone sits behind the straps.

Note that the tail strap also lowers the tail currents. ``vbn_drv`` is a voltage referred to the slice's ground, while the local reference unit has its source on the driver's own ``vss``, which sits a strap drop higher. At ss the straps take 2 to 3 % off each tail at the operating codes, and the pad low level at full scale rises by 38 mV at -40 C and 11 mV at 105 C (the design note on the tail ground strap).

4 Results
---------

The driver bench at ss is summarised in the table below for the design before the wire loads, the straps and the narrower main pair (commit 5d54b91) and for the present design (commit 7aa9a48). Both are ``signoff sim signoff/cotbin.toml driver --corner ss --samples 0 -j 2`` runs on the schematic, 416 bits at each temperature point (13 bits in each of 32 post-code transients), each with its own bring-up and codes.

==================================  ===========  ===========  ===========  ===========  ==========
Figure                              Before,      Before,      Now,         Now,         Row limit
                                    -40 C        105 C        -40 C        105 C
==================================  ===========  ===========  ===========  ===========  ==========
codes pre/main/post, termination    26/27/31 21  26/26/31 24  25/28/31 21  26/29/31 24  ---
deemph_floor_db                     0.00099      0.00733      0.00037      0.00659      at most 0.01
deemph_span_db                      9.2375       9.2676       9.4943       9.1247       at least 8
deemph_steps                        31           31           31           31           at least 16
deemph_reversals                    0            0            0            0            at most 0
pad_low_v                           0.6053       0.6527       0.6517       0.6799       at least 0.55
steered_share                       1.0          0.99976      1.0          0.99931      at least 0.97
rl_worst_db                         -18.266      -18.096      -17.774      -17.616      at most -12
launch_vppd                         1.2559       1.2132       1.1992       1.1956       ---
driver_current_ma                   25.184       24.847       24.113       24.522       ---
block_edge_ps                       23.27        31.41        24.74        33.81        ---
chosen_model_eye_upper_mv           74.64        72.03        64.72        71.25        ---
cpu_seconds                         787.7        716.9        877.7        776.8        ---
==================================  ===========  ===========  ===========  ===========  ==========

The floor now holds 3.4 mdB of margin at ss and 105 C with the estimates in place. The narrower main pair leaves the main tap weaker, so the model chose a main code one step higher at -40 C and three steps higher at 105 C. The model's eye at the chosen codes on the lane's own bits fell by 9.9 mV at ss and -40 C, to 64.72 mV against the lane's 30 mV rows, with the lower tails, the slower edge and a different pre code.

The bench's own termination sweep now reads each side 0.6 to 0.7 ohm higher, so its code nearest 50 ohm (``term_code_50``) moved from 21 to 22 at -40 C. The sweep pins both pads to one source, so both sides' currents pass the load strap. A differential signal leaves the strap without current.

At tt the same design gives the figures in the table below. The driver row comes from ``signoff sim signoff/cotbin.toml driver --corner tt --samples 0 -j 1`` (schematic, 416 bits a temperature point) and the lane row from ``signoff sim signoff/cotbin.toml lane --corner tt --samples 0 -j 1`` (schematic, 384 bits, 127 compared, 2079.2 CPU s), both on the circuits and benches of commit 7aa9a48, with the straps and the wire loads in place.

=========================  ===============  ===============
Figure                     tt, -40 C        tt, 105 C
=========================  ===============  ===============
deemph_floor_db            0.00141          0.00111
deemph_span_db             9.6134           9.2541
pad_low_v                  0.692            0.7158
launch_vppd                1.2251           1.2391
rl_worst_db                -18.144          -17.917
=========================  ===============  ===============

The lane at tt and 27 C (codes 25/27/31, termination code 16) has no errors over the 127 compared bits, eyes of 59.36 and 84.66 mV and 0.5266 and 0.3938 UI, and 34.729 pJ/bit against the 44 pJ/bit of row ``energy`` (35.242 pJ/bit in the CI run of commit 14feb98). No predriver was changed.

5 Bench runs
------------

The driver bench runs at each corner only what a row reads there. The de-emphasis rows stand at ss alone, because the specification sets the post-tap range at the slow corner, and so do the steering and pad low rows of the design review. The return loss stands at every corner. The bench takes the rule from its corner name. At ss, and at any corner outside the sign-off set (tt, ss and ff), it runs the whole deck. The crossed corners are outside the set, so ``make crossed`` keeps every driver figure. ``signoff sim --corner`` holds every row of the bench at the corner it names, so at tt and ff it lists the slow rows as not measured. ``signoff run`` holds them at ss only. The runs at each corner are listed in the table below.

==============  ==============================================================  ============  ====================================
Corner          Runs                                                            Bits          Figures the rows read
==============  ==============================================================  ============  ====================================
ss, crossed     termination sweep (64 DC points), three operating points,       416           rl_worst_db, deemph_span_db,
                two AC runs, 32 post-code transients of 13 bits                               deemph_floor_db, deemph_steps,
                                                                                              deemph_reversals, steered_share,
                                                                                              pad_low_v
tt, ff          two AC runs at the operating codes and termination code         none          rl_worst_db
==============  ==============================================================  ============  ====================================

Every point first runs the slice's bring-up to find its codes (the document on bring-up in the benches), which the lane and the eye budget share and which is unchanged. The CPU seconds of each point before the cut (commit ab6a9a0) and after it (commit b6d935b) are given in the table below, as printed by the bench (``cpu_seconds``, with ``cpu_seconds_codes`` for the bring-up). Each is a ``signoff sim signoff/cotbin.toml driver --corner C -j 2`` run on the schematic, on a machine shared with other runs. The reference deck of the CPU budget (``signoff sim signoff/cotbin.toml cmos --corner tt -j 1``) took 58.6 CPU s while the last runs after the cut were running, so L was about 1348 s there.

============  ==============  ==============  ==============  ==============
Point         Before, all     Before, codes   After, all      After, codes
============  ==============  ==============  ==============  ==============
tt, -40 C     235.6           170.7           187.5           185.9
tt, 105 C     208.5           157.6           182.1           181.1
ss, -40 C     218.3           159.2           236.7           176.6
ss, 105 C     206.8           158.9           219.7           171.9
ff, -40 C     290.2           195.7           209.6           207.6
ff, 105 C     248.2           184.3           197.5           195.8
sum           1407.6          1026.4          1233.1          1118.9
============  ==============  ==============  ==============  ==============

Outside the bring-up the six points took 381.2 CPU s before the cut and 114.2 CPU s after it. The bring-up ran the same decks in both runs, and its time rose by 12 to 24 s a point with the load on the machine. In units of that session the bench took 0.91 L after the cut, of which the bring-up took 0.83 L, so the bring-up is now the bench's cost. Every figure printed at ss is the same before and after the cut at both temperature ends, the figures read by the rows included, as given in the table below. At tt and ff the return loss is the same as well.

===================  ============  ============  ============
Figure               ss, -40 C     ss, 105 C     Row limit
===================  ============  ============  ============
rl_worst_db          -17.783       -17.616       at most -12
deemph_span_db       9.623         9.1247        at least 8
deemph_floor_db      0.00014       0.00658       at most 0.01
deemph_steps         31            31            at least 16
deemph_reversals     0             0             at most 0
steered_share        1.0           0.99928       at least 0.97
pad_low_v            0.6517        0.6799        at least 0.55
===================  ============  ============  ============

The codes were 25/27/31 with termination code 21 at -40 C and 26/29/31 with code 24 at 105 C. The cause and the parts of the deck are given in the design note on driver runs that no row reads.

The planted fault with the post pair uncrossed is still caught after the cut. On a copy of the tree at commit b6d935b with its patch applied, ``signoff sim signoff/cotbin.toml budget --corner ss -j 1`` reads ``model_eye_upper`` at -0.72 mV against at least 30 mV (model on schematic blocks, 384 bits, 127 compared). The driver bench at ss stops on the same copy, because its runs of ones no longer sit above its runs of zeros, so none of its rows is measured there.
