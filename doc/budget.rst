Cotbin eye budget
=================

1 Model
-------

The budget model computes the far-end eyes of the slice from the responses of its own blocks, simulated on transistors at the same corner. It is the slice's budget tool and the source of the operating tap codes. The lane bench and the driver bench take their codes from the same model, so every bench that uses a code sees the one that ``make budget`` prints.

Each figure below comes from the model. The model's inputs come from the schematic of the blocks until the blocks are drawn.

1.1 Block figures
~~~~~~~~~~~~~~~~~

Two short transistor runs at the corner give the model its inputs. They are listed in the table below.

============================  ==============================================================  ============================================
Figure                        Run                                                             Use in the model
============================  ==============================================================  ============================================
launch pulse of each tap      ``bias_gen``, three predrivers, ``tx_driver`` and both pads     one code step of each tap, launched into the
                              into 100 ohm, every tap at code 31, termination code 15         cable
edge rate                     20 to 80 % of the main tap's step at the pads                   printed with the pulses, which carry it
output impedance              AC run of the same deck with the loads open, R at 10 MHz and    reflection of the near end for the waves that
                              C from the admittance at 2 GHz                                  come back from the cable
duty of the 2 GHz clock       ``clock_tree`` with the corrector at code 128, loaded by        every odd launch edge moves by (1 - 2 D) UI
                              ``tap_retime`` and the predrivers
============================  ==============================================================  ============================================

A figure that is missing, not finite or outside a plausible range (edge 5 to 200 ps, output 40 to 250 ohm and 0 to 5 pF, duty 40 to 60 %) stops the bench.

1.2 Far end
~~~~~~~~~~~

The launch pulses are carried through the fitted 12-port of the cable with the receiver's 100 ohm and 200 fF per side at the far end. The driver's output is taken as R parallel C on each side, so the waves that the cable and the far end send back are reflected at the near end as they are on the line. Each aggressor is the same driver on its neighbouring pair, with the victim's codes and the worst skew within +-0.25 UI that the tap search finds.

1.3 Duty error
~~~~~~~~~~~~~~

Bit 0 leaves the main selector on a falling edge of the 2 GHz clock, so the even bits take the low phase. A high phase of D of the period makes the even bits 2 (1 - D) UI long and the odd bits 2 D UI long. The model builds each tap's waveform from its step response at every launch edge, each edge at its own time, so one odd edge late by (1 - 2 D) UI moves exactly the bits that it launches.

1.4 Two eyes
~~~~~~~~~~~~

The deterministic eye is taken on the lane's own 384 bits from reset, with both aggressors, and the 127 compared bits are measured as the lane's far end is. This is the eye that is compared with the transistors.

The statistical eye takes the precoded bits as independent and equiprobable. At each sampling phase the sample of a bit is the sum of its pulse's cursors, each times +-1/2, and cursors 0 and 1 form the three duo-binary levels. The distribution of the other cursors and of both aggressors is built exactly on a 0.1 mV grid, convolved with 1 mV rms of Gaussian noise, and mixed across phases by 1 ps rms of random jitter. Bits launched on even and odd edges are worked out separately and weighted equally. Each eye is the opening between the level distributions at a ratio of 1e-12, and its width is the run of phases about the best one in which the threshold, midway at that phase, still clears both. In a linear model with symmetric symbols both eyes are equal.

With ideal pulses the model reproduces the penalty of duo-binary against NRZ at equal peak swing: one cursor of 100 mV opens an NRZ eye of 100 mV, two cursors of 50 mV open two duo-binary eyes of 50 mV, and the bench prints 20 log10 of the ratio, 6.0206 dB.

2 Operation
-----------

``make budget CORNER=ss`` runs the bench through ``signoff sim``, and ``signoff run`` runs it at tt, ss and ff. The bench prints the figures below, each once.

===========================  ======================================================================
Figure                       Meaning
===========================  ======================================================================
``source``                   ``model``, and ``block_source`` names where its inputs came from
``bits_simulated``           bits of the deterministic eye's sequence, of which ``bits_compared``
                             are measured
``block_*``                  edge rate, output resistance and capacitance, clock duty
``code_*``                   the operating codes, the same as the lane's
``db_penalty_db``            duo-binary penalty against NRZ on ideal pulses
``eye_*_mv``, ``eye_*_ui``   deterministic eyes with both aggressors; ``quiet_eye_*`` without
``ber_*``                    statistical eyes at ``ber_target``, assuming ``rj_ps`` and ``noise_mv``
``xtalk_loss_pct``           loss of the statistical eye height from both aggressors
``eye_24db_mv``, ``_ui``     statistical eye on the cable lengthened to 24 dB, no aggressor
===========================  ======================================================================

The statistical eyes need codes of their own. The lane's codes maximise the eye on PRBS7, whose longest run of equal precoded bits is seven, while random bits at 1e-12 reach runs of forty and more, over which the cable's skin-effect tail adds up. The estimates therefore take the main and post codes that maximise the 1e-12 eye without aggressors, found by a screen of every pair on a Gaussian approximation of the interference and confirmed on the exact distribution of the best four. The lane keeps its own codes, and ``ber_lane_codes_eye_mv`` gives the 1e-12 eye at them.

3 Results
---------

The table below gives the figures of the budget bench at each corner (``signoff run signoff/cotbin.toml`` in the CI run of commit a38ab34, model on schematic blocks, 384 bits in the deterministic sequence, 127 compared, statistical eyes at 1e-12 with 1 ps rms random jitter and 1 mV rms noise).

================================================  ==============  ==============  ==============
Figure                                            tt              ss              ff
================================================  ==============  ==============  ==============
operating codes pre/main/post                     31/25/23        31/22/23        31/29/22
worst aggressor skew left/right (UI)              -0.125/-0.25    0.25/-0.25      0.25/0.25
edge rate, 20 to 80 % (ps)                        23.7            32.9            17.8
output resistance, differential (ohm)             99.3            111.2           83.7
output capacitance, differential (fF)             198             224             187
clock duty at code 128 (%)                        49.989          49.992          49.986
duo-binary penalty (dB)                           6.0206          6.0206          6.0206
PRBS7 eyes, both aggressors (mV)                  112.7/92.0      103.4/91.9      86.4/85.1
PRBS7 eye widths, both aggressors (UI)            0.525/0.555     0.514/0.537     0.525/0.597
PRBS7 eyes, no aggressor (mV)                     121.3/114.7     118.0/109.9     102.7/103.0
1e-12 eye at the operating codes, none (mV)       10.8            9.9             0.0
codes of the estimate, main/post                  23/29           24/30           23/29
1e-12 eye, no aggressor (mV, UI)                  61.6, 0.296     60.2, 0.292     58.5, 0.304
1e-12 eye, both aggressors (mV, UI)               12.0, 0.076     1.3, 0.012      0.0, 0.000
loss from aggressors at 1e-12 (%)                 80.5            97.8            100.0
24 dB cable, 1e-12 eye, no aggressor (mV, UI)     17.0, 0.176     15.6, 0.164     17.3, 0.176
24 dB cable, 1e-12 eye, both aggressors (mV)      0.0             0.0             0.0
CPU of the bench (s)                              94.8            93.9            94.9
================================================  ==============  ==============  ==============

The deterministic eyes meet the model rows at ss with margin, and the 6.02 dB check holds at every corner. The lane at tt with these codes gives 112.7 and 103.2 mV and 0.512 and 0.547 UI on transistors (same CI run, schematic, 384 bits, 127 compared). The figures moved from the previous run because the CML swing reference of ``bias_gen`` rose to a quarter of vdd and the corrector gained its eighth bit. At ff the model now chooses main code 29 in place of 24, and both aggressors close the 1e-12 eye at the estimate codes completely.

4 Stretch estimates
-------------------

Neither stretch estimate is met. Both gate nothing, and both stay printed with their figures.

The statistical eye is far smaller than the PRBS7 eye, for two reasons. The first is the skin-effect tail. At the operating codes at ss (31/22/23, model on the block figures of the ss budget run) the cursors beyond the duo-binary pair add up to 116 mV at each side and 18.8 mV rms, against 177 mV for the smaller duo-binary cursor, so the eye reaches about 1e-6 at best. Three taps at the launch can't cancel a tail that lasts tens of UI. Codes chosen for the estimate put more weight on the post tap, which takes down the low-frequency gain that feeds the tail, and open a 1e-12 eye of about 60 mV and 0.29 UI without aggressors on the 18 dB cable. The second reason is crosstalk. Two aggressors at the victim's own launch, at -30 dB of far-end crosstalk near 2 GHz, close most of that eye at 1e-12, so the loss from aggressors is 80 to 100 % (all of it at ff). On the 24 dB cable the eye at 1e-12 is about 16 mV and 0.16 UI without aggressors and closed with them.

The attempts and their figures are kept in the design note on the stretch estimates. The remedies lie outside the transmit slice: equalisation in the receiver for the tail, and a launch edge or lane spacing that lowers the crosstalk.
