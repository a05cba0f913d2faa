# shortreach_pam4_rx: datasheet (first cut)

A PAM4 receive slice at 8 GBd (16 Gb/s), half-rate, on ASAP7 0.7 V FinFETs: termination, one
CTLE stage, eight StrongARM slicers with threshold DACs, eight 1:2 demultiplexers and a
phase-rotating PLL locked to a 1 GHz reference. Pre-layout: every figure below is from ngspice
on the kit's BSIM-CMG models with 0.15 fF of wire load a net (the specification's least), none
from a layout. The logic (CDR voting, band search, offset trim, training sequencer, PRBS and
margin scan) and the model are not built yet: see `signoff/pending`.

## Operating conditions

| parameter | min | typ | max | unit | condition |
|---|---|---|---|---|---|
| supply vdd | 0.665 | 0.700 | 0.735 | V | corners ss / tt / ff |
| junction temperature | 0 | 25 | 105 | C | ff / tt / ss |
| symbol rate | | 8 | | GBd | 16 Gb/s, UI 125 ps |
| reference | 1 GHz -100 ppm | 1 | 1 GHz +100 ppm | GHz | rail-to-rail, 25 ps edges |
| bias current into ibias | | 20 | | uA | from the integrator's bias |
| input | | 600 | | mVppd | PAM4, AC coupled, through the bench channel (8.106 dB at 4 GHz: channel_loss in the results below) |
| passives | -15 | 0 | +15 | % | rscale, cscale over ss / tt / ff |

## Ports (circuits/rx_lane.sp)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground (first in the list: see docs/failures/rx_lane-supply-port-place.md) |
| padp, padn | in | the pads, after the integrator's AC coupling; 50 ohm per side to an internal common mode, 150 fF of pad and ESD per side |
| ref | in | 1 GHz reference |
| ibias | in | 20 uA bias current (flows into the pin) |
| b0..b4 | in | ring band code, b0 LSB; a larger code is slower |
| p0..p7 | in | rotator code: p7 p6 quadrant, p5..p0 DAC; a higher code moves the clocks earlier by 3.9 ps |
| tk_0..tk_7 | in | threshold code of slicer k (k = 0..3 phase A low, middle, high, edge; 4..7 phase B), offset binary, 128 = zero, about 2 mV a code |
| cal | in | 1 forces the CTLE's differential output to zero (offset trim) |
| hold | in | 1 forces vctl to the loop filter's preset (band search) |
| din0..din15 | out | slicer decisions at 2 GHz: din[4u+s], u = 0..3 the unit interval, s = 0 low, 1 middle, 2 high, 3 edge after that interval (the demultiplexer table in circuits/rx_lane.sp) |
| clk_2g | out | 2 GHz clock of the first divider (the logic's clock) |

The leaf blocks' ports are those of the specification's blocks page, in its order.

## Blocks

| block | topology | key figures (run) |
|---|---|---|
| rx_term | 50 ohm per side to a 0.67 vdd divider node with 2 pF bypass; 150 fF pads | input common mode 0.469 / 0.446 / 0.492 V at tt / ss / ff (benches/blocks/ctle.py) |
| ctle | NMOS pair on split tails, RS 420 ohm with CS 340 fF between the sources, 200 ohm loads, PMOS bleed set by a common-mode loop | DC gain -2.3 dB, peaking at 4 GHz 7.2 / 6.6 / 6.3 dB, output common mode 0.512 / 0.488 / 0.539 V, 2.6 / 2.5 / 2.7 mA at tt / ss / ff (benches/blocks/ctle.py) |
| slicer | StrongARM with a threshold pair beside the input pair, NAND-free inverter latch with keepers | clock to q 18.5 / 24.8 / 14.8 ps at 5 mV, 16.8 / 15.6 / 20.4 uA at 4 GHz at tt / ss / ff (benches/blocks/slicer.py) |
| thr_dac | 8-bit binary current steering with cascodes into 3.2 k loads, one dedicated unit for offset binary | 2.12 / 2.03 / 2.14 mV a code at the slicer input at 0.50 V common mode, 143 / 140 / 150 uA (benches/blocks/slicer.py) |
| demux12 | three C2MOS flip-flops (two catch, one retimes) | 0 errors on 126 PRBS7 bits, ck2 to q 17.6 / 23.8 / 14.0 ps (benches/blocks/clocking.py) |
| ring_osc | two 4-stage current-starved rings, cross-coupled, 5-bit switched-capacitor bands | covers 4 GHz with 17/8, 22/5, 9/12 band codes spare below/above at tt / ss / ff; Kvco about 7.3-8.0 GHz/V (benches/blocks/ring_osc.py) |
| clk_buf | AC-coupled self-biased inverter and three tapered inverters | 23.9 / 32.4 / 18.3 ps, duty 50 % at a 60 % swing input (benches/blocks/clocking.py) |
| div2 | two C2MOS latches in a loop, buffered quadrature outputs | highest input 28 / 20 / 32+ GHz at tt / ss / ff (benches/blocks/clocking.py) |
| quad_mux | two equal transmission-gate trees | equal pa and pb paths (benches/blocks/rotator.py) |
| cp_dac | 7 thermometer segments of 8 units and binary 4/2/1, 0.3125 uA a unit | 20 uA in all for every code (benches/blocks/rotator.py) |
| xor_cp | XOR/XNOR-steered DAC currents, two PMOS pumps set by a balancing amplifier | 64 codes a 4 GHz period, 0 non-monotonic steps, INL 0.59 LSB at ss over all 256 codes (benches/blocks/rotator.py) |
| loop_filter | R1 + C1 with C2, preset divider on hold | R1 2.7 k, C1 3.7 pF, C2 0.23 pF (circuits/loop_filter.sp) |
| bias | 4-fin nmos_lvt diode at 20 uA, mirrored into a pmos_lvt diode | nbias 0.339 / 0.350 / 0.324 V (benches/blocks/ctle.py) |

## How the lane is judged

Bench `lane` (benches/lane.py, run by `signoff` at tt, ss and ff) runs the whole transistor
lane: the bench transmitter (PRBS7, Gray-coded PAM4, 600 mVppd, 25 ps edges), the bench channel
(8.106 dB at 4 GHz in the results below), the AC coupling, the pads and termination, the CTLE, the eight slicers with
their DACs, the eight demux12 and the phase-rotating PLL closed on the 1 GHz reference, 100 ppm
fast against the transmitter. Until the logic exists the bench finds the start codes itself:
the band by a binary search and vctl by secant steps on the ring, the eye delay, thresholds
and common mode from a front-end run, the rotator code from a run with vctl held and the
rotator's law, then 24 reference periods of closed-loop training, and the threshold codes by
bisection on a slicer with its DAC. It then compares 130 symbols after 8 of settling, by
count, and reads the eyes at the slicer inputs and the supply energy over the compared window.
`start_codes_from_logic = 0` says that the logic has not found them.

Known from that run's tt eye (`docs/plots/eye_tt.png`): the bench places the clocks at the
symbol centres of largest correlation, which is where the vertical opening peaks; the eyes are
open from about -0.15 UI to +0.58 UI around that point, so the sampling point sits about 0.2 UI
before the middle of the open span. The CDR's voting (the logic, not built yet) is what will
centre it in time; until then the timing margin to the early side is about 0.15 UI at tt.

## Results

<!-- results: generated by docs/make_results.py; do not edit by hand -->
Generated by docs/make_results.py from the signoff run of 2026-12-19T02:12Z at commit ac9c45f, corners tt, ss, ff; verdict SIGNOFF OPEN (only SIGNOFF PASS is signed off). A row without a figure has no bench yet: `signoff/pending` says why.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| lane_symbol_errors | at most 0 | 0 | 0 | 0 | met on the schematic |
| lane_symbols_checked | at least 127 | 130 | 130 | 130 | met on the schematic |
| lane_starts_from_logic | at least 1 | 0 | 0 | 0 | missed on the schematic |
| eye_height_slow | at least 40 |  | 107.3 mV |  | met on the schematic |
| eye_width_slow | at least 0.3 |  | 0.664 UI |  | met on the schematic |
| energy_per_bit | at most 1.5 | 0.1965 pJ/bit |  |  | met on the schematic |
| model_eye_height_agreement | at most 20 |  |  |  | not measured |
| model_margin_agreement | at most 20 |  |  |  | not measured |
| channel_loss | at least 7.9, at most 8.3 | 8.106 dB |  |  | met |
| channel_pulse_check | at most 5 | 0.0021 % |  |  | met |
| slicer_offset_trimmed | at most 12 |  |  |  | not measured |
| slicer_offset_samples | at least 30 |  |  |  | not measured |
| slicer_offset_untrimmed | no limit |  |  |  | not measured (stretch) |
| rotator_codes_per_period | at least 64, at most 64 |  |  |  | not measured |
| rotator_monotonic | at most 0 |  |  |  | not measured |
| rotator_inl_slow | at most 8 |  |  |  | not measured |
| rotator_dnl | no limit |  |  |  | not measured (stretch) |
| ring_covers_4ghz | at least 1 |  |  |  | not measured |
| ring_spare_low | at least 10 |  |  |  | not measured |
| ring_spare_high | at least 10 |  |  |  | not measured |
| jtran_bandwidth | at least 1, at most 10 |  |  |  | not measured |
| jtran_peaking | at most 1 |  |  |  | not measured |
| lock_time | at most 100000 |  |  |  | not measured |
| hold_through_drift | at most 0 |  |  |  | not measured |
| ber_voltage_spare | at least 10 |  |  |  | not measured (stretch) |
| ber_timing_spare | at least 0.1 |  |  |  | not measured (stretch) |
| jtol_500khz | at least 1 |  |  |  | not measured (stretch) |
| eye_height_wires_doubled | at least 40 |  | 107.8 mV |  | met on the schematic (stretch) |
| rotator_inl_wires_doubled | at most 8 |  |  |  | not measured (stretch) |
| ring_spare_low_wires_doubled | at least 10 |  |  |  | not measured (stretch) |
| ring_spare_high_wires_doubled | at least 10 |  |  |  | not measured (stretch) |
| logic_failures | at most 0 |  |  |  | not measured |
| logic_slow_oscillator_flagged | at least 1 |  |  |  | not measured |
| logic_cases | at least 7 |  |  |  | not measured |
| flow_fast_clock | at most 0.5 |  |  |  | not measured |
| flow_word_clock | at most 2 |  |  |  | not measured |
| flow_setup_slack | at least 0 |  |  |  | not measured |
| flow_hold_slack | at least 0 |  |  |  | not measured |
| flow_drc | at most 0 |  |  |  | not measured |

The lane bench's own figures at each of its runs (spec/lane/RUN/command.log of the same run):

| figure | ff | ss | ss_cwire_3e-16 | tt |
|---|---|---|---|---|
| symbol_errors | 0 | 0 | 0 | 0 |
| symbols_checked | 130 | 130 | 130 | 130 |
| eye_height_lower_mv | 94.16 mV | 107.3 mV | 107.8 mV | 108.3 mV |
| eye_height_middle_mv | 100.1 mV | 127.4 mV | 127.5 mV | 117.9 mV |
| eye_height_upper_mv | 91.25 mV | 112.1 mV | 112.3 mV | 110.4 mV |
| eye_width_min_ui | 0.744 UI | 0.664 UI | 0.664 UI | 0.712 UI |
| energy_pj_per_bit | 0.2229 pJ/bit | 0.1747 pJ/bit | 0.1762 pJ/bit | 0.1965 pJ/bit |
| sampling_offset_ps | -4.871 ps | -4.145 ps | 0.317 ps | 0.117 ps |
| band_code | 17 | 7 | 6 | 11 |
| phase_code | 83 | 72 | 196 | 80 |
| vctl_start_v | 0.3433 V | 0.3525 V | 0.3222 V | 0.3485 V |
| thr_step_mv | 1.963 mV | 2.195 mV | 2.208 mV | 2.067 mV |
<!-- end results -->

## What is not built yet

The logic and its flow, the model, the slicer-offset, rotator and ring sign-off benches, the
doubled-wire-load report and the margin scan against the budget: each stands in
`signoff/pending` with its reason.
