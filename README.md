# Cotbin

Cotbin is the transmit slice of a switch line card. It is a 4 Gb/s current-mode NRZ transmitter on SKY130 at 1.8 V that drives one 100 ohm twin-ax lane beside two neighbouring lanes. A duo-binary precoder in the logic and a three-tap FFE in the driver shape the pulse so that the FFE and the cable together give the duo-binary response 1 + z^-1 at the far end, where two slicers and an XOR decode the data. Part of the cable's loss near 2 GHz is used rather than undone.

The cable already makes the first post-cursor a large share of the main cursor, so the FFE does not undo it. The pre and main taps add and the post tap subtracts: the pre tap (13.5 mA at its top code) sets the first duo-binary cursor, the main tap (6.5 mA full scale) raises the second to match it, and the post tap (8.5 mA full scale) cancels the third. The slice trains itself at every corner. The logic's bring-up calibrates the termination and the duty-cycle corrector on the decisions of the corner's own transistor comparators, and the model chooses the tap codes from block simulations on transistors at the found codes: the driver's pulse responses, edge rate and output impedance, and the duty of the 2 GHz clock at the selectors. The codes maximise the smaller of two scores, that of the 1e-12 eye of random data without aggressors and that of the PRBS7 eye at the worst alignment of the neighbours' data. The pre code stays at its top code unless main or post reaches a range end, and then it is searched too. The taps are written to the logic's TAPS register, and the lane, the eye budget and the driver bench take all five codes from the logic's register dump (the document on bring-up in the benches).

## 1 Block diagram

The data path is shown below. Widths are per stream and rates are per wire.

```
 logic (250 MHz)                CMOS tree                 CML
 PRBS7 -> precoder -> 32:16 --16 x 250M--> 16:8 --8 x 500M--> 8:4 --4 x 1G--> cmos2cml -> retime (1 GHz)
                                                                                              |
                                                                                   4:2 --2 x 2G--> retime (2 GHz falling)
                                                                                              |
                                                                  E0 O0 E1 E2 O1 O2 retiming latches
                                                                              |     |     |
 bench clocks: 2 GHz -> dcc -> cml_clkbuf -----------------------------> pre  main  post selectors (4 Gb/s)
               1 GHz -> cml_clkbuf;  500 MHz, 250 MHz -> cmos_clksplit       |     |     |
                                                                          predrivers -> tx_driver -> tx_pad
                                                                          (tail DACs, thermometer loads)
                                                                                       |
                                                                     coupled cable, two aggressor pairs
                                                                                       |
                                                             far end: 100 ohm, 200 fF per side, two slicers, XOR
```

Every block of the data path is a hand-written SPICE subcircuit on the kit's devices under `circuits/`, and the levels that join them are under `circuits/levels/`. The logic is SystemVerilog under `rtl/`. The cable is the project's own coupled RLGC model of three pairs, fitted by scikit-rf and written as a SPICE subcircuit at build time (`channel/`). The model that chooses the tap codes and the aggressor skew, and that computes the deterministic and statistical eyes of the eye budget, is under `model/`. It is described in the document on the eye budget (`doc/budget.rst`). The far-end measurement is under `measure/`.

## 2 Results

The table below gives the rows of the specification and of the project's own review as the CI rehearsal of commit 143c903 printed them (`bash .ci/run` on a clean clone with an empty HOME, `signoff run` on every configuration in `signoff/`, which holds `cotbin.toml` alone, SIGNOFF OPEN, faults 3 of 3, 847 tests passed, 3015 s of wall time). The table was generated at a later commit, whose change since 143c903 is this table. The rehearsal of commit dd01da7, whose circuits, benches and model are the same, printed the same figures. Each figure comes from the schematic (no block is drawn yet), from the model on schematic blocks, from the RTL in Icarus, from ngspice on the kit's devices alone (the `mult` rows), or from the stock OpenROAD flow on the logic (Source "configured"), as its Source column says, with the bits stated. Every lane, budget and driver figure was taken at the five codes that the logic's bring-up wrote at that corner and temperature. `signoff run signoff/cotbin.toml` ends SIGNOFF OPEN, which is not a sign-off: every row that it judges is met but `neighbour_eye_upper_width`, which stands in `signoff/pending` with its reason. The slice is not finished in other ways too: the layout that the specification asks for (the drawn selectors and output stage, their extraction back in the lane and the layout fault) and the open findings of the design review stand in `signoff/pending` as the project's own items, which a configuration of kind models does not judge.

The eye rows assume neighbouring slices on the same clock whose pad crossings lie within +-0.25 UI of the victim's. The specification's eye rows (`eye_upper_height` to `eye_lower_width`) are taken at one alignment of the neighbours' data, the victim's PRBS7 shifted by 42 and 85 bits, at the worst of the 25 skew pairs within +-0.25 UI that the model finds. The rows `neighbour_eye_upper_height` to `neighbour_eye_lower_width` hold the same eyes at the worst of every alignment of each neighbour's data (the 127 shifts of the victim's precoded sequence, as sent or inverted) and all 25 skew pairs, by superposition of each neighbour's crosstalk on the transistor far end. For some alignments of the neighbours' data the upper eye at ss is narrower than 0.35 UI: 0.3158 UI at the worst (`neighbour_eye_upper_width`, missed and listed in `signoff/pending`), while the lower eye is 0.3691 UI wide and the heights are 41.59 and 49.35 mV there. Neighbours further off than +-0.25 UI are not covered. Over eight skews a side spanning the whole UI the same run gives 0.3053 and 0.3443 UI at ss, so neighbours further off fail both eye width rows there, while the heights stay at 37.52 and 45.0 mV (the lane's figures `neighbour_any_skew_*`, schematic, 127 compared bits, every alignment).

`make results` writes the table again from the last sign-off run (`python -m reports.results_table build/signoff/cotbin`). Each row's limit, worst value, place and status are taken from the run's own report (`report.json` and `spec/table.md`), the source and the bits from the bench logs, and the commit that was run and whether its tree was clean from the record that `make signoff` takes before the run and puts in the run folder (`source.txt`). A run in which a row has no value, a bench with a data pattern prints no bit count, or no commit is recorded, is refused.

<!-- results begin -->
<!-- generated by python -m reports.results_table; do not edit by hand -->

The table was generated from the sign-off run of commit 143c90353b971c7ac3c495f3e2f20256ef6dbdab (SIGNOFF OPEN), made on a clean tree.

| Row | Limit | Worst value | Where | Source | Bits | Status |
|---|---|---|---|---|---|---|
| lane_errors_tt | at most 0 bits | 0 | tt | schematic | 384 | met on the schematic |
| lane_errors | at most 0 bits | 0 | tt | schematic | 384 | met on the schematic |
| lane_bits | at least 127 bits | 127 | tt | schematic | 384 | met on the schematic |
| eye_upper_height | at least 30 mV | 80.74 | ss | schematic | 384 | met on the schematic |
| eye_lower_height | at least 30 mV | 89.81 | ss | schematic | 384 | met on the schematic |
| eye_upper_width | at least 0.35 UI | 0.5007 | ss | schematic | 384 | met on the schematic |
| eye_lower_width | at least 0.35 UI | 0.5074 | ss | schematic | 384 | met on the schematic |
| energy | at most 44 pJ/bit | 35.719 | tt | schematic | 384 | met on the schematic |
| model_agreement_upper | at most 20 % | 9.5 | ff | schematic | 384 | met on the schematic |
| model_agreement_lower | at most 20 % | 6.6 | tt | schematic | 384 | met on the schematic |
| model_db_penalty | at least 6.01 and at most 6.03 dB | 6.0206 | tt | model on schematic blocks | 384 | met on the schematic |
| model_eye_upper | at least 30 mV | 83.72 | ss | model on schematic blocks | 384 | met on the schematic |
| model_eye_lower | at least 30 mV | 87.36 | ss | model on schematic blocks | 384 | met on the schematic |
| model_eye_upper_width | at least 0.35 UI | 0.5012 | ss | model on schematic blocks | 384 | met on the schematic |
| model_eye_lower_width | at least 0.35 UI | 0.5552 | ss | model on schematic blocks | 384 | met on the schematic |
| stretch_cable_24db_height | at least 30 mV | 20.1 | ss | model on schematic blocks | 384 | missed on the schematic, stretch, gates nothing |
| stretch_cable_24db_width | at least 0.35 UI | 0.172 | ss | model on schematic blocks | 384 | missed on the schematic, stretch, gates nothing |
| stretch_crosstalk_loss | at most 25 % | 100 | tt | model on schematic blocks | 384 | missed on the schematic, stretch, gates nothing |
| return_loss | at most -12 dB | -17.707 | ss temp=105 | schematic | 416 | met on the schematic |
| deemph_span | at least 8 dB | 8.8471 | ss temp=-40 | schematic | 416 | met on the schematic |
| deemph_floor | at most 0.01 dB | 0.00646 | ss temp=105 | schematic | 416 | met on the schematic |
| deemph_steps | at least 16 steps | 31 | ss temp=-40 | schematic | 416 | met on the schematic |
| deemph_reversals | at most 0 steps | 0 | ss temp=-40 | schematic | 416 | met on the schematic |
| termination_p | at least 45 and at most 55 ohm | 49.066 | tt temp=105 | schematic | none (no data pattern) | met on the schematic |
| termination_n | at least 45 and at most 55 ohm | 49.066 | tt temp=105 | schematic | none (no data pattern) | met on the schematic |
| termination_p_mismatch | at least 45 and at most 55 ohm | 49.237 | tt sample 3 | schematic | none (no data pattern) | met on the schematic |
| termination_n_mismatch | at least 45 and at most 55 ohm | 49.323 | tt sample 3 | schematic | none (no data pattern) | met on the schematic |
| termination_cal_ok | at most 0 flags | 0 | tt temp=-40 | schematic | none (no data pattern) | met on the schematic |
| termination_cal_ok_mismatch | at most 0 flags | 0 | tt sample 1 | schematic | none (no data pattern) | met on the schematic |
| duty_error | at most 1.5 % | 0.5671 | ss duty_in=55 temp=105 | schematic | none (no data pattern) | met on the schematic |
| duty_error_mismatch | at most 1.5 % | 0.2928 | tt duty_in=55 sample 3 | schematic | none (no data pattern) | met on the schematic |
| duty_cal_ok | at most 0 flags | 0 | tt duty_in=45 temp=-40 | schematic | none (no data pattern) | met on the schematic |
| duty_cal_ok_mismatch | at most 0 flags | 0 | tt duty_in=45 sample 1 | schematic | none (no data pattern) | met on the schematic |
| logic_failures | at most 0 checks | 0 | tt | RTL in Icarus | none (no data pattern) | met |
| logic_checks | at least 1 checks | 812 | tt | RTL in Icarus | none (no data pattern) | met |
| logic_cal_fail_flagged | at least 1 cases | 8 | tt | RTL in Icarus | none (no data pattern) | met |
| logic_reset_unknown | at most 0 outputs | 0 | tt | RTL in Icarus | none (no data pattern) | met |
| flow_route_violations | at most 0 violations | 0 | tt | configured | none (no data pattern) | met |
| flow_setup_slow | at least 0 ns | 0.0463 | tt | configured | none (no data pattern) | met |
| flow_hold_slow | at least 0 ns | 0.3085 | tt | configured | none (no data pattern) | met |
| flow_setup_fast | at least 0 ns | 0.6237 | tt | configured | none (no data pattern) | met |
| flow_hold_fast | at least 0 ns | 0.1264 | tt | configured | none (no data pattern) | met |
| flow_derate | at least 5 % | 5 | tt | configured | none (no data pattern) | met |
| tap_order | at most 0 errors | 0 | tt | schematic | 60 | met on the schematic |
| tap_pre_to_main | at least 0.9 and at most 1.1 UI | 1.0008 | tt | schematic | 60 | met on the schematic |
| tap_main_to_post | at least 0.9 and at most 1.1 UI | 0.99604 | ss | schematic | 60 | met on the schematic |
| margin_words | at least 25 % | 42.7 | ss | schematic | 384 | met on the schematic |
| margin_half | at least 25 % | 42.4 | ff | schematic | 384 | met on the schematic |
| margin_cml | at least 25 % | 34.6 | ss | schematic | 384 | met on the schematic |
| margin_half_rate | at least 25 % | 47.2 | ff | schematic | 384 | met on the schematic |
| eye_window_drift | at most 5 % | 1.19 | ff | schematic | 384 | met on the schematic |
| neighbour_eye_upper_height | at least 30 mV | 41.59 | ss | schematic | 384 | met on the schematic |
| neighbour_eye_lower_height | at least 30 mV | 49.35 | ss | schematic | 384 | met on the schematic |
| neighbour_eye_upper_width | at least 0.35 UI | 0.3158 | ss | schematic | 384 | missed on the schematic, pending |
| neighbour_eye_lower_width | at least 0.35 UI | 0.3691 | ss | schematic | 384 | met on the schematic |
| driver_steered_share | at least 0.97 | 0.99906 | ss temp=105 | schematic | 416 | met on the schematic |
| driver_pad_low | at least 0.55 V | 0.6517 | ss temp=-40 | schematic | 416 | met on the schematic |
| cml_swing_ff | at least 0.4 V | 0.46958 | ff | schematic | 16 | met on the schematic |
| cml_swing_ss | at least 0.4 V | 0.40871 | ss temp=105 | schematic | 16 | met on the schematic |
| cml_headroom_ss | at least 0 V | 0.06231 | ss temp=105 | schematic | 16 | met on the schematic |
| dcc_range_low | at most 39.5 % | 34.47 | ff | schematic | none (no data pattern) | met on the schematic |
| dcc_range_high | at least 60.5 % | 65.221 | ff | schematic | none (no data pattern) | met on the schematic |
| dcc_step | at most 0.25 % | 0.19247 | ss | schematic | none (no data pattern) | met on the schematic |
| comparator_decisions | at most 0 decisions | 0 | tt temp=-40 | schematic | none (no data pattern) | met on the schematic |
| comparator_settle | at most 3.5 ns | 2.146 | ss temp=-40 | schematic | none (no data pattern) | met on the schematic |
| comparator_kick_shift_high | at least -0.05 and at most 0.05 mV | -0.0234 | tt temp=-40 | schematic | none (no data pattern) | met on the schematic |
| comparator_kick_shift_low | at least -0.05 and at most 0.05 mV | 0.024 | tt temp=-40 | schematic | none (no data pattern) | met on the schematic |
| comparator_offset_sigma | at most 5 mV | 1.4883 | tt, sigma of 16 samples | schematic | none (no data pattern) | met on the schematic |
| mult_sigma_ratio | at least 0.8 and at most 1.25 | 1.0435 | tt, mean of 16 samples | ngspice on the kit's devices | none (no data pattern) | met |
| mult_current | at least 0.999 and at most 1.001 | 1 | tt | ngspice on the kit's devices | none (no data pattern) | met |
| termination_step | at least 8 mV | 8.483 | tt temp=-40 | schematic | none (no data pattern) | met on the schematic |
| termination_tracked_p | at least 45 and at most 55 ohm | 50.909 | ff temp=-40 | schematic | none (no data pattern) | met on the schematic |
| termination_tracked_n | at least 45 and at most 55 ohm | 50.909 | ff temp=-40 | schematic | none (no data pattern) | met on the schematic |
| termination_replica_settle | at least 0 ns | 9.575 | ss temp=105 | schematic | none (no data pattern) | met on the schematic |
| duty_det_ripple | at most 0.05 % | 0.0324 | ff duty_in=55 temp=-40 | schematic | none (no data pattern) | met on the schematic |
| duty_det_settle | at least 0 ns | 24 | ss duty_in=45 temp=105 | schematic | none (no data pattern) | met on the schematic |
| duty_phase_shift | at most 0.1 % | 0 | tt comparator_phases=8 duty_in=50 | schematic | none (no data pattern) | met on the schematic |
| duty_replay | at most 0 decisions | 0 | tt duty_in=45 temp=-40 | schematic | none (no data pattern) | met on the schematic |
| duty_tracked_error | at most 1.5 % | 0.5671 | ss duty_in=55 temp=-40 | schematic | none (no data pattern) | met on the schematic |
| duty_replay_offset | at most 0 decisions | 0 | ss comparator_offset=1 duty_in=55 temp=105 | schematic | none (no data pattern) | met on the schematic |
| duty_tracked_error_offset | at most 1.5 % | 1.0947 | ss comparator_offset=1 duty_in=55 temp=105 | schematic | none (no data pattern) | met on the schematic |
| cmos_order | at most 0 bits | 0 | tt | schematic | 224 | met on the schematic |

<!-- results end -->

## 3 Figures

The figures below are committed with their generators, and `make figures` draws them again from the last `signoff run`. The committed lane, budget and training figures were drawn from the CI run of commit dd01da7, and the cable's from the channel fit, which no sign-off run makes.

| Figure | Shows | Made by |
|---|---|---|
| `doc/figures/channel_loss.png` | differential loss and far-end crosstalk of the fitted cable | `python -m channel.plot_loss` |
| `doc/figures/lane_eye_tt.png` | far-end eye at tt with both aggressors at the same alignment of their data as at ss, schematic, 127 compared bits | `python -m reports.plot_eye` on the tt lane run of the CI run of commit dd01da7 |
| `doc/figures/lane_eye_ss.png` | far-end eye at ss with both aggressors at one alignment of their data (the victim's PRBS7 shifted by 42 and 85 bits) and the model's worst skew pair, schematic, 127 compared bits | `python -m reports.plot_eye` on the ss lane run of the CI run of commit dd01da7 |
| `doc/figures/budget_margin_ss.png` | eye opening against phase (PRBS7 sequence and 1e-12) and bathtub at ss, model on schematic blocks | `python -m reports.plot_budget` on the ss budget run of the CI run of commit dd01da7 |
| `doc/figures/training_ss.png` | bring-up of the ss lane at 105 C: both searches' codes against step in both swap states, the codes loaded and the taps written, logic in Icarus on schematic decision tables | `python -m reports.plot_training` on the ss lane run of the CI run of commit dd01da7 |

## 4 Use

The tools below must be on the machine before anything is built, and CI installs none of them.

| Tool | Used for |
|---|---|
| ngspice | every transistor bench |
| Icarus Verilog (`iverilog`, `vvp`) | the logic bench, the calibration testbenches and the lane's words |
| Yosys with its slang front end | the synthesis checks of the tests and the flow's synthesis |
| OpenROAD and the OpenROAD flow's make tree under `$FLOW_HOME` | the flow bench (`flow/run.sh`) |
| KLayout | the flow's final GDS |
| `signoff` | every bench run and the sign-off |
| the SKY130 kit under `$PDK_ROOT` | device models, and the sky130_fd_sc_hd library for the flow |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list. `.ci/run` installs the Debian packages it lists (make, python3, python3-venv, git, patch and time) when they are missing, and `make build` installs the Python packages of `requirements.txt` into `build/venv`. `.ci/run` then checks that every tool of the table is present, and stops with a message naming the first one that is missing before `make test` starts. The two commands below set up and run the lane at the typical corner, and pass the tests.

```
make lane            # CORNER=ss or CORNER=ff for the other corners
make test
```

`make build` makes the Python environment, the fitted cable and the logic. `make flow` runs the logic through the stock OpenROAD flow, `make datasheet` writes `doc/datasheet.md` from the last sign-off run, and `make results` the results table of section 2. `make budget` runs the eye budget (block simulations and the model) and `make driver` the driver bench, each at one corner (`CORNER=ss`). `make logic` runs the logic bench and the reset test of the logic top, which is described in the document on the logic (`doc/logic.rst`). `make crossed` runs each block's shortest bench at the crossed corners of the specification's ranges (`corners/crossed.toml`, described in the document on crossed corners, `doc/crossed_corners.rst`), which CI never runs. `make test` runs the project's own tests and `signoff run` on every configuration in `signoff/` (each `signoff/NAME.toml` but the locked limits) side by side, each into `build/signoff/NAME/` with the commit it ran and its CPU time, and ends with one verdict line a configuration. It fails if a test fails or a configuration does not end SIGNOFF PASS or SIGNOFF OPEN. CI runs `.ci/run`, which checks the tools, calls `make test`, and times the frozen reference deck (`make reference`, a copy of the CMOS block deck at tt as it stood at commit ab6a9a0, under `tests/cases/reference/`) while the sign-off runs are under way. It then prints `signoff/pending` and the CPU report: R, the reference deck's CPU seconds, the unit L = 23 R, every bench run of every configuration, each bench's share of L beside its budget, each configuration's total and the whole run in L. The budgets are printed as figures and gate nothing, but a run that gives no CPU figure fails CI.

## 5 Tree

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks, one subcircuit a file, and `levels/` |
| `flow/` | the stock OpenROAD flow settings, constraints and hooks for the logic |
| `rtl/` | the logic: PRBS7 generator and checker, precoder, 32:16 stage, registers, sequencer, calibration loops and the top `cotbin_logic`, with Icarus testbenches |
| `stimulus/` | lane words and bits from the logic in Icarus |
| `channel/` | coupled RLGC cable, S-parameters, vector fit and SPICE writer |
| `model/` | superposition model, tap and skew choice, statistical eye and eye budget |
| `measure/` | eye, decoding and boundary margins |
| `benches/` | lane bench, block benches, driver pulse responses, bench-only behavioural blocks |
| `reports/` | README results table, datasheet, figures and CPU report, from a sign-off run |
| `signoff/` | sign-off configuration, the locked specification table and the pending list |
| `corners/` | the crossed-corner configuration, for `make crossed` only |
| `tests/` | the project's own tests, inputs in `tests/cases/` |
| `doc/` | design review, block interfaces, eye budget, bring-up, logic, termination calibration, crossed corners, design-failure notes and figures |
