Tail ground strap lowers the driver's tail currents
===================================================

1 Failure
---------

With 0.3 ohm in series with each of the driver's supply pins, the tail currents fell at ss and the pad low level at full scale rose instead of falling. The figures are given in the table below, from the driver bench deck at ss (schematic, 13 bits, post code 31 transient and operating points, codes 26/26/31 with termination code 24 at 105 C and 26/27/31 with code 21 at -40 C). The tail currents are those of the state where every pair pulls one pad.

======  =======  ============  ============  ============  ============  =========
Temp    Straps   Pre tail      Main tail     Post tail     Pad low       Floor
(C)     (ohm)    (mA)          (mA)          (mA)          (V)           (dB)
======  =======  ============  ============  ============  ============  =========
105     0        11.095        5.318         8.099         0.6527        0.00733
105     0.3      10.857        5.204         7.933         0.6641        0.00751
-40     0        11.124        5.529         8.157         0.6053        -0.00099
-40     0.3      10.791        5.363         7.917         0.6438        -0.00099
======  =======  ============  ============  ============  ============  =========

2 Cause
-------

``vbn_drv`` reaches the driver as a voltage referred to the slice's ground, and the driver's local reference unit (``XB1``) has its source on the driver's own ``vss``. The tail strap carries about 24 mA at the operating codes and lifts that pin by about 7.2 mV, which comes off the reference unit's gate voltage and so off every tail, by 2 to 3 %. The load strap lowers the pads by the same few millivolts, which the smaller tail currents more than make up at full scale.

3 Fix
-----

None in the driver. The rows stay met (``driver_pad_low`` and the de-emphasis rows at ss in the driver document, section 4), and the model chooses the taps on pulses taken with the straps, so the lower currents are in the chosen codes. Removing the error would take the bias to the driver as a current, or a sense line from the driver's ground back to ``bias_gen``, both of which change ``bias_gen`` and ``tx_slice``.
