Stretch estimates at 1e-12
==========================

1 Failure
---------

The first budget run gave a closed statistical eye at every corner. At the operating codes, without aggressors, the eye at 1e-12 was 4.6 to 9.8 mV high, against 86 to 106 mV for the PRBS7 eye at the same codes, and both stretch rows were missed: the 24 dB cable closed, and a loss of 100 % from the aggressors.

2 Cause
-------

The codes had been chosen on the lane's PRBS7 sequence. Precoded PRBS7 has runs of at most seven equal bits, while random bits at 1e-12 reach runs of forty and more. The cable's skin-effect tail lasts tens of UI and adds up over such a run. At ss and the operating codes the cursors beyond the duo-binary pair sum to 116 mV at each side (18.8 mV rms), so the eye at 1e-12 is mostly closed by the tail rather than by the first few cursors that the FFE shapes.

3 Attempts
----------

Each attempt below was run with the budget bench (``signoff sim signoff/cotbin.toml budget`` at tt, ss and ff, model on schematic blocks, 1 ps rms random jitter, 1 mV rms noise).

===  ===================================================  =====================================  ==============================
No.  Attempt                                              18 dB cable at 1e-12                   24 dB cable at 1e-12
===  ===================================================  =====================================  ==============================
1    operating codes of the PRBS7 search                  4.6 to 9.8 mV alone, closed with       closed
                                                          both aggressors (loss 100 %)
2    main and post codes chosen for the 1e-12 eye: a      58.5 to 62.4 mV and 0.29 to 0.30 UI    15.6 to 17.1 mV and 0.16 to
     Gaussian screen of every pair, the best four on      alone, 3.1 to 7.4 mV with both         0.18 UI alone, closed with
     the exact distribution                               (loss 88 to 95 %)                      both
3    the operating codes themselves chosen on the         37.2 to 43.2 mV and 0.392 to 0.396 UI  18.2 to 26.5 mV and 0.192 to
     1e-12 eye, height and width in one score, pre        alone, closed with both (loss 100 %)   0.204 UI alone, closed with
     searched at a range end (design note on the tap                                             both
     choice on random data)
===  ===================================================  =====================================  ==============================

Attempt 3 is what the bench prints (budget runs at commit 88e16c2). Because it ranks on width as well as height, its eye alone is lower than that of attempt 2 and about 0.1 UI wider. Attempt 2 raised the post code from 22 or 23 to 29, which takes down the low-frequency gain that feeds the tail. Its first version aligned the screen's cursors to the record rather than to the bit, so rows on either side of a UI boundary paired the wrong cursors, and on the 24 dB cable it kept codes 12/31 with a 4.9 mV eye. With the cursors aligned to the bit it finds 0/27 and about 16 mV.

4 Analysis
----------

Three taps at the launch set the first three cursors and the low-frequency gain together, so they can't both form the duo-binary pair and remove a tail of tens of UI. The crosstalk of two aggressors at the victim's own launch, at -30 dB of far-end crosstalk near 2 GHz, then closes most of what is left at 1e-12. Both stretch rows stay unmet and printed with these figures. The remedies lie outside the transmit slice: receiver equalisation for the tail, and a slower launch edge or wider lane spacing for the crosstalk.
