Mismatch of devices scaled by m
===============================

1 Failure
---------

Every device written with ``m`` in the corrector, the comparator and the termination replica drew the mismatch of a single device. Bit 7 of the corrector (``m=128``) got 3.4 mV of threshold sigma where 0.3 mV is due (DR-27), the comparator's input pair and latch (``m=2``) drew twice the variance that is due, and the replica's mirror outputs (``m=5`` and ``m=6``) differed by 0.48 % sigma instead of 0.20 % (scratch op deck of 64 mirrors at tt). The error is pessimistic, so no row passed falsely, but the comparator's offset sigma and the corrector's mismatch samples rested on it.

The first fix covered those three cells only. ``bias_gen``, ``cml_clkbuf``, ``cml_latch``, ``cml_mux2``, ``cmos2cml``, ``predriver`` and ``tx_driver`` still passed ``m`` without ``mult`` (DR-39). Seven clock buffers sit inside the duty loop, so their pairs (``m=8``) drew 2.8 times and their loads (``m=10``) 3.2 times the sigma that is due, and the corrector's mismatch samples rested on them. The ``mult`` bench tests one device of its own, so it could not see a cell without ``mult``.

2 Cause
-------

The kit's device subcircuits divide their mismatch draw by the square root of ``l w mult`` (``res_high_po`` by that of ``w l mult`` for the body and ``w mult`` for the heads, ``cap_mim_m3_1`` by that of ``w l mult``), and ``mult`` defaults to 1. An instance ``m`` multiplies the device inside the subcircuit, but it reaches only the current, never the mismatch term. The inner device takes no ``m`` from ``mult``, so ``mult`` changes the mismatch alone.

3 Fix
-----

Wherever ``m`` stands for parallel devices, ``mult`` is passed with the same value, resistors included. The first fix did so in ``dcc``, ``comparator`` and ``term_replica``. Every other cell under ``circuits`` now does too, with the instances given in the table below. No size and no ``m`` was changed.

==========  =======================================================  ==================
Cell        Instances given ``mult``                                 ``m`` and ``mult``
==========  =======================================================  ==================
bias_gen    XR1, XM12                                                4
bias_gen    XM11                                                     15
cml_clkbuf  XRC                                                      20
cml_clkbuf  XRLP, XRLN, XM3                                          10
cml_clkbuf  XM1, XM2                                                 8
cml_latch   XRLP, XRLN, XM1 to XM7                                   6
cml_mux2    XRLP, XRLN, XM1 to XM7                                   10
cmos2cml    XM14, XR1, XR2                                           2
predriver   XR1P, XR1N, XM1A, XM1B                                   ``{size}``
predriver   XT1                                                      ``{8*size}``
predriver   XR2P, XR2N, XM2A, XM2B                                   ``{2*size}``
predriver   XT2                                                      ``{16*size}``
tx_driver   tail units XTpre1 to 4, XTmain1 to 4, XTpost1 to 4       2, 4, 8, 16
tx_driver   gate capacitors XCpre1 to 4, XCmain1 to 4, XCpost1 to 4  2, 4, 8, 16
dcc         XC0, XCF, XS0N, XS0P, XSF, XSFD                          1
duty_det    XR1P, XR1N, XR2P, XR2N                                   1
==========  =======================================================  ==================

Every ``m`` in the cells is a count of parallel devices. The predriver's counts are expressions of its ``size`` parameter, and ``mult`` carries the same expression. The driver's gate capacitors are nfets with source and drain at ``vss``, counted by ``m`` like the tail units they hold, and they take ``mult`` as well. The instances written with ``m=1`` in ``dcc`` and ``duty_det`` take ``mult=1``, the kit's default, so they draw as before and the rule below holds without exceptions. No instance of a project cell carries ``m`` in ``circuits`` or its levels, because an instance ``m`` replaces the counts inside the cell (the design note "Instance multiplier dropped the inner device counts").

With mismatch off, an nfet with ``m=4 mult=4`` carries exactly the current of ``m=4`` alone and of four single devices at tt, and the same holds for ``res_high_po`` and for the AC current of ``cap_mim_m3_1`` (scratch op and AC deck). The comparator's nominal figures at both temperature ends did not move, nor did the corrector's nominal points at 45 % input.

The same holds for the second pass. A scratch operating-point deck at tt without mismatch, holding ``bias_gen``, ``cml_clkbuf``, ``cml_latch``, ``cml_mux2``, ``cmos2cml``, ``predriver`` (size 2), ``tx_driver`` (pre and post taps on, main off, 15 legs on), ``duty_det`` and ``dcc`` (code 170), gave the same 1380 node voltages and branch currents to twelve digits with the cells before and after, the supply current (32.859 mA) included.

The netlist test ``test_netlists`` reads every ``.spice`` file under ``circuits`` and its levels, joins continuation lines, drops comments and reads parameter names in either case. It fails on any instance whose ``m`` and ``mult`` differ (one without the other, or unequal values once braces, spaces and number formats are set aside), and on any ``m`` on an instance of a project cell. A line it cannot read (a continuation with nothing before it, an open brace, a parameter given twice or without a value, a word after the parameters, or an element kind that takes no ``m``) fails the test rather than being skipped. Its known answers are a small netlist of the project's own, with ``m=4`` alone, ``M=4`` with ``mult=2`` on a continuation line, ``mult=2`` alone, ``m=2`` with ``MULT=2`` on a continuation line and an ``m=8`` inside a comment, of which exactly the first three are flagged, and a garbled netlist (``m=`` without a value) that must be refused. On the cells before the second pass it flags 74 instances in nine cells, and it flags none after. ``signoff`` does not check ``mult``.

The ``mult`` bench holds 16 pairs of one ``m=4`` device and four singles in each run, the corrector's current cell (w=0.5 l=2 at about 0.6 uA a device). The results are given in the table below (``signoff sim signoff/cotbin.toml mult``, tt, 16 samples of 16 pairs, kit devices). The run without ``mult`` is a scratch copy of the bench with ``mult`` taken off its ``m=4`` device.

=====================  =======================  ===========================
Bench device           Mean sigma ratio         Row ``mult_sigma_ratio``
=====================  =======================  ===========================
``m=4``                2.084                    missed (0.8 to 1.25)
``m=4 mult=4``         1.043                    met
=====================  =======================  ===========================

The comparator's figures are given in the table below (``signoff sim signoff/cotbin.toml comparator --corner tt``, schematic, 16 samples).

=====================================  ==============  ==============
Offset sigma                           Without mult    With mult
=====================================  ==============  ==============
straight inputs                        1.580 mV        1.196 mV
swapped inputs                         2.03 mV         1.65 mV
half the sum of both                   0.483 mV        0.479 mV
=====================================  ==============  ==============

The corrector's mismatch samples at 45 % input are given in the table below as the found code and the residual duty error (``signoff sim signoff/cotbin.toml corrector --corner tt --at duty_in=45``, schematic, eight samples). No calibration was flagged in either run, and the two trip codes lay at most 5 codes apart before and 4 after. The residual is not smaller in every sample. It depends mostly on where the crossing falls between two codes, and the codes found moved by up to 9 codes.

======  ==================  ==================
Sample  Without mult        With mult
======  ==================  ==================
1       159, +0.091 %       160, -0.090 %
2       172, -0.022 %       167, +0.032 %
3       161, -0.030 %       170, +0.055 %
4       156, +0.053 %       162, +0.144 %
5       177, -0.091 %       168, -0.026 %
6       164, -0.016 %       173, -0.094 %
7       171, +0.161 %       178, +0.281 %
8       151, +0.072 %       160, +0.007 %
======  ==================  ==================

The mismatch rows with every cell covered are given in the table below. Before is the same command on commit ab6a9a0, the tree just before the second pass, and after is the same command with the cells of commit 7381455 (schematic, tt, 27 C, eight samples, no data pattern). The ``mult`` and ``comparator`` benches contain no changed cell, so their rows are given only to show that they stand, and their before figures are those of the CI rehearsal of commit 09e9a66.

================================  ======================  ======================  =====================================================================================
Row                               Before                  After                   Run
================================  ======================  ======================  =====================================================================================
``termination_p_mismatch``        49.237 ohm, sample 3    49.237 ohm, sample 3    ``signoff sim signoff/cotbin.toml termination --corner tt --samples 8``
``termination_n_mismatch``        49.323 ohm, sample 3    49.323 ohm, sample 3    the same
``termination_cal_ok_mismatch``   0 flags                 0 flags                 the same
``duty_error_mismatch``           0.2678 %, sample 1      0.0840 %, sample 4      ``signoff sim signoff/cotbin.toml corrector --corner tt --samples 8 --at duty_in=50``
``duty_cal_ok_mismatch``          0 flags                 0 flags                 the same
``mult_sigma_ratio``              1.0435                  1.0435                  ``signoff sim signoff/cotbin.toml mult --corner tt``, 16 samples
``comparator_offset_sigma``       1.4563 mV               1.4563 mV               ``signoff sim signoff/cotbin.toml comparator --corner tt``, 16 samples
================================  ======================  ======================  =====================================================================================

The termination bench's figures did not move in any sample. Every figure it prints for the eight samples, CPU time aside, is the same before and after, because its only changed cell is ``tx_driver``, whose tail units are off in the pad deck and whose load legs carry no ``m``, while the replica and the comparator already carried ``mult``. The pad resistances at the found code are given in the table below, the same in both runs. Every sample found code 16, with both trip codes at 16.

======  ================  ================
Sample  Positive side     Negative side
======  ================  ================
1       49.425 ohm        49.549 ohm
2       49.338 ohm        49.542 ohm
3       49.237 ohm        49.323 ohm
4       49.455 ohm        49.537 ohm
5       49.447 ohm        49.416 ohm
6       49.548 ohm        49.451 ohm
7       49.489 ohm        49.439 ohm
8       49.552 ohm        49.439 ohm
======  ================  ================

The corrector's samples at 50 % input are given in the table below as the found code and the residual duty error, with the column of the CI run of commit a38ab34 (the document on duty-cycle calibration, section 4.2), which was drawn before the synchroniser, the gated comparator and the first pass. No calibration was flagged in any of the three runs. Every figure that the same two runs print for the nominal points at both temperature ends, the eight comparator phases and the offset case is the same before and after, CPU time aside (code 129 with +0.1274 % at -40 C and +0.164 % at 105 C). The codes found spread over 113 to 147 before and 120 to 136 after, a sigma of 11.8 and 5.7 codes, so the spread is about halved. The two trip codes lay at most 3 codes apart in both runs.

======  ==================  ==================  ==================
Sample  CI run of a38ab34   Before              After
======  ==================  ==================  ==================
1       115, -0.041 %       117, +0.2678 %      122, +0.0318 %
2       127, +0.451 %       137, +0.0258 %      133, +0.0278 %
3       128, +1.087 %       127, +0.1255 %      128, +0.0232 %
4       125, +0.005 %       125, +0.0015 %      126, +0.0840 %
5       136, -0.047 %       121, -0.0055 %      125, +0.0734 %
6       128, +0.469 %       147, +0.1213 %      136, -0.0317 %
7       138, +0.175 %       113, +0.0046 %      120, -0.0391 %
8       127, +0.355 %       139, +0.0311 %      133, -0.0135 %
======  ==================  ==================  ==================

The residual is not smaller in every sample (samples 4 and 5 rose), since it depends mostly on where the crossing falls between two codes. The worst fell from 0.2678 % to 0.0840 %. The residuals of 0.45 to 1.09 % in the column of commit a38ab34 lay at the carry of bit 7, and none of that size is left on the tree before the second pass, which already holds the first pass, the synchroniser and the gated comparator. The 45 and 55 % inputs were not run with the second pass.
