# shortreach_pam4_rx

shortreach_pam4_rx is the host-side receive slice of a retimer chip's electrical interface: a
PAM4 receiver at 8 GBd (16 Gb/s) with half-rate clocking on ASAP7 0.7 V FinFETs, sold as
product IP to the retimer's integrators. A 50 ohm termination feeds one source-degenerated CTLE
stage; each half-rate phase has three StrongARM data slicers with threshold DACs (R-2R
ladders: `signoff/pending` says why not current-steering) and one edge slicer; transistor 1:2
demultiplexers deliver 16 decisions at 2 GHz to the logic (`rtl/`, SystemVerilog), which
deserialises and decodes them into a 32-bit word at 500 MHz and trains the lane: band search,
offset trim, CDR voting into the rotator's phase code, centring of the outer thresholds, the
CTLE's boost code and the CDR's sampling point chosen from its own margin scan (so that one lane
serves host channels from 2 to 10 dB at 4 GHz: datasheet, "Host channels"), PRBS self-test and
margin scan. After training the logic watches the link on its live data (a latched loss of lock,
CDR slips and beats, stuck or misplaced thresholds by density and thermometer bubbles) and a ninth
slicer with its own DAC on phase A measures each inner eye's vertical opening in mission mode
(datasheet, "The link watch after DONE", "Eye monitor"). The
clock comes from a phase-rotating PLL ("A Reference-Less Clock and Data Recovery Circuit Using
Phase-Rotating Phase-Locked Loop", sections III and IV): a four-stage current-starved ring with
switched-capacitor bands, two divide-by-2 stages, a quadrant multiplexer and XOR phase detectors
with an embedded charge pump weighted by a 6-bit segmented DAC, locked to a 1 GHz reference.
It is a pre-layout design: hand-written SPICE subcircuits sized from gm/ID and delay tables,
simulated in ngspice on the kit's BSIM-CMG models. A Python model (`model/`: peak distortion,
budget, phase-domain CDR) is built at each corner from the blocks' own measurements, and the
logic trains on it in cocotb (`tb/`: one Verilator build a run for benches logic, model and train,
Icarus for bench lane and for bench logic's cases that need four-state values); the transistor lane then carries data from the codes that the logic found.

## Block diagram

```
 bench TX ──► channel ──► AC coupling ──► rx_term ──► ctle ──┬──► slicers A (lo mid hi on c0, edge on c90) ──► demux12 ×4 ──┐
                                                             └──► slicers B (lo mid hi on c180, edge on c270) ─► demux12 ×4 ──┤ din[15:0]
                                          thr_dac ×8 ──► slicer thresholds                                                    │ at 2 GHz
 ring_osc (4 GHz) ──► clk_buf ×4 ──► c0 c90 c180 c270                                                                         ▼
   ▲ vctl   ▲ b[4:0]     └──► div2 (2 GHz: demux clocks, clk_2g) ──► div2 (1 GHz I/Q) ──► quad_mux ──► pa pb           rx_logic (rtl/): word[31:0]
 loop_filter ◄── xor_cp ◄─────────────────────────────────────────────────────────────────────┘
                   ▲ ref 1 GHz   ▲ cp_dac ◄── phase code [5:0]; quad_mux ◄── phase code [7:6]
```

The leaf blocks are `circuits/NAME.sp`; `circuits/rx_lane.sp` wires them. Their ports are in
`docs/datasheet.md`, their interface contract in `docs/design-conventions.md`; the logic's ports
and registers are in the datasheet too (`rtl/README.md`: the logic's conventions and training
steps); the model's inputs in `docs/model-interface.md`. The logic's OpenROAD flow is `flow/`
(`make flow`).

## Results

The table below is the last complete sign-off run's, written by `docs/make_results.py` (`make
results`): `.ci/run` on a clean clone of commit d50fc4a (the core budget serving the least served
bench run first; bench logic on Verilator with its two four-state cases on Icarus; the logic's
planted fault aimed at the short bench logic_decode) with an empty HOME, from 2026-12-24T00:55Z to
02:12Z (76.8 minutes on 8 cores, alone on the machine: tests 602 passed, LOCK PASS, spec group 53
of 53 in 4240 s, faults 4 of 4 in 166 s), verdict **SIGNOFF PASS**: every binding row is met at
every corner, and so are the project's own rows; the three mismatched dies, the noisy lane and the
lanes on the 2 dB and 10 dB host channels carry data with 0 errors (tables "Bench lane on
mismatched dies", "Bench lane's noisy lane" and "Bench lane on host channels of the family"), the
model's least sampling margin over the family is 46.9 / 47.9 / 44.8 mV at tt / ss / ff with no
link-watch alarm on any channel, and every planted fault is caught. On tt's bench channel the eye
monitor saw 14 disagreements against the 11 that the lane's sampled levels predict (`signoff/pending`
lane-monitor-prediction-bound). The three stretch rows judged at 1e-12 by the budget are missed and
gate nothing: the slicers' measured noise (some ten times the front end's) leaves
ber_voltage_spare negative and no timing window (ber_timing_spare, jtol_500khz: `signoff/pending`;
docs/failures/budget-measured-slicer-noise.md). The release run of 8b4f863 is in
section Release below.
The plots: `docs/plots/channel_loss.png` (the bench channel's loss) and
`docs/plots/channel_family_loss.png` (the five host channels'), `docs/plots/eye_tt.png` (the eye at
the slicer inputs of that run's tt lane), `docs/plots/training_tt.png`,
`docs/plots/training_ch2db_tt.png` (the training on the 2 dB channel: the boost search, then the
bias search) and `docs/plots/jtran_tt.png` (the logic's training on the model, the model's jitter
transfer), `docs/plots/rotator_inl_ss.png` (the rotator's INL at ss) and `docs/plots/ring_bands.png`
(the ring's bands against 4 GHz), written by `make plots`. How the figures move when every wire load
doubles: `docs/wires-doubled.md` (`make wires`).

<!-- results: generated by docs/make_results.py; do not edit by hand -->
Generated by docs/make_results.py from the signoff run of 2026-12-24T00:58Z at commit d50fc4a, corners tt, ss, ff; verdict SIGNOFF PASS (only SIGNOFF PASS is signed off). Every figure is that run's, from the bench named in its row; min and max are over the corners the row is judged at, typ is tt's. A row without a figure has no bench yet: `signoff/pending` says why.

| row | bench | limit | min | typ | max | tt | ss | ff | status |
|---|---|---|---|---|---|---|---|---|---|
| lane_symbol_errors | lane | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| lane_symbol_errors_typical | lane | at most 0 | 0 | 0 | 0 | 0 |  |  | met on the schematic |
| lane_symbols_checked | lane | at least 127 | 130 | 130 | 130 | 130 | 130 | 130 | met on the schematic |
| lane_starts_from_logic | lane | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | met on the schematic |
| eye_height_slow | lane | at least 40 | 110.5 mV |  | 110.5 mV |  | 110.5 mV |  | met on the schematic |
| eye_width_slow | lane | at least 0.3 | 0.512 UI |  | 0.512 UI |  | 0.512 UI |  | met on the schematic |
| energy_per_bit | lane | at most 1.5 | 0.0867 pJ/bit | 0.0867 pJ/bit | 0.0867 pJ/bit | 0.0867 pJ/bit |  |  | met on the schematic |
| model_eye_height_agreement | lane | at most 20 | 1.111 % | 1.541 % | 2.316 % | 1.541 % | 1.111 % | 2.316 % | met on the schematic |
| model_margin_agreement | lane | at most 20 | 0.08398 % | 0.08398 % | 3.379 % | 0.08398 % | 3.379 % | 3.025 % | met on the schematic |
| lane_sampling_margin | lane | at least 30 | 48.97 mV | 56.44 mV | 56.44 mV | 56.44 mV | 49.41 mV | 48.97 mV | met on the schematic |
| lane_ctle_saturated | lane | at least 0 | 16.14 mV | 45.21 mV | 55.12 mV | 45.21 mV | 16.14 mV | 55.12 mV | met on the schematic |
| lane_noisy_symbol_errors | lane | at most 0 | 0 |  | 0 |  |  | 0 | met on the schematic |
| lane_noisy_symbols_checked | lane | at least 127 | 130 |  | 130 |  |  | 130 | met on the schematic |
| channel_loss | channel | at least 7.9, at most 8.3 | 8.106 dB | 8.106 dB | 8.106 dB | 8.106 dB |  |  | met |
| channel_pulse_check | channel | at most 5 | 0.0021 % | 0.0021 % | 0.0021 % | 0.0021 % |  |  | met |
| slicer_offset_trimmed | slicer_offset | at most 12 | 2.156 mV | 2.281 mV | 2.594 mV | 2.281 mV | 2.156 mV | 2.594 mV | met on the schematic |
| slicer_offset_samples | slicer_offset | at least 30 | 30 | 30 | 30 | 30 | 30 | 30 | met on the schematic |
| slicer_offset_untrimmed | slicer_offset | no limit | 99.64 mV | 100.1 mV | 106 mV | 100.1 mV | 99.64 mV | 106 mV | measured on the schematic (stretch) |
| slicer_outer_reach | slicer_offset | at least 8 | 14 | 20 | 30 | 20 | 14 | 30 | met on the schematic |
| slicer_memory_after_one | slicer_offset | at most 1 | 0.125 mV | 0.125 mV | 0.125 mV | 0.125 mV | 0.125 mV | 0.125 mV | met on the schematic |
| slicer_memory_after_zero | slicer_offset | at least -1 | -0.375 mV | -0.125 mV | -0.125 mV | -0.125 mV | -0.375 mV | -0.125 mV | met on the schematic |
| rotator_codes_per_period | rotator | at least 64, at most 64 | 64 | 64 | 64 | 64 | 64 | 64 | met on the schematic |
| rotator_monotonic | rotator | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| rotator_inl_slow | rotator | at most 8 | 3.291 LSB |  | 3.291 LSB |  | 3.291 LSB |  | met on the schematic |
| rotator_dnl | rotator | no limit | 0.9057 LSB | 1.039 LSB | 1.159 LSB | 1.039 LSB | 1.159 LSB | 0.9057 LSB | measured on the schematic (stretch) |
| ring_covers_4ghz | ring | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | met on the schematic |
| ring_spare_low | ring | at least 10 | 50 % | 62.5 % | 71.88 % | 62.5 % | 71.88 % | 50 % | met on the schematic |
| ring_spare_high | ring | at least 10 | 15.62 % | 15.62 % | 15.62 % | 15.62 % | 15.62 % | 15.62 % | met on the schematic |
| ring_supply_sensitivity | ring | at least -1.5, at most 1.5 | -0.8652 GHz/V | -0.8652 GHz/V | 0.4806 GHz/V | -0.8652 GHz/V | 0.4806 GHz/V | -0.7185 GHz/V | met on the schematic |
| jtran_bandwidth | model | at least 1, at most 10 | 7.065 MHz | 7.217 MHz | 7.69 MHz | 7.217 MHz | 7.69 MHz | 7.065 MHz | met on the schematic |
| jtran_peaking | model | at most 1 | 0.4528 dB | 0.5043 dB | 0.8972 dB | 0.5043 dB | 0.8972 dB | 0.4528 dB | met on the schematic |
| lock_time | model | at most 100000 | 3.536e+04 | 4.168e+04 | 4.325e+04 | 4.168e+04 | 4.325e+04 | 3.536e+04 | met on the schematic |
| model_family_margin | model | at least 20 | 44.84 mV | 46.92 mV | 47.86 mV | 46.92 mV | 47.86 mV | 44.84 mV | met on the schematic |
| hold_through_drift | model | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| ber_voltage_spare | model | at least 10 | -15.75 mV | -1.823 mV | -1.823 mV | -1.823 mV | -15.75 mV | -14.77 mV | missed on the schematic (stretch) |
| ber_timing_spare | model | at least 0.1 | -0.2873 UI | -0.234 UI | -0.234 UI | -0.234 UI | -0.2873 UI | -0.239 UI | missed on the schematic (stretch) |
| jtol_500khz | model | at least 1 | 0 UIpp | 0 UIpp | 0 UIpp | 0 UIpp | 0 UIpp | 0 UIpp | missed on the schematic (stretch) |
| eye_height_wires_doubled | lane | at least 40 | 91.93 mV |  | 91.93 mV |  | 91.93 mV |  | met on the schematic (stretch) |
| rotator_inl_wires_doubled | rotator | at most 8 | 4.851 LSB |  | 4.851 LSB |  | 4.851 LSB |  | met on the schematic (stretch) |
| ring_spare_low_wires_doubled | ring | at least 10 | 53.12 % | 62.5 % | 75 % | 62.5 % | 75 % | 53.12 % | met on the schematic (stretch) |
| ring_spare_high_wires_doubled | ring | at least 10 | 12.5 % | 12.5 % | 12.5 % | 12.5 % | 12.5 % | 12.5 % | met on the schematic (stretch) |
| logic_failures | logic | at most 0 | 0 | 0 | 0 | 0 |  |  | met |
| logic_slow_oscillator_flagged | logic | at least 1 | 1 | 1 | 1 | 1 |  |  | met |
| logic_reset_unknown_outputs | logic | at most 0 | 0 | 0 | 0 | 0 |  |  | met |
| logic_cases | logic | at least 7 | 53 | 53 | 53 | 53 |  |  | met |
| flow_fast_clock | flow | at most 0.5 | 0.44 ns | 0.44 ns | 0.44 ns | 0.44 ns |  |  | met |
| flow_word_clock | flow | at most 2 | 1.76 ns | 1.76 ns | 1.76 ns | 1.76 ns |  |  | met |
| flow_setup_slack | flow | at least 0 | 0.0277 ns | 0.0277 ns | 0.0277 ns | 0.0277 ns |  |  | met |
| flow_hold_slack | flow | at least 0 | 0.02147 ns | 0.02147 ns | 0.02147 ns | 0.02147 ns |  |  | met |
| flow_derate | flow | at least 5 | 5 % | 5 % | 5 % | 5 % |  |  | met |
| flow_drc | flow | at most 0 | 0 | 0 | 0 | 0 |  |  | met |
| lane_dies_symbol_errors | lane | at most 0 | 0 |  | 0 |  |  | 0 | met on the schematic |
| lane_dies_sampling_margin | lane | at least 30 | 41.15 mV |  | 41.15 mV |  |  | 41.15 mV | met on the schematic |
| lane_dies_symbols_checked | lane | at least 127 | 130 |  | 130 |  |  | 130 | met on the schematic |
| lane_dies_run | lane | at least 3 | 3 |  | 3 |  |  | 3 | met on the schematic |
| lane_channel_lanes_symbol_errors | lane | at most 0 | 0 | 0 | 0 | 0 |  | 0 | met on the schematic |
| lane_channel_lanes_sampling_margin | lane | at least 30 | 49.69 mV | 49.69 mV | 59.6 mV | 49.69 mV |  | 59.6 mV | met on the schematic |
| lane_channel_lanes_symbols_checked | lane | at least 127 | 130 | 130 | 130 | 130 |  | 130 | met on the schematic |

Bench model's own figures at each of its runs (spec/model/RUN/command.log of the same run):

| figure | ff | ss | tt |
|---|---|---|---|
| lock_word_clocks | 3.536e+04 | 4.325e+04 | 4.168e+04 |
| boost_code | 2 | 2 | 2 |
| vote_bias | 0 | 0 | 0 |
| family_sampling_margin_min_mv | 44.84 mV | 47.86 mV | 46.92 mV |
| family_link_alarms | 0 | 0 | 0 |
| drift_errors | 0 | 0 | 0 |
| drift_margin_min_mv | 33.08 mV | 43.13 mV | 37.09 mV |
| drift_margin_trained_mv | 45.03 mV | 55.59 mV | 49.96 mV |
| jtran_bandwidth_mhz | 7.065 MHz | 7.69 MHz | 7.217 MHz |
| jtran_peaking_db | 0.4528 dB | 0.8972 dB | 0.5043 dB |
| jtran_peak_mhz | 2.685 MHz | 3.052 MHz | 1.955 MHz |
| jtol_500khz_uipp | 0 UIpp | 0 UIpp | 0 UIpp |
| jtol_500khz_median_uipp | 0 UIpp | 0 UIpp | 0 UIpp |
| jtol_500khz_errorfree_uipp | 1.057 UIpp | 1.001 UIpp | 1.062 UIpp |
| jtol_500khz_errorfree_median_uipp | 1.065 UIpp | 1.03 UIpp | 1.065 UIpp |
| budget_available_v_mv | 37.04 mV | 46.87 mV | 41.76 mV |
| budget_available_t_ui | 0 UI | 0 UI | 0 UI |
| budget_required_opening_mv | 103.6 mV | 125.2 mV | 87.16 mV |
| budget_ctle_nonlinearity_mv | 2.999 mV | 4.093 mV | 3.759 mV |
| budget_front_end_noise_mvrms | 0.446 mV rms | 0.5488 mV rms | 0.4807 mV rms |
| budget_slicer_noise_mvrms | 5.925 mV rms | 7.205 mV rms | 4.788 mV rms |
| budget_voltage_noise_mvrms | 5.942 mV rms | 7.226 mV rms | 4.812 mV rms |
| budget_trim_residual_mv | 4.675 mV | 5.703 mV | 3.822 mV |
| budget_ring_jitter_psrms | 0.8876 ps rms | 1.445 ps rms | 0.9717 ps rms |
| budget_supply_jitter_psrms | 0.3413 ps rms | 0.2657 ps rms | 0.3861 ps rms |
| budget_vctl_ripple_ps | 0.4447 ps | 0.2339 ps | 0.4021 ps |
| budget_supply_ripple_ps | 0.2485 ps | 0.1724 ps | 0.3056 ps |
| budget_rotator_inl_ps | 11.16 ps | 12.86 ps | 9.328 ps |
| budget_rotator_dnl_ps | 3.518 ps | 4.497 ps | 4.044 ps |
| rotator_law_inl_max_lsb | 2.86 LSB | 3.297 LSB | 2.393 LSB |
| rotator_law_dnl_max_lsb | 0.9017 LSB | 1.153 LSB | 1.037 LSB |
| rotator_law_nonmonotonic_steps | 0 | 0 | 0 |
| rotator_law_cpu_s | 483.4 CPU s | 451.4 CPU s | 468.6 CPU s |
| budget_cdr_dither_ps | 7.812 ps | 7.812 ps | 7.812 ps |
| pll_step_overshoot_model_ps | 7.688 ps | 6.418 ps | 5.637 ps |
| pll_step_overshoot_measured_ps | 8.714 ps | 9.007 ps | 7.659 ps |
| pll_step_settle_model_ns | 22 ns | 33 ns | 24 ns |
| pll_step_settle_measured_ns | 28.37 ns | 32.18 ns | 23.3 ns |
| pll_step_rms_difference_ps | 2.817 ps | 9.439 ps | 5.718 ps |
| pll_step_settle_error_pct | -22.45 % | 2.551 % | 2.988 % |
| timing_window_low_ps | 0 ps | 0 ps | 0 ps |
| timing_window_high_ps | 0 ps | 0 ps | 0 ps |
| ber1e12_voltage_margin_mv | -14.77 mV | -15.75 mV | -1.823 mV |
| ber1e12_timing_margin_ui | -0.239 UI | -0.2873 UI | -0.234 UI |
| model_figures_cpu_s | 19.35 CPU s | 18.53 CPU s | 19.1 CPU s |
| model_cpu_s | 1393 CPU s | 1362 CPU s | 1430 CPU s |
| load_average_1min | 8.705 | 8.388 | 8.749 |

Bench lane's own figures at each of its runs (spec/lane/RUN/command.log of the same run):

| figure | ff | ss | ss_cwire_3e-16 | tt |
|---|---|---|---|---|
| symbol_errors | 0 | 0 | 0 | 0 |
| bit_errors | 0 | 0 | 0 | 0 |
| symbols_checked | 130 | 130 | 130 | 130 |
| eye_height_lower_mv | 100.8 mV | 110.5 mV | 91.93 mV | 116.8 mV |
| eye_height_middle_mv | 102.5 mV | 122.6 mV | 104 mV | 121.2 mV |
| eye_height_upper_mv | 102.6 mV | 113.8 mV | 94.76 mV | 118.2 mV |
| eye_width_min_ui | 0.544 UI | 0.512 UI | 0.512 UI | 0.52 UI |
| sampling_margin_mv | 48.97 mV | 49.41 mV | 40.44 mV | 56.44 mV |
| eye_height_best_phase_lower_mv | 114.5 mV | 118.2 mV | 118.3 mV | 118.5 mV |
| eye_height_best_phase_middle_mv | 115.9 mV | 130.1 mV | 130.1 mV | 125 mV |
| eye_height_best_phase_upper_mv | 113.8 mV | 121.3 mV | 121.2 mV | 119.8 mV |
| model_eye_height_mv | 103.1 mV | 111.7 mV | 94.18 mV | 118.5 mV |
| model_sampling_margin_mv | 50.45 mV | 51.08 mV | 43.06 mV | 56.39 mV |
| eye_height_model_error_pct | 2.316 % | 1.111 % | 2.441 % | 1.541 % |
| sampling_margin_model_error_pct | 3.025 % | 3.379 % | 6.465 % | 0.08398 % |
| energy_pj_per_bit | 0.1151 pJ/bit | 0.07093 pJ/bit | 0.07361 pJ/bit | 0.0867 pJ/bit |
| energy_front_end_pj_per_bit | 0.06078 pJ/bit | 0.03419 pJ/bit | 0.03419 pJ/bit | 0.04417 pJ/bit |
| energy_dacs_pj_per_bit | 0.008237 pJ/bit | 0.005316 pJ/bit | 0.005836 pJ/bit | 0.005642 pJ/bit |
| energy_slicers_pj_per_bit | 0.007452 pJ/bit | 0.005523 pJ/bit | 0.006381 pJ/bit | 0.006144 pJ/bit |
| energy_demux_pj_per_bit | 0.002885 pJ/bit | 0.002357 pJ/bit | 0.003172 pJ/bit | 0.002523 pJ/bit |
| energy_clocking_pj_per_bit | 0.03219 pJ/bit | 0.021 pJ/bit | 0.02126 pJ/bit | 0.02517 pJ/bit |
| energy_monitor_pj_per_bit | 0.002628 pJ/bit | 0.001711 pJ/bit | 0.00194 pJ/bit | 0.002174 pJ/bit |
| energy_monitor_share_pct | 2.283 % | 2.412 % | 2.636 % | 2.508 % |
| energy_rest_pj_per_bit | 0.0009183 pJ/bit | 0.000831 pJ/bit | 0.000831 pJ/bit | 0.0008746 pJ/bit |
| monitor_code | 162 | 168 | 168 | 166 |
| monitor_disagreements | 11 | 10 | 10 | 14 |
| monitor_predicted_disagreements | 11 | 10 | 10 | 11 |
| monitor_symbol_mismatches | 0 | 0 | 0 | 0 |
| monitor_guard_symbols | 0 | 0 | 0 | 3 |
| monitor_guard_mismatches | 0 | 0 | 0 | 3 |
| monitor_level_distance_min_mv | 0.7236 mV | 0.5678 mV | 1.271 mV | 0.03345 mV |
| dies_symbol_errors_max | 0 |  |  |  |
| dies_sampling_margin_min_mv | 41.15 mV |  |  |  |
| dies_symbols_checked_min | 130 |  |  |  |
| dies_lanes | 3 |  |  |  |
| channel_lanes_symbol_errors_max | 0 |  |  | 0 |
| channel_lanes_sampling_margin_min_mv | 59.6 mV |  |  | 49.69 mV |
| channel_lanes_symbols_checked_min | 130 |  |  | 130 |
| channel_lanes_lanes | 1 |  |  | 1 |
| sampling_offset_ps | -16.19 ps | -0.8858 ps | -23.49 ps | -18.83 ps |
| model_sampling_offset_ps | -8.053 ps | -6.531 ps | -18.32 ps | -10.14 ps |
| sampling_offset_model_error_ps | 8.137 ps | -5.646 ps | 5.168 ps | 8.695 ps |
| sampling_offset_from_best_ps | -6.69 ps | 7.114 ps | -14.49 ps | -9.833 ps |
| lock_drift_ps | -0.1408 ps | 0.04906 ps | 0.05715 ps | 0.1913 ps |
| vctl_trend_mv | 0.02185 mV | 0.03227 mV | 0.02871 mV | 0.1131 mV |
| acquire_ref_periods | 30 | 22 | 20 | 24 |
| acquire_locked | 1 | 1 | 1 | 1 |
| tx_alignment_error_ps | -1.7 ps | -0.8999 ps | -0.6999 ps | -1.1 ps |
| band_code | 12 | 7 | 6 | 9 |
| phase_code | 167 | 250 | 16 | 13 |
| boost_code | 2 | 2 | 2 | 2 |
| vctl_start_v | 0.36 V | 0.3343 V | 0.3061 V | 0.3408 V |
| data_cpu_s_per_bit | 1.252 CPU s | 1.332 CPU s | 1.29 CPU s | 1.19 CPU s |
| start_codes_from_logic | 1 | 1 | 1 | 1 |
| model_cpu_s | 306.6 CPU s | 290.2 CPU s | 284.9 CPU s | 282.1 CPU s |
| lane_cpu_s | 1312 CPU s | 1213 CPU s | 1131 CPU s | 1137 CPU s |
| load_average_1min | 2.74 | 7.942 | 8.042 | 4.08 |

Bench lane on mismatched dies (benches/mismatch_lane.py: delvtrand at 10 mV sigma on every transistor of the lane; the trim on the seed's transistors, the rest of the training on the model of the die's own blocks with the seed's trimmed offsets, the CTLE's offset counted once; spec/lane/CORNER/command.log of the same run, figures <seed>_<name>):

| figure | mm07 (ff) | mm01 (ff) | mm10 (ff) |
|---|---|---|---|
| symbol_errors | 0 | 0 | 0 |
| symbols_checked | 130 | 130 | 130 |
| eye_height_min_mv | 87.86 mV | 108 mV | 96.1 mV |
| eye_width_min_ui | 0.504 UI | 0.552 UI | 0.544 UI |
| sampling_margin_mv | 41.15 mV | 49.36 mV | 45.99 mV |
| lock_drift_ps | -0.1414 ps | -1.023 ps | -0.3552 ps |
| outer_codes_spare_min | 65 codes | 31 codes | 54 codes |
| zero_code_disagreements | 0 slicers | 0 slicers | 0 slicers |
| trim_fail_bits | 0 bits | 0 bits | 0 bits |
| band_code | 14 | 9 | 16 |
| phase_code | 125 | 123 | 132 |
| energy_pj_per_bit | 0.1204 pJ/bit | 0.1146 pJ/bit | 0.1243 pJ/bit |
| seed_cpu_s | 1250 CPU s | 1696 CPU s | 1611 CPU s |
| trim_cal_offset_mv | -10.06 mV | -8.771 mV | -0.1171 mV |
| front_end_dc_mv | -9.755 mV | -8.511 mV | -0.1145 mV |
| start_codes_from_logic | 1 | 1 | 1 |
| zero_code_0 | 143 | 90 | 114 |
| zero_code_1 | 127 | 137 | 140 |
| zero_code_2 | 139 | 92 | 123 |
| zero_code_3 | 111 | 126 | 131 |
| zero_code_4 | 132 | 131 | 120 |
| zero_code_5 | 103 | 134 | 106 |
| zero_code_6 | 133 | 82 | 128 |
| zero_code_7 | 117 | 128 | 149 |

Bench lane's noisy lane at ff (stimulus/lane_noise.py: the channel's intra-pair skew, the transmitter's common-mode noise, the supply's noise and ripple through its impedance; the same training's codes as the quiet lane; spec/lane/ff/command.log of the same run, figures noisy_<name>):

| figure | quiet | noisy |
|---|---|---|
| symbol_errors | 0 | 0 |
| symbols_checked | 130 | 130 |
| eye_height_lower_mv | 100.8 mV | 92.25 mV |
| eye_height_middle_mv | 102.5 mV | 107.6 mV |
| eye_height_upper_mv | 102.6 mV | 89.01 mV |
| eye_width_min_ui | 0.544 UI | 0.504 UI |
| sampling_margin_mv | 48.97 mV | 35.27 mV |
| lock_drift_ps | -0.1408 ps | -0.704 ps |
| acquire_ref_periods | 30 | 24 |
| tx_cm_noise_rms_mv |  | 38.81 mV rms |
| vdd_noise_rms_mv |  | 2.392 mV rms |
| vdd_noise_pp_mv |  | 12.15 mVpp |
| stated_skew_ps |  | 10 ps |
| stated_cm_source_rms_mv |  | 70 mV rms |
| stated_supply_source_rms_mv |  | 2 mV rms |
| stated_supply_ripple_mv |  | 1.5 mV |
| stated_supply_ripple_mhz |  | 250 MHz |
| lane_cpu_s |  | 1022 CPU s |

Bench model on the host channel family (benches/host_channels.py FAMILY_CHANNELS: the logic's training on the model of each channel's own front end at the corner, then held 2000 word clocks; the boost code and the vote bias are the training's; spec/model/CORNER/command.log, figures <channel>_<name>; loss from spec/channel/tt):

| channel | loss at 4 GHz | corner | boost_code | sampling_margin_mv | lock_word_clocks | sampling_offset_from_best_ps | sampling_offset_from_tallest_ps | vote_bias |
|---|---|---|---|---|---|---|---|---|
| bench | 8.106 dB | tt | 2 | 49.96 mV | 33165 | 0.192 ps | 11.99 ps | 0 |
| bench | 8.106 dB | ss | 2 | 54.99 mV | 34917 | -1.089 ps | 1.353 ps | 0 |
| bench | 8.106 dB | ff | 2 | 44.84 mV | 31161 | 2.784 ps | 20.75 ps | 0 |
| ch2db | 2.030 dB | tt | 0 | 67.88 mV | 41406 | 1.883 ps | 18.21 ps | 15 |
| ch2db | 2.030 dB | ss | 0 | 64.7 mV | 43671 | 0.1245 ps | 19.63 ps | 14 |
| ch2db | 2.030 dB | ff | 0 | 62.51 mV | 40086 | -3.009 ps | -17.42 ps | 14 |
| ch4db | 4.055 dB | tt | 0 | 46.92 mV | 41869 | 1.132 ps | -11.62 ps | 15 |
| ch4db | 4.055 dB | ss | 0 | 51.62 mV | 45259 | 1.21 ps | -10.47 ps | 14 |
| ch4db | 4.055 dB | ff | 1 | 44.9 mV | 35240 | -0.3822 ps | 29.82 ps | -8 |
| ch6db | 6.078 dB | tt | 1 | 55.59 mV | 33891 | 0.6068 ps | 9.405 ps | 0 |
| ch6db | 6.078 dB | ss | 1 | 57.61 mV | 44583 | 2.735 ps | 3.652 ps | 14 |
| ch6db | 6.078 dB | ff | 1 | 51.83 mV | 36145 | 0.809 ps | 13.18 ps | 8 |
| ch10db | 9.927 dB | tt | 2 | 48.47 mV | 32255 | -2.282 ps | -8.148 ps | 0 |
| ch10db | 9.927 dB | ss | 3 | 47.86 mV | 39953 | -0.5948 ps | -4.643 ps | 10 |
| ch10db | 9.927 dB | ff | 2 | 48.66 mV | 30869 | 0.4403 ps | 3.366 ps | 0 |

Least sampling margin over the family (family_sampling_margin_min_mv): 46.92 mV at tt, 47.86 mV at ss, 44.84 mV at ff.

Bench lane on host channels of the family (benches/host_channels.py CHANNEL_LANES: the front end measured on the channel, the training on its model, the whole transistor lane on it; spec/lane/CORNER/command.log, figures <channel>_<name>):

| figure | ch2db (ff) | ch10db (tt) |
|---|---|---|
| boost_code | 0 | 2 |
| symbol_errors | 0 | 0 |
| symbols_checked | 130 | 130 |
| eye_height_lower_mv | 122.6 mV | 100.9 mV |
| eye_height_middle_mv | 127.2 mV | 107.8 mV |
| eye_height_upper_mv | 124.5 mV | 102.1 mV |
| eye_width_min_ui | 0.68 UI | 0.504 UI |
| sampling_margin_mv | 59.6 mV | 49.69 mV |
| sampling_offset_ps | -28.72 ps | -10.89 ps |
| model_sampling_offset_ps | -20.88 ps | -8.764 ps |
| sampling_offset_model_error_ps | 7.836 ps | 2.124 ps |
| sampling_offset_from_best_ps | -12.22 ps | -5.387 ps |
| sampling_offset_from_tallest_ps | -30.72 ps | -6.887 ps |
| eye_height_best_phase_middle_mv | 134.1 mV | 117.6 mV |
| eye_height_model_error_pct | 1.518 % | 1.4 % |
| sampling_margin_model_error_pct | 2.139 % | 0.013 % |
| ctle_sat_margin_min_mv | 34.15 mV | 55.47 mV |
| cpu_s | 1074 CPU s | 1110 CPU s |

The logic's flow (bench flow, spec/flow/tt/command.log of the signoff run of 2026-12-24T00:58Z at commit d50fc4a): the stock OpenROAD flow on asap7, each library corner timed in its own session after routing (slow: the SS Liberty, fast: the FF Liberty), the flow's own two-corner figures beside them; power with the flow's default switching activity at the constrained clocks (clk_2g 2.273 GHz, word_clk 568.2 MHz):

| figure | value | unit |
|---|---|---|
| clk_2g_period_ns | 0.44 | ns |
| word_clk_period_ns | 1.76 | ns |
| setup_slack_ns | 0.0277 | ns |
| hold_slack_ns | 0.02147 | ns |
| derate_pct | 5 | % |
| drc_violations | 0 |  |
| slow_setup_slack_ns | 0.0277 | ns |
| fast_setup_slack_ns | 0.15 | ns |
| slow_hold_slack_ns | 0.05115 | ns |
| fast_hold_slack_ns | 0.02147 | ns |
| slow_setup_tns_ns | 0 | ns |
| fast_hold_tns_ns | 0 | ns |
| flow_two_corner_setup_slack_ns | 0.0277 | ns |
| flow_two_corner_hold_slack_ns | 0.0008019 | ns |
| slow_check_setup_items | 3 |  |
| fast_check_setup_items | 3 |  |
| cells | 15223 |  |
| area_um2 | 1967 | um2 |
| slow_power_mw | 1.835 | mW |
| fast_power_mw | 3.015 | mW |
| slow_leakage_uw | 29.84 | uW |
| fast_leakage_uw | 1.367 | uW |

The block benches' tables, the budget and the self-test margin scan against it: the datasheet, section Results.
<!-- end results -->

## Commands

On a fresh machine (Debian with the machine's ngspice, Icarus, Verilator, Yosys, ASAP7 kit and `signoff`):

    make lane     # sets up (Debian packages, Python venv) and runs the main job at tt: the blocks measured, the logic trained on the model, then the whole transistor lane from the logic's codes
    make test     # sets up and runs the project's own tests (what .ci/run calls)

Other targets: `make help` (`make model`, `make logic`, `make lint`, `make synth`, ...). `make signoff` runs the whole sign-off as CI does.

## Sign-off

The project needs the machine's sign-off tool `signoff` (`signoff help`): `.ci/run` runs
`make signoff` (`signoff run signoff/shortreach_pam4_rx.toml` with the core budget below) and prints `signoff/pending`, the one list of
every figure not yet met and every part of the specification not built yet. The last line of a
sign-off run is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed stands on the pending list. Four faults are planted (tests/faults/, each a
`[[fault]]` of signoff/shortreach_pam4_rx.toml that must turn a passing row failing):
pam4_decode's inner Gray codes swapped (bench logic_decode: bench logic's own runner on its cases
deser_decode and train_whole, whose checks read the decoded symbols, with the lint and the synthesis
check, its project row logic_decode_failures beside logic_failures, which judges the same cases
among all of them; before, the fault re-ran bench logic's every case, 26.1 CPU minutes in the
clean-clone CI run of 8d92ddd), thr_dac's attenuator written 4.25k for 42.5k
(bench train: the blocks that the training reads, measured at tt, and the logic trained once on
their model, its project row train_lock_time; before, the fault re-ran bench model at its three
corners, some 85 CPU minutes), clk_buf's coupling capacitor to vss (bench ring), the flow's early
derate written 1.05 (bench flow_sta). CI plants all four. The fourth re-ran the whole routed flow
until 2026-12-23 (bench flow, 50.8 CPU minutes for the fault's run in the clean-clone CI run of
b8e8322); it is now aimed at bench flow_sta, which synthesises rx_logic as the flow does and reads
the derate back with OpenSTA at both library corners (row flow_sta_derate, the project's own,
beside the locked flow_derate that bench flow reads on the routed design): 0.85 CPU minutes with
the patch, which it fails with derate_pct -5 (design run build/dev/flow/fault_sta2 of 2026-12-23
in the flow's worktree; 5, met, on the clean tree in signoff sim run build/dev/flow/sta_3 there,
0.81 CPU minutes). Bench logic_decode on a patched copy of the project failed its row with
failures 2 of 2 cases in 44.3 CPU s (deser_decode's words against the levels' Gray codes;
train_whole's training FAILED on its own PRBS check, 15947 PRBS errors after it: signoff sim run
build/dev/fault_decode_tt of 2026-12-23 inside the copy build/dev/fault_copy of the short bench's
worktree), and met it with failures 0 on the clean tree in 59.2 CPU s (signoff sim run
build/dev/logic_decode_tt2 there), which the spec group adds; in the clean-clone CI run of d50fc4a
(on Verilator) the bench took 0.9 CPU minutes and the fault's run 0.7.

**The core budget.** CI and `make signoff` run with one core budget (benches/cores.py): the
cores this machine gives the run (`nproc`, which follows `taskset`), or `SRX_CORES=N`. It is a set
of N lock files (build/cores/ci); every simulator a bench starts holds one from its start to its
exit: each ngspice batch run, each analysis of ngspice's shared library, each logic simulation
(Icarus or Verilator under cocotb), each side job of a bench (a host channel's or a die's lane, a
family training), and the flow, which runs OpenROAD on one thread inside one core. A process inside
a held core runs its own simulators in it, one thread at a time; a worker pool's other threads take
free cores or wait. signoff runs 2 x N benches at once (`make signoff`: `-j` twice the cores), each
fault's copy its share of them, and all draw from the same lock files, so the simulators at once
never exceed N. The benches' Python drivers, which start simulators and wait for them, hold none.
A freed core goes to the waiter of the bench run that has used the fewest core seconds so far in
batch decks (and among one run's waiters to the first that came), so that a bench of short decks
waits only for the next core to come free, not behind the long runs' queue; the long holds (side
jobs, logic simulations, shared-library analyses, the flow) count to no run, so that no bench
waits for what its own side jobs computed.

**CI's cost.** `.ci/run` turns the kernel's process accounting on for its whole run and ends with
its cost (.ci/cost.py): wall minutes, CPU minutes (user + system of every process of CI's tree)
and a table per bench and corner and per program, each process placed under the bench run whose
folder its nearest sampled ancestor was started in. ngspice run as a shared library (a lane's data
run, the offset trials of bench slicer_offset) counts under python there. The clean-clone CI run
of d50fc4a (2026-12-24T00:55Z-02:12Z, alone on the 8-core machine, `env HOME= CI=true bash .ci/run`;
verdict SIGNOFF PASS), in CPU minutes:

CI's cost (kernel process accounting, 7151 processes of CI's tree; 109 records outside it, not counted): wall 76.8 min, CPU 495.5 min (user 489.5, system 6.0)

| run | CPU min | ngspice | logic simulator (vvp) | logic simulator (Verilator's tb_top) | iverilog | verilator (with its C++ build) | python | openroad | yosys | sta | other |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| spec: lane ff | 133.0 | 15.3 | 5.9 | 0.0 | 0.0 | 0.0 | 111.8 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: flow tt | 39.5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 38.7 | 0.5 | 0.0 | 0.1 |
| spec: lane tt | 37.5 | 5.5 | 2.4 | 0.0 | 0.0 | 0.0 | 29.6 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: slicer_offset tt | 36.0 | 3.8 | 31.2 | 0.0 | 0.0 | 0.0 | 0.9 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: slicer_offset ss | 34.6 | 3.4 | 30.3 | 0.0 | 0.0 | 0.0 | 0.9 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: slicer_offset ff | 33.3 | 3.6 | 28.8 | 0.0 | 0.0 | 0.0 | 0.9 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: model tt | 23.9 | 19.9 | 0.0 | 2.9 | 0.0 | 0.4 | 0.7 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: model ff | 23.3 | 19.6 | 0.0 | 2.6 | 0.0 | 0.4 | 0.7 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: model ss | 22.7 | 19.0 | 0.0 | 2.7 | 0.0 | 0.4 | 0.6 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: lane ss | 20.3 | 3.7 | 1.2 | 0.0 | 0.0 | 0.0 | 15.3 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: lane ss_cwire_3e-16 | 18.9 | 3.4 | 1.4 | 0.0 | 0.0 | 0.0 | 14.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: logic tt | 11.5 | 0.0 | 0.4 | 10.1 | 0.0 | 0.5 | 0.3 | 0.0 | 0.2 | 0.0 | 0.0 |
| spec: rotator ss_cwire_3e-16 | 8.0 | 7.9 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: rotator tt | 7.4 | 7.4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: rotator ff | 7.3 | 7.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: rotator ss | 7.2 | 7.2 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: train tt | 5.0 | 4.1 | 0.0 | 0.3 | 0.0 | 0.5 | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault thr_dac_attenuator_dropped_digit: train tt | 3.5 | 2.9 | 0.0 | 0.1 | 0.0 | 0.4 | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| CI tests | 3.4 | 0.3 | 0.1 | 0.0 | 0.0 | 1.2 | 1.8 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault clk_buf_coupling_cap_to_vss: ring ss | 2.1 | 2.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring tt_cwire_3e-16 | 1.7 | 1.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault clk_buf_coupling_cap_to_vss: ring tt | 1.7 | 1.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring ss_cwire_3e-16 | 1.7 | 1.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring ss | 1.5 | 1.5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring ff_cwire_3e-16 | 1.5 | 1.4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring ff | 1.4 | 1.4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault clk_buf_coupling_cap_to_vss: ring ff | 1.4 | 1.4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring tt | 1.4 | 1.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| CI setup | 1.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.7 | 0.0 | 0.0 | 0.0 | 0.4 |
| spec: logic_decode tt | 0.9 | 0.0 | 0.0 | 0.2 | 0.0 | 0.5 | 0.0 | 0.0 | 0.2 | 0.0 | 0.0 |
| spec: flow_sta tt | 0.8 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.6 | 0.1 | 0.0 |
| fault pam4_decode_inner_gray_swapped: logic_decode tt | 0.7 | 0.0 | 0.0 | 0.1 | 0.0 | 0.4 | 0.0 | 0.0 | 0.2 | 0.0 | 0.0 |
| CI signoff (signoff's own steps) | 0.7 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.7 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault flow_early_derate_as_late: flow_sta tt | 0.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.5 | 0.1 | 0.0 |
| spec: channel tt | 0.3 | 0.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| CI (its own shell) | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| all | 495.5 | 148.6 | 101.7 | 19.1 | 0.0 | 4.6 | 179.8 | 38.7 | 2.2 | 0.2 | 0.6 |

Against the clean-clone CI run of 8d92ddd (539.7 CPU minutes, 79.3 minutes of wall time, SIGNOFF
FAIL): bench logic's cases on one Verilator build (its two four-state cases on Icarus) took 11.5
CPU minutes against 28.6, the logic's planted fault aimed at bench logic_decode 0.7 against 26.1
(bench logic_decode itself 0.9 in the spec group), and the faults 166 s of wall time against 444.
What is not met stands in `signoff/pending` (target-ci_cpu_min, target-ci_minutes,
target-ci_two_cores). The run of 8d92ddd ended SIGNOFF FAIL on bench channel, which timed out
waiting for a core, and on hold_through_drift at ss (the eye alarm, since at 13/16); the core
budget's queue in arrival order then starved bench channel and bench ring again (the run of
bb4c662, stopped), and a run's side jobs counted as its own put bench lane at ff 40 minutes behind
them (the run of 6c43717, SIGNOFF PASS in 98.1 minutes beside two design runs);
docs/failures/signoff-ci-time.md holds each run, and the release run and the CI runs before the
core budget.

Two benches came with the repairs of the din bits and of the ring's start (section Results names
the run of d50fc4a, before them): bench din_order (some 215-224 CPU s a corner) and bench
ring_start (1403-1468 CPU s a corner), both at tt, ss and ff, in the clean-clone CI run of 1f8959a
(2026-12-24T19:50Z), which was stopped at 21:32Z: on that day the machine ran the same decks at
some 2.3 times the CPU of the run of d50fc4a (bench rotator's 983-1025 CPU s a corner against
432-444), and bench lane at ff, bench model and bench slicer_offset would have run past their
time-outs (now 165 minutes: signoff/shortreach_pam4_rx.toml). Its rows din_order_misplaced (0 at
each corner) and ring_start_oscillates (1 at each) were met there.

## Tree

`circuits/` leaf blocks and `rx_lane.sp` · `rtl/` the logic · `tb/` its cocotb bench and the
training run on the model · `stimulus/` the transmitter's PRBS PAM4 and the noisy lane's stated
noise, below the model and the benches (the model imports nothing from `benches/`) · `flow/` the logic's OpenROAD flow (config.mk, constraint.sdc,
pre_cts.tcl, corner_report.tcl, synth_report.tcl, Makefile) · `model/` the Python model · `benches/` the signoff
benches (`lane.py` for benches model and lane, `channel.py`, `ring_bench.py`,
`rotator_bench.py`, `slicer_offset.py`, `flow_bench.py`, `flow_sta_bench.py`; `mismatch_lane.py`, a seed lane's steps, and
`die_screen.py`, a design run), each a page of its steps that no module imports, and below them
what they share: the mismatch draws (`mismatch.py`), bench slicer_offset's decks, trials, trim
and figures (`offset_decks.py`, `offset_spice.py`, `trim.py`, `offset_figures.py`), the transistor
lane (`lane_deck.py`), the trainings (`lane_training.py`), the host channels (`host_channels.py`),
the seed lanes (`seed_lanes.py`), bench channel's decks (`channel_decks.py`), the CTLE's
saturation readers that its block check and the lane share (`ctle_sat.py`), the waveform module
(`wave.py`), a bench's side processes (`jobs.py`), the bench parts (`parts/`), the block design
checks and measurement functions (`blocks/`) and the behavioural stand-ins (tests/test_import_graph.py
holds the import graph to that) · `design/` gm/ID and delay sweeps with their tables · `docs/`
datasheet, model interface, the generators of the docs' tables and plots (`make_*.py`,
`plot_*.py`), plots, failure notes · `signoff/` configuration, locked limits copy, pending
list · `tests/` (cases, faults) · `Makefile` · `.ci/run`.

The Python code is packages (`pyproject.toml`: `benches`, `benches.blocks`, `benches.parts`,
`model`, `stimulus`, `tb`, `design`, `docs`), installed editable into `.venv` by `make setup`. A module imports
another by its package (`from benches import spice_run as sr`, `from benches.blocks import common`,
`from model import plant`), never by a bare file name or through `sys.path`
(tests/test_import_graph.py checks both), and the scripts still run from the root
(`.venv/bin/python benches/lane.py lane`). After a pull that changes `pyproject.toml`, run
`make setup`. The make targets do it themselves, but signoff's commands run `.venv/bin/python`
directly.
