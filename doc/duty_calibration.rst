Cotbin duty-cycle calibration
=============================

1 Design
--------

The 2 GHz clock enters the clock tree through the corrector (``dcc``), which offsets its crossing by a current-steered code, and reaches the selector clock inputs of ``tap_retime`` through two stages of ``cml_clkbuf``. The duty detector (``duty_det``) sits on those selector clock inputs, after the last buffer, so every buffer of the tree is inside the loop. Its two outputs feed the comparator (``comparator``), which the logic's ``dcc_loop`` clocks at 250 MHz and swaps between its two searches. The comparator sees ``detn`` on its positive input and ``detp`` on its negative input, so a decision of 1 means that the duty lies below 50 % and the code must rise, as the logic expects.

2 Duty detector
---------------

2.1 Circuit
~~~~~~~~~~~

Each side of the clock passes through two RC sections to ground. The detector has no path to either supply, so each output settles at the mean of its clock side, and the difference of the two outputs is proportional to the duty error. The clock tree's buffers shift their output level down by 0.2 V, so the clock's mean lies 0.43 to 0.49 V below vdd at every corner and temperature end, inside the 0.3 to 0.5 V range of the comparator's own rows, and the detector needs no level shift. The devices of each side are given in the table below.

======  ============================  ===========  ==============================================================
Device  Kit device                    Value        Reason
======  ============================  ===========  ==============================================================
XR1     res_high_po w=0.69 l=9.5      5 kohm       the selector inputs see a small resistive load
XC1     cap_mim_m3_1 24 x 24 um       1.17 pF      linear, and no bias or clock level moves it
XR2     res_high_po w=0.69 l=20       10 kohm      the source from which the comparator was characterised
XC2     cap_mim_m3_1 17.2 x 17.2 um   0.60 pF      keeps the comparator's kick on the output small
======  ============================  ===========  ==============================================================

The comparator's input adds about 80 fF to XC2. The kit's nfet_01v8 gate was tried as the capacitor first and gave almost no channel capacitance in ngspice (the design note "Duty detector capacitors that the MOS models left out").

2.2 Ripple and settling
~~~~~~~~~~~~~~~~~~~~~~~

At 2 GHz the two sections attenuate the clock's fundamental by the product of their time constants, so the ripple falls with R1 C1 x R2 C2. The settling after a code change is set by the slower pole of the loaded ladder, which R1 C2 moves further out. The resistors and MIM capacitors move the time constants by a factor of 1.8 between ff at -40 C and ss at 105 C, so a ripple below 0.05 % at ff and a settling within 60 ns at ss cannot both be had. The sections are sized for the ripple at ff, which makes them 5.8 and 6.8 ns at tt, longer than the 3 to 5 ns of the architecture, and the duty loop waits 40 cycles (section 2.4).

The detector's figures at each corner and temperature end are given in the table below (``signoff sim signoff/cotbin.toml corrector`` at tt, ss and ff, schematic, 45 % input, run of section 4). The time constants come from an AC run of the ladder with the comparator attached and in reset, the ripple is the peak-to-peak of the differential output at the code nearest the crossing with the comparator clock held low, and the settling is the time after a change from code 0 to the top code until every 2 GHz period's mean stays within a quarter of one corrector step of its final value.

======  ========  =========  =========  =========  ==========  ==========  ===============  ============
Corner  Temp (C)  R1 C1      R2 C2      R1 C2      Ripple      Settling    Gain             Mean
======  ========  =========  =========  =========  ==========  ==========  ===============  ============
tt      -40       5.67 ns    6.69 ns    3.38 ns    0.0198 %    94.5 ns     8.62 mV per 1 %  vdd - 0.451 V
tt      105       6.08 ns    7.12 ns    3.59 ns    0.0157 %    99.5 ns     8.06 mV per 1 %  vdd - 0.457 V
ss      -40       7.13 ns    8.32 ns    4.21 ns    0.0122 %    117.0 ns    7.85 mV per 1 %  vdd - 0.432 V
ss      105       7.65 ns    8.87 ns    4.46 ns    0.0108 %    123.5 ns    6.41 mV per 1 %  vdd - 0.432 V
ff      -40       4.34 ns    5.18 ns    2.63 ns    0.0336 %    73.0 ns     9.28 mV per 1 %  vdd - 0.474 V
ff      105       4.65 ns    5.52 ns    2.79 ns    0.0270 %    77.5 ns     9.16 mV per 1 %  vdd - 0.482 V
======  ========  =========  =========  =========  ==========  ==========  ===============  ============

The largest ripple over all twelve points is 0.0336 % (ff, -40 C, 45 % input), against the 0.05 % of the design review. The gain is the change of the clock's mean difference per 1 % of duty between code 0 and the top code, and the mean is the clock's common mode.

2.3 Load on the clock
~~~~~~~~~~~~~~~~~~~~~

At 2 GHz the detector loads each clock net with 5.0 kohm at tt (4.2 to 5.8 kohm over the corners) and under 1 fF, because XC1 is a short at that frequency. The selector clock inputs of ``tap_retime`` present 215 fF per side at tt, which is 2.7 mS against the detector's 0.2 mS, and the two are in quadrature. A scratch run of the tree with the seven-bit corrector at code 64 and tt, with and without the detector, moved the clock's crossing by 0.55 ps, its duty by 0.006 % and its swing per side from 0.408 to 0.398 V.

2.4 Wait of the duty loop
~~~~~~~~~~~~~~~~~~~~~~~~~

The duty loop acts on the decision that the synchroniser's first stage samples W cycles of the 250 MHz clock after a code change, where W is ``SETTLE_CYCLES`` of ``dcc_loop`` less ``STAGES`` of the synchroniser and less the one register (``DECISION_REGISTERS`` of ``cal_search``) in which the search takes the synchronised decision. The comparator takes that decision on the edge one period earlier, so the detector must have settled by the wait less the 0.5 ns in which the logic's flip-flops launch the code, less one clock period. The comparator needs up to 3.5 ns of that period (row ``comparator_settle``). The bench reads the three parameters from the logic sources at every run and prints the wait and the margin of the detector's settling against it (``detector_margin_ns``), which the row ``duty_det_settle`` holds at zero or more.

With ``SETTLE_CYCLES`` of 41, two synchroniser stages and the decision register the wait is 38 cycles (152 ns), and the comparator decides at the edge before, 147.5 ns after the code reached the detector. The detector settles in 72.5 to 123.5 ns (section 2.2), so the wait covers the slowest corner with 24 ns to spare, and a calibration of 20 decisions takes 824 cycles (3.30 us). The results of section 4 were taken with the earlier 16 cycles and no synchroniser, with which the loop still met its residual at every point, because the search changes the code by at most half its range once it has left the range ends and only the first probe follows such a step.

2.5 Tracking in data mode
~~~~~~~~~~~~~~~~~~~~~~~~~

In DATA the duty loop tracks as the termination loop does, with the same wait. Once a microsecond it takes one straight and one swapped decision at its code, and it steps by one code only when two periods in a row agree, so it moves an edge by about 1 ps at most every 2 us. A step down waits 32 periods after a step up or a calibration, so that equal trip codes do not toggle the code. Tracking is frozen under override and stays off after a failed calibration. The transistor loop at ss and 55 % input finds code 90 at -40 C and 97 at 105 C, so without tracking a calibration made at one end leaves 1.2 % at the other (DR-26).

At the largest offset that the separation limit of 47 codes accepts (22.6 to 32.9 mV on the model of the analog side), the dead band spans 2.8 to 4.1 % of duty, wider than that drift, so tracking leaves the code where the calibration put it. The model then gives a residual of at most 1.253 % after the temperature has moved from one end to the other, which holds the 1.5 % row with the model's duty alone. On transistors the point at the limit leaves +1.0407 % at ss after tracking (section 5.3), and the largest residual of the mismatch samples in the same CI run (+0.3263 %, sample 6 at 55 % input, section 4.2) would add up to about 1.37 %, inside the 1.5 % row. The two were not simulated together. A narrower dead band needs a separation limit of about 10 codes together with a detector gain of about 34 mV per 1 % of duty, or a comparator offset sigma of about 1.2 mV, so that three sigma still calibrates without a flag (the logic document, section 4.4).

3 Bench
-------

3.1 Stages
~~~~~~~~~~

The corrector bench (``signoff sim signoff/cotbin.toml corrector``) takes the input duty from the row's ``duty_in`` and runs the stages below for each point. Every transistor run of a point uses the run's seed and the same netlist order, and the comparator and detector come first in every deck, so they are the same devices in every run. The bench checks this by reading the four detector capacitors, which mismatch draws, from every deck.

The stages are given in the table below.

=====  =====================================  =========================================================================
Stage  Simulated on transistors               What it gives
=====  =====================================  =========================================================================
1      bias_gen, clock_tree with the          One transient for each simulated code, each from the operating point
       corrector, tap_retime and its          at that code, and several codes to one ngspice process. Each is
       predrivers, the detector on the        measured over one 2 GHz period 2 ns after its start, the duty from
       selector clock inputs, the comparator  the crossings of ck2gp - ck2gn and one period of each side sampled
                                              every 10 ps. The bench clock has the point's duty, the lane's levels
                                              and edges and 50 ohm per side, as in the clock duty bench.
2      comparator and detector                One transient for each decision simulated near balance (section 3.2).
                                              The detector starts at the mean of the code before it, then sees
                                              this code's clock mean, while the comparator runs on the logic's
                                              250 MHz clock. The code changes 0.5 ns after a logic edge, and q is
                                              read 0.2 ns before the edge at which the synchroniser's first stage
                                              samples it after the loop's wait (section 2.4).
3      none (RTL in Icarus)                   ``cotbin_logic`` under ``corrector_tb`` brings the slice up through
                                              its registers and calibrates on the table. The termination loop
                                              answers as a comparator without offset.
4      none                                   The residual duty error, taken from stage 1 at the found code.
5      as stage 1                             The near-balance checks (section 5.1): each decision read within
                                              0.5 mV of balance, taken again on the tree, the detector and the
                                              comparator together.
6      as stages 1, 2 and 5, at the other     The tracking entries that the logic reads in DATA (section 5.2), and
       temperature end                        the tracked code's residual.
=====  =====================================  =========================================================================

Stage 1 starts with code 0, the top code and the mid code. The testbench fails on the first entry that the logic samples while it is neither simulated nor predicted, names it with the code held before it, and lists every entry it reads with that earlier code. Where the tree has not been simulated at that code, the bench simulates it, together with the codes on the search paths of the trip codes next to the trips that the model expects. Where it has, the bench simulates the decision, together with the other undecided entries on those paths. It then runs the logic again until it reads no unfilled entry and every simulated entry it read was simulated from the code that the logic held before it. Nothing that the logic reads near balance is assumed. Stage 1 runs again only for a code that it has not simulated yet.

3.2 Decisions predicted and simulated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator sees the detector's output difference ``detn - detp``, which settles at the difference of the clock's two means, ``mean_n - mean_p``, after the loop's wait. The bench keeps that input for every simulated code and predicts it at every other code from a model of the corrector. Each simulated code n bounds the input at code c by the line from code 0 to the top code, moved to pass through n, give or take a spread of 0.35 of that slope times the weight of the bits in which c and n differ (c xor n). The bit weights rather than the code distance carry the error, because a carry changes many bits at once, and a corrector whose main carry steps by 1 % of duty has its top bit about 5 % off its nominal weight. The spread also covers a local slope up to about a third away from the mean slope. The prediction at c is the intersection of the bounds that every simulated code gives.

Every newly simulated code is first compared with the bounds that the codes simulated before it give. A code outside its bounds counts as a miss (``model_misses``), and the spread then grows by half until every simulated code lies within the bounds of the others. The bench fails once the spread would pass 4.

A decision at code c in one swap state is predicted when every input within the model's bounds decides alike, with the comparator's own offset anywhere within its bounds and with a guard of 1 mV on top. The guard covers the clock's ripple at the comparator pins (0.31 mV peak to peak at most, ff and -40 C in section 2.2), the kick that a decision leaves for the next (0.2 mV at most in the comparator's scratch runs) and the detector's settling left after the wait (a quarter corrector step, 0.33 mV at most, row ``duty_det_settle``). The comparator's own offset starts bounded at 1 mV without mismatch, about ten times the cell's offset, and at five sigma, 7.75 mV, in a mismatch sample (1.55 mV, the larger sigma of the two swap states on the comparator bench). A mismatch sample then measures its offset once in each swap state on a ramp at the comparator's pins. Both detector inputs are held at the clock's mean near the crossing, and a differential ramp from -8 to +8 mV over 64 logic periods, 0.25 mV a decision, sits in series with the pins. The offset lies between the inputs on either side of the decisions' change, and the bound adds 0.5 mV to either end for the ramp's step and the kick memory. Each simulated decision then narrows that bound in its own swap state, to within the guard of the inputs on either side of its change, and a decision that leaves no offset within the bounds stops the bench. A predicted entry that is later simulated must agree with its prediction, or the bench stops. The offset point's bench offset adds to both swap states and is known exactly, so it moves the prediction and not the bound.

The logic's tables hold the simulated decisions, the predicted ones, and f for every entry that is neither. Every decision read near balance is therefore a simulated one, taken from the code held before it, and the logic's walks are taken again until they read nothing new, as in the termination bench (the termination document, section 2.3).

The previous code of a simulated entry sets only the detector's start. Where that code was predicted and not simulated, the detector starts at the means interpolated between the simulated codes either side, which differ by a few millivolts at most, and the wait settles that to a few microvolts.

3.3 Replayed decisions
~~~~~~~~~~~~~~~~~~~~~~

A simulated decision replays the tree's clock into the detector from ideal sources, because a transient of the tree for every decision and the loop's whole wait would cost about 200 CPU s a decision. The replay is a Fourier series because a sampled source put a breakpoint at every sample and made each decision cost 14 s (the design note "Cost of the corrector bench's decisions"). Its mean equals that of the samples exactly, and the detector attenuates its first harmonic by a factor of more than 3000. A decision's entry feeds the detector the mean alone and adds the ripple in series with each comparator pin: the first three harmonics of that side's replayed clock, each scaled and turned by the detector's transfer at its frequency, which the deck takes from a small-signal analysis before its first entry. Fed into the detector at the entries' 50 ps step ceiling, the harmonics had left about 1 mV of error at its output, which also moved with the comparator's clock phase (the design note "Replayed decisions biased by their step ceiling"). The runs that measure the detector's ripple and settling still feed it the whole series. Each code of stage 1 starts from its own operating point, because the eight-bit corrector recovers from a code change far more slowly than a nanosecond, which the loop's settle time covers and a stepped transient did not (the design note "Corrector codes read too early in a stepped transient"). The detector's nodes start at 0.4 V below vdd in stage 1, because its settling from the operating point pulled the clock's crossing for tens of nanoseconds (the design note "Clock duty pulled by the detector after the operating point").

The ideal sources of the decision decks and of a mismatch sample's offset ramp are given in the table below. Every other element of these decks is the comparator and the detector as drawn.

============================================  =========================================================================
Source                                        What it stands for
============================================  =========================================================================
``vdd``                                       the supply, at the corner's vdd
``vclock``, ``vclock_on``, ``bclock``         the logic's 250 MHz clock into the comparator, through 100 ohm
                                              (``rclock``), held low in the ripple run
``vswap`` or ``vswap_from``, ``vswap_to``,    the logic's swap line, which a tracking entry steps with its code
``bswap``
``vgate``                                     the code's launch, 0.5 ns after a logic edge, a 20 ps ramp from the
                                              previous code's replay to this one's
``vprevious{p,n}``, ``vmean{p,n}``            the clock's mean at the previous code and at this code, from stage 1
``vh1{p,n}`` to ``vh10{p,n}``                 the clock's harmonics, zero in an entry, on in the detector's settling
                                              and ripple runs
``bck2g{p,n}``                                the clock tree's output at ``ck2gp`` and ``ck2gn``, the sum of the above
``vacp``, ``vacn``                            0 V in series with the detector's inputs, the AC drive and the current
                                              sense of the small-signal analysis
``vr1{p,n}`` to ``vr3{p,n}``, ``brip{p,n}``   the clock's ripple that the detector passes, in series with each
                                              comparator pin, switched with ``vgate``
``boffset``                                   at the offset point only, the comparator input offset at the separation
                                              limit, turning over with the swap (section 5.3)
``vinp``, ``vinn``                            in a mismatch sample's offset ramp, the clock's mean near the crossing
                                              on both detector inputs
``vramp``, ``brampn``, ``brampp``             in that ramp, the differential ramp in series with the comparator pins
============================================  =========================================================================

The tree and check decks hold the bench's own sources only: the 2 GHz and 1 GHz bench clocks through 50 ohm per side, the bias reference current, the code lines and data levels through their source resistors, the supply, the swap line and the logic's clock, and at the offset point ``boffset``. The check decks add the switch that connects the detector (section 5.1).

3.4 Detector figures and outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's figures come from a deck of their own at the corner points, the twelve points whose rows read them: an AC run for the time constants and the load, a run from code 0 to the top code over 48 clock periods (192 ns) for the settling, and a run at the simulated code nearest the crossing with the comparator clock held low for the ripple, which is taken over the four 2 GHz periods before the synchroniser's sampling edge. A point with ``comparator_phases`` set to 8 calibrates again with the comparator clock moved by one eighth of a 2 GHz period each time, on the same tree runs and predictions, and prints the spread of the residual (``phase_shift_pct``).

The bench prints ``duty_error_pct`` (the absolute residual), ``duty_residual_pct``, ``cal_failed``, ``dcc_code``, both trip codes and their distance (``trip_distance``), the loop's wait (``wait_cycles``, ``wait_ns``), the detector's figures and its margin against the wait, the figures of stages 5 and 6, the codes and decisions it simulated (``tree_codes``, ``decisions_simulated``), the model's spread and misses, the guard and the offset bound, and its CPU seconds in all and split into the tree, the decisions, the detector runs, the checks and the logic. Stages 5 and 6 run on the calibration of the first comparator phase. A missing or garbled output of any stage, an error line of ngspice, an unsettled comparator output or an unparsed line of the testbench ends the run with an error.

4 Results
---------

4.1 Corners
~~~~~~~~~~~

The found codes, trip codes and residual duty errors at each corner and temperature end are given in the table below (``signoff run signoff/cotbin.toml`` in the CI run of commit a38ab34, schematic, eight-bit corrector, ``SETTLE_CYCLES`` of 16, each decision read at the edge ``SETTLE_CYCLES`` after the code change, before the logic had a synchroniser). The residual is the duty of ck2gp - ck2gn at the found code less 50 %, and no calibration was flagged.

======  ========  =====  ==========  ==========  ==============  =========
Corner  Temp (C)  Input  Found code  Trip codes  Residual        Flag
======  ========  =====  ==========  ==========  ==============  =========
tt      -40       45 %   172         172, 172    +0.200 %        0
tt      -40       55 %   86          86, 86      +0.073 %        0
tt      105       45 %   165         166, 165    -0.152 %        0
tt      105       55 %   92          92, 92      +0.317 %        0
ss      -40       45 %   167         167, 167    +0.152 %        0
ss      -40       55 %   90          90, 90      +0.013 %        0
ss      105       45 %   161         161, 161    -0.186 %        0
ss      105       55 %   97          97, 97      +0.549 %        0
ff      -40       45 %   176         176, 177    +0.151 %        0
ff      -40       55 %   81          82, 81      -0.077 %        0
ff      105       45 %   170         170, 170    +0.026 %        0
ff      105       55 %   90          90, 90      +0.524 %        0
======  ========  =====  ==========  ==========  ==============  =========

The largest residual is 0.549 % (ss, 105 C, 55 %), against the limit of 1.5 %. At 50 % input at tt without mismatch the phase sweep of section 4.3 found code 128 and a residual of -0.022 %. Each trip code is the first code whose decision reads 0, so with no offset the mean of the two lies up to one step above the crossing, and most residuals are positive.

With the synchroniser, the 38-cycle wait, the comparator's swap gated by its clock and the ripple added at the comparator's pins, the CI rehearsal of commit 09e9a66 (``bash .ci/run`` on a clean clone, schematic) gave the figures in the table below. No calibration was flagged. The largest residual is 0.5506 % (ss, 105 C, 55 %), and the tracked residuals of section 5.2 lie within 0.4827 %.

======  ========  =====  ==========  ==========  ==============  =========
Corner  Temp (C)  Input  Found code  Trip codes  Residual        Flag
======  ========  =====  ==========  ==========  ==============  =========
tt      -40       45 %   171         171, 172    +0.0859 %       0
tt      -40       55 %   86          86, 86      -0.0147 %       0
tt      105       45 %   164         164, 164    -0.3118 %       0
tt      105       55 %   93          93, 93      +0.4297 %       0
ss      -40       45 %   167         167, 167    +0.1253 %       0
ss      -40       55 %   90          90, 90      +0.0047 %       0
ss      105       45 %   161         161, 161    -0.1140 %       0
ss      105       55 %   97          97, 97      +0.5506 %       0
ff      -40       45 %   175         175, 175    +0.0937 %       0
ff      -40       55 %   82          82, 82      -0.0360 %       0
ff      105       45 %   167         167, 167    -0.3904 %       0
ff      105       55 %   90          90, 90      +0.4827 %       0
======  ========  =====  ==========  ==========  ==============  =========

With the decisions predicted away from balance and simulated near it (section 3.2), the ss corner at commit 62999e1 (``signoff sim signoff/cotbin.toml corrector --corner ss --samples 0 -j 2``, schematic) found the same codes at all four points, with both trip codes equal and no calibration flagged: 167 (+0.1253 %), 90 (+0.0048 %), 161 (-0.1141 %) and 97 (+0.5506 %). The rehearsal's -0.1140 % and +0.0047 % differ from these in the fourth decimal only. The tt corner at the same commit (``signoff sim signoff/cotbin.toml corrector --corner tt --samples 0 -j 2``, schematic) found 171 (+0.0869 %), 86 (-0.0147 %), 164 (-0.3118 %) and 93 (+0.4501 %), with both trip codes equal at every point and no calibration flagged. Codes 86 and 164 and their residuals match the rehearsal. At 45 % input and -40 C the rehearsal had trip codes 171 and 172 and +0.0859 %, and at 55 % input and 105 C +0.4297 % at code 93. Both points moved with the comparator cell merged since the rehearsal, whose swap gates now conduct in a window of the reset, and not with the bench: the bench before this change (commit 2bcb845, the same cells) found 171 with trips 171 and 171 at +0.0869 %, and 93 at +0.4501 %, at those two points (``signoff sim signoff/cotbin.toml corrector --corner tt --samples 0 --at duty_in=45 --at temp=-40 --at comparator_phases=1`` and the same at 55 % and 105 C, schematic). The comparator loads the clock through the detector, and in a tree deck of code 93 alone, run in ngspice's own mode, the present cell read +0.4027 % and the rehearsal's +0.3726 %. The ff corner at commit 3e0111e (``signoff sim signoff/cotbin.toml corrector --corner ff --samples 0 -j 2``, schematic) found 175 (+0.0936 %), 82 (-0.0260 %), 167 (-0.3696 %) and 90 (+0.4804 %), the rehearsal's codes, with both trip codes equal and no flag. Its residuals lie within 0.021 % of the rehearsal's, the size of the move that the comparator cell made at tt. At 45 % input and 105 C, where the residual moved most (-0.3696 % against -0.3904 %), the bench before this change on the same cells found 167 at -0.3696 % as well, and tracked to 175 at +0.0936 % as the cut bench does (``signoff sim signoff/cotbin.toml corrector --corner ff --samples 0 --at duty_in=45 --at temp=105 --at comparator_phases=1`` at commit 2bcb845, schematic, 221.5 CPU s against 108.1 s).

4.2 Mismatch
~~~~~~~~~~~~

The found codes and residual duty errors of the eight mismatch samples at tt are given in the table below (the same CI run, schematic, eight-bit corrector, 27 C). Each sample draws the same devices at every input duty, and no calibration was flagged.

======  ===============  ===============  ===============
Sample  45 % input       50 % input       55 % input
======  ===============  ===============  ===============
1       158, -0.048 %    115, -0.041 %    74, +0.078 %
2       172, -0.022 %    127, +0.451 %    81, +0.110 %
3       161, -0.030 %    128, +1.087 %    99, +0.176 %
4       156, +0.052 %    125, +0.005 %    85, +0.206 %
5       177, -0.091 %    136, -0.047 %    80, +0.101 %
6       164, -0.016 %    128, +0.469 %    93, +0.228 %
7       172, +0.339 %    138, +0.175 %    104, +0.309 %
8       151, +0.072 %    127, +0.355 %    87, +0.266 %
======  ===============  ===============  ===============

The worst sample is sample 3 at 50 % input, 1.087 % at code 128 with both trip codes at 128. There the corrector's duty steps up by more than 1 % at the carry of bit 7, so no code lies nearer 50 %, and the samples that land on that carry (2, 3, 6 and 8 at 50 %) give the largest residuals. The two trip codes of a calibration lay at most 6 codes apart (sample 2 at 50 %), far inside the separation limit of 47. Mismatch in the tree moves the code found at 50 % input from 115 to 138, about 2 % of duty either way. With the seven-bit corrector the same 24 points gave at most 0.511 %, with a step back of up to 0.78 % at its main carry (the design note "Corrector bench stopped by a carry that steps back"). The table was drawn while every device written with ``m`` had the mismatch of one device. With ``mult`` passed with ``m`` in ``dcc`` and ``comparator``, the eight samples at 45 % input give residuals of -0.094 to +0.281 % with no calibration flagged, against -0.091 to +0.161 % without ``mult`` on the present logic (``signoff sim signoff/cotbin.toml corrector --corner tt --at duty_in=45``, schematic, the design note "Mismatch of devices scaled by m"). The 50 and 55 % columns have not been run again.

With ``mult`` passed with every ``m`` in every cell, the clock tree's buffers included, the eight samples at 50 % input give the found codes and residuals in the table below, against the same command on the tree just before that change (``signoff sim signoff/cotbin.toml corrector --corner tt --samples 8 --at duty_in=50``, schematic, eight-bit corrector, 27 C, on commit ab6a9a0 and with the cells of commit 7381455, the design note "Mismatch of devices scaled by m"). No calibration was flagged, and the two trip codes lay at most 3 codes apart in both runs. The worst residual fell from 0.2678 % (sample 1) to 0.0840 % (sample 4), and the codes found now spread over 120 to 136 instead of 113 to 147. The 45 and 55 % inputs have not been run with every cell covered.

======  ===============  ========
Sample  Before           After
======  ===============  ===============
1       117, +0.2678 %   122, +0.0318 %
2       137, +0.0258 %   133, +0.0278 %
3       127, +0.1255 %   128, +0.0232 %
4       125, +0.0015 %   126, +0.0840 %
5       121, -0.0055 %   125, +0.0734 %
6       147, +0.1213 %   136, -0.0317 %
7       113, +0.0046 %   120, -0.0391 %
8       139, +0.0311 %   133, -0.0135 %
======  ===============  ===============
=======
With the decisions predicted away from balance, the eight samples at 50 % input gave the figures in the table below (``signoff sim signoff/cotbin.toml corrector --corner tt --samples 8 --at duty_in=50 -j 2`` at commit 8353e91, on the cells before ``mult`` was passed in every cell, schematic, 27 C). The comparator's own offset of each sample is measured once on a ramp at its pins (section 3.2) and given in the sense of each swap state. No calibration was flagged, and the trip codes lay at most 4 codes apart.

======  ==========  ==========  ==========  ===================  =========  ========
Sample  Found code  Trip codes  Residual    Own offset (mV)      Decisions  CPU
======  ==========  ==========  ==========  ===================  =========  ========
1       145         146, 144    +0.0605 %   +0.881, +1.619       4          35.9 s
2       124         122, 126    +0.0943 %   -2.119, -2.131       6          45.9 s
3       119         120, 118    +0.1636 %   +2.131, +2.369       4          38.2 s
4       131         132, 130    +0.1242 %   +1.131, +1.119       4          38.5 s
5       120         121, 119    -0.1362 %   +0.881, +1.369       4          37.6 s
6       132         132, 132    -0.0543 %   -0.369, +0.369       4          36.7 s
7       135         135, 136    -0.1415 %   -0.619, -0.631       4          35.1 s
8       127         126, 128    -0.0404 %   -1.619, -1.381       4          37.6 s
======  ==========  ==========  ==========  ===================  =========  ========

The largest residual is 0.1636 % (sample 3). The same samples run at commit 62999e1, before the offset was measured, with the comparator's offset bounded at 7.75 mV, found the same codes and residuals at samples 1 to 6 while simulating 9 to 14 decisions a sample in 54 to 78 CPU s. These samples differ from the column of the table above, which was drawn before ``mult`` was passed with ``m``, so the two columns cannot be compared.

The CI rehearsal of commit 749111a, with ``mult`` in every cell, the comparator's swap window and the bench that predicts its decisions away from balance, gave the found codes and residuals in the table below (``bash .ci/run``, ``signoff run signoff/cotbin.toml``, schematic, tt, 27 C, eight samples). No calibration was flagged, and the largest residual is 0.3263 % (sample 6 at 55 % input), against 0.4176 % in the CI rehearsal of commit 09e9a66, before ``mult`` was passed in every cell.

======  ==============  ==============  =============
Sample  45 % input      50 % input      55 % input
======  ==============  ==============  =============
1       175, -0.1206 %  135, -0.0139 %  95, +0.1577 %
2       167, -0.1307 %  128, +0.2182 %  88, +0.2440 %
3       162, +0.0227 %  124, +0.0798 %  86, +0.2719 %
4       169, -0.1152 %  129, +0.0133 %  89, +0.1922 %
5       161, -0.2880 %  122, -0.0843 %  84, +0.1146 %
6       169, -0.1581 %  131, +0.1152 %  92, +0.3263 %
7       168, -0.1848 %  128, -0.0891 %  89, +0.1414 %
8       166, -0.1739 %  127, +0.0725 %  88, +0.1911 %
======  ==============  ==============  =============

4.3 Comparator clock phase
~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``comparator_phases`` at 8 the bench moves the comparator's clock against the 2 GHz clock in steps of 62.5 ps. The found codes over the eight phases with the seven-bit corrector are given in the table below (``signoff sim signoff/cotbin.toml corrector --corner tt,ss,ff``, schematic, 50 % input, each corner at its own temperature). The eight-bit result follows the table.

======  ========  ===========  ========  =====
Corner  Temp (C)  Codes found  Spread    Flags
======  ========  ===========  ========  =====
tt      27        64, 65       0.205 %   0
ss      105       64           0         0
ff      -40       64 to 66     0.326 %   0
======  ========  ===========  ========  =====

The design review asks for a spread below 0.1 %, which needs the same code at every phase, and the seven-bit corrector missed it. With the eight-bit corrector the CI run of commit a38ab34 found code 128 at all eight phases at tt (residual -0.022 %, spread 0, 280.5 CPU s), so the row ``duty_phase_shift`` is met. The phase-dependent offset below is still there. It amounts to about 0.2 to 0.3 % of duty, one to two steps of the eight-bit corrector, so the result can still move by a code where a crossing falls near a code boundary. With the seven-bit corrector a scratch run with the loop at 32 settle cycles found codes 64 to 66 at tt (0.407 %). The comparator and detector, held at one code, give a mean output that moves by -1.1 to +0.8 mV with the phase, in both swap states alike (the design note "Duty loop result that moves with the comparator clock phase").

That offset came from the replay, not from the circuit. The replayed harmonics were integrated at the entries' 50 ps step ceiling, and the comparator's clock edges set the time grid, so the error at the detector's output, about 1 mV, moved with the clock phase (the design note "Replayed decisions biased by their step ceiling"). With the comparator's swap gated by its clock and the ripple added at the comparator's pins, the CI rehearsal of commit 09e9a66 found code 129 at all eight phases at tt and 50 % input (residual +0.1432 %, spread 0, 918.5 CPU s, schematic), where the same point had found codes 128 and 129 (0.1642 %) with the gated swap and the earlier replay.

With the decisions predicted away from balance, the eight-phase point of the ss run of section 4.1 (50 % input, 105 C) found code 129 at every phase, a residual of +0.2094 % and a spread of 0, in 171.2 CPU s. At tt and 27 C, the row's own point, the tt run of section 4.1 found code 129 at every phase, a residual of +0.1430 % and a spread of 0, in 149.6 CPU s, where the rehearsal of commit 09e9a66 found the same code and +0.1432 % in 918.5 CPU s.

4.4 CPU time
~~~~~~~~~~~~

With the eight-bit corrector a point took 98.6 to 162.9 CPU s, at the corners and in the mismatch samples alike, with 18 to 26 codes simulated in the tree, each from its own operating point. With the seven-bit corrector and a stepped tree transient a point took 65.6 to 128.1 CPU s, and a phase sweep of eight phases 355 to 367 CPU s. Every calibration read 20 decisions with the eight-bit corrector and 18 with the seven-bit one.

4.5 Decisions at the synchroniser's sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the decisions read where the synchroniser samples them, 14 cycles after each code change, the results at ss are given in the table below (``signoff sim signoff/cotbin.toml corrector --corner ss --samples 0``, schematic, eight-bit corrector, ``SETTLE_CYCLES`` of 16, two synchroniser stages, 20 decisions read a point). No calibration was flagged, and both trip codes were equal at every point.

========  =====  ==========  ==========  ===========  ============  ========
Temp (C)  Input  Found code  Residual    Settling     Margin        CPU
========  =====  ==========  ==========  ===========  ============  ========
-40       45 %   167         +0.152 %    117.0 ns     -65.5 ns      136.4 s
-40       55 %   90          +0.013 %    115.0 ns     -63.5 ns      139.3 s
105       45 %   160         -0.414 %    123.5 ns     -72.0 ns      173.8 s
105       55 %   97          +0.549 %    122.5 ns     -71.0 ns      155.9 s
========  =====  ==========  ==========  ===========  ============  ========

The row ``duty_det_settle`` misses at every point, by up to 72.0 ns at 105 C and 45 % input. The residual still meets its 1.5 % row. Against section 4.1, only the point at 105 C and 45 % input moved, from code 161 to 160, with every decision now read 8 ns earlier after its code change. The phase point of the same run (``comparator_phases`` of 8, 50 % input, ss, 105 C) found code 128 at all eight phases, a residual of -0.017 % and a spread of 0, in 370.7 CPU s, so ``duty_phase_shift`` holds at ss too. The tt and ff corners and the mismatch samples were not run with this read.

5 Near-balance checks and tracking over temperature
---------------------------------------------------

5.1 Near-balance checks
~~~~~~~~~~~~~~~~~~~~~~~

Every simulated decision replays the tree's clock into the detector from ideal sources (section 3.3), so the decisions that can turn on a small error are taken again on transistors. A decision is checked where the logic read it, in the calibration's table or in the tracking table at the other temperature end, and where its input lies within 0.5 mV of the input at which its swap state's decisions change. That change lies between the largest input read as 0 and the smallest read as 1 in the sense of the state, and within the bounds of the comparator's offset (section 3.2) where these are narrower, so at least the one entry next to it is always taken. The checks run at the twelve corner points and at the offset point, and the row ``duty_replay`` holds the count of checked decisions that differ from the table (``replay_differ``) at 0 over all twelve corner points. The bench prints the count of checks as ``replay_decisions`` and lists each check with its input and both decisions in the run's folder. The offset point prints its own count, which no row reads.

A check is one transient of the stage 1 circuit at the checked code, from the operating point at that code, with the comparator on the logic's clock and its swap held in the checked state. The detector's four nodes are preset at the means that stage 1 found at that code, to the microvolt. A switch of 1 ohm on each side holds the detector apart from the tree until the tree's clock has run for 2 ns, because the operating point's static clock kicked a connected detector by about 5 mV (the design note "Near-balance check kicked by the tree's operating point"). It closes at the instant of the measured period at which the first section's difference, in its periodic state, passes its mean. The comparator decides at its first edge 3.5 ns after the start, and q is read 0.2 ns before the next edge, as in stage 2. The two swap states run from their own operating points, because a swap change within the transient kicked the detector through the comparator's gate nodes (the design note "Near-balance check kicked by its own swap change"). The detector's settling from the previous code is left to the row ``duty_det_settle``.

The checks of the ss corner are given in the table below (``signoff sim signoff/cotbin.toml corrector --corner ss --samples 0 -j 2`` at commit 62999e1, schematic). Each row gives the input at the checked code, ``detn - detp`` of the tree run, and the table's and the transistor decision in each checked swap state, where a 1 in the straight state asks for a higher code and the swapped state reads the other way.

=====  ==============  ===========  =========  ====  ==========  ===========  ===========
Duty   Calibrated at   Table        Table at   Code  Input       Straight     Swapped
=====  ==============  ===========  =========  ====  ==========  ===========  ===========
45 %   -40 C           calibration  -40 C      166   +0.749 mV   1 / 1        0 / 0
45 %   -40 C           calibration  -40 C      167   -0.740 mV   0 / 0        1 / 1
45 %   -40 C           tracking     105 C      160   +0.314 mV   1 / 1        0 / 0
45 %   105 C           calibration  105 C      160   +0.314 mV   1 / 1        0 / 0
45 %   105 C           tracking     -40 C      166   +0.749 mV   1 / 1        0 / 0
45 %   105 C           tracking     -40 C      167   -0.740 mV   0 / 0        1 / 1
55 %   -40 C           calibration  -40 C      89    +1.361 mV   1 / 1        0 / 0
55 %   -40 C           calibration  -40 C      90    -0.133 mV   0 / 0        1 / 1
55 %   -40 C           tracking     105 C      96    +0.152 mV   1 / 1        0 / 0
55 %   -40 C           tracking     105 C      97    -1.301 mV   0 / 0        1 / 1
55 %   105 C           calibration  105 C      96    +0.152 mV   1 / 1        0 / 0
55 %   105 C           calibration  105 C      97    -1.301 mV   0 / 0        1 / 1
55 %   105 C           tracking     -40 C      89    +1.361 mV   1 / 1        0 / 0
55 %   105 C           tracking     -40 C      90    -0.133 mV   0 / 0        1 / 1
=====  ==============  ===========  =========  ====  ==========  ===========  ===========

All 28 checked decisions of the four ss corner points agree with the table, so the row is met at ss, and the four checked decisions of the offset point agree as well (section 5.3). At tt all 32 checked decisions of the four corner points and the 3 of the offset point agree with the table as well, among them code 171 at -40 C and 45 % input, 0.022 mV from balance (the tt run of section 4.1). At ff all 32 checked decisions of the four corner points and the 4 of the offset point agree (the ff run of section 4.1), so ``duty_replay`` is met at all twelve corner points. Code 90 at -40 C lies 0.13 mV from balance, where the CI rehearsal of commit 09e9a66 found its straight decision different with the earlier comparator and the six-decision replay check. An earlier form of the check that took both swap states in one transient also found both decisions at code 90 different, and the swap change's kick explained it (design note above). The check presets the detector at the clock's means 2 ns after each code's operating point, as the replay does, so an error of those means is common to both and is not seen by it. The design note "Replayed decisions biased by their step ceiling" measured that error at about 0.3 mV at tt, -40 C and code 86.

Before this change the check was one transient of the tree, detector and comparator that held the found code and the codes either side for the loop's whole wait, six decisions in a chain, once a corner at 55 % input and -40 C. It cost about 1 550 CPU s a point (the design note "Replay check cut off by the bench time-out"), and in the CI rehearsal of commit 09e9a66 it found 0 of 6 decisions different at tt and ff and 1 of 6 at ss (code 90, straight).

5.2 Tracking over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After a calibration at either end of the temperature range, stage 6 simulates the tree and the detector at the other end (-40 C for 105 C, 105 C for -40 C) and lets the logic track in DATA on their decisions. A tracking period reads a straight decision at a code held for at least a period, and then a swapped decision after the swap alone has changed, so each tracking entry is replayed from its own code already settled, with the swap stepping from 0 to 1 at the change for the swapped one. ``corrector_tb`` loads this table (``+track=``) as soon as the sequencer reaches DATA, lists every tracking read with the cycles for which its code had been held, and stops on an entry that is neither simulated nor predicted, as it does in calibration. The bench checks that every tracking read came at least two waits after its code changed. The model at the other temperature starts from the calibrated code alone and takes its slope and spread from the calibration, and the comparator's offset starts from its own bound again. The bench plans the codes that the walk from the calibrated code towards the crossing estimated at the other temperature must pass, and one code past them.

The testbench tracks for up to 545 us, which covers the whole code range at two periods a step after the rest, and stops earlier once the code can no longer move. That is the case when the code has stood for the rest and three periods more, or when a step up follows a step down, after which the loop only repeats its visit to the code below every 35 us or so (DR-36). The tracked code is the one held at that point, and its residual is taken from the tree at the other temperature.

The results at ss are given in the table below (the run of section 5.1). The bench prints them as ``temp_tracked_c``, ``dcc_code_tracked``, ``duty_tracked_residual_pct`` and ``duty_tracked_error_pct``, and the row ``duty_tracked_error`` holds the last at 1.5 % or less.

=====  =============  ==========  ==========  ============  ==========  =====  ======  =====  ==========  =========
Duty   Calibrated at  Found code  Tracked to  Tracked code  Residual    Steps  Time    Reads  Tree codes  Decisions
=====  =============  ==========  ==========  ============  ==========  =====  ======  =====  ==========  =========
45 %   -40 C          167         105 C       161           -0.1141 %   8      47 us   92     4           4
45 %   105 C          161         -40 C       167           +0.1253 %   8      47 us   92     5           4
55 %   -40 C          90          105 C       97            +0.5506 %   9      49 us   96     4           6
55 %   105 C          97          -40 C       90            +0.0048 %   9      49 us   96     8           6
=====  =============  ==========  ==========  ============  ==========  =====  ======  =====  ==========  =========

Each point reaches the code that a calibration at the other temperature finds, so tracking removes the drift of DR-26 at ss.

5.3 Offset at the separation limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A point with ``comparator_offset`` set to 1 puts on the comparator the largest input offset that the loop's separation limit accepts (DR-35). The swapped search trips at the first code whose input falls below the offset, and the straight search at the first code whose input falls to minus the offset, so the trip codes lie ``SEPARATION_LIMIT`` of ``dcc_loop`` (47 codes) apart for every offset within a range that the inputs at four codes give. The bench first places the crossing of zero input between two simulated codes, then tries the spans of 47 codes centred on it and one code either side, simulates the two codes at each end of each, and takes the middle of the widest range of offsets, which leaves the most room for the comparator's own offset. The offset is a B source on the comparator's positive input pin whose sign turns over with the swap line, because the comparator swaps its pins ahead of its pair, and a fixed source there would act as an error of the detector (the design note "Offset source swapped with the signal"). It is on in every decision and in the checks, and the tree runs without it. The bench prints the offset as ``comparator_offset_mv``, the span and the range's width, both trip codes and their distance (``trip_distance``), and the row ``duty_tracked_error_offset`` holds the tracked residual of the point at ss, 55 % input, calibrated at 105 C and tracked to -40 C, at 1.5 % or less.

The figures of that point are given in the table below (the run of section 5.1).

================================  ==================================
Figure                            Value
================================  ==================================
Crossing of zero input            code 96.1
Span                              codes 73 to 120, 47 codes
Range of offsets for that span    1.209 mV wide
Offset                            39.973 mV
Trip codes                        73 and 120, 47 apart, no flag
Found code, residual at 105 C     96, +0.3559 %
Tracking at -40 C                 no step in 35 us, 68 decisions read
Tracked code, residual at -40 C   96, +1.0407 %
Near-balance checks               0 of 4 decisions differ
================================  ==================================

The tracked residual meets the 1.5 % row. The dead band of about 23 codes either side of the crossing is far wider than the 7 codes that the crossing moves between 105 C and -40 C, so tracking leaves the calibrated code in place, as the model showed (section 2.5). Before this change the span was centred on the first estimate of the crossing, 5 codes below it, and the offset of 34.93 mV put the trip codes 40 apart, with found code 97 and a tracked residual of +1.2156 %. The found code is the mean of the two trip codes rounded down, so with trips 47 apart around code 96.1 it is 96, and the residual at -40 C is smaller than at code 97. The largest mismatch residual of the same CI run (section 4.2, sample 6 at 55 % input, +0.3263 %) added to it would give about 1.37 %, although no run puts the offset and that sample together.

5.4 CPU time
~~~~~~~~~~~~

The bench's CPU time is printed as ``cpu_seconds`` and split into the tree runs (``cpu_tree_seconds``), the replayed decisions with a mismatch sample's offset ramp (``cpu_decisions_seconds``), the detector's runs (``cpu_detector_seconds``), the near-balance checks (``cpu_checks_seconds``) and the logic (``cpu_logic_seconds``). The figures of the ss and tt corners at commit 62999e1, of the ff corner at commit 3e0111e and of the mismatch samples at commit 8353e91 are given in the table below (the runs of sections 4.1, 4.2 and 5.1, schematic, on a machine shared with other runs at a load of about 11 on 8 cores). Tracking's part is included in each column.

Each point's codes and decisions are given as calibration plus tracking, and the detector's runs took 3.2 to 4.5 s at each corner point and are included in the total, as is a sample's offset ramp in its replayed decisions.

==========================  ==========  =========  ==========  ========  ======  =====  ======
Point                       Tree codes  Decisions  Tree        Replayed  Checks  Logic  Total
==========================  ==========  =========  ==========  ========  ======  =====  ======
ss, 45 %, -40 C             9 + 4       4 + 4      32.0 s      19.1 s    28.7 s  2.7 s  86.7 s
ss, 45 %, 105 C             7 + 5       6 + 4      30.1 s      25.2 s    28.7 s  3.3 s  91.3 s
ss, 55 %, -40 C             9 + 4       6 + 6      30.9 s      29.5 s    39.3 s  3.7 s  106.7 s
ss, 55 %, 105 C             8 + 8       6 + 6      38.8 s      30.8 s    38.0 s  8.7 s  121.0 s
ss, offset point            14 + 1      5 + 0      46.0 s      14.9 s    28.9 s  2.8 s  92.8 s
ss, 50 %, 105 C, 8 phases   6 + 2       48 + 4     19.8 s      143.3 s   none    7.3 s  171.2 s
tt, 45 %, -40 C             10 + 6      6 + 6      44.2 s      31.8 s    38.3 s  7.2 s  125.7 s
tt, 45 %, 105 C             7 + 5       4 + 4      31.7 s      22.7 s    37.6 s  4.6 s  100.6 s
tt, 55 %, -40 C             10 + 7      6 + 4      44.5 s      29.1 s    46.4 s  5.1 s  128.7 s
tt, 55 %, 105 C             7 + 5       4 + 6      36.0 s      30.1 s    47.0 s  8.6 s  125.8 s
tt, offset point            17 + 1      5 + 0      50.9 s      13.1 s    17.3 s  2.9 s  84.3 s
tt, 50 %, 27 C, 8 phases    6           48         18.6 s      127.9 s   none    2.6 s  149.6 s
ff, 45 %, -40 C             10 + 5      6 + 6      35.6 s      30.6 s    35.4 s  6.7 s  112.3 s
ff, 45 %, 105 C             9 + 9       6 + 4      40.2 s      25.2 s    35.1 s  4.0 s  108.1 s
ff, 55 %, -40 C             11 + 4      6 + 4      35.4 s      25.9 s    34.1 s  4.8 s  105.7 s
ff, 55 %, 105 C             9 + 8       4 + 6      37.2 s      27.6 s    35.1 s  7.0 s  111.2 s
ff, offset point            17 + 1      4 + 0      40.8 s      8.3 s     16.9 s  1.9 s  68.0 s
ff, 50 %, -40 C, 8 phases   6 + 2       48 + 4     21.4 s      154.6 s   none    5.5 s  182.1 s
tt, 50 %, 27 C, samples     7 to 10     4 to 6     17 to 23 s  17 to 23  none    1 s    35.1 to 45.9 s
==========================  ==========  =========  ==========  ========  ======  =====  ======

Before this change the same bench at commit ab6a9a0 took 208.1 CPU s at tt, 45 % input and 105 C with 23 tree codes, 203.8 s at the offset point of that run and 825.3 s for eight comparator phases at that point (``signoff sim signoff/cotbin.toml corrector --corner tt --samples 0 --at duty_in=45 --at temp=105``, on this machine). With the present comparator cell (commit 2bcb845) the same bench took 208.6 s at tt, 45 % input and -40 C (20 tree codes) and 220.1 s at 55 % input and 105 C (23 tree codes), where the cut bench takes 125.7 and 125.8 s with the same codes and residuals (section 4.1). The CI rehearsal of commit 09e9a66 spent 20447 CPU s on the corrector over its 38 points, of which the three replay checks took about 1 550 s each and the eight-phase point 918.5 s.

The sum over the points of a sign-off run follows from the table: the twelve corner points take 1 324 s, the offset point at ss 93 s, the eight-phase point at tt 150 s, and 24 mismatch samples at the 38 s of those at 50 % input 917 s, about 2 480 CPU s in all. That is 2.5 L at the 990 s that L takes on this machine unloaded, the whole of the corrector's 2.5 L in the CPU budget of the architecture plan (section 7), with no margin left. The mismatch samples at 45 and 55 % input were not run with the present bench, so their share is taken from the samples at 50 %. The heavy load of the machine adds to every figure, so an unloaded run is expected to take less, but that was not measured. The checks and the tree runs take about two thirds of a corner point, and the replayed decisions about five sixths of the eight-phase point.
