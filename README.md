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
results`): `.ci/run` on a clean clone of commit 9cd2d0e with an empty HOME, from 2026-12-26T01:53Z
to 03:40Z (106.9 minutes on 8 cores, alone on the machine: tests 639 passed, LOCK PASS, spec group
56 of 56 in 5870 s, faults 4 of 4 in 265 s), verdict **SIGNOFF PASS**: every binding row is met at
every corner, and so are the project's own rows (din_order_misplaced 0 and ring_start_oscillates 1
at tt, ss and ff, lane_din_slips 0); the three mismatched dies (bench lane_dies), the noisy lane
and the lanes on the 2 dB and 10 dB host channels carry data with 0 errors (tables "Bench
lane_dies: the lane on mismatched dies", "Bench lane's noisy lane" and "Bench lane on host channels
of the family"), the dies' least sampling margin at ff is 43.56 mV (mm10; mm01 46.02, mm07 43.78,
each trained to boost code 2), the model's least sampling margin over the family is 45.1 / 47.8 /
43.9 mV at tt / ss / ff with no link-watch alarm on any channel, and every planted fault is caught.
The landing CI run of 7b4c35d had ended SIGNOFF FAIL with bench logic printing no figure (its
time-out, 60 minutes then, ran out while its cases waited for cores; in the clean-clone CI run of
1db7070 it took 57 minutes of wall time, in the run of 9cd2d0e 41): docs/failures/signoff-ci-time.md. The three stretch rows judged at 1e-12 by the budget are
missed and gate nothing: the slicers' measured noise (some ten times the front end's) leaves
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
Generated by docs/make_results.py from the signoff run of 2026-12-26T01:58Z at commit 9cd2d0e, corners tt, ss, ff; verdict SIGNOFF PASS (only SIGNOFF PASS is signed off). Every figure is that run's, from the bench named in its row; min and max are over the corners the row is judged at, typ is tt's. A row without a figure has no bench yet: `signoff/pending` says why.

| row | bench | limit | min | typ | max | tt | ss | ff | status |
|---|---|---|---|---|---|---|---|---|---|
| lane_symbol_errors | lane | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| lane_symbol_errors_typical | lane | at most 0 | 0 | 0 | 0 | 0 |  |  | met on the schematic |
| lane_symbols_checked | lane | at least 127 | 130 | 130 | 130 | 130 | 130 | 130 | met on the schematic |
| lane_starts_from_logic | lane | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | met on the schematic |
| eye_height_slow | lane | at least 40 | 117.3 mV |  | 117.3 mV |  | 117.3 mV |  | met on the schematic |
| eye_width_slow | lane | at least 0.3 | 0.512 UI |  | 0.512 UI |  | 0.512 UI |  | met on the schematic |
| energy_per_bit | lane | at most 1.5 | 0.08858 pJ/bit | 0.08858 pJ/bit | 0.08858 pJ/bit | 0.08858 pJ/bit |  |  | met on the schematic |
| model_eye_height_agreement | lane | at most 20 | 1.481 % | 1.481 % | 2.43 % | 1.481 % | 2.341 % | 2.43 % | met on the schematic |
| model_margin_agreement | lane | at most 20 | 0.9068 % | 0.9068 % | 2.184 % | 0.9068 % | 2.184 % | 1.487 % | met on the schematic |
| lane_sampling_margin | lane | at least 30 | 49.71 mV | 56.79 mV | 58.39 mV | 56.79 mV | 58.39 mV | 49.71 mV | met on the schematic |
| lane_ctle_saturated | lane | at least 0 | 15.82 mV | 45.34 mV | 55.39 mV | 45.34 mV | 15.82 mV | 55.39 mV | met on the schematic |
| lane_noisy_symbol_errors | lane | at most 0 | 0 |  | 0 |  |  | 0 | met on the schematic |
| lane_noisy_symbols_checked | lane | at least 127 | 130 |  | 130 |  |  | 130 | met on the schematic |
| channel_loss | channel | at least 7.9, at most 8.3 | 8.106 dB | 8.106 dB | 8.106 dB | 8.106 dB |  |  | met |
| channel_pulse_check | channel | at most 5 | 0.0021 % | 0.0021 % | 0.0021 % | 0.0021 % |  |  | met |
| slicer_offset_trimmed | slicer_offset | at most 12 | 2.156 mV | 2.281 mV | 2.594 mV | 2.281 mV | 2.156 mV | 2.594 mV | met on the schematic |
| slicer_offset_samples | slicer_offset | at least 30 | 30 | 30 | 30 | 30 | 30 | 30 | met on the schematic |
| slicer_offset_untrimmed | slicer_offset | no limit | 99.64 mV | 100.1 mV | 106 mV | 100.1 mV | 99.64 mV | 106 mV | measured on the schematic (stretch) |
| slicer_outer_reach | slicer_offset | at least 8 | 14 | 20 | 29 | 20 | 14 | 29 | met on the schematic |
| slicer_memory_after_one | slicer_offset | at most 1 | 0.125 mV | 0.125 mV | 0.125 mV | 0.125 mV | 0.125 mV | 0.125 mV | met on the schematic |
| slicer_memory_after_zero | slicer_offset | at least -1 | -0.375 mV | -0.125 mV | -0.125 mV | -0.125 mV | -0.375 mV | -0.125 mV | met on the schematic |
| rotator_codes_per_period | rotator | at least 64, at most 64 | 64 | 64 | 64 | 64 | 64 | 64 | met on the schematic |
| rotator_monotonic | rotator | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| rotator_inl_slow | rotator | at most 8 | 3.116 LSB |  | 3.116 LSB |  | 3.116 LSB |  | met on the schematic |
| rotator_dnl | rotator | no limit | 0.734 LSB | 1.067 LSB | 1.457 LSB | 1.067 LSB | 1.457 LSB | 0.734 LSB | measured on the schematic (stretch) |
| ring_covers_4ghz | ring | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | met on the schematic |
| ring_spare_low | ring | at least 10 | 56.25 % | 68.75 % | 78.12 % | 68.75 % | 78.12 % | 56.25 % | met on the schematic |
| ring_spare_high | ring | at least 10 | 12.5 % | 12.5 % | 15.62 % | 12.5 % | 12.5 % | 15.62 % | met on the schematic |
| ring_supply_sensitivity | ring | at least -1.5, at most 1.5 | -0.8278 GHz/V | -0.701 GHz/V | 0.6082 GHz/V | -0.701 GHz/V | 0.6082 GHz/V | -0.8278 GHz/V | met on the schematic |
| jtran_bandwidth | model | at least 1, at most 10 | 7.307 MHz | 7.565 MHz | 7.565 MHz | 7.565 MHz | 7.382 MHz | 7.307 MHz | met on the schematic |
| jtran_peaking | model | at most 1 | 0.5136 dB | 0.5136 dB | 0.7325 dB | 0.5136 dB | 0.7325 dB | 0.7018 dB | met on the schematic |
| lock_time | model | at most 100000 | 3.365e+04 | 3.365e+04 | 4.121e+04 | 3.365e+04 | 4.121e+04 | 4.032e+04 | met on the schematic |
| model_family_margin | model | at least 20 | 43.93 mV | 45.11 mV | 47.81 mV | 45.11 mV | 47.81 mV | 43.93 mV | met on the schematic |
| hold_through_drift | model | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| ber_voltage_spare | model | at least 10 | -15.75 mV | -1.823 mV | -1.823 mV | -1.823 mV | -15.75 mV | -14.77 mV | missed on the schematic (stretch) |
| ber_timing_spare | model | at least 0.1 | -0.2847 UI | -0.2412 UI | -0.2273 UI | -0.2412 UI | -0.2847 UI | -0.2273 UI | missed on the schematic (stretch) |
| jtol_500khz | model | at least 1 | 0 UIpp | 0 UIpp | 0 UIpp | 0 UIpp | 0 UIpp | 0 UIpp | missed on the schematic (stretch) |
| eye_height_wires_doubled | lane | at least 40 | 103 mV |  | 103 mV |  | 103 mV |  | met on the schematic (stretch) |
| rotator_inl_wires_doubled | rotator | at most 8 | 4.554 LSB |  | 4.554 LSB |  | 4.554 LSB |  | met on the schematic (stretch) |
| ring_spare_low_wires_doubled | ring | at least 10 | 59.38 % | 68.75 % | 81.25 % | 68.75 % | 81.25 % | 59.38 % | met on the schematic (stretch) |
| ring_spare_high_wires_doubled | ring | at least 10 | 9.375 % | 12.5 % | 12.5 % | 12.5 % | 9.375 % | 12.5 % | missed on the schematic (stretch) |
| logic_failures | logic | at most 0 | 0 | 0 | 0 | 0 |  |  | met |
| logic_slow_oscillator_flagged | logic | at least 1 | 1 | 1 | 1 | 1 |  |  | met |
| logic_reset_unknown_outputs | logic | at most 0 | 0 | 0 | 0 | 0 |  |  | met |
| logic_cases | logic | at least 7 | 53 | 53 | 53 | 53 |  |  | met |
| flow_fast_clock | flow | at most 0.5 | 0.44 ns | 0.44 ns | 0.44 ns | 0.44 ns |  |  | met |
| flow_word_clock | flow | at most 2 | 1.76 ns | 1.76 ns | 1.76 ns | 1.76 ns |  |  | met |
| flow_setup_slack | flow | at least 0 | 0.05684 ns | 0.05684 ns | 0.05684 ns | 0.05684 ns |  |  | met |
| flow_hold_slack | flow | at least 0 | 0.02588 ns | 0.02588 ns | 0.02588 ns | 0.02588 ns |  |  | met |
| flow_derate | flow | at least 5 | 5 % | 5 % | 5 % | 5 % |  |  | met |
| flow_drc | flow | at most 0 | 0 | 0 | 0 | 0 |  |  | met |
| lane_dies_symbol_errors | lane_dies | at most 0 | 0 |  | 0 |  |  | 0 | met on the schematic |
| lane_dies_sampling_margin | lane_dies | at least 30 | 43.56 mV |  | 43.56 mV |  |  | 43.56 mV | met on the schematic |
| lane_dies_symbols_checked | lane_dies | at least 127 | 130 |  | 130 |  |  | 130 | met on the schematic |
| lane_dies_run | lane_dies | at least 3 | 3 |  | 3 |  |  | 3 | met on the schematic |
| lane_channel_lanes_symbol_errors | lane | at most 0 | 0 | 0 | 0 | 0 |  | 0 | met on the schematic |
| lane_channel_lanes_sampling_margin | lane | at least 30 | 51.25 mV | 51.25 mV | 60.2 mV | 51.25 mV |  | 60.2 mV | met on the schematic |
| lane_channel_lanes_symbols_checked | lane | at least 127 | 130 | 130 | 130 | 130 |  | 130 | met on the schematic |

Bench model's own figures at each of its runs (spec/model/RUN/command.log of the same run):

| figure | ff | ss | tt |
|---|---|---|---|
| lock_word_clocks | 4.032e+04 | 4.121e+04 | 3.365e+04 |
| boost_code | 2 | 2 | 2 |
| vote_bias | 3 | 12 | 0 |
| family_sampling_margin_min_mv | 43.93 mV | 47.81 mV | 45.11 mV |
| family_link_alarms | 0 | 0 | 0 |
| drift_errors | 0 | 0 | 0 |
| drift_margin_min_mv | 32.49 mV | 40.65 mV | 35.02 mV |
| drift_margin_trained_mv | 43.93 mV | 53.26 mV | 49.26 mV |
| jtran_bandwidth_mhz | 7.307 MHz | 7.382 MHz | 7.565 MHz |
| jtran_peaking_db | 0.7018 dB | 0.7325 dB | 0.5136 dB |
| jtran_peak_mhz | 3.226 MHz | 0.9802 MHz | 1.821 MHz |
| jtol_500khz_uipp | 0 UIpp | 0 UIpp | 0 UIpp |
| jtol_500khz_median_uipp | 0 UIpp | 0 UIpp | 0 UIpp |
| jtol_500khz_errorfree_uipp | 1.057 UIpp | 0.9787 UIpp | 1.065 UIpp |
| jtol_500khz_errorfree_median_uipp | 1.067 UIpp | 0.9963 UIpp | 1.067 UIpp |
| budget_available_v_mv | 37.04 mV | 46.87 mV | 41.76 mV |
| budget_available_t_ui | 0 UI | 0 UI | 0 UI |
| budget_required_opening_mv | 103.6 mV | 125.2 mV | 87.16 mV |
| budget_ctle_nonlinearity_mv | 2.999 mV | 4.093 mV | 3.759 mV |
| budget_front_end_noise_mvrms | 0.446 mV rms | 0.5488 mV rms | 0.4807 mV rms |
| budget_slicer_noise_mvrms | 5.925 mV rms | 7.205 mV rms | 4.788 mV rms |
| budget_voltage_noise_mvrms | 5.942 mV rms | 7.226 mV rms | 4.812 mV rms |
| budget_trim_residual_mv | 4.675 mV | 5.703 mV | 3.822 mV |
| budget_ring_jitter_psrms | 0.8465 ps rms | 1.305 ps rms | 1.048 ps rms |
| budget_supply_jitter_psrms | 0.3898 ps rms | 0.3677 ps rms | 0.3761 ps rms |
| budget_vctl_ripple_ps | 0.454 ps | 0.1907 ps | 0.2656 ps |
| budget_supply_ripple_ps | 0.2867 ps | 0.212 ps | 0.2357 ps |
| budget_rotator_inl_ps | 10.45 ps | 12.19 ps | 9.859 ps |
| budget_rotator_dnl_ps | 2.852 ps | 5.645 ps | 4.147 ps |
| rotator_law_inl_max_lsb | 2.68 LSB | 3.126 LSB | 2.529 LSB |
| rotator_law_dnl_max_lsb | 0.7311 LSB | 1.447 LSB | 1.064 LSB |
| rotator_law_nonmonotonic_steps | 0 | 0 | 0 |
| rotator_law_cpu_s | 511.1 CPU s | 471.1 CPU s | 575.7 CPU s |
| budget_cdr_dither_ps | 7.812 ps | 7.812 ps | 7.812 ps |
| pll_step_overshoot_model_ps | 7.592 ps | 7.28 ps | 7.567 ps |
| pll_step_overshoot_measured_ps | 10.8 ps | 8.197 ps | 8.713 ps |
| pll_step_settle_model_ns | 22 ns | 36 ns | 29 ns |
| pll_step_settle_measured_ns | 40.91 ns | 61.03 ns | 34.14 ns |
| pll_step_rms_difference_ps | 3.77 ps | 8.127 ps | 7.776 ps |
| pll_step_settle_error_pct | -46.23 % | -41.02 % | -15.05 % |
| timing_window_low_ps | 0 ps | 0 ps | 0 ps |
| timing_window_high_ps | 0 ps | 0 ps | 0 ps |
| ber1e12_voltage_margin_mv | -14.77 mV | -15.75 mV | -1.823 mV |
| ber1e12_timing_margin_ui | -0.2273 UI | -0.2847 UI | -0.2412 UI |
| model_figures_cpu_s | 22.69 CPU s | 19.95 CPU s | 21.11 CPU s |
| model_cpu_s | 1538 CPU s | 1526 CPU s | 1643 CPU s |
| load_average_1min | 8.815 | 8.761 | 8.751 |

Bench lane's own figures at each of its runs (spec/lane/RUN/command.log of the same run):

| figure | ff | ss | ss_cwire_3e-16 | tt |
|---|---|---|---|---|
| symbol_errors | 0 | 0 | 0 | 0 |
| bit_errors | 0 | 0 | 0 | 0 |
| symbols_checked | 130 | 130 | 130 | 130 |
| eye_height_lower_mv | 102.2 mV | 117.3 mV | 103 mV | 115.6 mV |
| eye_height_middle_mv | 104.3 mV | 129 mV | 118.1 mV | 119.8 mV |
| eye_height_upper_mv | 104.8 mV | 120.4 mV | 108.6 mV | 118.6 mV |
| eye_width_min_ui | 0.536 UI | 0.512 UI | 0.512 UI | 0.528 UI |
| sampling_margin_mv | 49.71 mV | 58.39 mV | 48.28 mV | 56.79 mV |
| eye_height_best_phase_lower_mv | 114.8 mV | 117.6 mV | 118.1 mV | 118.7 mV |
| eye_height_best_phase_middle_mv | 116 mV | 129.3 mV | 130 mV | 125 mV |
| eye_height_best_phase_upper_mv | 113.8 mV | 120.7 mV | 121 mV | 119.8 mV |
| model_eye_height_mv | 104.7 mV | 120.1 mV | 105 mV | 117.3 mV |
| model_sampling_margin_mv | 50.45 mV | 59.66 mV | 50.85 mV | 56.28 mV |
| eye_height_model_error_pct | 2.43 % | 2.341 % | 1.982 % | 1.481 % |
| sampling_margin_model_error_pct | 1.487 % | 2.184 % | 5.315 % | 0.9068 % |
| energy_pj_per_bit | 0.1176 pJ/bit | 0.07147 pJ/bit | 0.07518 pJ/bit | 0.08858 pJ/bit |
| energy_front_end_pj_per_bit | 0.06077 pJ/bit | 0.03418 pJ/bit | 0.0342 pJ/bit | 0.04417 pJ/bit |
| energy_dacs_pj_per_bit | 0.00844 pJ/bit | 0.005316 pJ/bit | 0.005375 pJ/bit | 0.005642 pJ/bit |
| energy_slicers_pj_per_bit | 0.007457 pJ/bit | 0.005517 pJ/bit | 0.006371 pJ/bit | 0.006135 pJ/bit |
| energy_demux_pj_per_bit | 0.002968 pJ/bit | 0.002364 pJ/bit | 0.003153 pJ/bit | 0.002517 pJ/bit |
| energy_clocking_pj_per_bit | 0.03439 pJ/bit | 0.02158 pJ/bit | 0.02335 pJ/bit | 0.02706 pJ/bit |
| energy_monitor_pj_per_bit | 0.002608 pJ/bit | 0.001685 pJ/bit | 0.001899 pJ/bit | 0.002174 pJ/bit |
| energy_monitor_share_pct | 2.219 % | 2.357 % | 2.526 % | 2.454 % |
| energy_rest_pj_per_bit | 0.0009187 pJ/bit | 0.000831 pJ/bit | 0.0008309 pJ/bit | 0.0008747 pJ/bit |
| din_slips_per_window | 0 | 0 | 0 | 0 |
| din_slips | 0 | 0 | 0 | 0 |
| din_slip_words | 7 words | 7 words | 7 words | 7 words |
| monitor_code | 162 | 168 | 168 | 166 |
| monitor_disagreements | 10 | 15 | 12 | 12 |
| monitor_predicted_disagreements | 10 | 15 | 13 | 12 |
| monitor_symbol_mismatches | 0 | 0 | 0 | 0 |
| monitor_guard_symbols | 2 | 0 | 1 | 2 |
| monitor_guard_mismatches | 0 | 0 | 1 | 0 |
| monitor_level_distance_min_mv | 0.095 mV | 0.7119 mV | 0.3424 mV | 0.01707 mV |
| channel_lanes_symbol_errors_max | 0 |  |  | 0 |
| channel_lanes_sampling_margin_min_mv | 60.2 mV |  |  | 51.25 mV |
| channel_lanes_symbols_checked_min | 130 |  |  | 130 |
| channel_lanes_lanes | 1 |  |  | 1 |
| sampling_offset_ps | -18.18 ps | -11.51 ps | -19.21 ps | -17.54 ps |
| model_sampling_offset_ps | -18.57 ps | -11.3 ps | -12.71 ps | -15.12 ps |
| sampling_offset_model_error_ps | -0.3907 ps | 0.2044 ps | 6.501 ps | 2.421 ps |
| sampling_offset_from_best_ps | -8.676 ps | -3.509 ps | -10.21 ps | -8.537 ps |
| lock_drift_ps | -0.2628 ps | 0.4145 ps | 2.066 ps | 0.005606 ps |
| vctl_trend_mv | -0.008328 mV | 0.06425 mV | 0.1743 mV | 0.08114 mV |
| acquire_ref_periods | 22 | 28 | 22 | 26 |
| acquire_locked | 1 | 1 | 1 | 1 |
| tx_alignment_error_ps | -0.8999 ps | -1.5 ps | -0.8999 ps | -1.3 ps |
| band_code | 11 | 5 | 5 | 8 |
| phase_code | 123 | 224 | 214 | 14 |
| boost_code | 2 | 2 | 2 | 2 |
| vctl_start_v | 0.3694 V | 0.3106 V | 0.37 V | 0.3532 V |
| data_cpu_s_per_bit | 1.838 CPU s | 1.604 CPU s | 1.632 CPU s | 1.728 CPU s |
| start_codes_from_logic | 1 | 1 | 1 | 1 |
| model_cpu_s | 314.4 CPU s | 305.4 CPU s | 311.1 CPU s | 308.6 CPU s |
| lane_cpu_s | 1574 CPU s | 1549 CPU s | 1406 CPU s | 1587 CPU s |
| load_average_1min | 2.512 | 8.624 | 8.34 | 3.002 |

Bench lane_dies's own figures at each of its runs (spec/lane_dies/RUN/command.log of the same run):

| figure | ff |
|---|---|
| dies_symbol_errors_max | 0 |
| dies_sampling_margin_min_mv | 43.56 mV |
| dies_symbols_checked_min | 130 |
| dies_lanes | 3 |
| lane_dies_cpu_s | 5235 CPU s |
| load_average_1min | 8.661 |

Bench lane_dies: the lane on mismatched dies (benches/mismatch_lane.py: delvtrand at 10 mV sigma on every transistor of the lane; the trim on the seed's transistors, the rest of the training on the model of the die's own blocks with the seed's trimmed offsets, the CTLE's offset counted once; spec/lane_dies/CORNER/command.log of the same run, figures <seed>_<name>):

| figure | mm07 (ff) | mm01 (ff) | mm10 (ff) |
|---|---|---|---|
| symbol_errors | 0 | 0 | 0 |
| symbols_checked | 130 | 130 | 130 |
| eye_height_min_mv | 92.61 mV | 98.98 mV | 95.33 mV |
| eye_width_min_ui | 0.552 UI | 0.552 UI | 0.552 UI |
| sampling_margin_mv | 43.78 mV | 46.02 mV | 43.56 mV |
| lock_drift_ps | 0.6976 ps | 0.5576 ps | -0.4178 ps |
| outer_codes_spare_min | 55 codes | 31 codes | 54 codes |
| zero_code_disagreements | 0 slicers | 0 slicers | 0 slicers |
| trim_fail_bits | 0 bits | 0 bits | 0 bits |
| band_code | 11 | 8 | 13 |
| phase_code | 126 | 162 | 35 |
| energy_pj_per_bit | 0.1212 pJ/bit | 0.1163 pJ/bit | 0.1261 pJ/bit |
| seed_cpu_s | 1643 CPU s | 1839 CPU s | 1751 CPU s |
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
| eye_height_lower_mv | 102.2 mV | 89.76 mV |
| eye_height_middle_mv | 104.3 mV | 108.8 mV |
| eye_height_upper_mv | 104.8 mV | 90.69 mV |
| eye_width_min_ui | 0.536 UI | 0.504 UI |
| sampling_margin_mv | 49.71 mV | 35.12 mV |
| lock_drift_ps | -0.2628 ps | -0.7209 ps |
| acquire_ref_periods | 22 | 24 |
| tx_cm_noise_rms_mv |  | 38.88 mV rms |
| vdd_noise_rms_mv |  | 2.441 mV rms |
| vdd_noise_pp_mv |  | 12.1 mVpp |
| stated_skew_ps |  | 10 ps |
| stated_cm_source_rms_mv |  | 70 mV rms |
| stated_supply_source_rms_mv |  | 2 mV rms |
| stated_supply_ripple_mv |  | 1.5 mV |
| stated_supply_ripple_mhz |  | 250 MHz |
| lane_cpu_s |  | 1616 CPU s |

Bench model on the host channel family (benches/host_channels.py FAMILY_CHANNELS: the logic's training on the model of each channel's own front end at the corner, then held 2000 word clocks; the boost code and the vote bias are the training's; spec/model/CORNER/command.log, figures <channel>_<name>; loss from spec/channel/tt):

| channel | loss at 4 GHz | corner | boost_code | sampling_margin_mv | lock_word_clocks | sampling_offset_from_best_ps | sampling_offset_from_tallest_ps | vote_bias |
|---|---|---|---|---|---|---|---|---|
| bench | 8.106 dB | tt | 2 | 49.26 mV | 33653 | -0.7553 ps | 11.04 ps | 0 |
| bench | 8.106 dB | ss | 2 | 52.95 mV | 41213 | 2.933 ps | 5.376 ps | 12 |
| bench | 8.106 dB | ff | 2 | 43.93 mV | 40325 | -0.4783 ps | 17.49 ps | 3 |
| ch2db | 2.030 dB | tt | 0 | 67.88 mV | 41726 | 3.184 ps | 19.51 ps | 15 |
| ch2db | 2.030 dB | ss | 0 | 64.74 mV | 43236 | 1.506 ps | 21.02 ps | 14 |
| ch2db | 2.030 dB | ff | 0 | 62.44 mV | 40465 | 1.759 ps | -12.66 ps | 15 |
| ch4db | 4.055 dB | tt | 0 | 45.11 mV | 40469 | -3.346 ps | -16.1 ps | 12 |
| ch4db | 4.055 dB | ss | 0 | 50.69 mV | 42726 | 1.333 ps | -10.34 ps | 12 |
| ch4db | 4.055 dB | ff | 1 | 46.07 mV | 30703 | -1.492 ps | 28.71 ps | 0 |
| ch6db | 6.078 dB | tt | 1 | 55.71 mV | 41240 | 4.768 ps | 13.57 ps | 12 |
| ch6db | 6.078 dB | ss | 1 | 56.78 mV | 43166 | 1.979 ps | 2.896 ps | 12 |
| ch6db | 6.078 dB | ff | 1 | 52.11 mV | 31688 | -2.462 ps | 9.909 ps | 0 |
| ch10db | 9.927 dB | tt | 2 | 47.47 mV | 40529 | -0.6841 ps | -6.55 ps | 3 |
| ch10db | 9.927 dB | ss | 3 | 47.81 mV | 39516 | 0.1674 ps | -3.881 ps | 10 |
| ch10db | 9.927 dB | ff | 2 | 49.25 mV | 37425 | -0.4158 ps | 2.51 ps | -4 |

Least sampling margin over the family (family_sampling_margin_min_mv): 45.11 mV at tt, 47.81 mV at ss, 43.93 mV at ff.

Bench lane on host channels of the family (benches/host_channels.py CHANNEL_LANES: the front end measured on the channel, the training on its model, the whole transistor lane on it; spec/lane/CORNER/command.log, figures <channel>_<name>):

| figure | ch2db (ff) | ch10db (tt) |
|---|---|---|
| boost_code | 0 | 2 |
| symbol_errors | 0 | 0 |
| symbols_checked | 130 | 130 |
| eye_height_lower_mv | 124.5 mV | 103.7 mV |
| eye_height_middle_mv | 128.3 mV | 113.9 mV |
| eye_height_upper_mv | 124.9 mV | 105.4 mV |
| eye_width_min_ui | 0.68 UI | 0.504 UI |
| sampling_margin_mv | 60.2 mV | 51.25 mV |
| sampling_offset_ps | -27.15 ps | -7.776 ps |
| model_sampling_offset_ps | -24.1 ps | -7.429 ps |
| sampling_offset_model_error_ps | 3.049 ps | 0.3472 ps |
| sampling_offset_from_best_ps | -10.65 ps | -2.276 ps |
| sampling_offset_from_tallest_ps | -32.15 ps | -3.776 ps |
| eye_height_best_phase_middle_mv | 134 mV | 117.5 mV |
| eye_height_model_error_pct | 1.069 % | 1.46 % |
| sampling_margin_model_error_pct | 1.527 % | 0.09881 % |
| ctle_sat_margin_min_mv | 34.31 mV | 56.01 mV |
| cpu_s | 1588 CPU s | 1453 CPU s |

The logic's flow (bench flow, spec/flow/tt/command.log of the signoff run of 2026-12-26T01:58Z at commit 9cd2d0e): the stock OpenROAD flow on asap7, each library corner timed in its own session after routing (slow: the SS Liberty, fast: the FF Liberty), the flow's own two-corner figures beside them; power with the flow's default switching activity at the constrained clocks (clk_2g 2.273 GHz, word_clk 568.2 MHz):

| figure | value | unit |
|---|---|---|
| clk_2g_period_ns | 0.44 | ns |
| word_clk_period_ns | 1.76 | ns |
| setup_slack_ns | 0.05684 | ns |
| hold_slack_ns | 0.02588 | ns |
| derate_pct | 5 | % |
| drc_violations | 0 |  |
| slow_setup_slack_ns | 0.05684 | ns |
| fast_setup_slack_ns | 0.1597 | ns |
| slow_hold_slack_ns | 0.05605 | ns |
| fast_hold_slack_ns | 0.02588 | ns |
| slow_setup_tns_ns | 0 | ns |
| fast_hold_tns_ns | 0 | ns |
| flow_two_corner_setup_slack_ns | 0.05684 | ns |
| flow_two_corner_hold_slack_ns | 0.002497 | ns |
| slow_check_setup_items | 3 |  |
| fast_check_setup_items | 3 |  |
| cells | 15254 |  |
| area_um2 | 1968 | um2 |
| slow_power_mw | 1.842 | mW |
| fast_power_mw | 3.026 | mW |
| slow_leakage_uw | 29.9 | uW |
| fast_leakage_uw | 1.37 | uW |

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
A freed core goes to the waiter of the bench run that has used the fewest core seconds so far
(and among one run's waiters to the first that came), so that a bench of short decks waits only
for the next core to come free, not behind the long runs' queue: a batch deck's waiter ranks by its
run's batch decks' seconds, a long hold's waiter (a side job, a logic simulation, a shared-library
analysis, the flow) by all its run's seconds, so that a run's side jobs do not take every core
that comes free. A run's side jobs count to its own run: the three mismatched dies, which compute
beside the nominal lane for some 40 minutes, are a bench of their own (bench lane_dies), so that
their seconds do not put bench lane's own training and lanes behind every other run's. Every
bench's time-out is 165 minutes (the configuration's comment says why).

**CI's cost.** `.ci/run` turns the kernel's process accounting on for its whole run and ends with
its cost (.ci/cost.py): wall minutes, CPU minutes (user + system of every process of CI's tree)
and a table per bench and corner and per program, each process placed under the bench run whose
folder its nearest sampled ancestor was started in. ngspice run as a shared library (a lane's data
run, the offset trials of bench slicer_offset) counts under python there. The clean-clone CI run
of 9cd2d0e (2026-12-26T01:53Z-03:40Z, alone on the 8-core machine, `env HOME= CI=true bash .ci/run`;
verdict SIGNOFF PASS; wall 106.9 minutes, CPU 653.1 minutes), in CPU minutes:

| run | CPU min | ngspice | logic simulator (vvp) | logic simulator (Verilator's tb_top) | iverilog | verilator (with its C++ build) | python | openroad | yosys | sta | other |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| spec: lane_dies ff | 87.6 | 12.8 | 5.6 | 0.0 | 0.0 | 0.0 | 69.2 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: lane ff | 79.7 | 5.2 | 2.3 | 0.0 | 0.0 | 0.0 | 72.2 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: lane tt | 50.7 | 6.1 | 2.2 | 0.0 | 0.0 | 0.0 | 42.4 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: flow tt | 47.4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 46.6 | 0.5 | 0.0 | 0.1 |
| spec: slicer_offset tt | 41.5 | 3.9 | 36.2 | 0.0 | 0.0 | 0.0 | 1.4 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: slicer_offset ss | 40.8 | 4.1 | 35.2 | 0.0 | 0.0 | 0.0 | 1.4 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: slicer_offset ff | 39.0 | 3.8 | 33.7 | 0.0 | 0.0 | 0.0 | 1.4 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: model tt | 27.4 | 22.5 | 0.0 | 3.5 | 0.0 | 0.5 | 0.9 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: lane ss | 25.9 | 3.9 | 1.2 | 0.0 | 0.0 | 0.0 | 20.7 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: model ff | 25.7 | 21.2 | 0.0 | 3.1 | 0.0 | 0.5 | 0.9 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: model ss | 25.5 | 20.8 | 0.0 | 3.4 | 0.0 | 0.5 | 0.8 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: lane ss_cwire_3e-16 | 23.5 | 3.9 | 1.3 | 0.0 | 0.0 | 0.0 | 18.3 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring_start ff | 16.1 | 15.9 | 0.0 | 0.0 | 0.0 | 0.0 | 0.2 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring_start tt | 14.7 | 14.5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.2 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring_start ss | 13.9 | 13.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.3 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: logic tt | 11.1 | 0.0 | 0.5 | 9.5 | 0.0 | 0.4 | 0.5 | 0.0 | 0.2 | 0.0 | 0.0 |
| spec: rotator tt | 9.3 | 9.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: rotator ff | 9.3 | 9.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: rotator ss | 8.8 | 8.7 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: rotator ss_cwire_3e-16 | 8.3 | 8.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault thr_dac_attenuator_dropped_digit: train tt | 5.5 | 4.6 | 0.0 | 0.2 | 0.0 | 0.6 | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: train tt | 4.9 | 3.9 | 0.0 | 0.3 | 0.0 | 0.6 | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| CI tests | 4.7 | 0.3 | 0.1 | 0.1 | 0.0 | 1.7 | 2.4 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault clk_buf_coupling_cap_to_vss: ring ss | 3.1 | 3.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault clk_buf_coupling_cap_to_vss: ring ff | 2.4 | 2.4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault clk_buf_coupling_cap_to_vss: ring tt | 2.3 | 2.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: din_order ss | 2.3 | 2.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: din_order tt | 2.2 | 2.2 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: din_order ff | 2.1 | 2.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring ss_cwire_3e-16 | 2.0 | 1.9 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring ss | 1.9 | 1.9 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring tt | 1.9 | 1.9 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring tt_cwire_3e-16 | 1.8 | 1.8 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| spec: ring ff | 1.7 | 1.7 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| CI setup | 1.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 1.2 | 0.0 | 0.0 | 0.0 | 0.4 |
| spec: ring ff_cwire_3e-16 | 1.5 | 1.5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| CI signoff (signoff's own steps) | 1.2 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 1.2 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault pam4_decode_inner_gray_swapped: logic_decode tt | 1.1 | 0.0 | 0.0 | 0.2 | 0.0 | 0.6 | 0.0 | 0.0 | 0.3 | 0.0 | 0.0 |
| fault flow_early_derate_as_late: flow_sta tt | 0.9 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.7 | 0.1 | 0.0 |
| spec: logic_decode tt | 0.8 | 0.0 | 0.0 | 0.2 | 0.0 | 0.5 | 0.0 | 0.0 | 0.2 | 0.0 | 0.0 |
| spec: flow_sta tt | 0.7 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.5 | 0.1 | 0.0 |
| spec: channel tt | 0.3 | 0.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| CI (its own shell) | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| all | 653.1 | 221.9 | 118.4 | 20.3 | 0.0 | 5.9 | 236.6 | 46.6 | 2.4 | 0.2 | 0.6 |

Against the clean-clone CI run of 1db7070 (2026-12-25, 131.9 minutes, 862.5 CPU minutes, SIGNOFF
PASS), whose circuits, benches, logic and configuration are those of 9cd2d0e (only comments, docs
and the doubled-wire report's generator changed between them): every design figure of the results
tables is the same, and every bench run took 8-40 % less CPU (bench rotator 8.3-9.3 CPU minutes a
corner against 12.6-13.6, bench flow 47.4 against 70.6), so the machine ran faster, not the decks.
The run of 1db7070 against the clean-clone CI run of 9ea362b (136.1 minutes, 884.6 CPU minutes,
SIGNOFF PASS, with the dies inside bench lane): bench lane at ff 90.8 and bench lane_dies 105.5 CPU minutes against
208.8 for the two together, the spec group 7302 s against 7515, its end still the nominal lanes at
ff and tt: the monitor's in-situ measurement, a side job of some 50 CPU s, waited some 30 minutes
for its core at both (13:59-14:30Z at ff, 14:01-14:33Z at tt), the noisy lane's job at ff 30 more
(to 15:00Z), and the lane's transient at tt, a core taken again for each of its segments, ran
14:34-15:23Z for some 30 CPU minutes.
The landing CI run of 7b4c35d took 9536 s (1037.9 CPU minutes, SIGNOFF FAIL with bench logic
without a figure). The same decks cost more CPU on this machine than in the clean-clone CI run of
d50fc4a (495.5 CPU minutes, 76.8 minutes of wall time, SIGNOFF PASS, before benches din_order and
ring_start): bench rotator 12.6-12.9 CPU minutes a corner here against 7.2-7.4 there.
The landing CI run of f47c62f took 9950 s (1086.1 CPU minutes) and the clean-clone CI run of 74ec6c4
145.5 minutes (977.9 CPU minutes; SIGNOFF FAIL on flow_setup_slack, docs/failures/
boost-tie-lowest-code-ff.md). Against the clean-clone CI run of 8d92ddd (539.7 CPU minutes, 79.3
minutes of wall time, SIGNOFF FAIL): bench logic's cases on one Verilator build (its two four-state cases on Icarus) took 11.5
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
the run of 9ea362b, after them): bench din_order (some 215-224 CPU s a corner) and bench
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
benches (`lane.py` for benches model, lane, lane_dies and train, `channel.py`, `ring_bench.py`,
`rotator_bench.py`, `ring_start.py`, `din_order.py`, `slicer_offset.py`, `flow_bench.py`, `flow_sta_bench.py`; `mismatch_lane.py`, a seed lane's steps, and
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
