Cotbin design review
====================

1 Findings
----------

The plan was reviewed before circuit design, and a second review of it found three more cases (R2-1 to R2-3). The first transistor lane showed that the tap signs were wrong (DR-15), and the change of signs was reviewed again, which found DR-16 to DR-18. The slice with both loops built was then reviewed as a whole (DR-19 to DR-31), and the fixes planned for those findings were reviewed once more, which found DR-32 to DR-36. The slice before layout was reviewed again, which found DR-37 to DR-49, and the changes made for them were reviewed once more, which found DR-50 to DR-59. Each finding below keeps its failing case, its severity, the fix (or the reason there is none yet) and the test or run that covers it. A test named here runs in CI, and a row named here is a row of the sign-off configuration unless it is marked as still to be added. The figures of the fixes of DR-19, DR-28 and DR-34 come from the CI run of commit 14feb98.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The main tap landed in the pre tap's UI when every tap selector passed the even stream in the high phase.
     - serious
     - The phase of every retiming latch is fixed, and the main selector passes O1 while the clock is high.
     - ``taps`` bench with a one-set-bit word, rows ``tap_order``, ``tap_pre_to_main`` and ``tap_main_to_post`` at tt, ss and ff.
   * - DR-2
     - The CMOS-to-CML boundary had no timing margin, and ss captured a bit four UI old.
     - serious
     - CML flip-flops on the 1 GHz clock retime the converter outputs, and the 2 GHz boundary retimes E and O on the falling edge.
     - The lane prints the margin at the four retiming boundaries, rows ``margin_words``, ``margin_half``, ``margin_cml`` and ``margin_half_rate`` (at least 25 % of the incoming bit).
   * - DR-3
     - Swapping the duty comparator on alternate steps left a dead zone, and a stuck comparator was never flagged.
     - serious
     - Two searches, straight and swapped, load the mean of the trip codes, with a fail flag at a range end, a wide separation or the step limit.
     - ``logic`` bench on the model's decision tables: offsets of +-20 mV and a three-sigma offset calibrate within one code without a flag, stuck high and stuck low are flagged and load the fallback (rows ``logic_failures`` and ``logic_cal_fail_flagged``). The ``corrector`` bench closes the loop through the logic on transistor decisions in both swap states at every corner, both temperature ends, 45 and 55 % input and eight mismatch samples at 45, 50 and 55 %, rows ``duty_error``, ``duty_error_mismatch``, ``duty_cal_ok`` and ``duty_cal_ok_mismatch``.
   * - DR-4
     - A single-pole duty detector left a ripple of 1.25 % of duty, sampled at a fixed phase, and the clock buffers sat outside the loop.
     - serious
     - A two-pole detector at the selector clock inputs.
     - ``duty_det`` has two RC sections at the selector clock inputs, after the last buffer. Its ripple is at most 0.034 % of duty (row ``duty_det_ripple``). A sweep of the comparator's clock phase over eight steps of one 2 GHz period finds the same code at tt and 50 % input (row ``duty_phase_shift``, spread 0 in the CI run of commit a38ab34, and again in the CI rehearsal of commit 09e9a66 at code 129, once the replay's integration error that had moved with the phase was removed). The detector's settling within the loop's settle time (row ``duty_det_settle``) is open and pending.
   * - DR-5
     - The termination rows never exercised the replica or the comparator.
     - serious
     - Replica, reference, comparator and pad legs in one netlist, and the logic calibrates on their decisions.
     - ``termination`` bench at every corner, both temperature ends and eight mismatch samples, rows ``termination_p``, ``termination_n``, their mismatch rows and ``termination_cal_ok``; one step is 8.5 to 9.2 mV (row ``termination_step``). The planted fault ``replica_ten_percent`` must fail ``termination_p``.
   * - DR-6
     - The termination range ran out at ff and -40 C.
     - serious
     - Code 0 at least 66 ohm and the top code at most 38 ohm at tt, steps of at most 2.4 %.
     - ``tx_driver`` meets it at tt (67.0 and 37.4 ohm, largest step 2.13 %, driver bench, schematic). The ``logic`` bench calibrates on the model's ff, -40 C table (code 4) and on a lot whose resistors are 20 % high at ss and 105 C, which no code brings to 50 ohm and which is flagged.
   * - DR-7
     - One calibration drifted out of 45 to 55 ohm over temperature.
     - serious
     - The termination loop keeps tracking in data mode.
     - ``logic`` bench case on the model: calibrated at -40 C at ss, tracked to 105 C and back, at most one step a microsecond and 45 to 55 ohm throughout. The ``termination`` bench records the table at the other temperature end in the same netlist and tracks to it: 49.6 to 50.3 ohm after tracking at every corner (rows ``termination_tracked_p`` and ``termination_tracked_n``, schematic).
   * - DR-8
     - A 200-bit lane could not hold its latency, cable delay, warm-up and 127 compared bits.
     - serious
     - About 400 bits, a shortened pure delay of 4 UI, and the model on the same finite sequence.
     - The lane prints the eye of the compared window and of the period before it, row ``eye_window_drift`` (at most 5 %), and ``lane_bits``. The row is met at every corner since the change of tap signs (1.81 % at worst, at ff, in the CI run of commit a38ab34).
   * - DR-9
     - The plan allowed 20 mV for crosstalk where two aggressors take 50 mV or more.
     - serious
     - The aggressors are the neighbouring slices, with the victim's launch waveform and the worst skew within +-0.25 UI, chosen by the model.
     - The lane runs both aggressors; channel test of one aggressor bit against the cable's own S-parameters (within 10 %). The ``budget`` bench prints the model's eyes at every corner with and without aggressors, on PRBS7 and at 1e-12 (row ``stretch_crosstalk_loss``, which gates nothing and is missed, as the document on the eye budget explains).
   * - DR-10
     - Eye width had no budget.
     - serious
     - The model chooses the taps against height and width, and prints both widths.
     - Known-answer test of the eye width with a duty-distorted clock (see the note below), lane and model widths, rows ``model_eye_upper_width`` and ``model_eye_lower_width`` on the ``budget`` bench, whose model takes the clock's duty from a transistor run and moves alternate launch edges by it (known-answer test of the width lost to a duty shift).
   * - DR-11
     - The driver taps add up to 28 mA, and the pairs did not fully switch at ss.
     - serious
     - Pairs sized for full steering, and a predriver whose swing is 0.85 V below vdd.
     - ``driver`` bench at each corner and temperature, row ``driver_steered_share`` (at least 0.97 at ss), ``launch_vppd`` printed, and the de-emphasis rows at ss.
   * - DR-12
     - CI could not finish in 30 minutes.
     - serious
     - Shortened cable delay, one thread a run, and the CPU seconds of every bench printed by CI.
     - ``.ci/run`` prints the CPU seconds of each bench run. The ``budget`` bench prints its own CPU seconds (93.9 to 94.9 s in the CI run of commit a38ab34).
   * - DR-13
     - The wrong-edge test had no clock to be wrong.
     - minor
     - The far end samples with a 4 GHz clock locked to the 2 GHz bench clock, and the eye centre is reported against its rising edge.
     - Known-answer test: an inverted sampling clock moves the centre by 0.5 UI.
   * - DR-14
     - The smallest CML swing is at ff, -40 C, resistors low.
     - minor
     - ``bias_gen`` sets the tails against a res_high_po replica, whose swing reference is a quarter of vdd.
     - ``cml`` bench, rows ``cml_swing_ff`` and ``cml_headroom_ss``. The crossed corners found the smallest swing at the low supply instead (0.367 V at ss and 105 C with a reference of two ninths of vdd), so row ``cml_swing_ss`` holds it there. The row is met since the reference rose to a quarter of vdd (0.406 V at ss and 105 C in the CI run of commit a38ab34, schematic, 16 bits).
   * - DR-15
     - The pre and post pairs both subtracted, as in NRZ de-emphasis, so the FFE and the cable could not form two equal cursors without a large third one. The first transistor lane gave 38 and 34 mV and 0.15 and 0.14 UI at ss.
     - serious
     - The pre and main pairs add and the post pair subtracts. The pre tap is the largest (pre[4:0], 13.5 mA at its top code), main and post have 6.5 and 8.5 mA full scales.
     - The lane's eye rows at ss, the codes printed at every corner, and the model test in which the old signs give a smaller eye than the chosen codes.
   * - DR-16
     - The post tap could not reach 8 dB without taking the pad below its low-level budget.
     - serious
     - The three full scales add to at most 28.5 mA, and the post full scale reaches 0.44 of pre plus main at the ss operating codes.
     - ``driver`` bench at ss, rows ``driver_pad_low`` (at least 0.55 V), ``driver_steered_share`` (at least 0.97) and the de-emphasis rows.
   * - DR-17
     - A search over all three codes always returns the top codes, because the eye scales with their common factor.
     - serious
     - The pre code is held at its top code, and the model searches main and post over their whole ranges at each corner.
     - Model tests: doubling all three weights doubles the height and leaves the width, and the search holds pre at its top. The lane prints the codes at every corner.
   * - DR-18
     - With the pre tap on, the de-emphasis transition lasts two UI, so the transition level was ambiguous.
     - moderate
     - The transition level is the level in the UI in which the main tap changes, on runs of at least four bits.
     - Known-answer test of the de-emphasis measurement: ideal taps of 14, 6 and 8 mA read 7.36 dB. The ``driver`` bench sweeps the post code with it.
   * - R2-1
     - The trip-code check failed about 5 % of healthy comparators, because two trip codes lie 2 Vos apart and the limit was four sigma.
     - serious
     - The separation limit becomes eight sigma of comparator offset plus two code steps, with a logic case of a three-sigma offset that must calibrate without a flag.
     - The limit is 7 codes for the termination and 47 for the corrector, counted where a code is smallest (ff for the corrector). ``cal_search`` testbench at and one above each limit, and the ``logic`` bench's three-sigma case, which calibrates without a flag.
   * - R2-2
     - Three taps leave the eye width below 0.35 UI at ss before duty error and crosstalk.
     - serious
     - The case was wrong in its cause. The width was short because the pre and post taps both subtracted, not because three taps are too few (DR-15).
     - Answered by DR-15, rows ``eye_upper_width`` and ``eye_lower_width``.
   * - R2-3
     - Six bits could not give the corrector both its range and its step.
     - serious
     - The corrector code is eight bits wide in the ``dcc`` cell.
     - ``dcc`` bench, rows ``dcc_range_low``, ``dcc_range_high`` and ``dcc_step``. The DCC register, ``dcc_loop`` and the top's ``dcc_code`` are eight bits wide (``regs_tb``, ``cal_search_tb``, ``logic`` bench).
   * - DR-19
     - The lane and the model ran at termination code 15 and corrector code 128 at every corner, with the tap codes straight from the model, so no lane figure came from a trained slice. At ss and 105 C code 15 is 59.5 ohm a side, where the loop finds code 24 (49.6 ohm), and at ff and -40 C it is 42.5 ohm.
     - serious
     - Fixed. At its own corner and temperature the lane simulates the termination and corrector decision tables on transistors, the logic calibrates on them in Icarus, the driver and clock runs and the model's tap choice take the found codes, the logic writes TAPS, and the deck takes all five codes from the logic's register dump. A set fail flag, or a deck code that differs from the dump, stops the lane. The budget and driver benches take their codes the same way. In the CI run of commit 14feb98 the lane ran termination codes 16, 24 and 6 at tt, ss and ff (49.46 to 49.71 ohm a side) and corrector codes 128, 128 and 129, with no flag (the document on bring-up in the benches, section 4).
     - The lane prints ``code_pre``, ``code_main``, ``code_post``, ``code_term``, ``code_dcc``, ``term_r_p_ohm``, ``term_r_n_ohm``, ``term_cal_failed`` and ``duty_cal_failed``. Unit tests on canned register dumps, of which a mismatched one must fail. Rows ``lane_errors``, the eye rows and ``energy``.
   * - DR-20
     - The logic misses setup by 13.35 ns at the slow corner, in the checker's one-cycle error sum and count, the search's result step and step-limit compare, the comparator decisions that enter the search unregistered, and the register port.
     - serious
     - Fixed in the logic. The checker is pipelined in four stages on the word strobe (PRBS_ERR lags the data by three words), each decision passes a two-flop synchroniser whose first stage is constrained as an asynchronous input, the register port is registered on both sides, and reset must be held for at least two cycles. The search registers the decision once more and prepares both outcomes of each decision during the wait, its result takes four cycles with the trip codes' halves apart, and its step-limit compare and tracking's enable, rest and period end are registered. The slack figures are in the document on the logic flow, and the design note "Search registers missing setup at the slow corner" gives the runs on the way.
     - Rows ``flow_setup_slow``, ``flow_setup_fast``, ``flow_hold_slow`` and ``flow_hold_fast`` with the 5 % derate, and the ``logic`` bench and reset test (rows ``logic_failures`` and ``logic_reset_unknown``).
   * - DR-21
     - Termination tracking kept running under override, because the replica sees the override code. With TERM written to 7 and override held for 20 us, TERM read 31 (37.4 ohm at tt) after release.
     - serious
     - Fixed. Tracking of both loops is frozen while override is set, and its period and agreement start afresh at the release. In the logic bench case ``override_held`` override is held for 4 us and released, and 6 us later TERM reads 14 on the model at tt and 27 C, within one code of the calibrated code and inside 45 to 55 ohm (the logic document, section 4.3).
     - A ``logic`` bench case (row ``logic_failures``) that holds override for at least 3 us and releases it, after which TERM lies within one code of the true code and within 45 to 55 ohm.
   * - DR-22
     - A start during DUTY_CAL left the old corrector search running, and its finish was taken for the new one. One start offset (324) reached DATA with done set while the corrector code still swept.
     - moderate
     - Fixed. A start, or enable going low, aborts a search in progress, which returns to its fallback code with busy low and no finish, and the sequencer takes a finish only when no run pulse is being issued to that loop. The logic bench case ``restart_sweep`` issues a second start 0 to 938 cycles after the first in steps of 67 and drops enable at 60 and 540 cycles, and every time both searches end idle in DATA with TERM 14 and DCC 128 and done rises once.
     - A ``logic`` bench case (row ``logic_failures``) that sweeps the start offset across TERM_CAL and DUTY_CAL, after which both searches are idle in DATA.
   * - DR-23
     - A tracking step needs the straight and the swapped decision to agree, so tracking rests where the error equals the comparator offset. At ss, calibrated at -40 C and tracked to 105 C, it ends two codes short with a 10 mV offset and three with 15 mV.
     - moderate
     - Shown on the model. At the largest offset that the separation limit of 7 codes accepts (25.0 to 36.5 mV over the corners), tracking from one temperature end's table to the other's leaves 45.70 to 54.00 ohm, so the replica keeps the pad code. The largest offset and its residual at every corner are in the logic document, section 4.4.
     - ``logic`` bench cases ``track_term_plus`` and ``track_term_minus`` (row ``logic_failures``) at that offset in both signs.
   * - DR-24
     - The corrector bench drives the detector from ideal sources fitted to the clock tree's settled output, which step at each code change, and no run checks that replay against the real tree at ss or ff.
     - moderate
     - Check built, row missed. The corrector bench runs one transient of the tree, the detector and the comparator on transistors at the found code and one code either side in both swap states, each decision after the code before it held for the loop's wait, and counts the decisions that differ from the replayed ones. At ss and 55 % input 3 of 6 differ at -40 C and none at 105 C, because next to the crossing the comparator's answer alternates from one edge to the next (the document on duty-cycle calibration, section 5.1). With the comparator's swap gated by its clock the decisions no longer alternate, and the replayed entries now feed the detector the clock's mean and add its ripple at the comparator's pins, because harmonics integrated at the entries' 50 ps step had left about 1 mV of error (the design note "Replayed decisions biased by their step ceiling"). In the CI rehearsal of commit 09e9a66, 0 of 6 differ at tt and ff and 1 of 6 at ss, at the found code, where the check and the replay read -0.040 and -0.121 mV at the detector; the tree decks' 2 ns of settling leave errors of that size.
     - Row ``duty_replay`` of the ``corrector`` bench, at most 0 decisions that differ, taken once a corner at 55 % input and -40 C because one check costs about 1 550 CPU s.
   * - DR-25
     - Row ``duty_det_settle`` holds the detector's settling (72.5 to 123.5 ns) against a fixed 59.5 ns, so raising the loop's settle count, as its pending reason proposes, would not change the row, and the loop as built decides before the detector has settled.
     - moderate
     - Fixed. The corrector bench reads ``SETTLE_CYCLES`` of ``dcc_loop``, the synchroniser's ``STAGES`` and the search's ``DECISION_REGISTERS`` from the logic sources and prints the detector's margin against that wait, less the 0.5 ns launch and one clock period for the comparator. The duty loop's decision is sampled 38 cycles after a code change, so the detector has 147.5 ns against its slowest 123.5 ns at ss, and the bench reads each decision where the synchroniser samples (the document on duty-cycle calibration, section 2.4).
     - Row ``duty_det_settle`` on that margin, and the ``corrector`` rows rerun at every corner with the new count.
   * - DR-26
     - A duty calibration holds only at the temperature where it ran. At ss and 55 % input the loop finds code 97 at 105 C and 90 at -40 C, so a hot calibration leaves +1.22 % cold, and about 1.56 % with the worst mismatch sample, over the 1.5 % row.
     - moderate
     - Fixed at ss and 55 % input. The duty loop tracks in data mode as the termination loop does, one decision pair a microsecond and a step only when two periods agree. The corrector bench calibrates at one temperature end and lets the logic track on the decisions of the tree and detector at the other, and at ss and 55 % input it reaches code 96 at 105 C (+0.3317 %) from -40 C and code 90 at -40 C (+0.0130 %) from 105 C (the document on duty-cycle calibration, section 5.2). The tt and ff corners are not run yet.
     - ``logic`` bench tracking cases (row ``logic_failures``), and row ``duty_tracked_error`` of the ``corrector`` bench, at most 1.5 % at every corner.
   * - DR-27
     - An instance scaled by m draws the mismatch of one device, so bit 7 of the corrector (m=128) gets 3.4 mV of threshold sigma where 0.3 mV is due. The error is pessimistic, but the corrector's carry step, the comparator's sigma and the separation limits rest on it.
     - minor
     - Fixed in ``dcc``, ``comparator`` and ``term_replica``, where mult is now passed with every m, each a count of parallel devices. With mismatch off the currents are unchanged. The comparator's offset sigma fell from 1.58 to 1.20 mV over its 16 samples at tt (schematic, the design note "Mismatch of devices scaled by m"). With the swap gated by the clock, which the replay check needed (DR-24), the same samples give 1.456 mV. Every other cell now passes mult with every m as well (DR-39).
     - The ``mult`` bench, 16 samples of 16 pairs of one m=4 device against four single devices, rows ``mult_sigma_ratio`` (mean ratio of the two current sigmas, 0.8 to 1.25) and ``mult_current`` (current ratio without mismatch, 0.999 to 1.001).
   * - DR-28
     - The operating taps maximise the 127-bit PRBS7 eye, whose longest run is seven bits. At those codes the 1e-12 eye of random data without aggressors is 9.9 mV at ss and 0 at ff, where codes chosen for random data give 58 to 62 mV.
     - moderate
     - Fixed. The model chooses the operating codes on the statistical eye of random precoded data at 1e-12 without aggressors, with the stated jitter and noise and both eyes' height and width in one score, and the PRBS7 rows are held at those codes. The choice now also takes the smaller of that score and the neighbours' score (DR-60). In the CI run of commit 14feb98 the operating codes give 37.2 to 42.7 mV and 0.388 to 0.396 UI at 1e-12, and PRBS7 eyes of at least 64.3 mV and 0.383 UI in the model and 64.1 mV and 0.382 UI on transistors at ss (the document on the eye budget, section 3).
     - The ``budget`` bench's figure ``ber_lane_codes_eye_mv``, the 1e-12 eye at the operating codes, which must equal the best eye the search found. The lane's eye rows at ss.
   * - DR-29
     - The driver's common sources carry no wire load. The de-emphasis floor moves 0.2 to 0.36 mdB per fF on the main common source and leaves room for 13 to 23 fF, while a drawn 31-unit DAC bus adds 15 to 40 fF to each common source.
     - serious for layout
     - Fixed in the schematic. The driver carries 45, 20 and 25 fF on the pre, main and post common sources and 28 fF on each pad net, from a floor plan with the DAC drains shared against the pair sources and the gate lines off the source buses (the document on the output driver, section 2). The drawn buses must stay at or below these. With them the floor is 0.00659 dB at ss and 105 C and 0.00037 dB at -40 C (section 4 of the same document).
     - Row ``deemph_floor`` at ss with the estimates, then on the extracted driver.
   * - DR-30
     - No run sees supply drop in the driver. The pad low level is 0.605 V at ss against 0.55 V, and 28 mA through 2 ohm of narrow feed to the loads or the tails would take 56 mV, all of the margin.
     - serious for layout
     - Fixed in the benches. The driver bench, the driver pulse deck and the lane deck carry 0.3 ohm in series with the driver's vdd and vss, and the pad low level is 0.6517 V at ss and -40 C. The straps take 2 to 3 % off the tails, because ``vbn_drv`` is referred to the slice's ground (the design note on the tail ground strap). The hand table of the drawn straps is still to come with the layout.
     - Row ``driver_pad_low`` at ss with 0.3 ohm of supply resistance.
   * - DR-31
     - The far-end sampling pulse has four corners a UI, and the steps that ngspice takes after them add about 18 of the lane's 97 points a UI. The launch-delay deck has no step ceiling and takes 31 s.
     - moderate
     - Fixed. The far-end sampling source is out of the deck, and the evaluation draws the same clock from the bench's clock plan on the lane's own time axis. The launch-delay deck has a 5 ps step ceiling (64.3 to 13.2 CPU s at tt, delay 0.1 ps later). The lane's time points fell by 15 % at tt and ss, eyes within 0.04 mV and widths within 0.0002 UI of the earlier deck, and the eye centres within 0.00015 UI, which the changed time steps give (the design note on the lane's CPU time, section 4). Extraction is to merge parallel devices, because unmerged fingers would raise the lane from about 1080 to 1860 devices.
     - The lane's eyes within 0.2 mV and its eye centres unchanged against the earlier deck, and the lane's CPU seconds in the CI report.
   * - DR-32
     - A 30 fF estimate on the common sources takes the de-emphasis floor to 0.011 to 0.016 dB against 0.01 dB, and the predriver cannot pay for it. A second stage 2.5 times larger bought 3.3 mdB, and enlarging it further would take tt from 35.1 to about 43.7 pJ/bit against 44.
     - serious
     - Fixed in the schematic, in the output stage. Shared strips took 0.5 mdB off the floor, and a main pair of 27 um instead of 36 um, a lighter load on the main predriver, took about 3 mdB at a cost of about 4 % of the main tail at ss and 105 C (the design note on the floor with the wire loads). No predriver was enlarged, and the lane at tt draws 34.729 pJ/bit. The floor is 0.00659 dB at ss and 105 C with the estimates of DR-29.
     - Row ``deemph_floor`` at ss at both temperature ends with the estimate, and row ``energy`` at tt.
   * - DR-33
     - With a two-flop synchroniser the termination loop's 4-cycle wait leaves the replica node 3.5 ns to settle, against a time constant of 3 to 3.7 ns, so after the 0 to 31 jump of the range-end test no crossing from code 20 up is seen. At ss the search would end at a range end and load code 15 (59.5 ohm at 105 C), while the bench, which records every code from a settled state, still finds 24.
     - serious
     - Fixed. The termination loop's decision is sampled 8 cycles after a code change, so the replica has 27.5 ns before the comparator's edge against 18.3 ns of settling at ss. The termination bench takes each decision in its own transient from the code held before it on the search path and reads it where the synchroniser samples, and a trip code of the logic that differs from the bench's plan stops the bench (the document on termination, and the design note "Termination search misled by an unsettled replica").
     - Row ``termination_replica_settle``, the replica's margin after 0 to 31 and after 31 to 16 at ss and 105 C against the loop's wait, at least 0 ns.
   * - DR-34
     - On the statistical eye the best main and post pair has post at its top code at every corner. With post clipped the eye no longer scales with the common factor of the codes, so holding pre at its top is no longer right (at ss, 27/22/31 scores above 31/22/31 on the model's own measure), and the screen ranked pairs on height while the final choice ranked on width.
     - serious for the codes
     - Fixed. Pre is searched too when main or post reaches a range end, the screen ranks on an estimate of the same score as the final choice, and a chosen code at a range end is printed as such. Post ends at 31 at every corner, so pre is searched at every corner (24 to 26).
     - A model test in which the chosen codes beat every code of the top post row, and the codes printed at every corner.
   * - DR-35
     - A tracking step moves only when the error exceeds the comparator offset, and the separation limits accept larger offsets than the rows can bear. The corrector accepts trip codes 47 apart, an offset of up to about 26 mV, while the case of DR-26 leaves 1.56 % from any offset of 9.6 mV or more.
     - moderate
     - Fixed at the sign-off corners. On the model both rows hold at the largest accepted offset, the termination within 45.70 to 54.00 ohm and the duty within 1.253 %, and a three-sigma comparator calibrates without a flag. On transistors, in the CI rehearsal of commit 749111a, the offset that puts the trip codes exactly 47 apart (39.97 mV at ss, codes 73 and 120) leaves 1.0407 % after tracking from 105 C to -40 C, and the largest mismatch residual of the same run (+0.3263 %) would bring it to about 1.37 %. At the crossed corner ss_rc_low the same case leaves 1.6439 % with no mismatch, which stands in the pending list (the document on crossed corners, section 8). Closing it needs a detector gain of about 34 mV per 1 % of duty with a 10-code limit, or a comparator trimmed to about 1.2 mV of offset sigma (the logic document, section 4.4), which is not built.
     - ``logic`` bench cases ``track_term_plus``, ``track_term_minus``, ``track_duty_plus`` and ``track_duty_minus`` (row ``logic_failures``), and rows ``duty_tracked_error_offset`` and ``duty_replay_offset`` of the ``corrector`` bench at ss and 55 % input, calibrated at 105 C and tracked to -40 C, with the trip codes exactly 47 apart (the document on duty-cycle calibration, section 5.3).
   * - DR-36
     - Equal trip codes load the first code past the crossing, where both swap states say down, so tracking flips the code every microsecond. The flip is 1.2 ohm for the termination and over 2 % of duty at the corrector's carry in mismatch sample 3.
     - minor
     - Fixed in part. Tracking moves only after two periods agree, and a step down waits 32 periods after a step up or a calibration. With equal trip codes the code stays at the calibrated code for 32 us and then visits the code below for 2 us, so it still leaves the crossing 2 us in about 35 us. Removing that visit needs the replica to have a code of its own. The lane reads the register dump at done (DR-19).
     - ``logic`` bench case ``equal_trips`` (row ``logic_failures``), in which both codes stay steady for 10 us.
   * - DR-37
     - The comparator's swap gates reopen when ck falls, about 100 ps before cki starts the reset, while the input pair's gates still hold about 32 mV of evaluation kick, so at ss and -40 C the last decision leaves about 0.18 mV at the pins before the next, and the decision at code 90 depends on the one before it.
     - serious
     - Fixed. The swap gates conduct only in a window that opens after cki has fallen and the reset has equalised both sides, from a three-inverter delay on cki, and closes when ck rises, ahead of cki. The window opens 0.74 to 1.35 ns after ck falls and lasts 0.84 to 1.37 ns over the corners, and the shift that a decision leaves at the pins is at most 0.0240 mV (the design note "Comparator swap window after the reset").
     - Rows ``comparator_kick_shift_high`` and ``comparator_kick_shift_low`` at every corner and both temperature ends, and ``duty_replay`` at the 12 corner points of the corrector.
   * - DR-38
     - Every decision deck drives the detector from the clock's ideal mean and adds the ripple at the comparator pins, and the transistor check ran at one point a corner, so the offset case, the tracked tables, the 105 C calibrations and the mismatch samples were never checked.
     - serious
     - Fixed. Every decision of the calibration, tracking and offset tables that lies within 0.5 mV of where its swap state's decisions change is taken again in a short transient of the tree, the detector and the comparator together, from that code's operating point with the detector preset, at every corner point and at the offset case. The document on duty-cycle calibration lists every source in the decision decks.
     - Rows ``duty_replay`` (duty_in 45 and 55 %, -40 and 105 C, every corner) and ``duty_replay_offset`` (the offset case at ss).
   * - DR-39
     - ``cml_clkbuf``, ``cml_latch``, ``cml_mux2``, ``bias_gen``, ``predriver`` and the driver's units passed m without mult, so the clock buffers inside the duty loop drew 2.8 to 3.2 times the sigma that is due.
     - moderate
     - Fixed. Every instance with m passes the same mult, in every cell, with no size changed and identical currents with mismatch off. At 50 % input the eight mismatch samples moved from codes 113 to 147 to codes 120 to 136 and their worst residual from 0.2678 to 0.0840 % (the design note "Mismatch of devices scaled by m"). In the CI rehearsal of commit 749111a the 24 samples give at most 0.3263 %, against 0.4176 % in that of commit 09e9a66, and the termination's samples did not move. Drawn cells are to keep mult for LVS.
     - The netlist test of the cells, which fails on any instance whose m and mult differ, and rows ``duty_error_mismatch``, ``termination_p_mismatch`` and ``termination_n_mismatch``.
   * - DR-40
     - Override held over one decision of a search made that decision read the written code, and the search finished with no flag (DCC 82 where a clean run finds 100, TERM 23 where it finds 21), and a start written with override set failed both loops silently.
     - moderate
     - Fixed. Override in TERM_CAL or DUTY_CAL aborts the calibration with its fail flag and its fallback code, and bring-up goes on as after any failed calibration (the logic document, section 4.3). Two paths of the search were registered to keep the slow corner's setup slack positive (the design note "Step count and tracking rest missing setup at the slow corner").
     - ``logic`` bench cases ``override_at_start``, ``override_in_term_search`` and ``override_in_duty_search`` (rows ``logic_failures`` and ``logic_cal_fail_flagged``).
   * - DR-41
     - With equal trip codes tracking steps to the code below and back for about 2 us of every 35 us (TERM 21 to 20, DCC 101 to 100).
     - minor
     - Stated. The logic document gives the toggling and its size, one code of 1.3 ohm or about 0.15 % of duty, inside both rows. A replica code of its own (DR-23) remains the way to remove it.
     - ``logic`` bench cases ``equal_trips`` and ``equal_trips_long`` (row ``logic_failures``). The second tracks at ss, 27 C and 55 % input for 40 us in DATA, requires exactly the two steps of each code that the rest and the two-period rule give (TERM 21 to 20 and back, DCC 100 to 99 and back), and holds both rows on the model at every code visited (at worst 50.494 ohm and +0.167 %).
   * - DR-42
     - Extraction writes one device a finger, so the drawn blocks raise the lane from about 1080 to 1985 transistors, and the whole run would pass the CI limit on the slower machines.
     - serious
     - Fixed before layout. The corrector predicts its decisions away from balance and simulates only those near it, and the driver runs its post-code sweep only at the slow corner, where its rows read it (the design notes "Corrector bench over its CPU budget" and "Driver bench runs that no row reads"). The merged extraction of the drawn blocks is DR-50.
     - The CI report's CPU a bench in units of L, on the same run.
   * - DR-43
     - The driver's wire-load table counts each common-source strip at 103.7 aF/um, while a Magic extraction of generated rows gives 131 to 142 aF/um in li1 alone and 296 to 336 aF/um with the generator's default metal1, which would add about 26 fF to the main common source and take the floor to 0.012 to 0.016 dB.
     - serious for layout
     - Open. The common-source strips are to be drawn in li1 only, and the table rebuilt from a Magic extraction of a generated group of the driver's own fingers before the driver is drawn.
     - Row ``deemph_floor`` at ss at both temperature ends with the rebuilt estimates, then on the extracted driver (still to be run).
   * - DR-44
     - ``tx_pad`` holds an ideal 100 fF capacitor and the driver five estimated wire capacitors, which LVS refuses, and Magic writes the ESD diodes without ``rs_int=0``, which stalled ngspice at 1.6 ns in a driver-and-pad run at ss.
     - serious for layout
     - Open. The output stage with its loads (``tx_driver``) is to be drawn alone, its estimated wire capacitors leave in the commit that adds its layout key, and the pad stays a schematic block.
     - LVS of the drawn driver in its own configuration (still to be added).
   * - DR-45
     - The driver bench reads the pair currents by device names that extraction removes, so every driver row would fail on the extracted cell.
     - serious for layout
     - Open. Each tap's current is to be taken at the ports, as the change in the two pad currents between its operating code and code 0 with the pads held at their operating voltages.
     - The driver rows on the schematic against the probed currents within 1 %, then on the extracted driver (still to be added).
   * - DR-46
     - The specification asks for ``signoff run`` on each configuration in ``signoff/``, but CI ran ``signoff/cotbin.toml`` alone while the crossed-corner configuration sat in the same folder.
     - serious
     - Fixed. The crossed-corner configuration lives in ``corners/`` as the ``make crossed`` target, and ``make test`` runs ``signoff run`` on every configuration in ``signoff/`` side by side, each into its own folder, and prints one verdict a configuration.
     - The CI log's verdict lines, one a configuration.
   * - DR-47
     - The slice level instances neither the duty detector nor the replica and comparators, so the detector's 5 kohm and 1.17 pF do not load the 2 GHz clock at the selectors and the replica's 0.34 mA is not in the energy.
     - moderate
     - Open. The slice level is to hold the detector on its clock nets and the replica and both comparators on the slice's supplies, as in data mode.
     - The lane's eyes and energy at every corner with them in place (still to be run).
   * - DR-48
     - The lane's energy, model agreement and window drift are computed inside the lane bench by code that no test imports, so a flipped current sign or a window past the record would give zero or less, which meets the energy row.
     - moderate
     - Open. The measurements are to move into the measurement package with known-answer tests, and a power that is not positive is to stop the bench.
     - Those tests (still to be added).
   * - DR-49
     - The open reason of the tracking dead band quoted the offset case before the gated comparator (trip codes 40 apart) and a mismatch sample before mult, and the 47-code offset that the separation limit accepts had not been run.
     - moderate
     - Fixed. The offset case centres its span on the crossing, so its trip codes lie exactly 47 codes apart (73 and 120 at ss, 39.97 mV), and the reason is restated from one run.
     - Rows ``duty_tracked_error_offset`` and ``duty_replay_offset`` at ss.
   * - DR-50
     - With both blocks extracted finger by finger the slice level grows from 1077 to 1985 transistors, and to 2321 with the blocks of DR-47, so the lane alone would take about 6.5 L and the whole run about 17 L against 14 L.
     - serious
     - Open. Each drawn block is to be simulated from the project's own Magic extraction with parallel devices merged and ``mult`` equal to ``m``, given to the sign-off tool through the cell's ``extracted`` key.
     - The lane's CPU a corner in the CI report against its share, and LVS of that netlist in each drawn configuration (still to be added).
   * - DR-51
     - L was the schematic lane at tt in the same run, which no longer runs once a block is drawn, and the blocks of DR-47 would move it by 31 %.
     - serious
     - Fixed. L is 23 times R, the CPU of a frozen copy of the CMOS block deck at tt as it stood at commit ab6a9a0, with its cells, kept as a test case and timed by CI in every run while the sign-off runs are under way.
     - ``.ci/run`` prints R, L and each bench's share of L.
   * - DR-52
     - Checking every near-balance decision with one long transient of the tree at the loop's wait would cost 4 to 7 L, more than the corrector's share.
     - serious
     - Fixed. Each swap state's near-balance decisions are checked in one short transient from its own operating point with the detector preset, and the detector's settling is held by ``duty_det_settle``. In the CI rehearsal of commit 749111a a corner point took 70.0 to 117.9 CPU s, checks included, and the whole corrector bench 2292.7 CPU s, 1.33 L against its 2.5 L (the design note "Corrector bench over its CPU budget"). Its 96 checked decisions, 92 at the corner points and 4 in the offset case, all agreed with the table.
     - The corrector's CPU in the CI report against its 2.5 L, and rows ``duty_replay`` and ``duty_replay_offset``.
   * - DR-53
     - The alternation band includes the comparator's own offset, so a 0.05 mV row on it would fail with no memory at all.
     - moderate
     - Fixed. The row holds the shift that one decision leaves at the pins before the next, with the swap state's own trip point plus or minus 3 mV held through 10 kohm and 0.5 pF. With the window of DR-37 every point of a scratch sweep from 0.05 to 0.5 mV gave 38 of 38 agreeing decisions at every corner, temperature end and swap state, and the comparator's settling stays within 2.146 ns against 3.5 ns.
     - Rows ``comparator_kick_shift_high`` and ``comparator_kick_shift_low``, and ``comparator_settle``, at every corner and both temperature ends.
   * - DR-54
     - The CPU report read one configuration's folder, so the drawn blocks' share could not be checked.
     - moderate
     - Fixed. The report covers every configuration's folder and gives each configuration's time outside its benches (the sign-off tool, Magic, extraction and LVS) a line of its own.
     - The CI log's CPU table, with a line for each configuration.
   * - DR-55
     - At ss and 105 C the 2 GHz clock reaches the selectors at 0.326 V per side with a 109 ps rise, against 0.4 V, and the main tap's selector dips 73 mV where the data hold.
     - moderate
     - Open. Less capacitance on the 2 GHz clock net or more drive in its last buffer, sized with the detector in place.
     - A lane row on the 2 GHz clock swing at the selectors' clock pins, at least 0.4 V per side at every corner (still to be added).
   * - DR-56
     - The pre tap reaches the pads 18.6 ps after main at ss, with 11 ps of pattern-dependent spread, because its selector drives twice the predriver gate of the others.
     - moderate
     - In part. The pre predriver's input pair stops at two units, so the pre selector carries the gate of the others. A second selector in parallel stopped the 2 GHz clock in the corrector's tree at ss (DR-55). The spread is not measured yet.
     - A lane row on the spread of the three taps' 50 % points at the pads, within 3 ps at every corner (still to be added).
   * - DR-57
     - The lane's victim idles with every tap low before bit 0, while the model takes the symbols before bit 0 as the middle level, so about 1 mV of start-up tail remains in the compared window.
     - minor
     - Open. The model is to start from the lane's idle.
     - Row ``eye_window_drift`` and the model's agreement at every corner.
   * - DR-58
     - The driver pulse bench drives the predrivers with a 67 ps ramp through 400 ohm, while the selectors give about 110 ps at ss, so the model's pulses and aggressors switch about 17 % faster than the slice.
     - minor, conservative
     - Open. The pulse bench is to drive the predrivers from a selector.
     - The model's agreement and the printed edge rate at every corner.
   * - DR-59
     - The 4:2 selector's outputs dip by about a quarter of their swing where the data hold, and the selector's inputs are not saved, so the cause is not known.
     - minor
     - Open. The inputs are to be saved and the cause found at ss and ff and kept in a note.
     - The margin rows at every corner.
   * - DR-60
     - Neighbours' data at other alignments narrow the ss eyes, to 0.285 and 0.322 UI over all 254.
     - serious
     - The tap choice takes every alignment. The upper width, 0.316 UI, is listed unmet.
     - Rows ``neighbour_eye_*`` at ss.

2 Notes on the findings
-----------------------

DR-8 holds for the start-up tail and two periods of warm-up remove it, but the lane found a second effect. PRBS7 has an odd period, so every bit moves between the even and odd half-rate paths from one period to the next, and the two paths differ by the duty error of the 2 GHz clock and their own latches. With the first driver, neighbouring periods differed by 6.2 % at tt and 8.7 % at ss, while periods two apart agreed within 4 %. With the tap signs of DR-15 the eyes are wide enough that the difference between the two paths costs little, and neighbouring periods agree within 1.81 % at every corner (``signoff run signoff/cotbin.toml`` in the CI run of commit a38ab34, schematic, 384 bits). The duty loop is built and holds the residual duty error within 0.549 % at every corner (the document on duty-cycle calibration, section 4.1), and the lane runs at the corrector code that the duty loop finds at its corner (DR-19). In the CI run of commit 14feb98, with the taps chosen for random data, neighbouring periods agree within 1.63 %.

A 1.5 % duty error moves every other edge by 0.03 UI, so an ideal duo-binary pattern loses 0.03 UI of width at a 51.5 % clock and keeps 0.97 UI. The plan's figure of 0.94 UI counts the movement twice; it is the width at a 53 % clock. The known-answer test asserts both geometries, and the width budget keeps the larger allowance.

R2-2 was wrong in its cause. The model had taken the first-cut driver's signs, in which the pre and post taps both subtract, and with those signs it could not make the two duo-binary cursors equal without a large third cursor. With the pre and main taps adding and the post tap subtracting, the same three taps open both eyes beyond 0.35 UI at every corner (DR-15), as the design note on the tap signs shows with the lane's figures before and after the change.

The review of the calibrated slice also found records that were untrue or missing. The documents now give the CML swing at ss and the window drift as met and both loops as built, the crossed-corner configuration is kept in the tree (the document on crossed corners, section 1), and the README's results table takes each status from the sign-off report's own table. The lane's fixed codes were DR-19, and the open findings stand in the pending list with the rows or cases that will cover them.
