# Cotbin

Cotbin is the transmit slice of a switch line card. It is a 4 Gb/s current-mode NRZ transmitter on SKY130 at 1.8 V that drives one 100 ohm twin-ax lane beside two neighbouring lanes. A duo-binary precoder in the logic and a three-tap FFE in the driver shape the pulse so that the FFE and the cable together give the duo-binary response 1 + z^-1 at the far end, where two slicers and an XOR decode the data. Part of the cable's loss near 2 GHz is used rather than undone.

The cable already makes the first post-cursor a large share of the main cursor, so the FFE does not undo it. The pre and main taps add and the post tap subtracts: the pre tap (13.5 mA at its top code) sets the first duo-binary cursor, the main tap (6.5 mA full scale) raises the second to match it, and the post tap (8.5 mA full scale) cancels the third. The slice trains itself at every corner. The logic's bring-up calibrates the termination and the duty-cycle corrector on the decisions of the corner's own transistor comparators, and the model chooses the tap codes for random data at 1e-12 from block simulations on transistors at the found codes: the driver's pulse responses, edge rate and output impedance, and the duty of the 2 GHz clock at the selectors. The pre code stays at its top code unless main or post reaches a range end, and then it is searched too. The taps are written to the logic's TAPS register, and the lane, the eye budget and the driver bench take all five codes from the logic's register dump (the document on bring-up in the benches).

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

The table below gives the rows of the specification and of the project's own review as the CI run of commit a38ab34 printed them (`signoff run signoff/cotbin.toml` in `.ci/run` on a clean clone). Each figure comes from the schematic (no block is drawn yet), from the model on schematic blocks, from the RTL in Icarus, or from the stock OpenROAD flow on the logic (Source "configured"), as its Source column says, with the bits stated. That run ended SIGNOFF FAIL only because the pending list still held the comparator phase sweep, which the run met, and the next commit removed that entry. None is signed off: `signoff run` ends SIGNOFF OPEN while any row stands in `signoff/pending`.

`make results` writes the table again from the last sign-off run (`python -m reports.results_table build/signoff/cotbin`). Each row's limit, worst value, place and status are taken from the run's own report (`report.json` and `spec/table.md`), the source and the bits from the bench logs, and the table names the commit it was generated at and whether the tree was clean. A run in which a row has no value, or a bench with a data pattern prints no bit count, is refused. The table below was written by the earlier form of the generator, which judged each status from `spec/values.csv` against the limits and took open rows from `signoff/pending`, so its statuses read "met" and "missed, pending" rather than in the report's own words.

<!-- results begin -->
<!-- generated by python -m reports.results_table from signoff run signoff/cotbin.toml -->

| Row | Limit | Worst value | Where | Source | Bits | Status |
|---|---|---|---|---|---|---|
| lane_errors_tt | at most 0 bits | 0 | tt | schematic | 384 | met |
| lane_errors | at most 0 bits | 0 | tt | schematic | 384 | met |
| lane_bits | at least 127 bits | 127 | ff | schematic | 384 | met |
| eye_upper_height | at least 30 mV | 99.38 | ss | schematic | 384 | met |
| eye_lower_height | at least 30 mV | 102.55 | ss | schematic | 384 | met |
| eye_upper_width | at least 0.35 UI | 0.4776 | ss | schematic | 384 | met |
| eye_lower_width | at least 0.35 UI | 0.5546 | ss | schematic | 384 | met |
| energy | at most 44 pJ/bit | 35.055 | tt | schematic | 384 | met |
| model_agreement_upper | at most 20 % | 6 | ss | schematic | 384 | met |
| model_agreement_lower | at most 20 % | 7.7 | tt | schematic | 384 | met |
| model_db_penalty | at least 6.01 and at most 6.03 dB | 6.0206 | tt | model on schematic blocks | 384 | met |
| model_eye_upper | at least 30 mV | 103.38 | ss | model on schematic blocks | 384 | met |
| model_eye_lower | at least 30 mV | 91.85 | ss | model on schematic blocks | 384 | met |
| model_eye_upper_width | at least 0.35 UI | 0.5138 | ss | model on schematic blocks | 384 | met |
| model_eye_lower_width | at least 0.35 UI | 0.5373 | ss | model on schematic blocks | 384 | met |
| stretch_cable_24db_height | at least 30 mV | 15.6 | ss | model on schematic blocks | 384 | missed, stretch, gates nothing |
| stretch_cable_24db_width | at least 0.35 UI | 0.164 | ss | model on schematic blocks | 384 | missed, stretch, gates nothing |
| stretch_crosstalk_loss | at most 25 % | 100 | ff | model on schematic blocks | 384 | missed, stretch, gates nothing |
| return_loss | at most -12 dB | -18.121 | ss temp=105 | schematic | 416 | met |
| deemph_span | at least 8 dB | 8.495 | ss temp=-40 | schematic | 416 | met |
| deemph_floor | at most 0.01 dB | 0.00513 | ss temp=105 | schematic | 416 | met |
| deemph_steps | at least 16 steps | 31 | ss temp=-40 | schematic | 416 | met |
| deemph_reversals | at most 0 steps | 0 | ss temp=105 | schematic | 416 | met |
| termination_p | at least 45 and at most 55 ohm | 49.643 | ss temp=105 | schematic | none (no data pattern) | met |
| termination_n | at least 45 and at most 55 ohm | 49.643 | ss temp=105 | schematic | none (no data pattern) | met |
| termination_p_mismatch | at least 45 and at most 55 ohm | 49.425 | tt sample 1 | schematic | none (no data pattern) | met |
| termination_n_mismatch | at least 45 and at most 55 ohm | 50.609 | tt sample 4 | schematic | none (no data pattern) | met |
| termination_cal_ok | at most 0 flags | 0 | tt temp=105 | schematic | none (no data pattern) | met |
| termination_cal_ok_mismatch | at most 0 flags | 0 | tt sample 8 | schematic | none (no data pattern) | met |
| duty_error | at most 1.5 % | 0.5493 | ss duty_in=55 temp=105 | schematic | none (no data pattern) | met |
| duty_error_mismatch | at most 1.5 % | 1.0866 | tt duty_in=50 sample 3 | schematic | none (no data pattern) | met |
| duty_cal_ok | at most 0 flags | 0 | tt duty_in=55 temp=105 | schematic | none (no data pattern) | met |
| duty_cal_ok_mismatch | at most 0 flags | 0 | tt duty_in=55 sample 8 | schematic | none (no data pattern) | met |
| logic_failures | at most 0 checks | 0 | tt | RTL in Icarus | none (no data pattern) | met |
| logic_checks | at least 1 checks | 392 | tt | RTL in Icarus | none (no data pattern) | met |
| logic_cal_fail_flagged | at least 1 cases | 4 | tt | RTL in Icarus | none (no data pattern) | met |
| logic_reset_unknown | at most 0 outputs | 0 | tt | RTL in Icarus | none (no data pattern) | met |
| flow_route_violations | at most 0 violations | 0 | tt | configured | none (no data pattern) | met |
| flow_setup_slow | at least 0 ns | -13.3536 | tt | configured | none (no data pattern) | missed, pending |
| flow_hold_slow | at least 0 ns | 0.6399 | tt | configured | none (no data pattern) | met |
| flow_setup_fast | at least 0 ns | -1.2836 | tt | configured | none (no data pattern) | missed, pending |
| flow_hold_fast | at least 0 ns | 0.2141 | tt | configured | none (no data pattern) | met |
| flow_derate | at least 5 % | 5 | tt | configured | none (no data pattern) | met |
| tap_order | at most 0 errors | 0 | tt | schematic | 60 | met |
| tap_pre_to_main | at least 0.9 and at most 1.1 UI | 1.00072 | ff | schematic | 60 | met |
| tap_main_to_post | at least 0.9 and at most 1.1 UI | 0.99656 | ss | schematic | 60 | met |
| margin_words | at least 25 % | 42.7 | ss | schematic | 384 | met |
| margin_half | at least 25 % | 42.4 | ff | schematic | 384 | met |
| margin_cml | at least 25 % | 34.6 | ss | schematic | 384 | met |
| margin_half_rate | at least 25 % | 46.9 | ff | schematic | 384 | met |
| eye_window_drift | at most 5 % | 1.81 | ff | schematic | 384 | met |
| driver_steered_share | at least 0.97 | 0.99982 | ss temp=105 | schematic | 416 | met |
| driver_pad_low | at least 0.55 V | 0.6053 | ss temp=-40 | schematic | 416 | met |
| cml_swing_ff | at least 0.4 V | 0.4724 | ff | schematic | 16 | met |
| cml_swing_ss | at least 0.4 V | 0.406252 | ss temp=105 | schematic | 16 | met |
| cml_headroom_ss | at least 0 V | 0.0122917 | ss temp=105 | schematic | 16 | met |
| dcc_range_low | at most 39.5 % | 34.5659 | ff | schematic | none (no data pattern) | met |
| dcc_range_high | at least 60.5 % | 65.1211 | ff | schematic | none (no data pattern) | met |
| dcc_step | at most 0.25 % | 0.191774 | ss | schematic | none (no data pattern) | met |
| comparator_decisions | at most 0 decisions | 0 | tt temp=105 | schematic | none (no data pattern) | met |
| comparator_settle | at most 3.5 ns | 1.455 | ss temp=105 | schematic | none (no data pattern) | met |
| comparator_offset_sigma | at most 5 mV | 1.58041 | tt, sigma of 16 samples | schematic | none (no data pattern) | met |
| termination_step | at least 8 mV | 8.483 | tt temp=-40 | schematic | none (no data pattern) | met |
| termination_tracked_p | at least 45 and at most 55 ohm | 49.643 | ss temp=-40 | schematic | none (no data pattern) | met |
| termination_tracked_n | at least 45 and at most 55 ohm | 49.643 | ss temp=-40 | schematic | none (no data pattern) | met |
| duty_det_ripple | at most 0.05 % | 0.0336 | ff duty_in=45 temp=-40 | schematic | none (no data pattern) | met |
| duty_det_settle | at most 59.5 ns | 123.5 | ss duty_in=45 temp=105 | schematic | none (no data pattern) | missed, pending |
| duty_phase_shift | at most 0.1 % | 0 | tt comparator_phases=8 duty_in=50 | schematic | none (no data pattern) | met |
| cmos_order | at most 0 bits | 0 | tt | schematic | 224 | met |

<!-- results end -->

## 3 Figures

The figures below are committed with their generators, and `make figures` draws them again from the last `signoff run`. The committed lane and budget figures were drawn from the CI run of commit a38ab34, and the cable's from the channel fit, which no sign-off run makes.

| Figure | Shows | Made by |
|---|---|---|
| `doc/figures/channel_loss.png` | differential loss and far-end crosstalk of the fitted cable | `python -m channel.plot_loss` |
| `doc/figures/lane_eye_tt.png` | far-end eye at tt with both aggressors, schematic, 127 compared bits | `python -m reports.plot_eye` on the tt lane run of the CI run of commit a38ab34 |
| `doc/figures/lane_eye_ss.png` | far-end eye at ss with both aggressors, schematic, 127 compared bits | `python -m reports.plot_eye` on the ss lane run of the CI run of commit a38ab34 |
| `doc/figures/budget_margin_ss.png` | eye opening against phase (PRBS7 sequence and 1e-12) and bathtub at ss, model on schematic blocks | `python -m reports.plot_budget` on the ss budget run of the CI run of commit a38ab34 |

## 4 Use

The sign-off tool `signoff` must be installed (it is on the project's machines). The project needs it: only a `signoff run` whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list. The two commands below set up and run the lane at the typical corner, and pass the tests, on a fresh machine with ngspice, Icarus Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`.

```
make lane            # CORNER=ss or CORNER=ff for the other corners
make test
```

`make build` makes the Python environment, the fitted cable and the logic. `make flow` runs the logic through the stock OpenROAD flow, `make datasheet` writes `doc/datasheet.md` from the last sign-off run, and `make results` the results table of section 2. `make budget` runs the eye budget (block simulations and the model) and `make driver` the driver bench, each at one corner (`CORNER=ss`). `make logic` runs the logic bench and the reset test of the logic top, which is described in the document on the logic (`doc/logic.rst`). `make crossed` runs each block's shortest bench at the crossed corners of the specification's ranges (`signoff/crossed.toml`, described in the document on crossed corners, `doc/crossed_corners.rst`), which CI never runs. `make test` runs the project's own tests and then `signoff run signoff/cotbin.toml`. CI runs `.ci/run`, which installs what it uses, calls `make test`, prints `signoff/pending` and the CPU seconds of every bench run.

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
| `tests/` | the project's own tests, inputs in `tests/cases/` |
| `doc/` | design review, block interfaces, eye budget, bring-up, logic, termination calibration, crossed corners, design-failure notes and figures |
