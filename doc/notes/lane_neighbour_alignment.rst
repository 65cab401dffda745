Eye widths at other alignments of the neighbours' data
======================================================

1 Failure
---------

The lane carries one alignment of the neighbours' data, the victim's PRBS7 shifted by 42 and 85 bits, and searches only the skew at it. Taken over other alignments, the eye widths at ss fell below 0.35 UI. On the ss lane of commit 33acf7c (``signoff sim signoff/cotbin.toml lane --corner ss``, schematic, 127 compared bits), with its far end taken through the neighbour sweep of commit c6305ec (22 alignments a side and 25 skew pairs), the upper eye was 0.3056 UI wide with both neighbours on seed 0x37 at +0.25 UI, and the lower eye 0.3158 UI with seed 0x66 at +0.25 UI on the left and 0x1D at -0.25 UI on the right. At the deck's own alignment the same run gave 0.4792 and 0.3919 UI. No bit was decoded wrongly, and the heights stayed at 40.8 mV or more.

2 Cause
-------

The neighbours' far-end crosstalk is 71.8 mV peak to peak in the compared window at ss. It follows the slope of each neighbour's own far-end signal, and a duo-binary signal changes by at most one level a UI on the victim and the neighbours alike, so where a neighbour's crossings line up with the victim's eye edges the crosstalk moves those edges by about the same share of a UI whatever the launch edge. The share then depends on how the neighbours' bits line up with the victim's. The tap codes were chosen on random data without aggressors, and at those codes (26/29/31 at ss) the post tap's emphasis gave the far end most slope at the crossings. The pre tap also reached the pads late, because its selector drove a predriver input of twice the gate of the others.

The sweep adds each neighbour's crosstalk by superposition on the transistor far end, after taking out the model's crosstalk at the deck's own neighbours. The same deck with both neighbour sources held at zero gave a far end within 0.03 mV rms and 0.18 mV at most of that difference over the compared window, and eyes within 0.05 mV and 0.0003 UI of it.

3 Attempts
----------

Each attempt was run on the lane at ss (``signoff sim signoff/cotbin.toml lane --corner ss``, schematic, 127 compared bits) with the neighbour sweep of commit c6305ec. The first two rows are the tree of commit 33acf7c, the second with its codes written in place of the model's choice. The next two are commit c6305ec with the change, and the last is the CI run of commit 6e9b31c. The attempts are listed below.

================================================  ===============  ===============  ==============================================
Change                                            Upper width      Lower width      Result
                                                  (UI)             (UI)
================================================  ===============  ===============  ==============================================
none (codes 26/29/31)                             0.3056           0.3158           both widths missed
codes 26/31/30 written in place of the choice     0.3338           0.3476           both widths missed
second pre selector in parallel                   0.3238           0.3253           both widths missed
codes 26/31/30 and a second pre selector          0.3528           0.3586           met, but the corrector failed (below)
choice with the neighbours and the pre            0.3510           0.3514           met, adopted
predriver's input at two units (codes 25/31/30)
================================================  ===============  ===============  ==============================================

The codes 26/31/30 were the best of a scan of the model over pre 24, 26, 28 and 31 and main and post 16 to 31 on the smaller of the random-data score and the score at the worst neighbour alignment (model on the block figures of the same ss run), and the choice with the neighbours found them too on commit 5cc073c. The second pre selector put its clock pair on the 2 GHz net, which already reaches the selectors at only about 0.33 V per side at ss (DR-55). In the corrector bench at ss and 105 C the clock tree then stopped switching at a range-end code, with 45 % input and in the offset case (``signoff sim signoff/cotbin.toml corrector --corner ss`` on commit 5cc073c), so that change was withdrawn.

A slower launch edge was tried in the model alone. One or two poles of 20 to 60 ps on every launch pulse, with the codes chosen again on random data, gave a worst lower width of 0.287 to 0.311 UI against 0.317 UI without them (model on the block figures of the ss lane run of commit 33acf7c), because the victim's own crossings slow with the neighbours'.

4 Fix
-----

The model now chooses the tap codes on the smaller of two scores, that of the 1e-12 eye of random data without aggressors and that of the PRBS7 eye at the worst of the neighbours' alignments and skews (the document on the eye budget, section 2.1). The pre predriver's input pair stops at two units, so the pre selector's 400 ohm load carries the same gate as main's and post's. In the CI run of commit 6e9b31c the lane at ss gives 0.3510 and 0.3514 UI at the worst alignment and 41.54 and 45.83 mV, and 0.5371 and 0.4412 UI at the deck's own alignment. The lane prints the eyes at the worst alignment, and rows ``neighbour_eye_upper_height``, ``neighbour_eye_lower_height``, ``neighbour_eye_upper_width`` and ``neighbour_eye_lower_width`` hold them at ss. That fix was made on 22 alignments a side (six listed seeds and the victim's sequence shifted by every eighth bit), and it does not hold over every alignment (section 5).

5 Every alignment
-----------------

5.1 Failure
~~~~~~~~~~~

Every neighbour sends the same precoded PRBS7 as the victim, which repeats every 127 bits, and a precoder started from its other state sends the inverse, so each neighbour's data can lie at any of 254 alignments. The 22 alignments of section 4 held about a sixth of the shifts in one polarity, and the codes had been chosen to clear those only. Over every alignment, at the codes 25/31/30 chosen on the 22, the lane at ss (``signoff sim signoff/cotbin.toml lane --corner ss`` at commit 2e4e848, schematic, 127 compared bits, 254 alignments a side and 25 skew pairs) gave an upper eye 0.2847 UI wide, with the left neighbour at shift 114 and -0.25 UI and the right one inverted at shift 72 and +0.25 UI, and a lower eye 0.3217 UI wide, against 0.3510 and 0.3514 UI on the 22. The heights fell to 34.59 and 38.99 mV, and no bit was decoded wrongly.

5.2 Cause
~~~~~~~~~

The mechanism is that of section 2. The rows and the tap choice took the same 22 alignments, so neither saw the worst ones. The lane now takes every alignment from the far end of one stream, the victim's precoded bits continued for another period, read a whole number of UI on, and screens all 1612900 pairs of options.

5.3 Attempts
~~~~~~~~~~~~

Each attempt was run on the lane at ss (``signoff sim signoff/cotbin.toml lane --corner ss``, schematic, 127 compared bits, every alignment and 25 skew pairs). The attempts of section 3 were made on 22 alignments and are not repeated.

==================================================  ===============  ===============  ===================================
Change                                              Upper width      Lower width      Result
                                                    (UI)             (UI)
==================================================  ===============  ===============  ===================================
none, codes 25/31/30 chosen on 22 alignments        0.2847           0.3217           both widths missed
(commit 2e4e848)
choice over every alignment, codes 24/31/27         0.3158           0.3691           upper width missed, adopted
(commit 4a2fb52)
codes 22/31/25 written in place of the choice       0.3281           0.3825           upper width missed
(commit 189afaf)
==================================================  ===============  ===============  ===================================

The choice over every alignment holds the random-data score at 0.9943 (34.7 mV and 0.348 UI at 1e-12) and the neighbours' at 0.9492, and the model's upper width at the worst alignment is 0.3322 UI, 0.016 UI above the lane's. The codes 22/31/25 are the best on the neighbours' screen of a grid of 108 codes (pre and post 16 to 31 in steps of 3, main 25, 28 and 31, model on the block figures of the ss lane of commit 0654bb2), screened at 0.36 UI. No code of that grid screened wider than 0.36 UI at the worst alignment. Written in place of the choice, they gave the model 0.3637 UI at the worst alignment but the lane only 0.3281 UI, and they lowered the random-data score to 0.9029. The lane fell 0.036 UI below the model at these codes, against 0.016 UI at the chosen ones, so the model's ranking does not carry to the lane at this row, and the adopted choice keeps the random-data eye.

5.4 State
~~~~~~~~~

The lower width is met at ss over every alignment. The upper width is not, and ``signoff/pending`` lists it at 0.3158 UI, the figure of the adopted codes, with the best figure of the attempts, 0.3281 UI. The lane reads 0.016 to 0.036 UI below the model at the worst alignment, and the model's pulses switch faster than the slice's (DR-58), so the model cannot yet rank codes on this row. The levers left are in the slice: the weak 2 GHz clock at the selectors (DR-55) and the pre tap's late arrival at the pads (DR-56).
