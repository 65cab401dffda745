CML tail out of saturation on the interface unit
================================================

1 Failure
---------

The CML tail unit of the interface is ``sky130_fd_pr__nfet_01v8`` w=1 l=0.5 at 100 uA. In the kit this device needs a gate voltage of 1.39 V at tt and 1.58 V at ss and 105 C to carry 100 uA, and its saturation voltage (BSIM ``vdsat``) is 0.47 V at the operating point at tt. With the clock high level at vdd - 0.4 V, the tail node of a latch sat near 0.3 V at tt, and at ss and 105 C the bias loop ran out of range with the replica swing at 0.345 V against its 0.38 V target. At vdd - 0.5 V the loop needed a gate voltage above the supply at that corner.

2 Cause
-------

The stack is data pair, clock pair and tail. With the data input high at vdd, the common source of the data pair settles about 1.0 V below vdd, because the body effect raises the threshold of the data device. The clock pair needs about 0.9 V of gate-source voltage at 2 um per unit, so a clock high level of vdd - 0.5 V leaves the tail with 0.3 V to 0.4 V. The unit device is narrow, so it runs at an overdrive near 0.8 V and its saturation voltage is larger than the room left for it.

3 Fix
-----

The clock class was raised to about vdd - 0.2 V high and vdd - 0.6 V low, with the same 0.4 V swing, and the level-shift resistor of every clock buffer and of the corrector was set for that. The clock pairs now work as switches in triode. The on side still turns fully on and the off side stays at least 0.4 V below it. The replica in ``bias_gen`` copies the whole stack of one unit (load, data device, clock device at the clock high level, unit tail), so the loop sets the tail current with the tail at the same drain voltage as in the cells.

The table below gives the result in the CML block bench (``signoff sim signoff/cotbin.toml cml``, schematic, 16 bits). Headroom is the lowest tail drain voltage over the run minus ``vdsat`` of a unit at the same gate voltage.

=============  =============  ===============  ================  ==================
Corner         vbn_cml (V)    Unit current     Headroom (V)      Settled swing (V)
=============  =============  ===============  ================  ==================
tt             1.420          99.5 uA          -0.051            0.393
ss, 105 C      1.557          79.3 uA          -0.246            0.348
ss, -40 C      1.340          85.4 uA          -0.041            0.375
ff, -40 C      1.359          125.0 uA         +0.107            0.421
=============  =============  ===============  ================  ==================

The cells work at every corner, but the tail is still in its knee except at ff. The bias loop output also sits only 0.15 V below vdd at ss and 105 C, where its loop gain falls to 18 dB. The remaining fix needs a change of the interface: a unit of ``sky130_fd_pr__nfet_01v8`` w=4 l=0.5 at 100 uA. The same bench with every tail and the replica changed to that unit (scratch run, schematic, 16 bits) gave the figures below.

=============  =============  ===============  ================  ==================
Corner         vbn_cml (V)    Unit current     Headroom (V)      Settled swing (V)
=============  =============  ===============  ================  ==================
tt             0.954          102.6 uA         +0.164            0.400
ss, 105 C      0.946          84.8 uA          +0.061            0.366
ss, -40 C      0.956          88.1 uA          +0.122            0.382
ff, -40 C      0.963          126.1 uA         +0.269            0.424
=============  =============  ===============  ================  ==================

The interface was then revised, and every tail on ``vbn_cml`` (the CML cells, ``cmos2cml``, ``predriver`` and the replica) now uses the w=4 unit. The committed cells give a headroom of +0.169 V at tt, +0.072 V at ss and 105 C and +0.269 V at ff (``signoff sim signoff/cotbin.toml cml``, schematic, 16 bits).

4 Clock crossing at the crossed corners
---------------------------------------

After the swing reference rose to a quarter of vdd, the headroom row swept over temperature at the crossed corners read -0.016 V at ss, 1.80 V, 105 C and low resistors (``signoff sim corners/crossed.toml cml --corner ss_rc_low -j 2``, schematic, 16 bits). The unit carries 127 uA there. The lowest tail voltage of every run falls at the clock crossing, where each clock device carries half the tail from a gate at the crossing level, and the tail node dips about 0.08 V below its level in either phase. The selector has the same stack and read -0.015 V at that point.

A wider clock pair needs less gate-source voltage at half the tail, but it also loads the clock buffer. In the block bench one buffer of eight units drives four latches and a selector (68 um of clock gate per side at 2 um per unit). With 3 um pairs the buffer output no longer settled in the 250 ps half period at ss. The clock low level at the latch rose from 1.078 V to 1.110 V at ss, 1.71 V and 105 C, so the track-side clock device conducted more in hold and the settled swing fell to 0.389 V.

Each variant below was run on the CML deck at the operating points of the row (scratch runs, schematic, 16 bits). The clock pair width applies to the latch, the selector and the replica in ``bias_gen`` unless the line says otherwise.

==============================================  =========  =============  =============  ==========================
Variant                                         Swing ss,  Headroom ss,   Headroom ss,   Result
                                                1.71 V,    1.80 V, 105    1.71 V,
                                                105 C (V)  C, low R (V)   105 C (V)
==============================================  =========  =============  =============  ==========================
2 um, buffer of eight units (as built)          0.406      -0.016         +0.012         headroom missed
3 um in the latch only, replica and selector 2  0.403      +0.026         +0.051         selector at -0.018 V
2.5 um, buffer of eight units                   0.399      +0.017         +0.040         swing missed
3 um, buffer of eight units                     0.389      +0.040         +0.060         swing missed
4 um, buffer of eight units                     0.371      +0.073         +0.089         swing missed
2 um low-threshold device, buffer of eight      0.404      +0.089         +0.109         swing 0.393 V at ff,
                                                                                         1.71 V, 105 C, low R
2.5 um, buffer of ten units                     0.416      +0.017         +0.039         met
3 um, buffer of ten units, input 10 units       0.410      +0.040         +0.059         met
3 um, buffer of ten units, input 16 um          0.409      +0.045         +0.062         met, kept
3 um, buffer of twelve units                    0.421      +0.041         +0.059         met
==============================================  =========  =============  =============  ==========================

The low-threshold pair gave the most room without extra load, but it leaks in hold at ff and 105 C and took the crossed ff_hot_low point below the 0.4 V of the swing row. Of the met variants, 3 um with ten buffer units leaves 9 mV of swing and 45 mV of headroom at the two limiting points for 25 % more buffer current.

The clock pairs of ``cml_latch`` and ``cml_mux2`` are now 3 um per unit, and the replica clock device in ``bias_gen`` is 3 um as well, so the replica is still one unit stack of the cells. ``cml_clkbuf`` has ten units with its level-shift resistor and loads scaled to match, so its output levels are unchanged. Its input pair stays at 16 um per side, so the corrector and the buffers before it see the same load as before. The buffer tail has no data device above it and keeps +0.062 V of headroom at ss, 1.80 V, 105 C and low resistors with the narrower input. The slice has nine clock buffers, which add 18 units, about 2.0 mA at tt.

The committed cells give the figures below (``signoff sim signoff/cotbin.toml cml --corner tt``, ``ss`` and ``ff``, and ``signoff sim corners/crossed.toml cml --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high``, schematic, 16 bits). Every point is at 105 C, where the headroom of each corner is lowest.

=====================================  ==============  ==============  ==============  ==============  =============
Point                                  Swing before    Swing after     Headroom        Headroom        Clock to
                                       (V)             (V)             before (V)      after (V)       output (ps)
=====================================  ==============  ==============  ==============  ==============  =============
tt, 1.80 V, 105 C                      0.436           0.438           +0.068          +0.117          57.9
ss, 1.71 V, 105 C                      0.406           0.409           +0.012          +0.062          66.2
ff, 1.89 V, 105 C                      0.463           0.465           +0.116          +0.167          49.5
ss, 1.80 V, 105 C, low resistors       0.417           0.422           -0.016          +0.045          51.7
ff, 1.71 V, 105 C, low resistors       0.412           0.414           +0.020          +0.071          50.7
ff, 1.80 V, 105 C, high resistors      0.448           0.448           +0.128          +0.174          63.3
=====================================  ==============  ==============  ==============  ==============  =============

The wider clock pairs and the stronger buffers change the clock load of every latch and selector in the slice, so the lane was run at ss on the cells before and after the change (``signoff sim signoff/cotbin.toml lane --corner ss --samples 0 -j 1``, schematic, 127 bits compared). The run before reproduced the last full CI run at ss. The figures are listed below.

==========================  ==============  ==============  ===============
Row                         Before          After           Limit
==========================  ==============  ==============  ===============
``lane_errors``             0               0               at most 0
``eye_upper_height``        70.51 mV        63.79 mV        at least 30 mV
``eye_lower_height``        84.26 mV        79.48 mV        at least 30 mV
``eye_upper_width``         0.4821 UI       0.4929 UI       at least 0.35
``eye_lower_width``         0.3855 UI       0.3827 UI       at least 0.35
``energy``                  28.447 pJ/bit   28.891 pJ/bit   at most 44
``eye_window_drift``        2.38 %          1.93 %          at most 5 %
==========================  ==============  ==============  ===============

Every row stays met, but the eye heights fall by 6.7 mV and 4.8 mV. The duty search ended at corrector code 128 in place of 129 (block duty 49.994 % against 50.215 %), the model chose pre code 25 in place of 26, and the model's own eye on the lane sequence fell by a similar amount (76.10 mV to 68.91 mV upper, 84.02 mV to 77.28 mV lower). The share of each of these in the loss was not separated.

The other benches that hold these cells were run once at ss after the change (``signoff sim signoff/cotbin.toml``, schematic). Every row of these benches is met, and their figures are listed below.

==========================================  ==================================================
Bench and run                               Figures at ss
==========================================  ==================================================
``taps`` (60 bits)                          tap order 0 errors, 1.00008 UI and 0.99604 UI
``cmos`` (224 bits)                         0 bits out of order
``dcc`` (two periods averaged)              27.76 % at code 0, 71.89 % at code 255,
                                            largest step 0.192 %
``corrector`` (one comparator phase)        largest duty error 0.583 % (55 % input, 105 C),
                                            ripple at most 0.0126 %
==========================================  ==================================================

The corrector was run with ``--samples 0 --at comparator_phases=1``. Its phase-shift row was not measured in that run, because its 50 % point needs the comparator phase sweep that the option leaves out. The driver and budget benches were not run after the change.
