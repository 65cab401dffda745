Far-end eye at the end of the phase search
==========================================

1 Failure
---------

After the change of tap signs, the lane at ss (``signoff sim signoff/cotbin.toml lane --corner ss``, schematic, 384 bits simulated, 127 compared) reported both eye centres at -0.47 UI from the rising edge of the far-end sampling clock. The upper eye read 83.9 mV, against 102.7 mV from the model, so the model's agreement missed its 20 % limit (22.3 %).

2 Cause
-------

The sampling clock phase had been set for the old tap signs. The pre tap now forms the first duo-binary cursor, so the eyes arrive at a different phase, and at ss they lay at the end of the -0.5 to +0.5 UI range in which the measurement looks for the best phase. The height at the best phase outside that range was not seen.

3 Fix
-----

The far-end sampling edge was moved from 0.125 ns to 0.21 ns after the ck250 reference, the middle of the tt eyes. The same ss waveforms measured with the clock moved by 83 ps give 87.1 mV and 92.8 mV with centres at +0.20 UI and +0.21 UI, and the tt eyes stay within 0.3 mV of their old heights with centres at 0.00 UI and +0.05 UI. The phase is set at tt and not retuned for a corner.
