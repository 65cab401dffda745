Mismatch of devices scaled by m
===============================

1 Failure
---------

Every device written with ``m`` in the corrector, the comparator and the termination replica drew the mismatch of a single device. Bit 7 of the corrector (``m=128``) got 3.4 mV of threshold sigma where 0.3 mV is due (DR-27), the comparator's input pair and latch (``m=2``) drew twice the variance that is due, and the replica's mirror outputs (``m=5`` and ``m=6``) differed by 0.48 % sigma instead of 0.20 % (scratch op deck of 64 mirrors at tt). The error is pessimistic, so no row passed falsely, but the comparator's offset sigma and the corrector's mismatch samples rested on it.

2 Cause
-------

The kit's device subcircuits divide their mismatch draw by the square root of ``l w mult`` (``res_high_po`` by that of ``w l mult`` for the body and ``w mult`` for the heads, ``cap_mim_m3_1`` by that of ``w l mult``), and ``mult`` defaults to 1. An instance ``m`` multiplies the device inside the subcircuit, but it reaches only the current, never the mismatch term. The inner device takes no ``m`` from ``mult``, so ``mult`` changes the mismatch alone.

3 Fix
-----

Wherever ``m`` stands for parallel devices in ``dcc``, ``comparator`` and ``term_replica``, ``mult`` is passed with the same value, resistors included. No instance there has an ``m`` that is not a parallel count. ``duty_det`` has only ``m=1`` resistors and unscaled MIM capacitors, so it is unchanged.

With mismatch off, an nfet with ``m=4 mult=4`` carries exactly the current of ``m=4`` alone and of four single devices at tt, and the same holds for ``res_high_po`` and for the AC current of ``cap_mim_m3_1`` (scratch op and AC deck). The comparator's nominal figures at both temperature ends did not move, nor did the corrector's nominal points at 45 % input.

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
