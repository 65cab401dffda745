Cotbin eye budget
=================

1 Model
-------

The budget model computes the far-end eyes of the slice from the responses of its own blocks, simulated on transistors at the same corner. It is the slice's budget tool and the source of the operating tap codes. The budget, lane and driver benches each run the slice's bring-up at their own corner and temperature (the document on bring-up in the benches), so the model chooses the taps on block figures taken at the termination and corrector codes that the logic found, and every bench takes all five codes from the logic's register dump.

Each figure below comes from the model. The model's inputs come from the schematic of the blocks until the blocks are drawn.

1.1 Block figures
~~~~~~~~~~~~~~~~~

Two short transistor runs at the corner give the model its inputs. They are listed in the table below.

============================  ==============================================================  ============================================
Figure                        Run                                                             Use in the model
============================  ==============================================================  ============================================
launch pulse of each tap      ``bias_gen``, three predrivers, ``tx_driver`` and both pads     one code step of each tap, launched into the
                              into 100 ohm, every tap at code 31, the found termination code  cable
edge rate                     20 to 80 % of the main tap's step at the pads                   printed with the pulses, which carry it
output impedance              AC run of the same deck with the loads open, R at 10 MHz and    reflection of the near end for the waves that
                              C from the admittance at 2 GHz                                  come back from the cable
duty of the 2 GHz clock       ``clock_tree`` with the corrector at the found code, loaded by  every odd launch edge moves by (1 - 2 D) UI
                              ``tap_retime`` and the predrivers
============================  ==============================================================  ============================================

A figure that is missing, not finite or outside a plausible range (edge 5 to 200 ps, output 40 to 250 ohm and 0 to 5 pF, duty 40 to 60 %) stops the bench.

1.2 Far end
~~~~~~~~~~~

The launch pulses are carried through the fitted 12-port of the cable with the receiver's 100 ohm and 200 fF per side at the far end. The driver's output is taken as R parallel C on each side, so the waves that the cable and the far end send back are reflected at the near end as they are on the line. Each aggressor is the same driver on its neighbouring pair, with the victim's codes and the worst skew within +-0.25 UI that the tap search finds. The eye rows assume neighbouring slices on the same clock whose pad crossings lie within +-0.25 UI of the victim's. For some alignments of the neighbours' data the upper eye at ss is narrower than 0.35 UI (section 3). Neighbours further off are not covered, and they take both eye widths at ss below 0.35 UI.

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

===============================  ====================================================================
Figure                           Meaning
===============================  ====================================================================
``source``                       ``model``, and ``block_source`` names where its inputs came from
``bits_simulated``               bits of the deterministic eye's sequence, of which ``bits_compared``
                                 are measured
``block_*``                      edge rate, output resistance and capacitance, clock duty
``code_*``                       the operating codes, the same as the lane's
``code_pre_searched``            1 when pre was searched with main and post (section 2.1)
``code_*_at_range_end``          1 for a code at 0 or 31, pre only when it was searched
``db_penalty_db``                duo-binary penalty against NRZ on ideal pulses
``eye_*_mv``, ``eye_*_ui``       deterministic eyes with both aggressors; ``quiet_eye_*`` without
``ber_*``                        statistical eyes at ``ber_target``, assuming ``rj_ps`` and
                                 ``noise_mv``; ``ber_score`` is the score of the eye without
                                 aggressors
``chosen_*``                     scores of the choice and the model's eyes at the worst neighbour
                                 alignment (``chosen_model_neighbour_*``)
``xtalk_loss_pct``               loss of the statistical eye height from both aggressors
``code_24db_*``, ``eye_24db_*``  codes and statistical eye on the cable lengthened to 24 dB
===============================  ====================================================================

2.1 Tap choice
~~~~~~~~~~~~~~

A line card carries scrambled data, so one score of the tap choice is that of the statistical eye of random precoded bits at 1e-12 without aggressors, with 1 ps rms random jitter and 1 mV rms noise. Codes chosen on the lane's PRBS7 window leave that eye almost closed, because precoded PRBS7 has runs of at most seven equal bits while random data reaches runs of forty and more, over which the cable's skin-effect tail adds up.

Every candidate is ranked by the score of the tap search, which is the smallest of both eye heights over 30 mV and both eye widths over 0.35 UI. A tie goes to the larger of the smaller heights. Main and post are searched over codes 0 to 31 with pre at 31, because every term of the eye scales with the common factor of the three codes. When the best main and post pair has either code at 0 or 31, that scaling no longer holds, and all 32 pre codes are searched with main and post.

The random-data screen covers every candidate. The screen bounds the interference and noise of each level by the Chernoff bound at 1e-12. It takes the 18 cursors nearest the duo-binary pair exactly and the rest of the 240 in four blocks of equal cursors, at phases 12 ps apart within 0.6 UI of the full-scale centre, without jitter or duty error. Its height and width follow the rules of the statistical eye. On 139 codes at ss (model on the block figures of the ss budget run, each code against its exact eye) the screen reads heights 0.2 to 7.1 mV below the exact eye and widths within 0.044 UI of it, with a rank correlation of 0.987.

The neighbours of a line card carry data at any alignment to the victim's, so the score of the random-data eye is not the only one. Each candidate also has the score of its PRBS7 eye at the worst of the neighbours' alignments and skews. Every neighbour sends the same precoded PRBS7 as the victim, which repeats every 127 bits, so its alignments are the 127 shifts of the victim's sequence, as sent or inverted, 254 a side. The cable is linear, so each neighbour's crosstalk at every alignment is read from the far end of one stream, the victim's precoded bits continued for another period. With the 25 skew pairs within +-0.25 UI that makes 1612900 pairs of neighbours, whose crosstalk the choice adds to the victim by superposition on 50 phases a UI.

The operating codes maximise the smaller of the two scores. Candidates are taken in the order of the random-data screen until that screen falls to the best smaller score found, and the best three are judged on the exact random-data eye. A candidate is screened on the neighbour pairs kept so far, and is dropped when the pairs that were worst at the last codes checked already rule it out. The candidates kept are then checked: each side's options are screened with the victim alone, the 40 worst of each figure on each side are screened in pairs, and the eight worst pairs of each figure join the pairs kept. The walk is taken again until a check adds no pair. The neighbours' eyes at the codes kept are measured exactly with the lane's rule at the three worst pairs of each figure of their check.

The worst aggressor skew of the lane's own neighbours is then found at the chosen codes, over the 25 skew pairs on the lane's PRBS7 window with both aggressors, so the model's PRBS7 eye rows and the lane are taken at the operating codes. A code at an end of its range is printed as such, because the best code may then lie outside the range. The 24 dB estimate takes its own codes on the random-data score alone, judging the best two candidates of the held search, or the best three of the pre search, on the exact distribution.

3 Results
---------

The table below gives the figures of the budget bench at each corner in the CI run of commit dd01da7 (``signoff run signoff/cotbin.toml``, model on schematic blocks taken at the codes of the corner's own bring-up, 384 bits simulated in the deterministic sequence, 127 compared, statistical eyes at 1e-12 with 1 ps rms random jitter and 1 mV rms noise). The PRBS7 eyes with both aggressors are taken at one alignment of the neighbours' data, the victim's PRBS7 shifted by 42 and 85 bits, at the worst of the 25 skew pairs within +-0.25 UI. The eyes at the worst neighbour alignment are measured at the three worst pairs of each figure that the choice's check found over every alignment.

================================================  ==============  ==============  ==============
Figure                                            tt              ss              ff
================================================  ==============  ==============  ==============
operating codes pre/main/post                     27/29/29        24/31/27        22/24/24
code at a range end                               none            main            none
termination and corrector codes                   16, 129         24, 129         6, 129
worst aggressor skew left/right (UI)              -0.25/-0.25     -0.25/-0.125    0.25/0.25
edge rate, 20 to 80 % (ps)                        25.7            33.8            20.3
output resistance, differential (ohm)             97.6            97.2            97.2
output capacitance, differential (fF)             207             216             208
clock duty at the corrector code (%)              50.156          50.220          50.122
score of the choice, random data/neighbours       1.006/0.981     0.994/0.949     1.006/0.979
duo-binary penalty (dB)                           6.0206          6.0206          6.0206
PRBS7 eyes, both aggressors (mV)                  96.9/97.6       83.7/87.4       63.3/85.5
PRBS7 eye widths, both aggressors (UI)            0.508/0.488     0.501/0.555     0.521/0.577
PRBS7 eyes, worst neighbour alignment (mV)        56.9/63.2       49.1/55.9       47.6/53.3
PRBS7 widths, worst neighbour alignment (UI)      0.344/0.360     0.332/0.389     0.343/0.369
PRBS7 eyes, no aggressor (mV)                     118.9/122.6     102.2/107.2     99.8/103.1
1e-12 eye at the operating codes, none (mV, UI)   46.5, 0.352     34.7, 0.348     37.4, 0.352
1e-12 eye, both aggressors (mV, UI)               0.0, 0.000      0.0, 0.000      0.0, 0.000
loss from aggressors at 1e-12 (%)                 100.0           100.0           100.0
24 dB cable, codes pre/main/post                  31/5/30         31/4/30         31/0/28
24 dB cable, 1e-12 eye, no aggressor (mV, UI)     21.9, 0.180     20.1, 0.172     23.4, 0.184
24 dB cable, 1e-12 eye, both aggressors (mV)      0.0             0.0             0.0
CPU of the bench with its bring-up (s)            299.4           291.4           389.9
================================================  ==============  ==============  ==============

Pre was searched at every corner. The deterministic eyes meet the model rows at every corner. The smaller of the two scores of the choice is the neighbours' at every corner, and neither score reaches 1 at ss, so no code found there meets both goals in the model. The upper eye is the narrower at the worst neighbour alignment at every corner. At ss the lane on transistors gives 0.3158 and 0.3691 UI at the worst neighbour alignment in the same run, 0.016 and 0.019 UI below the model, so the upper width misses 0.35 UI for some alignments of the neighbours' data (the design note on the neighbours' alignments). At the lane's own alignment it gives 0.5007 and 0.5074 UI. Over eight skews a side spanning the whole UI the lane gives 0.3053 and 0.3443 UI at ss, so neighbours further than +-0.25 UI from the victim fail both width rows there. The CPU of this run was read while four other lanes ran on the same machine, so it reads high.

The codes chosen before on the PRBS7 window were 31/25/23, 31/22/23 and 31/29/22 (budget bench on commit 402bf96, model on schematic blocks, same bits and assumptions). At ss they gave PRBS7 eyes of 103.4 and 91.9 mV and 0.514 and 0.537 UI, and a 1e-12 eye of only 9.9 mV without aggressors (10.8 mV at tt, closed at ff). The choice on random data and the neighbours trades PRBS7 eye for a 1e-12 eye of 35 to 47 mV and about 0.35 UI. The CPU of the table above is mostly the bring-up's (the document on bring-up in the benches, section 5). The lane at these codes decodes without error at every corner in the same CI run.

4 Stretch estimates
-------------------

Neither stretch estimate is met. Both gate nothing, and both stay printed with their figures.

The statistical eye is far smaller than the PRBS7 eye, for two reasons. The first is the skin-effect tail. At the former PRBS7 codes at ss (31/22/23, model on the block figures of the ss budget run) the cursors beyond the duo-binary pair add up to 116 mV at each side and 18.8 mV rms, against 177 mV for the smaller duo-binary cursor, so the eye reaches about 1e-6 at best. Three taps at the launch can't cancel a tail that lasts tens of UI. The operating codes put more weight on the post tap, which takes down the low-frequency gain that feeds the tail, and open a 1e-12 eye of 39.0 to 46.8 mV and 0.368 to 0.376 UI without aggressors on the 18 dB cable (section 3). The second reason is crosstalk. Two aggressors at the victim's own launch, at -30 dB of far-end crosstalk near 2 GHz, close that eye at 1e-12 at tt and ss and leave 0.4 mV of it at ff, so the loss from aggressors is 99.15 to 100 %. On the 24 dB cable the eye at 1e-12 is 20.1 to 23.4 mV and 0.172 to 0.184 UI without aggressors and closed with them.

The attempts and their figures are kept in the design notes on the stretch estimates and on the tap choice on random data. The remedies lie outside the transmit slice: equalisation in the receiver for the tail, and a launch edge or lane spacing that lowers the crosstalk.
