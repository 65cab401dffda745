Cotbin crossed corners
======================

1 Corners
---------

The sign-off corners pair slow transistors with the hot end, the low supply and high resistors, and fast transistors with the cold end, the high supply and low resistors. The specification's ranges (1.8 V +-5 %, -40 to 105 C, and the kit's resistor and capacitor corners) also allow corners in which the temperature, the supply or the passives move against the transistors. Each block's shortest bench was run once at the four crossed corners in the table below. They are not sign-off corners, and CI still runs tt, ss and ff alone.

The crossed corners are listed below. In SKY130 the resistor and capacitor corners move together.

============  =======  ==========  ========  =====================
Corner        Process  Supply (V)  Temp (C)  Resistors, capacitors
============  =======  ==========  ========  =====================
ss_cold       ss       1.71        -40       high
ff_hot_low    ff       1.71        105       low
ss_rc_low     ss       1.80        27        low
ff_rc_high    ff       1.80        27        high
============  =======  ==========  ========  =====================

The corners are given as ``[[corner]]`` entries in ``corners/crossed.toml``, which includes ``signoff/cotbin.toml`` and adds nothing else, so its benches and rows are those of the sign-off configuration. With ``--corner``, the sign-off tool judges every row of a bench at the named corners in place of its own. A row that sweeps temperature (``at``) is run at -40 and 105 C in place of the corner's own temperature, so the driver bench was run a second time at 27 C for the two passive crossings. The cores of each run are given with its command in section 2.

``make crossed`` runs every bench of section 2 at the four corners with those commands, and puts the driver's 27 C run in ``build/signoff/crossed.sim.driver_27c`` so that it does not replace the first. The configuration is meant for ``signoff sim`` only. CI calls ``make test``, which runs every configuration in ``signoff/``, and this one is kept in ``corners/`` so that CI never runs it. The runs of section 2 were made from a scratch configuration with the same four corners before the file was kept in the tree, each on the circuits of its commit, so ``make crossed`` gives the figures of the present circuits.

Every transistor figure comes from the schematic with estimated wire loads, because no block is drawn yet. The budget figures come from the model, on driver and clock runs of the schematic at the same corner. The taps, CML, 16:4, corrector cell, driver and budget benches hold the termination and corrector codes at their typical values (15, and 64 for the seven-bit corrector of those runs), because they take no code from the loops. The comparator, termination and corrector benches were run after both loops were built, and calibrate on their own decisions.

2 Results
---------

The table below gives every row of the benches that were run, with its figure at each crossed corner. Each limit is the row's own, and the corners at which the sign-off configuration holds it are given with it. A figure marked "missed" fails that limit. The stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 26 20 17 9 9 9 9

   * - Run
     - Row
     - Limit (held at)
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - ``signoff sim corners/crossed.toml taps --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4`` (60 bits)
     - ``tap_order``
     - at most 0 errors (tt, ss, ff)
     - 0
     - 0
     - 0
     - 0
   * -
     - ``tap_pre_to_main``
     - 0.9 to 1.1 UI (tt, ss, ff)
     - 1.0012
     - 0.9998
     - 0.9994
     - 1.0004
   * -
     - ``tap_main_to_post``
     - 0.9 to 1.1 UI (tt, ss, ff)
     - 0.9968
     - 0.9977
     - 0.9975
     - 0.9978
   * - ``signoff sim corners/crossed.toml cml --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4`` (16 bits)
     - ``cml_swing_ff``
     - at least 0.4 V (ff)
     - 0.384 missed
     - 0.415
     - 0.389 missed
     - 0.416
   * -
     - ``cml_headroom_ss``
     - at least 0 V (ss)
     - 0.122
     - 0.016
     - 0.091
     - 0.217
   * - ``signoff sim corners/crossed.toml cmos --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4`` (224 bits)
     - ``cmos_order``
     - at most 0 bits (tt, ss, ff)
     - 0
     - 0
     - 0
     - 0
   * - ``signoff sim corners/crossed.toml dcc --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4`` (no data pattern)
     - ``dcc_range_low``
     - at most 39.5 % (tt, ss, ff)
     - 38.23
     - 39.64 missed
     - 40.76 missed
     - 37.01
   * -
     - ``dcc_range_high``
     - at least 60.5 % (tt, ss, ff)
     - 60.98
     - 59.78 missed
     - 58.61 missed
     - 62.25
   * -
     - ``dcc_step``
     - at most 0.25 % (tt, ss, ff)
     - 0.235
     - 0.211
     - 0.182
     - 0.257 missed
   * - ``signoff sim corners/crossed.toml driver --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4`` for ss_cold (-40 C) and ff_hot_low (105 C), and ``signoff sim corners/crossed.toml driver --corner ss_rc_low,ff_rc_high --at temp=27 -j 4`` for the passive crossings (416 bits)
     - ``return_loss``
     - at most -12 dB (tt, ss, ff)
     - -18.27
     - -18.34
     - -18.17
     - -18.41
   * -
     - ``deemph_span``
     - at least 8 dB (ss)
     - 8.386
     - 8.490
     - 8.016
     - 8.291
   * -
     - ``deemph_floor``
     - at most 0.01 dB (ss)
     - 0.0013
     - 0.0144 missed
     - 0.0016
     - 0.0154 missed
   * -
     - ``deemph_steps``
     - at least 16 steps (ss)
     - 31
     - 31
     - 31
     - 31
   * -
     - ``deemph_reversals``
     - at most 0 steps (ss)
     - 0
     - 0
     - 0
     - 0
   * -
     - ``driver_steered_share``
     - at least 0.97 (ss)
     - 1.0000
     - 0.9994
     - 1.0000
     - 1.0000
   * -
     - ``driver_pad_low``
     - at least 0.55 V (ss)
     - 0.605
     - 0.639
     - 0.689
     - 0.639
   * - ``signoff sim corners/crossed.toml budget --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4`` (384 bits, 127 compared)
     - ``model_db_penalty``
     - 6.01 to 6.03 dB (tt, ss, ff)
     - 6.0206
     - 6.0206
     - 6.0206
     - 6.0206
   * -
     - ``model_eye_upper``
     - at least 30 mV (ss)
     - 106.8
     - 95.7
     - 91.8
     - 111.9
   * -
     - ``model_eye_lower``
     - at least 30 mV (ss)
     - 94.4
     - 81.9
     - 96.6
     - 93.8
   * -
     - ``model_eye_upper_width``
     - at least 0.35 UI (ss)
     - 0.514
     - 0.511
     - 0.525
     - 0.515
   * -
     - ``model_eye_lower_width``
     - at least 0.35 UI (ss)
     - 0.538
     - 0.530
     - 0.556
     - 0.538
   * -
     - ``stretch_cable_24db_height``
     - at least 30 mV (stretch)
     - 17.9 missed
     - 14.4 missed
     - 16.1 missed
     - 17.4 missed
   * -
     - ``stretch_cable_24db_width``
     - at least 0.35 UI (stretch)
     - 0.176 missed
     - 0.164 missed
     - 0.172 missed
     - 0.172 missed
   * -
     - ``stretch_crosstalk_loss``
     - at most 25 % (stretch)
     - 94.5 missed
     - 89.9 missed
     - 82.9 missed
     - 96.1 missed
   * - ``signoff sim corners/crossed.toml comparator --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 2`` (60 decisions a point, 16 mismatch samples a corner)
     - ``comparator_decisions``
     - at most 0 (tt, ss, ff)
     - 0
     - 0
     - 0
     - 0
   * -
     - ``comparator_settle``
     - at most 3.5 ns (tt, ss, ff)
     - 1.455
     - 1.133
     - 1.307
     - 0.996
   * -
     - ``comparator_offset_sigma``
     - at most 5 mV (tt)
     - 1.40
     - 1.71
     - 1.51
     - 1.67
   * - ``signoff sim corners/crossed.toml termination --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 2`` (32 codes in both swap states a table, 8 mismatch samples a corner)
     - ``termination_p, termination_n``
     - 45 to 55 ohm (tt, ss, ff)
     - 49.64
     - 49.47
     - 49.57
     - 49.17
   * -
     - ``termination_p_mismatch, termination_n_mismatch``
     - 45 to 55 ohm (tt)
     - 49.25 to 50.28
     - 49.38 to 50.39
     - 49.46 to 50.38
     - 49.35 to 49.69
   * -
     - ``termination_cal_ok and its mismatch row``
     - at most 0 flags (tt, ss, ff)
     - 0
     - 0
     - 0
     - 0
   * -
     - ``termination_step``
     - at least 8 mV (tt, ss, ff)
     - 9.241
     - 8.494
     - 8.355
     - 10.059
   * -
     - ``termination_tracked_p, termination_tracked_n``
     - 45 to 55 ohm (tt, ss, ff)
     - 49.64
     - 50.06
     - 50.03
     - 49.56
   * - ``signoff sim corners/crossed.toml corrector --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0 --at comparator_phases=1 -j 3`` (45 and 55 % input at -40 and 105 C, no data pattern)
     - ``duty_error``
     - at most 1.5 % (tt, ss, ff)
     - 0.549
     - 0.620
     - 0.976
     - 0.336
   * -
     - ``duty_cal_ok``
     - at most 0 flags (tt, ss, ff)
     - 0
     - 0
     - 0
     - 0
   * -
     - ``duty_det_ripple``
     - at most 0.05 % (tt, ss, ff)
     - 0.0128
     - 0.0334
     - 0.0351
     - 0.0119
   * -
     - ``duty_det_settle``
     - at most 59.5 ns (tt, ss, ff)
     - 123.5 missed
     - 77.5 missed
     - 75.0 missed
     - 127.5 missed

The corrector's detector settling misses its row at every crossed corner as at the sign-off corners, where it stands in ``signoff/pending`` until the duty loop's settle time rises. Its other rows hold, and the largest residual duty error, 0.976 %, is at ss_rc_low with 55 % input at 105 C. The comparator and termination rows that sweep temperature were run at -40 and 105 C at every crossed corner, and the table gives the worse of the two. Their mismatch rows drew eight or sixteen samples at each crossed corner, because with ``--corner`` the samples are drawn at the named corners. Both sides of the termination read the same at every corner point, because the pads are symmetric without mismatch. The found codes lie between 6 and 24, inside the 0 to 31 range with six codes to spare. Five of the eight points land on the code nearest 50 ohm, and three (ff_hot_low, ss_rc_low and ff_rc_high, each at 105 C) land one code above it, where the two trip codes differ by two (for example 11 and 9). One code is about 1.6 % of 50 ohm, and the lowest of these points is 49.17 ohm.

The model chose the main and post codes 24/23 at ss_cold, 23/22 at ff_hot_low, 28/22 at ss_rc_low and 25/23 at ff_rc_high, with the pre code at its top, and the driver bench used the same codes. The headroom figures at ss_rc_low and ff_rc_high come from the 27 C runs that the swing row needs, because the headroom row itself sweeps temperature.

The rows that sweep temperature added the points below to the same runs. The first point is the sign-off ss corner. The other five are crossings of their own. Every point gives 31 rising de-emphasis steps and no reversal. The swing row is not judged at these points, but its figure is printed by the same run and is compared with 0.4 V here.

===========================  =========  ========  =========  =========  ==========  ========  =======
Point                        Swing      Headroom  Return     Span       Floor       Steered   Pad low
                             (V)        (V)       loss (dB)  (dB)       (dB)        share     (V)
===========================  =========  ========  =========  =========  ==========  ========  =======
ss, 1.71 V, 105 C, high      0.367 (a)  0.061     -18.12     8.556      0.0053      0.99973   0.653
ff, 1.71 V, -40 C, low       0.384 (a)  0.161     -18.34     7.754 (b)  0.0089      1.00000   0.601
ss, 1.80 V, -40 C, low       0.401      0.125     -18.43     8.861      0.0014      1.00000   0.683
ss, 1.80 V, 105 C, low       0.370 (a)  0.043     -18.07     8.169      0.0020      0.99902   0.705
ff, 1.80 V, -40 C, high      0.405      0.262     -18.50     8.253      0.0057      1.00000   0.626
ff, 1.80 V, 105 C, high      0.463      0.109     -18.25     8.167      0.0310 (b)  0.99995   0.667
===========================  =========  ========  =========  =========  ==========  ========  =======

(a) below the swing row's 0.4 V. (b) missed.

3 Failures
----------

No block stops working at a crossed corner. Every bench ran without a simulation error, the tap order and the 16:4 bit order are free of errors, and the CML latch still latches with a clock-to-output delay of 45 to 66 ps. The blocks that missed a row in these runs are listed in the table below. The first four lines were mended later, by the swing reference of ``bias_gen`` and the corrector's eighth bit (sections 3.1 and 3.2). The CML headroom at one swept point is the miss that the new swing reference brought, and it was mended by wider clock pairs (section 3.1).

=====================  ==========================  =======================================================
Block                  Row                         Figure and point
=====================  ==========================  =======================================================
cml_latch, bias_gen    ``cml_swing_ff``            0.384 V at ss_cold, 0.389 V at ss_rc_low (mended)
dcc                    ``dcc_range_low``           39.64 % at ff_hot_low, 40.76 % at ss_rc_low (mended)
dcc                    ``dcc_range_high``          59.78 % at ff_hot_low, 58.61 % at ss_rc_low (mended)
dcc                    ``dcc_step``                0.257 % at ff_rc_high (mended)
tx_driver, predriver   ``deemph_floor``            0.0144 dB at ff_hot_low, 0.0154 dB at ff_rc_high,
                                                   0.0310 dB at ff, 1.80 V, 105 C, resistors high
tx_driver, predriver   ``deemph_span``             7.754 dB at ff, 1.71 V, -40 C, resistors low
cml_latch, bias_gen    ``cml_headroom_ss``         -0.016 V at ss, 1.80 V, 105 C, resistors low (mended)
=====================  ==========================  =======================================================

3.1 CML swing
~~~~~~~~~~~~~

The swing reference of ``bias_gen`` is two ninths of vdd, 0.38 V at 1.71 V, so at the low supply the target is below 0.4 V whatever the process. In the operating point of the CML deck (scratch runs, schematic) the replica sits 9 mV above its reference at ss_cold and 10 mV above it at ss_rc_low. At ss the latch then loses swing during the hold phase (0.408 V tracked and 0.389 V settled at ss_rc_low), so the hold pair does not keep the whole tail on one side there. The row holds at ff only, where the supply is 1.89 V and the target 0.42 V. With a reference that follows vdd, the smallest swing of the range is at the low supply and at ss. The sign-off ss corner itself reads 0.367 V at 105 C and 0.384 V at -40 C. The case is kept as the project's row ``cml_swing_ss`` (at least 0.4 V at ss, both temperature ends), which was missed and stood in ``signoff/pending`` until ``bias_gen``'s target rose without taking the ss tail headroom below zero. The latch still works there: the taps, 16:4 and lane benches decode without error at ss.

The swing reference has since been raised to a quarter of vdd, and the output device of the bias loop narrowed so that the loop stays in range at ff, 1.71 V and 105 C (the design note on the CML swing at the slow corner). The row ``cml_swing_ss`` is now met and has left the pending list (0.406 V at ss and 105 C in the CI run of commit a38ab34, schematic, 16 bits). The table above keeps the figures of the two-ninths reference.

The higher reference took the headroom row below zero at one swept point, ss, 1.80 V, 105 C and low resistors, which read -0.016 V against +0.043 V with the old reference. The tail of a latch dips at the clock crossing, where each clock device carries half the tail. The clock pairs of ``cml_latch``, ``cml_mux2`` and the replica in ``bias_gen`` were therefore widened from 2 um to 3 um per unit, and ``cml_clkbuf`` from eight to ten units, so that its output still settles in the half period with the larger load (the design note on the CML tail out of saturation, section 4). Every crossed point now meets both CML rows.

The CML bench gives the figures below at the crossed corners, before the wider clock pairs (commit 110bef1) and after them (``signoff sim corners/crossed.toml cml --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high``, schematic, 16 bits). Swing and headroom are given at the corner's own temperature, and the last two columns give the headroom row's point at 105 C, the lower of its two temperatures at every corner.

==========  =========  =========  ==========  ==========  ==========  ==========
Corner      Swing      Swing      Headroom    Headroom    Headroom    Headroom
            before     after      before      after       105 C       105 C
            (V)        (V)        (V)         (V)         before (V)  after (V)
==========  =========  =========  ==========  ==========  ==========  ==========
ss_cold     0.429      0.428      +0.067      +0.106      +0.012      +0.062
ff_hot_low  0.412      0.414      +0.020      +0.071      +0.020      +0.071
ss_rc_low   0.439      0.441      +0.028      +0.081      -0.016      +0.045
ff_rc_high  0.448      0.446      +0.175      +0.215      +0.128      +0.174
==========  =========  =========  ==========  ==========  ==========  ==========

3.2 Corrector range and step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three corrector rows missed at the sign-off corners with seven code bits. The crossed corners showed that the resistor corner sets the range and the step more than the transistor corner. Low resistors narrowed the range with ss transistors as well as with ff (40.76 % and 58.61 % at ss_rc_low), and high resistors made the step largest with ff transistors as well as with ss (0.257 % at ff_rc_high). Both follow the time constant of the corrector's res_high_po loads and their capacitance, which the resistor and capacitor corner moves directly.

The corrector now has eight code bits at 0.625 of the old cell current (the design note on the corrector's range and step). The same crossed runs then give the figures below (``signoff sim corners/crossed.toml dcc``, schematic, two periods averaged), and every corrector row is met at all four crossings.

==========  ===========  =============  ================
Corner      Code 0 (%)   Code 255 (%)   Largest step (%)
==========  ===========  =============  ================
ss_cold     30.49        69.22          0.165
ff_hot_low  32.58        66.98          0.155
ss_rc_low   34.57        65.21          0.132
ff_rc_high  28.23        71.22          0.189
==========  ===========  =============  ================

3.3 De-emphasis floor
~~~~~~~~~~~~~~~~~~~~~

The floor misses at ff wherever the temperature is 27 C or above, and it grows with temperature. At 105 C it is about twice as large with high resistors at 1.8 V as with low resistors at 1.71 V. The post pair carries 4 nA or less at code 0 at these points (operating point of the driver deck, scratch runs, schematic), so the floor is not a static leak. It is the part of the main edge that has not settled in the measured UI, as the design note on the de-emphasis floor found at ss. That note also gives 0.026 dB at ff and 105 C at the sign-off supply. The specification sets the post-tap range at the slow corner, and the row holds at ss, where every crossed point meets it.

3.4 De-emphasis span
~~~~~~~~~~~~~~~~~~~~

At ff, 1.71 V, -40 C and low resistors the model chose main code 30, against 20 to 28 at every other point. On the typical full scales (13.5, 6.5 and 8.5 mA) main code 30 gives 6.3 mA, so the post full scale is 0.43 of pre plus main, below the 0.44 that 8 dB needs, and the top post code reaches 7.754 dB. The block figures behind the choice were taken at termination code 15, which is about 42 ohm per side with low resistors (84.7 ohm of differential output resistance), so the choice may move once the driver and budget benches take the code that the termination loop finds (DR-19). The specification sets the span at the slow corner only. At ss_rc_low, a slow corner for the transistors, the span is 8.016 dB at main code 28, so the margin there is 0.016 dB.

3.5 Narrow margins
~~~~~~~~~~~~~~~~~~

The CML tail headroom is 0.016 V at ff_hot_low. There the amplifier output of ``bias_gen`` stands at 1.49 V, 0.22 V below vdd and near the top of its range, and its low-threshold output device still feeds the line enough current to hold the replica 64 mV above its 0.38 V reference. The loop has run out of range at ff and 105 C, so the tails carry more than their target and the swing (0.415 V) is larger than the reference sets. With the present reference, the narrower output device and the 3 um clock pairs the headroom there is +0.071 V (section 3.1).

4 Not run
---------

The items below were not run at the crossed corners.

- The lane at ss_rc_low and ff_rc_high, because a lane run is too long for a one-off sweep. The lane was run at ss_cold and ff_hot_low (section 7).
- The logic bench, which runs on RTL that no corner bears on.
- The corrector bench's mismatch samples and its comparator phase sweep. The corrector rows were run at 45, 50 and 55 % input and at the offset case.
- Other crossings, such as sf and fs, or ss at 1.89 V.

5 Duty loop with tracking
-------------------------

The corrector bench, with its replay check and tracking over temperature, was run at two crossed corners (``signoff sim corners/crossed.toml corrector --corner ss_cold,ff_hot_low --samples 0 -j 2``, schematic, commit 2b11105). The rows ``duty_error``, ``duty_cal_ok``, ``duty_det_ripple``, ``duty_det_settle`` and ``duty_tracked_error`` are met at both. The largest residual is 0.7359 % (ff_hot_low, 105 C, 55 % input), the largest tracked residual is 0.5831 % and the smallest detector margin is 24 ns. The results that miss are given in the table below.

=============================  ==============================================================================
Row                            Figure and point
=============================  ==============================================================================
``duty_replay``                2 of 6 decisions differ at 55 % input and -40 C, at ss_cold and at ff_hot_low
``duty_tracked_error_offset``  1.513 % at ff_hot_low, 30.198 mV offset, calibrated at 105 C, tracked to -40 C
=============================  ==============================================================================

The replay check misses as it does at ss, because the comparator's decision alternates near balance (the design note "Comparator kick that remembers the last decision"). The offset case at ff_hot_low is the dead band of DR-35 and stands in ``signoff/pending`` as ``crossed_duty_tracked_offset``. At ss_cold the same case gives 1.2351 % with 32.275 mV. The phase-sweep points were stopped after their start and were not run. The corners ss_rc_low and ff_rc_high were not run with the corrector.

6 Comparator with its swap gated by the clock
---------------------------------------------

The comparator and termination benches were run again at the four crossed corners once the comparator's swap was gated by its clock (``signoff sim corners/crossed.toml comparator --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0 -j 2``, and the same for ``termination``, schematic). Every row of both benches is met at every crossed corner. The figures are given in the table below, each at -40 and 105 C, because both benches sweep the temperature.

==========  ===================================  ==========================================
Corner      Comparator settling, -40 and 105 C   Termination code and R a side, -40; 105 C
==========  ===================================  ==========================================
ss_cold     1.638, 1.723 ns                      21, 50.20 ohm; 24, 49.64 ohm
ff_hot_low  1.366, 1.246 ns                      6, 50.06 ohm; 10, 49.47 ohm
ss_rc_low   1.437, 1.503 ns                      6, 50.03 ohm; 10, 49.57 ohm
ff_rc_high  1.113, 1.100 ns                      20, 49.56 ohm; 23, 49.17 ohm
==========  ===================================  ==========================================

The termination figures at ss_cold equal those at the sign-off corner ss, because the two corners differ only in the temperature, which the bench sweeps. The tracked resistances lay between 49.465 and 51.129 ohm over the eight points and the replica's margin between 9.575 and 14.475 ns. The comparator decided every one of its 60 decisions right at each point. The corrector bench was not run again at the crossed corners with the gated swap and the replay at the comparator pins, so section 5 still gives the comparator before the change, and the lane, driver and budget benches were not run again at the crossed corners after the driver's wire and supply estimates.

7 Comparator with its swap window, the lane and the cut benches
---------------------------------------------------------------

The comparator's swap gates now conduct only in a window after the reset has equalised both sides (the design note "Comparator swap window after the reset"), and the comparator bench holds the shift that one decision leaves at the pins. The comparator and termination benches were run again at the four crossed corners at commit bc4cfd0 (``signoff sim corners/crossed.toml comparator --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0 -j 2``, and the same for ``termination``, schematic). Every row of both benches is met. The figures are given in the table below, each at -40 and 105 C.

==========  ====================  =====================================  =========================================
Corner      Settling, -40; 105 C  Shift at the pins, +3; -3 mV           Termination code and R a side, -40; 105 C
==========  ====================  =====================================  =========================================
ss_cold     2.146; 1.821 ns       -0.0225, +0.0225; -0.0187, +0.0176 mV  21, 50.20 ohm; 24, 49.64 ohm
ff_hot_low  1.428; 1.277 ns       +0.0064, -0.0061; -0.0190, +0.0092 mV  7, 49.18 ohm; 10, 49.47 ohm
ss_rc_low   1.557; 1.564 ns       +0.0045, -0.0045; -0.0121, +0.0129 mV  6, 50.03 ohm; 10, 49.57 ohm
ff_rc_high  1.146; 1.125 ns       +0.0188, -0.0185; -0.0012, +0.0011 mV  20, 49.56 ohm; 23, 49.17 ohm
==========  ====================  =====================================  =========================================

Each shift is the worse swap state's, and the row holds it within 0.05 mV. The comparator decided every decision right, and the tracked resistances lay between 49.565 and 50.62 ohm, with the replica's margin between 9.475 and 14.475 ns.

The lane and the budget bench were run at ss_cold and ff_hot_low at commit 2bcb845, which carries the comparator's swap window (``signoff sim corners/crossed.toml lane --corner ss_cold,ff_hot_low -j 2``, then ``budget``, schematic, 384 bits simulated, 127 compared), and the driver bench at commit b168519, after its cut (``signoff sim corners/crossed.toml driver --corner ss_cold,ff_hot_low -j 2``, schematic, 416 bits). Every row of the three benches is met at both corners, except the stretch rows, which gate nothing. The figures are given in the table below. The lane, the budget and the driver take their five codes from the logic's bring-up at the corner.

==================================  ========================  ========================
Figure                              ss_cold                   ff_hot_low
==================================  ========================  ========================
Codes (pre, main, post, term, dcc)  25, 27, 31, 21, 129       25, 26, 30, 10, 129
Bit errors (lane, 127 bits)         0                         0
Upper eye, lane                     58.95 mV, 0.5259 UI       59.10 mV, 0.5059 UI
Lower eye, lane                     82.79 mV, 0.3961 UI       82.47 mV, 0.3889 UI
Upper eye, model                    56.82 mV, 0.5350 UI       59.55 mV, 0.5188 UI
Lower eye, model                    72.98 mV, 0.3804 UI       75.20 mV, 0.3881 UI
Model agreement, upper; lower       1.9; 8.1 %                5.9; 5.0 %
Energy                              30.424 pJ/bit             33.936 pJ/bit
Window drift                        1.10 %                    2.02 %
Margins (words, half, CML, 2 GHz)   43.0, 46.4, 35.8, 47.8 %  44.3, 43.6, 45.0, 47.8 %
Return loss, -40; 105 C             -17.783; -17.616 dB       -17.953; -17.852 dB
De-emphasis span, -40; 105 C        9.623; 9.1247 dB          9.7318; 9.7744 dB
De-emphasis floor, -40; 105 C       0.00014; 0.00658 dB       0.00045; 0.00135 dB
Pad low level, -40; 105 C           0.6517; 0.6799 V          0.6461; 0.6760 V
Lane CPU                            1217.3 s                  1087.0 s
==================================  ========================  ========================

The driver rows sweep the temperature, so at ss_cold its 105 C point is the sign-off corner ss, and its figures there equal those of ss. The upper eye at both crossed corners lies about 11 mV below the 70.13 mV that ss gave in the CI rehearsal of commit 09e9a66 and keeps 29 mV over its 30 mV row, and the lower eye's width, the narrowest figure, keeps 0.039 UI over its 0.35 UI row.

8 Corrector with the swap window and the cut bench
--------------------------------------------------

The corrector bench, with the comparator's swap window and the bench that predicts its decisions away from balance and checks every decision within 0.5 mV of balance on transistors, was run at the four crossed corners at commit bc4cfd0 (``signoff sim corners/crossed.toml corrector --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0 --at comparator_phases=1 -j 3``, schematic). Every calibration point is given in the table below. Each point was calibrated at its temperature and tracked in DATA to the other end, and the checks are the near-balance decisions that were taken again on transistors.

==========  =====  ========  ====================  ======================  ======  =======
Corner      Input  Temp (C)  Found code, residual  Tracked code, residual  Checks  CPU
==========  =====  ========  ====================  ======================  ======  =======
ss_cold     45 %   -40       167, +0.1253 %        161, -0.1141 %          0 of 6  82.9 s
ss_cold     45 %   105       161, -0.1141 %        167, +0.1253 %          0 of 6  86.3 s
ss_cold     55 %   -40       90, +0.0048 %         97, +0.5506 %           0 of 8  100.2 s
ss_cold     55 %   105       97, +0.5506 %         90, +0.0048 %           0 of 8  97.8 s
ff_hot_low  45 %   -40       173, -0.0334 %        164, -0.4641 %          0 of 8  95.9 s
ff_hot_low  45 %   105       164, -0.4641 %        173, -0.0334 %          0 of 8  95.3 s
ff_hot_low  55 %   -40       84, +0.1207 %         94, +0.7555 %           0 of 8  110.9 s
ff_hot_low  55 %   105       94, +0.7555 %         84, +0.1207 %           0 of 8  97.3 s
ss_rc_low   45 %   -40       172, -0.1518 %        161, -0.8198 %          0 of 8  112.2 s
ss_rc_low   45 %   105       161, -0.8198 %        172, -0.1518 %          0 of 8  103.8 s
ss_rc_low   55 %   -40       86, +0.3987 %         96, +0.9532 %           0 of 8  108.2 s
ss_rc_low   55 %   105       96, +0.9532 %         86, +0.3987 %           0 of 8  114.6 s
ff_rc_high  45 %   -40       170, +0.3897 %        164, -0.0257 %          0 of 6  92.4 s
ff_rc_high  45 %   105       164, -0.0257 %        170, +0.3897 %          0 of 6  91.3 s
ff_rc_high  55 %   -40       88, -0.1228 %         93, +0.1543 %           0 of 8  98.7 s
ff_rc_high  55 %   105       93, +0.1543 %         88, -0.1228 %           0 of 8  107.9 s
==========  =====  ========  ====================  ======================  ======  =======

Every calibration point meets ``duty_error``, ``duty_cal_ok``, ``duty_det_ripple``, ``duty_det_settle``, ``duty_replay`` and ``duty_tracked_error``. The largest residual is 0.9532 % (ss_rc_low, 55 %, 105 C), and the largest ripple 0.0331 %. ``duty_phase_shift`` was not measured, because ``--at comparator_phases=1`` replaces its eight phases, as in the earlier crossed runs. The 50 % points gave code 129 and residuals of +0.1352 to +0.1584 %.

The offset case (55 % input, calibrated at 105 C with the largest offset that the separation limit accepts, and tracked to -40 C) gave the figures in the table below.

==========  =========  ==========  ====================  =====================  =========================
Corner      Offset     Trip codes  Found code, residual  Tracked to -40 C       Checks that differ
==========  =========  ==========  ====================  =====================  =========================
ss_cold     39.973 mV  73, 120     96, +0.3559 %         96, +1.0407 %          0 of 4
ff_hot_low  33.647 mV  70, 117     93, +0.5822 %         93, +1.3678 %          2 of 4 (codes 70 and 117)
ss_rc_low   34.391 mV  72, 119     95, +0.7813 %         95, +1.6439 %, missed  2 of 4 (codes 72 and 119)
ff_rc_high  42.916 mV  70, 117     93, +0.1543 %         93, +0.7712 %          0 of 4
==========  =========  ==========  ====================  =====================  =========================

At ss_rc_low the tracked residual misses ``duty_tracked_error_offset`` by 0.14 %, and at ff_hot_low and ss_rc_low two of the four checked decisions differ from the table. The offset case puts the offset exactly at half the detector's change over 47 codes, so the decisions at both ends of the span lie within 0.06 mV of balance (code 70 at ff_hot_low stood 0.027 mV from it), and there the transistor check and the replayed decision each moved the trip code by one. Both misses are listed in ``signoff/pending``. The dead band at the separation limit is the finding DR-35, whose lever, a larger detector gain or a comparator offset trim, is not built. At the sign-off corner ss the same case leaves 1.0407 % and its four checks agree.

9 Lane with the tap choice on the neighbours
--------------------------------------------

With the tap choice on the neighbours and the pre predriver's input at two units, the lane, budget, driver and taps benches were run at the crossed corners at commit 5fb165d, whose circuits and benches are those of commit 6e9b31c (``signoff sim corners/crossed.toml lane --corner ss_cold,ff_hot_low -j 2`` and ``--corner ss_rc_low,ff_rc_high -j 2``, ``budget``, ``driver`` and ``taps`` at all four with ``-j 3``, schematic, 384 bits a lane with 127 compared). The lane's figures are given in the table below. The neighbour widths are the worst of 22 alignments a side and 25 skew pairs.

==========  ===========  ======  =============  ============  ===============  ===============  ============
Corner      Codes        Errors  Eyes (mV)      Widths (UI)   Neighbour eyes   Neighbour        Energy
                                                              (mV)             widths (UI)      (pJ/bit)
==========  ===========  ======  =============  ============  ===============  ===============  ============
ss_cold     25/29/29     0       72.44/95.71    0.553/0.471   46.16/50.35      0.3665/0.3650    30.326
ff_hot_low  26/28/30     0       78.07/92.49    0.493/0.442   42.69/45.84      0.3434/0.3431    34.083
ss_rc_low   27/29/31     0       77.54/101.77   0.516/0.452   46.58/49.19      0.3477/0.3433    38.999
ff_rc_high  27/31/31     0       93.14/107.67   0.521/0.470   51.37/56.71      0.3735/0.3717    33.619
==========  ===========  ======  =============  ============  ===============  ===============  ============

Every row of the specification that these benches hold is met at the four corners, and so are the project's own rows of the lane, the driver and the taps. The neighbour width rows miss at ff_hot_low and ss_rc_low, where the model's worst lower width at the chosen codes was 0.3517 and 0.3461 UI, and both misses are listed in ``signoff/pending``. At ss_rc_low the smaller score of the choice was the neighbours' (0.989), so the choice found no code that meets both goals in the model there. The driver's span is at least 8.682 dB (ff_hot_low, -40 C), its floor at most 0.00742 dB (ff_rc_high, 105 C), and its return loss at most -17.645 dB. The model's PRBS7 eyes are at least 73.08 mV and 0.4396 UI, and the pre tap leads main by 0.9996 to 1.0013 UI.

The corrector bench was run at the same commit with the same command as in section 8 (``-j 5``). Every calibration point again meets ``duty_error``, ``duty_cal_ok``, ``duty_det_ripple``, ``duty_det_settle``, ``duty_replay`` and ``duty_tracked_error``, with the largest residual 0.9691 % (ss_rc_low, 55 %, 105 C) and the largest ripple 0.0331 %. The offset case gave the figures in the table below.

==========  =========  ==========  ====================  =====================  =========================
Corner      Offset     Trip codes  Found code, residual  Tracked to -40 C       Checks that differ
==========  =========  ==========  ====================  =====================  =========================
ss_cold     40.239 mV  73, 120     96, +0.3635 %         96, +1.0947 %          0 of 4
ff_hot_low  33.817 mV  70, 117     93, +0.5927 %         93, +1.3754 %          2 of 4
ss_rc_low   34.614 mV  72, 119     95, +0.7963 %         95, +1.6564 %, missed  0 of 4
ff_rc_high  43.182 mV  70, 117     93, +0.1768 %         93, +0.8173 %          0 of 3
==========  =========  ==========  ====================  =====================  =========================

The offset case still misses ``duty_tracked_error_offset`` at ss_rc_low, and two checks differ at ff_hot_low, as in section 8. Both stay listed in ``signoff/pending``.

10 Lane over every alignment of the neighbours' data
----------------------------------------------------

With the neighbour rows and the tap choice over every alignment of the neighbours' data, the lane was run again at the crossed corners at commit dd01da7 (``signoff sim corners/crossed.toml lane --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 4``, schematic, 384 bits a lane with 127 compared, 254 alignments a side and 25 skew pairs). The budget, driver, taps and corrector benches were not run again. The lane's figures are given in the table below.

==========  ===========  ======  =============  ============  ===============  ===============  ============
Corner      Codes        Errors  Eyes (mV)      Widths (UI)   Neighbour eyes   Neighbour        Energy
                                                              (mV)             widths (UI)      (pJ/bit)
==========  ===========  ======  =============  ============  ===============  ===============  ============
ss_cold     27/29/29     0       88.42/113.81   0.522/0.509   49.48/56.31      0.3195/0.3401    30.625
ff_hot_low  27/31/30     0       74.87/98.57    0.536/0.478   43.62/50.40      0.3079/0.3505    34.408
ss_rc_low   23/26/25     0       70.30/89.52    0.534/0.493   41.72/48.57      0.3157/0.3498    37.530
ff_rc_high  28/31/31     0       91.68/115.12   0.530/0.483   49.26/56.45      0.3096/0.3400    33.784
==========  ===========  ======  =============  ============  ===============  ===============  ============

Every row of the specification that the lane holds is met at the four corners, and so are the project's own lane rows but the neighbour widths. The upper width at the worst alignment misses at every crossed corner, and the lower width at all but ff_hot_low, as at ss (the design note on the neighbours' alignments). Both misses are listed in ``signoff/pending``.
