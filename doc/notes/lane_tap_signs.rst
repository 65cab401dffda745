Duo-binary eyes closed by NRZ tap signs
=======================================

1 Failure
---------

The first transistor lane decoded PRBS7 without error at tt, ss and ff, but both eyes were under 0.17 UI wide at every corner, against the specification's 0.35 UI at ss. The model, given the same driver, could not open them either, and the review of the first lane traced the cause to the driver rather than to the number of taps.

2 Cause
-------

The first ``tx_driver`` crossed both the pre and the post pair, so both subtracted, as in an NRZ de-emphasis driver, and the pre tap had only 4 mA of the 28 mA. On this cable the first post-cursor is already about 0.63 of the main cursor. Two equal duo-binary cursors therefore need the second cursor raised to the first and the third cancelled, which a subtracting pre tap cannot do. The model then kept the pre tap off and traded the second cursor against the tail.

3 Fix
-----

The pre and main pairs now add and the post pair subtracts. The pre tap is the largest (pre[4:0], 13.5 mA at its top code) and sets the first duo-binary cursor, the main tap (6.5 mA full scale) raises the second to match it, and the post tap (8.5 mA full scale) cancels the third. The pre code is held at its top code, and the model searches main and post over their whole ranges at each corner. The compared latency moved one UI earlier (18 UI), because the pre tap leads the main tap by one UI.

The table below gives the lane's eyes at each corner before and after the change. Both columns come from ``signoff run signoff/cotbin.toml --only spec`` on clean clones of the tree before and after the change, schematic, with both aggressors at the worst skew that the model chose, 384 bits sent and 127 compared. Every run decoded without error.

======  ================  ===========  ===========  ===========  ===========
Corner  Codes (pre,       Upper (mV)   Lower (mV)   Upper (UI)   Lower (UI)
        main, post)
======  ================  ===========  ===========  ===========  ===========
tt      0, 31, 27         44.0         34.7         0.161        0.129
ss      0, 31, 27         38.3         33.7         0.150        0.135
ff      0, 31, 27         42.6         33.7         0.157        0.129
tt      31, 28, 22        94.4         94.0         0.552        0.591
ss      31, 22, 23        98.3         101.0        0.475        0.552
ff      31, 20, 20        97.3         87.5         0.527        0.579
======  ================  ===========  ===========  ===========  ===========

The first three rows are the old signs (pre 4 mA and post 8 mA full scale, both subtracting, main 16 mA) and the last three the new ones, with the two-stage predriver of the note on the de-emphasis floor. The model's deterministic eye on the same bits agrees with the transistors within 7.1 % at every corner after the change, against 21.7 % before.
