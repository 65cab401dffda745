Cotbin design review
====================

1 Findings on the plan
----------------------

The plan was reviewed before circuit design, and a second review of it found three more cases (R2-1 to R2-3). The first transistor lane showed that the tap signs were wrong (DR-15), and the change of signs was reviewed again, which found DR-16 to DR-18. Each finding below keeps its failing case, its severity, the fix (or the reason there is none yet) and the test or run that covers it. A test named here runs in CI, and a row named here is a row of the sign-off configuration.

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
     - ``duty_det`` has two RC sections at the selector clock inputs, after the last buffer. Its ripple is at most 0.034 % of duty (row ``duty_det_ripple``). A sweep of the comparator's clock phase over eight steps of one 2 GHz period finds the same code at tt and 50 % input (row ``duty_phase_shift``, spread 0 in the CI run of commit a38ab34). The detector's settling within the loop's settle time (row ``duty_det_settle``) is open and pending.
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

2 Notes on the findings
-----------------------

DR-8 holds for the start-up tail and two periods of warm-up remove it, but the lane found a second effect. PRBS7 has an odd period, so every bit moves between the even and odd half-rate paths from one period to the next, and the two paths differ by the duty error of the 2 GHz clock and their own latches. With the first driver, neighbouring periods differed by 6.2 % at tt and 8.7 % at ss, while periods two apart agreed within 4 %. With the tap signs of DR-15 the eyes are wide enough that the difference between the two paths costs little, and neighbouring periods agree within 1.81 % at every corner (``signoff run signoff/cotbin.toml`` in the CI run of commit a38ab34, schematic, 384 bits). The duty loop is built and holds the residual duty error within 0.549 % at every corner (the document on duty-cycle calibration, section 4.1), but the lane still runs at the fixed corrector code 128 until it takes its codes from the logic (DR-19).

A 1.5 % duty error moves every other edge by 0.03 UI, so an ideal duo-binary pattern loses 0.03 UI of width at a 51.5 % clock and keeps 0.97 UI. The plan's figure of 0.94 UI counts the movement twice; it is the width at a 53 % clock. The known-answer test asserts both geometries, and the width budget keeps the larger allowance.

R2-2 was wrong in its cause. The model had taken the first-cut driver's signs, in which the pre and post taps both subtract, and with those signs it could not make the two duo-binary cursors equal without a large third cursor. With the pre and main taps adding and the post tap subtracting, the same three taps open both eyes beyond 0.35 UI at every corner (DR-15), as the design note on the tap signs shows with the lane's figures before and after the change.
