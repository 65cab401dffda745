Cotbin bring-up in the benches
==============================

1 Design
--------

Every bench that uses an operating code runs the slice's own bring-up at its corner and temperature first, so that the lane, the eye budget and the driver bench see exactly the codes that the logic wrote. The order is that of the architecture document, section 5 (Model and codes).

1. The termination decks of the termination bench run at the bench's own temperature. The pad sweep gives each side's resistance at every code, and the decision decks give the transistor comparator's decisions that the two searches read, without the replica settling runs. Every other entry of the table is marked unfilled.
2. The corrector bench's calibration runs at 50 % input, because the bench clocks are square. It simulates the clock tree at the codes that the logic reads, and the comparator's decision on the detector output settled from the code held before.
3. ``bringup_tb`` brings ``cotbin_logic`` up on both tables in Icarus: enable and start, the termination search, the duty search, the tap load and DATA.
4. The driver at full scale and the clock duty at the selector inputs are simulated at the termination and corrector codes just found, and the model chooses the taps on those block figures.
5. ``bringup_tb`` runs again on the same tables with the model's taps written to TAPS before the start, because the sequencer loads the tap outputs from TAPS in its TAP_LOAD state. Its register dump at the end of bring-up is the one source of all five codes.

The second bring-up must find the same termination and corrector codes as the first, and the code pins of the logic must equal its registers. The lane then writes its deck, reads the five codes back from the deck's static code sources and compares them with the dump before ngspice starts.

2 Register dump
---------------

``bringup_tb`` prints each decision of both searches, both loops' trip codes, the code pins, and the registers below, read through the register port once the sequencer is in DATA.

.. list-table::
   :header-rows: 1

   * - Register
     - Fields used
     - Check
   * - STATUS
     - state [2:0], done [3], term_fail [4], duty_fail [5], term_timeout [6], duty_timeout [7]
     - state DATA, done set, every flag clear
   * - TAPS
     - pre [4:0], main [9:5], post [14:10]
     - equal to the taps written
   * - TERM
     - found termination code [4:0]
     - equal to the thermometer count of the legs
   * - DCC
     - found corrector code [7:0]
     - equal to the corrector code pins
   * - CTRL, TIMEOUT
     - printed
     - none

A bench stops with an error when the dump is short or garbled, when bring-up did not end in DATA, when a fail or time-out flag is set, when the taps read back otherwise than written, and when a deck drives a code other than the dump's. Each duty decision that the logic read must have been simulated from the code held before it, and ``bringup_tb`` stops with ``$fatal`` when either search samples an unfilled entry. The tests of these cases use canned dumps in ``tests/cases/`` (a good one and one with the termination fail flag set) and the testbench on the model's tables.

3 Figures printed
-----------------

The lane, the budget bench and the driver bench print the figures below with their others.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``code_pre``, ``code_main``, ``code_post``
     - tap codes from TAPS
   * - ``code_term``, ``code_dcc``
     - termination and corrector codes from TERM and DCC
   * - ``term_r_p_ohm``, ``term_r_n_ohm``
     - pad resistance of each side at ``code_term``, from the bench's own pad sweep
   * - ``term_cal_failed``, ``duty_cal_failed``
     - fail flags from STATUS
   * - ``term_trip_straight``, ``term_trip_swapped``, ``duty_trip_straight``, ``duty_trip_swapped``
     - trip codes of both searches

4 Results
---------

The table below gives the bring-up of each lane run in the CI run of commit 14feb98 (``bash .ci/run`` on a clean clone, ``signoff run signoff/cotbin.toml``). The decisions come from the schematic at the corner's own temperature, the logic is the RTL in Icarus, and the lane figures are from the schematic with 384 bits simulated and 127 compared. The training trace of the ss lane is ``doc/figures/training_ss.png``.

=========================================  ==============  ==============  ==============
Figure                                     tt, 27 C        ss, 105 C       ff, -40 C
=========================================  ==============  ==============  ==============
termination trips, straight/swapped        17/15           25/24           7/5
termination code (TERM)                    16              24              6
pad resistance at that code (ohm a side)   49.462          49.643          49.711
corrector trips, straight/swapped          128/128         128/128         130/129
corrector code (DCC)                       128             128             129
clock duty at that code (%)                49.989          49.992          50.119
taps pre/main/post (TAPS)                  26/27/31        25/26/31        25/27/31
fail and time-out flags                    none            none            none
=========================================  ==============  ==============  ==============

At ss and 105 C the termination bench's own calibration in the same run also found code 24, and at ff and -40 C code 6. The driver bench ran its own bring-up at both temperature ends of every corner and found termination codes 14 and 17 at tt, 21 and 24 at ss, and 6 and 9 at ff.

5 Cost
------

In the CI run of commit 14feb98 the lane spent 302 to 314 CPU s outside its whole-lane transient, against about 120 s before the bring-up (the design note on the lane's CPU time, section 4), so the bring-up, its block runs and the two Icarus runs add about 190 CPU s a lane. Most of it is the corrector's tree and decision runs. The budget bench took 284.7 to 289.4 CPU s, and the driver bench spent 251.0 to 276.0 CPU s on its codes.
