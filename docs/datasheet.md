# shortreach_pam4_rx: datasheet

A PAM4 receive slice at 8 GBd (16 Gb/s), half-rate, on ASAP7 0.7 V FinFETs: termination, one
CTLE stage, eight StrongARM slicers with threshold DACs, eight 1:2 demultiplexers and a
phase-rotating PLL locked to a 1 GHz reference, with its logic (RTL: deserialiser, decoder, CDR
voting, band search, offset trim, training sequencer, PRBS generator and checker, margin scan,
registers) and a model (peak distortion, budget, phase-domain CDR, the plant the logic trains
on). Pre-layout: every analog figure below is from ngspice on the kit's BSIM-CMG models, with
junction areas on every transistor (docs/design-conventions.md, "Junction areas") and 0.15 fF
of wire load a net (the specification's least), none from a layout. The logic is synthesised,
placed and routed by the kit's stock OpenROAD flow on ASAP7 (section The logic's flow).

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
| vdd, vss | supply | 0.7 V supply and ground (first in the list of the top's 114 ports: see docs/failures/rx_lane-supply-port-place.md) |
| padp, padn | in | the pads, after the integrator's AC coupling; 50 ohm per side to an internal common mode, 150 fF of pad and ESD per side |
| ref | in | 1 GHz reference |
| ibias | in | 20 uA bias current (flows into the pin) |
| b0..b4 | in | ring band code, b0 LSB; a larger code is slower |
| p0..p7 | in | rotator code: p7 p6 quadrant, p5..p0 DAC; a higher code moves the clocks earlier by 3.9 ps |
| tk_0..tk_7 | in | threshold code of slicer k (k = 0..3 phase A low, middle, high, edge; 4..7 phase B), offset binary, 128 = zero, about 2 mV a code |
| cal | in | 1 opens the series gates between the pads and the CTLE's pair and joins the pair's gates at the pads' own common mode (a shunt across them, 20 kohm to the common mode), so the slicers see the CTLE's own offset and theirs (the offset trim covers both). The blocks page says "forces zero differential output"; with a zero forced at the output the trim never saw the CTLE's offset (review of the lane, repair 3): the input is nulled instead, and the output is then the CTLE's offset, near zero without mismatch (a deviation in `signoff/pending`) |
| hold | in | 1 forces vctl to the loop filter's preset (band search) |
| bst0, bst1 | in | the CTLE's boost code, bst0 LSB, rail-to-rail: 0 the least boost ... 3 the most (Blocks, CTLE settings). Added because one fixed equaliser cannot serve host channels of about 2-10 dB of loss at 4 GHz. The training chooses it (the logic's port bst_code; section "The boost and the sampling point") and bench lane ties the trained code; the block benches use code 2, the bench channel's setting and bst_code's reset value (benches/blocks/common.py BOOST_DEFAULT_CODE). Each pin reaches the CTLE's varactors only through an RC filter of the CTLE: what drives it reaches the source nodes at -60 dB or less and the output common mode at -50 dB or less up to 8 GHz (CTLE under common mode, supply and the whole box) |
| tm_0..tm_7 | in | the eye monitor's threshold code (its own thr_dac, Xmdac), tm_0 LSB, offset binary like tk_*: 128 = zero, about 2 mV a code; the logic's mon_code. Bench lane ties each lane's code from the training's THR registers before the run: A-middle + (9 (A-high - A-middle) + 8) div 16, the +1/3 level's nominal code plus a sixteenth of the level spacing |
| din0..din15 | out | slicer decisions at 2 GHz, as the logic takes them at clk_2g's rising edge: din[4u+s], u = 0..3 the unit interval in time order, s = 0 low, 1 middle, 2 high, 3 the edge sample half a UI after data sample u (din3, din11 after phase B's u = 0, 2; din7, din15 after phase A's u = 1, 3: the demultiplexer table in circuits/rx_lane.sp). Bench din_order places every bit on the lane's own slicers, DACs, demux12 and dividers at each corner (section "How the lane is judged", "The din bits") |
| dm0, dm1 | out | the eye monitor's decisions at 2 GHz: a ninth slicer (Xmsl) on phase A's data clock c0 at the CTLE's outputs, beside phase A's data slicers, with its own demux12 (Xmdmx) clocked like theirs (q2/q2b); dm0 is phase A's first interval of the 2 GHz period (u = 1, beside din5), dm1 its second (u = 3, beside din13): the logic's mon_din[0], mon_din[1] |
| clk_2g | out | 2 GHz clock of the first divider (the logic's clock) |

The leaf blocks' ports are those of the specification's blocks page, in its order, except ctle,
which adds `bst0 bst1` after `cal` (`.subckt ctle inp inn outp outn cal bst0 bst1 nbias vdd vss`,
the boost code above); its `nbias` stays on the port list and is used by nothing inside (its
tails are resistors, the offset fix of docs/failures/ctle-offset-dac-reach.md).

## Blocks

Figures from the design checks (dev runs of the named scripts at each corner,
2026-12-19; their folders are not committed); the sign-off run's own figures are under Results.

| block | topology | key figures (script) |
|---|---|---|
| rx_term | 50 ohm per side to a 0.67 vdd divider node with 2 pF bypass; 150 fF pads | input common mode as before (benches/blocks/ctle.py) |
| ctle | one source-degenerated stage: nmos_lvt pair (180 fins a side) on 338 ohm resistor tails, 350 ohm loads; PMOS varactors at the sources, whose channel and body are one node a bit shared by the two sides (floating for the common mode), and NMOS varactors at the outputs, switched by the boost code bst0 bst1 through RC filters; a common-mode feedforward from each gate to the output that follows it (1.1 kohm + 2 pF); cal: series gates and a shunt across the pair's gates; no bleed, common-mode loop or bias chain | DC gain -2.38 / -2.89 / -2.12 dB at every code; output common mode 0.527 / 0.504 / 0.541 V; 0.99 / 0.80 / 1.30 mA at tt / ss / ff; common-mode gain 15.2 / 14.9 / 15.5 dB below the differential gain at 4 GHz; output offset under the specification's mismatch 8.9 / 8.4 / 9.2 mV sigma, at most 19.3 mV over the 30 seeds of bench slicer_offset; least saturation margin in the PRBS run +46.4 / +16.5 / +56.7 mV, over the box +16.8 / +34.0 / +5.8 mV (benches/blocks/ctle.py, design runs build/dev/c21_ctle_{tt,ss,ff} of 2026-12-21 in the CTLE's worktree) |
| slicer | StrongARM with a threshold pair beside the input pair; set-reset latch driven from buffered copies of the regeneration nodes, with keepers | clock to q at 5 mV 29.0 / 39.2 / 23.3 ps at tt / ss / ff; 22.6 / 21.4 / 26.2 uA at 4 GHz; memory (threshold after a 1 less after a 0) at most 0.10 mV without mismatch (benches/blocks/slicer.py, design runs build/dev/slicer_{tt,ss,ff} of 2026-12-20 in the slicer's worktree) |
| thr_dac | two R-2R ladders (one per output), each leg driven between the rails by an inverter; two resistors a side set the step and a common mode of 0.743 vdd, the CTLE's (0.52 V at tt) | 2.10 / 1.99 / 2.21 mV a code at its output at tt / ss / ff, 2.00 / 2.30 mV at the slicer input at ss / ff (bench slicer_offset's dac_step_mv); the step is sized for the outer thresholds' reach at ss (below, Slicer offset); 0 non-monotonic steps over 30 mismatch seeds (10 mV sigma a device) at every corner; 8-36 uA by code; 32 transistors (benches/blocks/dac.py design runs build/dev/dac_mm_* of 2026-12-20) |
| demux12 | three C2MOS flip-flops (two catch, one retimes) | 0 errors on 126 PRBS7 bits, ck2 to q 29.8 ps at ss (benches/blocks/clocking.py) |
| ring_osc | two 4-stage current-starved rings, cross-coupled, 5-bit switched-capacitor bands; the floor and the NMOS cascode of the starving bias on the bias block's nbias, a PMOS cascode on the copy into the footers' diode | covers 4 GHz at every corner; the band codes spare below and above 4 GHz and the supply sensitivity at the lock point are bench ring's (Oscillator below, and Results) |
| clk_buf | AC-coupled self-biased inverter and three tapered inverters | 36.5 / 35.6 ps, duty 49.65 % at ss (benches/blocks/clocking.py) |
| div2 | two C2MOS latches in a loop, buffered quadrature outputs | highest input 16 GHz at ss (benches/blocks/clocking.py) |
| quad_mux | two equal transmission-gate trees | equal pa and pb paths (benches/blocks/rotator.py) |
| cp_dac | four 5 uA segment sources: segments below the top bits' value to ib, above to ia, the active one through a 4-bit resistor divider | ia + ib 19.3 / 19.0 / 19.5 uA at every code; 0 non-monotonic steps over 30 mismatch seeds; 41 transistors (benches/blocks/dac.py) |
| xor_cp | XOR/XNOR-steered DAC currents, two PMOS pumps set by a balancing amplifier | the rotator's codes per period, monotonicity, INL and DNL over all 256 codes are bench rotator's (Rotator below, and Results) |
| loop_filter | R1 + C1 with C2, preset divider on hold | R1 2.7 k, C1 3.7 pF, C2 0.23 pF (circuits/loop_filter.sp) |
| bias | 4-fin nmos_lvt diode at 20 uA (nbias); pbias tied to vdd through 100 kohm (no block takes a PMOS bias; the 20 uA branch that made it is removed) | nbias as before (benches/blocks/ctle.py) |

The thr_dac is a resistor DAC, not a current-steering one as the specification's Architecture
section names it: with a 10 mV threshold sigma on every device whatever its size, a unit of
weight w errs by about w gm/ID 10 mV, so a current-steering DAC stays monotonic over 30 seeds
only with 31 thermometer segments (about 250 transistors a DAC, eight DACs); resistor weights
are monotonic by construction (docs/failures/thr_dac-mismatch-carry.md). It stands in
`signoff/pending` as a deviation.

**CTLE settings** (the boost code bst1 bst0; benches/blocks/ctle.py, design runs
build/dev/c21_ctle_{tt,ss,ff} of 2026-12-21 in the CTLE's worktree; tt / ss / ff). The code
switches capacitance only (varactors at the sources and at the outputs), so the DC gain, the
current and the offset are the same at every code. The varactors are MOS gates, whose
capacitance the corner models move against the resistors' +-15 % (ss -17 %, ff +25 %), so the
R x C products and the peak stay within a few % of tt, where capacitors that follow the passives'
spread would move the peak by 1/1.32 ... 1/0.72 (docs/failures/ctle-offset-dac-reach.md).

| code | peak, GHz | peaking at 4 GHz, dB | bench channel + CTLE at 4 GHz against DC, dB | host channel it suits, loss at 4 GHz |
|---|---|---|---|---|
| 0 | 4.72 / 4.40 / 4.50 | 1.76 / 2.11 / 1.20 | -6.32 / -5.96 / -6.88 | about 2-3 dB |
| 1 | 5.17 / 4.61 / 5.42 | 4.67 / 4.43 / 4.72 | -3.41 / -3.64 / -3.37 | about 5-6 dB |
| 2 (default) | 5.05 / 4.61 / 5.29 | 6.93 / 6.24 / 7.42 | -1.15 / -1.83 / -0.66 | the bench channel, 8.1 dB |
| 3 | 5.17 / 4.72 / 5.67 | 8.34 / 7.40 / 9.05 | +0.26 / -0.67 / +0.96 | about 9-10 dB (about 9 dB at ss) |

The last column is a reading of the third (the code that leaves the bench channel and CTLE
nearest flat), not a run on those channels; benches model and lane run the host channel family
(section "Host channels"). Code 0's
peak is shallow (1.2 dB at ff). The common-mode feedforward narrowed the codes' range:
against the previous circuit (a2cd2dc's) code 0 has about 0.5 dB more peaking and code 3 0.3-0.4 dB less;
codes 1 and 2 are within 0.1 dB and 0.13 GHz (docs/failures/ctle-common-mode-gain.md).

**CTLE under common mode, supply and the whole box** (benches/blocks/ctle.py at code 2, the same
runs; tt / ss / ff; the previous circuit in brackets, the same bench on it, build/dev/c21_before_*).
Common mode is the pads' average, driven through the bench's 50 ohm and AC coupling; supply is
the one vdd of bias, rx_term and ctle with every boost bit at 1 following it; "mm" figures carry
10 mV of delvtrand on one pair device.

| parameter | tt | ss | ff | unit | condition |
|---|---|---|---|---|---|
| common-mode gain, pads to outputs, 4 GHz | -10.6 (+4.8) | -11.5 (+3.6) | -10.2 (+5.5) | dB | cm_gain_4ghz_db |
| common-mode gain, 1 MHz (the largest up to 8 GHz) | -2.4 (+5.0) | -2.9 (+3.7) | -2.1 (+5.9) | dB | cm_gain_dc_db (cm_gain_max_db before) |
| differential less common-mode gain, 4 GHz | 15.2 (-0.1) | 14.9 (-0.1) | 15.5 (-0.1) | dB | cm_rejection_4ghz_db, at least 12 (the aim) |
| supply to output common mode, largest up to 8 GHz | -0.14 (+6.8) | -0.15 (+5.9) | -0.15 (+7.4) | dB | psr_cm_max_db (the loads follow vdd) |
| supply to output differential, mm, largest up to 8 GHz | -59.8 (-30.7) | -58.2 (-31.8) | -59.3 (-30.6) | dB | psr_dm_mm_max_db |
| common mode to output differential, mm, largest up to 8 GHz | -42.0 (-29.6) | -41.8 (-30.5) | -43.5 (-29.8) | dB | cm_to_dm_mm_max_db |
| a bst pin to the source nodes, largest up to 8 GHz | -60.6 (-2.8) | -59.6 (-2.7) | -61.1 (-2.9) | dB | bst1_to_src_max_db |
| a bst pin to the output common mode, largest up to 8 GHz | -51.2 (+4.3) | -52.0 (+2.9) | -50.6 (+5.2) | dB | bst1_to_out_cm_max_db |
| 30 mV rms of transmitter common mode (white, 10 MHz-8 GHz) at the output common mode | 7.9 | 6.8 | 8.7 | mV rms | 30 x tx_cm_white_to_out_cm |
| 2 mV rms of supply noise (white, 10 MHz-8 GHz) at the output common mode | 1.30 | 1.29 | 1.30 | mV rms | 2 x vdd_white_to_out_cm |
| least saturation margin over 0.665-0.735 V, 0-105 C | +16.8 (+9.5) | +34.0 (+26.4) | +5.8 (-1.3) | mV | box_sat_margin_min_mv, each at 0.735 V, 105 C |
| CTLE current over the box, largest | 1.18 (1.21) | 0.98 (1.00) | 1.43 (1.47) | mA | box_ctle_supply_ma_max |
| output common mode over the box | 0.494-0.548 | 0.504-0.557 | 0.488-0.541 | V | box_out_cm_v_min / _max |

**The CTLE's saturation in the lane's PRBS transient** (benches/lane_deck.py
lane_ctle_sat). Bench lane reads the pair's saturation in its own transient with the block check's
readers (benches/blocks/ctle.py dc_saturation, sat_probes, tran_sat_results): for N1 and N2 (the
devices that the block check checks) the least vds from the first symbol's arrival at the slicer
inputs to the run's end, from their drains and sources saved in the lane's run (two nodes beside
the lane's own outputs), less each device's largest vdssat in the block check's DC saturation
sweep (pad differential levels up to +-300 mV), which bench lane runs on the lane's own CTLE cell
(a die's mismatched copy, ctle_<tag>, for a die) at the run's corner, supply and temperature. It
prints ctle_sat_margin_n1_mv, ctle_sat_margin_n2_mv, ctle_sat_margin_min_mv and
ctle_dc_sat_margin_min_mv (that sweep's own least margin over the channel's levels, as the block
check's sat_margin_min_mv) for the nominal lane, the same under <tag>_ for each die and under
noisy_ for the noisy lane, and a comment line a lane naming the device that sets the least margin.
Design runs of 2026-12-21 on the code of commit 6d57556:

| lane | corner | ctle_sat_margin_min_mv (device) | n1 | DC sweep | run |
|---|---|---|---|---|---|
| nominal | tt | +46.49 (N2) | +48.14 | +59.81 | signoff sim run build/dev/sat_lane_tt (0 symbol errors, lane_cpu_s 1120 at a load average of about 7) |
| mm07 | ff | +32.97 (N2) | +55.77 | +32.84 | the die's process of bench lane run alone, build/dev/sat_mm07_ff/mm07 (0 symbol errors, sampling margin 47.71 mV, seed_cpu_s 2020) |
| mm01 | ff | +46.84 (N2) | +66.87 | +44.90 | the same, build/dev/sat_mm01_ff/mm01 (0 symbol errors, sampling margin 43.70 mV, seed_cpu_s 1256) |
| mm10 | ff | +40.99 (N2) | +42.39 | +40.47 | the same, build/dev/sat_mm10_ff/mm10 (0 symbol errors, sampling margin 50.93 mV, seed_cpu_s 1343) |

The least of the three dies is mm07's +32.97 mV. On mm07 and mm01 the two devices' margins differ
by 22.8 and 20.0 mV (mm10 1.4 mV, the nominal lane at tt 1.7 mV), the die's delvtrand draws on N1
and N2 being the only difference between the two sides.

In the clean-clone CI run of 7f370b3 from 2026-12-21T21:33Z (with the ring's bias rework), every lane
(spec/lane/RUN/command.log; the device is N2 in each):

| lane | ctle_sat_margin_min_mv | n1 | DC sweep |
|---|---|---|---|
| nominal, tt | +45.55 | +47.21 | +59.81 |
| nominal, ss | +16.17 | +17.45 | +41.57 |
| nominal, ss, every wire doubled | +16.00 | +17.37 | +41.57 |
| nominal, ff | +55.48 | +56.76 | +54.26 |
| die mm07, ff | +34.20 | +56.91 | +32.84 |
| die mm01, ff | +44.89 | +65.23 | +44.90 |
| die mm10, ff | +42.37 | +43.71 | +40.47 |
| noisy lane, ff | -15.19 | -1.14 | +54.26 |

Every quiet lane and die keeps the pair saturated. The noisy lane does not: under the transmitter's
38.9 mV rms of common-mode noise (The lane under noise, below) N2's vds falls 15.2 mV below its
vdssat at its worst instant, though the lane made 0 symbol errors with a sampling margin of 38.1 mV
(`signoff/pending` ctle-common-mode-open). Not run: a lane at the box's corners (bench lane runs at
its corner's own supply and temperature; the least DC margin over the box is the block check's,
+5.8 mV at ff, 0.735 V, 105 C, above).

The common mode keeps the DC gain below the feedforward's corner (about 70 MHz), and rx_term
terminates the common mode only through its 2 pF, so the pads see twice the transmitter's
matched-load common mode at low frequency (tx_cm_to_pad_cm_dc_db +6.0). The noisy lane
(at least 30 mV rms at the transmitter, 2 mV rms on vdd) runs in bench lane at ff: "The lane under
noise", below.

## The logic (rtl/)

`rx_logic` and its twelve modules, one a file (rtl/README.md: conventions, clock domains, reset
values, the training sequence with its time-outs and failed states). Verilator `--lint-only
-Wall` clean; Yosys (`read_slang`, `synth -top rx_logic`) with no latch and no multiple driver
(`make lint`, `make synth`; the logic bench runs both). The CDR votes over 4 words (at most 8)
with Kp = 0.3125 code and Ki = 1/256 code a vote, 11 clk_2g cycles from a word to its code at
the rotator; the model reads these parameters from rtl/cdr_vote.sv itself
(docs/model-interface.md).

Reset: asynchronous only on the state, control and output registers (state machines, toggles
and synchronisers, pulses and levels between modules, free-running counters that nothing else
loads, every port's register and every register that the register port reads); the datapath
that a start, a state's entry, a request or the word builder loads before it is read has none
(each module's header says which kept its reset and why). Yosys generic map of rx_logic
(tb/synth_check.ys on the tree with the resets cut and the centring serialised): 7,825 cells, 694 of 1,278 flops with an
asynchronous reset, against 9,549 cells and 1,278 of 1,278 before the resets were cut and the
centring serialised (design runs of 2026-12-20 in the branches' worktrees; the logic bench's
figures identical, thresholds included, before and after: build/dev/base_cases against
build/dev/after2_cases there). The watch after DONE, its registers and synchronisers raise it to 8,211
cells (signoff sim run build/dev/lol_logic3 of 2026-12-21, RTL of 68ce0f0; 7,825 on the RTL of 5b65615, the
same script on a copy of it).

Its bench (tb/, cocotb 2.1 on one Verilator 5.046 build a run, its two cases that need four-state
values, the reset test's X or Z outputs and WATCHL's defined reads, on Icarus 13): 32 cases, each
against what the model's plant says it must find (deserialiser and decoder, registers, PRBS
generator and checker, band search from the bench's two starts (both now the slow end, below), the slow oscillator (a flagged failure of
the band search), offset trim, a trim that cannot succeed (a flagged failure), CDR tracking at
+100 and -100 ppm with the model's bit-true CDR beside the RTL, the whole training, the margin
scan on the example blocks and on the blocks measured at tt, ss and ff, the reset test counting
X or Z outputs), and the nine cases of the logic safe from every start, each seen failing on the RTL of 8b4f863 first
(its docstring says what it saw there): the slow oscillator from band 31 and 'from band 0',
ref_clk stopped, the oscillator stopped, a CDR that cannot lock (the reference 2000 ppm off), a
dead input, the PRBS count at saturation, an eye closed at the CDR's lock point (a post-cursor of
half the pulse), and the fastest clk_2g over every plant and start; and the four loss-of-lock
cases, each seen failing on the RTL of 5b65615 first: the oscillator pulled beyond the PLL's reach
after DONE (a few per cent, and just beyond), the reference stopped after DONE, and a pull that
the PLL follows (below, "Loss of lock after DONE"); and the three boost cases (boost_ch2db,
boost_bench, boost_ch10db: the whole training with the boost and bias searches on records holding
the four boost codes of a host channel, tests/cases/make_boost_cases.py: the code chosen among the
case's accepted codes, the registers, 0 PRBS errors after the lock, and the data sample not moved
away from the eye's timing centre by the bias search; section "The boost and the sampling point").
Every earlier case trains with CFG's boost override at code 2 (cycle for cycle the training before
the boost and bias searches). Bench `logic` prints
failures, cases, slow_oscillator_flagged, reset_unknown_outputs, max_clk_2g_ghz and
max_clk_2g_search_ghz (Results), timed_clk_2g_ghz and max_clk_2g_over_timed (the clk_2g that the
flow times, read from flow/constraint.sdc, and the largest ratio of a training's fastest clk_2g to
it: every case that trains checks it is at most 1), and each margin-scan case's steps. Bench
`logic_decode` runs the same runner on two of its cases whose checks read the decoded symbols,
deser_decode and train_whole, with the lint and the synthesis check, and prints failures and cases
for them alone: its row logic_decode_failures (the project's own, beside logic_failures, which
judges the same cases among all of them) is the one at which the planted fault
pam4_decode_inner_gray_swapped is aimed.

### Band search: counting against the reference

band_code resets to 31, the slowest band; the search always starts there and steps only toward
faster bands (a start at band 0, the fastest, clocked the logic at 4.7-7.9 GHz clk_2g before the
search left it: docs/failures/band_search-over-speed-start.md). The reference counts the
oscillator, never the other way round (rtl/ref_monitor.sv): the oscillator crosses into ref_clk as
one bit, a square wave of 8 word clocks (every level 32 ring periods), through a two-flop
synchroniser, and its edges are counted in a window of 1024 reference cycles after 32 of
settling: 128 events at clk_2g = 2 GHz, 0.8 % a count. A slower oscillator only gives fewer
events, and a level outlasts a reference period while the ring runs below 32 GHz (the fastest
point of the bench's ring tables is 17.5 GHz), so the count cannot alias either way
(docs/failures/band_search-aliased-count.md). The search stops at the first band whose count
reaches 128 and keeps the nearer of the last two. A first count above 128 at band 31, or a count
still below 128 at band 0, ends in the band search's flag (fail bit 0) with band_code back at 31.
The search's windows therefore run at most one band step above 2 GHz: 2.089 GHz at most over
every plant and start (case max_clk_2g, signoff sim run build/dev/logic_2 of 2026-12-20 at commit
ab1f68d). The whole training reaches 2.227 GHz for a moment during the offset trim, the model's
PLL pulling in after lf_hold's release (example blocks, -100 ppm): inside the ring's spread at
the lock band (its rate at the top of the control range, 2.32-2.53 GHz clk_2g at the bench's lock
bands), the bound the bench checks. The flow therefore times clk_2g at 440 ps (2.273 GHz, section
"The logic's flow"), and every training checks its fastest clk_2g against that period
(rtl/README.md, "clk_2g's timed rate", says why the flow is timed at the training's rate rather
than the logic held out of use during the pull-in).

### The boost and the sampling point

The CTLE has four boost codes (circuits/ctle.sp: 1.8 / 4.7 / 6.9 / 8.3 dB of peaking at 4 GHz at
tt), and the host channel before it may be anything from a short trace to a long one: one code
over-equalises a short channel and under-equalises a long one (docs/failures/ctle-over-equalised-
short-channel.md). The training chooses the code from what the logic measures itself, its own
margin scan on the slicers' decisions, never from the channel's loss, and then moves the CDR's
lock point toward the eye's centre in time (rtl/train_seq.sv, rtl/README.md "Training"):

1. After the first centring (at code 2, the reset value), for each code, 2 first, then 0, 1 and 3: the code set, the
   outer thresholds back at zero +- 48, 256 words of settling (the CTLE's bst pins settle in some
   tens of ns; the CDR's lock point moves by at most about 4 codes between codes, at 0.078 code a
   word), the centring, then margin_scan in its mode 1: phase A's three data thresholds, each up and
   down one code a step until the PRBS checker on the live decisions sees an error. The code's score
   is the least of the six step counts (its voltage margin in DAC codes, about 2 mV each); a code
   whose centring finds no eye scores 0 and fails nothing.
2. The default code, 2, unless another scores more than 2 steps above the code kept so far, codes 0, 1 and 3 taken in that order (the scan's noise moves a score by 2 steps at most on the family's records: between 1 % and 99 % error probability a dwell spans 2 x 2.33 sigma, and 0.744 mV of front-end noise over 2.014 mV a code at ss gives 1.72 codes; four equal eyes keep code 2, case boost_equal_eyes; the slicers' own noise is not in it, `signoff/pending` logic-boost-tie-slicer-noise), 256 words, the CDR's lock (time-out:
   fail bit 4) and the centring (fail bit 5).
3. The sampling point: margin_scan in its mode 2 scans the phase code alone (up u and down d steps
   before an error; a larger code samples earlier). The CDR's vote bias (rtl/cdr_vote.sv: the
   decimation window's early - late sum starts at the bias, so the loop balances where that sum's
   median is -bias, off the crossings' median; a window with no crossing votes 0) moves by 16, 8, 4,
   2, 1 toward the side with more steps, 768 words of settling after each (three lock windows), at
   most five scans, stopping when u = d; a step after which the CDR does not lock counts as too far.
   The bias (-31..+31) is held after DONE.
4. The last centring at the final bias, then the checks and DONE as before.

CFG[12] fixes the code at CFG[11:10] and skips both searches (bias 0): an integrator's setting,
and with code 2 the training without these searches cycle for cycle. The registers BOOST, SCORE01,
SCORE23 and BIAS hold the code, the four scores and the bias (section Registers). The search costs
the training some 17,000-28,000 word clocks: 30-41 thousand in all at +-100 ppm on the family's
channels (the lock_time limit is 100,000). The eye's centre that the bias search seeks is the
centre of the logic's own phase scan, the timing centre of the eye that PRBS7 opens; the
peak-distortion eye's tallest point can lie elsewhere (on ch2db at code 0 15 ps before the
lock point: docs/failures/train_seq-bias-reach.md), and the benches print the sampling instant
against both (section "Host channels").

### Lock and frequency checks

cdr_vote's lock detect counts only the balance of its votes and is unchanged (the model mirrors
it bit for bit); a phase slipping steadily through the eye, or an eye closed at the lock point,
satisfies it too (docs/failures/train_seq-lock-on-a-beat.md). Training reaches DONE only through
three checks after centring that a beat cannot pass:
- the PRBS checker, cleared and run on the live decisions (the loopback overridden) for 1024
  words (32,768 bits): any error fails (fail bit 9);
- the CDR's integral never at its clamp from the lock to the end of that check (fail bit 8);
- the frequency check: a second count of the oscillator over 8192 reference cycles, started
  again at the last centring's lock (the chosen boost code and bias; with the boost fixed, at the
  first lock), within +-2 counts of 1024 (+-1953 ppm: every offset within 977 ppm passes,
  every one beyond 2930 ppm fails; fail bit 7).
A reference 2000 ppm off the transmitter (beyond the integral's reach of 976 ppm) and a pulse
with a post-cursor of half its height (eye -164 mV at the lock point) both ended DONE and locked
on the RTL of 8b4f863, with 2,301 and 6,552 PRBS errors in the 500 words after; both now end
FAILED with the PRBS check's bit (cases cdr_no_lock and eye_closed). The training never reads the
sent symbols: the checker is self-synchronising.

### Time-outs and their clocks

Every time-out counts ticks of 256 reference cycles (the MSB of a 9-bit ref_clk counter through a
two-flop synchroniser), never word clocks, which come from the oscillator under search
(docs/failures/train_seq-timeouts-on-recovered-clock.md):

| step | time-out, ticks | time-out |
|---|---|---|
| band search | 256 | 65.5 us |
| offset trim | 32 | 8.2 us |
| PLL wait | 8 | 2.05 us |
| CDR lock | 128 | 32.8 us |
| centring | 64 | 16.4 us |
| frequency check | 64 | 16.4 us |

A slow oscillator therefore times out in the reference's time (the bench's slow oscillator is
flagged 36.5 us after the start, having counted every band from 31 to 0). No tick for 4096 word
clocks is a lost reference (fail bit 10, STATUS[15]) in every step but idle, DONE included
(case ref_stopped: flagged 4,090 word clocks after the start). A stopped oscillator freezes
every word_clk register, the register port included, so only a register clocked by the
reference can say so: a watchdog (512 reference cycles without an oscillator edge) raises the
port `lol` (case osc_stopped: 520 ns after the stop).

### Loss of lock after DONE

Formerly nothing watched the lane once training was done: on the RTL of 5b65615 (design
run build/dev/lol_old3 of 2026-12-21) the oscillator pulled beyond the PLL's reach after DONE left
`locked` 1, `cdr_locked` 1 and `lol` 0 for 6,000 word clocks while the PRBS checker counted 21,444
errors (pulled just beyond it, for 34,968 word clocks with the count saturated: run
build/dev/lol_old4), and a reference stopped after DONE failed the sequencer but left `lol` at 0
(docs/failures/ref_monitor-lost-lock-after-done.md). Now, in DONE:
- the watch: the reference keeps counting the oscillator in its own domain (rtl/ref_monitor.sv),
  in back-to-back short windows of 4096 reference cycles (4.1 us, 512 events at the rate) and long
  windows of eight of them (32.8 us, 4096 events). A short count outside 512 +- 2, or a long one
  outside 4096 +- 2, is a loss of lock. With a count's uncertainty below one, the short window
  passes every offset of the ring within 1953 ppm of 4 x ref and refuses every one beyond 5859 ppm
  (it flags a large offset within 8.2 us); the long window passes within 244 ppm and refuses beyond
  732 ppm, below the CDR integral's reach of 976 ppm (the ring follows the transmitter through the
  rotator, and the reference is within 100 ppm of the transmitter). The oscillator stopped for 512
  reference cycles (the watchdog) is a loss of lock too. `lol` rises within four reference cycles;
  the loss crosses into word_clk through two flops and the sequencer leaves DONE for FAILED with
  fail bit 11 (FAIL2[3]), so `locked` falls. The watch's last counts read in WATCH and WATCHL. It
  works in three steps a reference cycle apart, each from registers (the short count held; the
  long window's deviation sum; the two compares), so that each fits the 1000 ps of ref_clk;
- a stopped reference: no tick for 4096 word clocks fails DONE with fail bit 10, as before, and
  now raises `lol` as well (the port ORs a word_clk register of the lost reference, since a
  stopped reference stops every ref_clk register).
Either loss sets LOSS[0], a sticky bit, and counts in LOSS[15:8]; a write to LOSS with bit 0 set
clears both. How it is left: `lol` stays high until a training ends DONE and locked again; with
CFG[9] (relock) a loss of lock by the watch starts that training at once, as CTRL[0] would; a lost
reference does not (the training would fail again at once): the integrator starts one when the
reference is back. train_seq's `locked` and `done` decodes are registered in word_clk before
their synchronisers into ref_clk. cdr_vote's lock detect is unchanged (it counts the balance of
its votes, which a beat satisfies): after DONE the watch sees the PLL's loss, the case here; a CDR
beat with the PLL locked (a transmitter drifting beyond the CDR's reach after DONE) is flagged by
the link watch's slip alarm (section "The link watch after DONE").
Cases (signoff sim run build/dev/lol_logic3 of 2026-12-21T15:06Z at 2e07893, the RTL of
68ce0f0: 29 cases, 0 failures, 805 s wall). The model's plant on
the example blocks, training at band 11. lol_pull_beyond_reach, the ring's pull ramped over 2,000
word clocks until the top of the band's control range is 3 % below the rate (vctl at its 0.55 V
rail, the ring's mean 3.9 % below the rate over the window before the flag): `lol` high 2,168 word
clocks after the ring left 5859 ppm, 11,166 PRBS errors between the pull and the flag, LOSS
0x0101; with relock the sequencer trained again by itself and locked at band 8 (12,207 word
clocks), 0 errors in 500 words after. lol_small_beat, the top of the control range 0.1 % below the
rate (the ring's mean 2,197 ppm below it from the ramp's end, beyond the CDR's reach): the last
short count 511 passed, the long count 4088 (WATCHL -8) flagged it, `lol` high 16,351 word clocks
after the pull's start, FAILED with bit 11, 61,603 PRBS errors before the flag. lol_ref_stopped:
`lol` high 4,053 word clocks after the stop, FAILED with bit 10, LOSS 0x0101, `lol` still high with
the reference back. lol_pull_followed: a pull of half the PLL's reach at the band (-527 MHz over
1,000 word clocks, then held; vctl 0.345 to 0.416 V): `lol` 0 and `locked` 1 at every one of
16,800 word clocks, 0 PRBS errors, LOSS 0, WATCH 512, WATCHL 0. osc_stopped: `lol` rises 510 ns
after the stop and now stays high once the oscillator runs on (FAILED with bit 11, LOSS 0x0101).
The four new cases cost 151 CPU s in that run (cpu_s_lol_*).

### The link watch after DONE

rtl/link_watch.sv watches the link on its live data once training is done; the decisions are
never compared with the sent symbols. Each alarm sets a sticky bit of ALARM (0x25, cleared by
writing 1s) and takes the sequencer out of DONE: `locked` falls, `lol` rises and stays high until
a training ends DONE again, and LOSS counts the loss. `locked` is DONE alone, so an
in-specification frequency step does not move `lol` (before, `locked` and `lol` followed
cdr_vote's lock flag, which a step of the transmitter from +100 to -100 ppm drops for 768 word
clocks). The alarms run while DONE with no margin scan (a scan moves the thresholds and holds the
CDR's votes on purpose); their windows restart 16 word clocks after a scan.

| alarm | what it reads | window | bound | latency | catches | cannot catch |
|---|---|---|---|---|---|---|
| lock | cdr_vote's lock flag | - | low 4096 word clocks in a row | 4098 word clocks | a CDR that stops balancing its votes | a beat whose votes balance |
| beat | cdr_vote's integral | - | 1678 LSB, 200 ppm (+-100 ppm needs 839; the healthy links' INTEGPK 880-928) | 2 word clocks after it passes (434 and 426 word clocks after a step to +275 and -275 ppm) | an offset the CDR follows beyond 200 ppm; a beat whose integral climbs to its clamp | a beat whose integral stays low |
| slip | pairs of agreeing middle decisions whose edge sample between them disagrees | 256 words (3840 pairs) | more than 32 (0 on every healthy record, 94 in the first window at +1500 ppm) | 2 windows + 2 word clocks (528) | a beat (the sampling instant sweeps the UI: at +1500 ppm once every 42 words) | a slip rate below one a window (`signoff/pending` logic-link-watch-slow-beat) |
| density | each data slicer's ones | 256 words (2048 samples a slicer) | 2048 p +- 256 (p = 3/4, 1/2, 1/4 for low, middle, high; 11.3-13.1 standard deviations of the binomial, a false alarm below 1e-28 a window a slicer) | 2 windows + 2 word clocks | a threshold off its eye by a level or more (a stuck DAC) | a threshold off by less than half a level |
| bubble | a higher slicer at 1 where the lower is 0, per phase | 256 words | more than 128 | 2 windows + 2 word clocks | a threshold crossed past its neighbour | - |
| eye | the eye monitor's readings (phase A), each against the eye's first reading since the training or the enable (section "Eye monitor") | a whole scan (1,476 word clocks) | below 13/16 of the reference | 2 scans + 2 word clocks (bound 2,970) | a noise rise that closes phase A's eyes (20 mV rms: flagged at 432) | phase B's eyes; a threshold moved within its eye |

Each alarm sets fail bit 12 (FAIL2[4]) as it takes the sequencer out of DONE, so FAIL2 says that the
link watch tripped and ALARM says which (before, FAIL and FAIL2 read 0 after a trip of the link
watch). Steps of the transmitter beyond the specification that the CDR follows (cases of signoff sim run build/dev/logic/so_final3 of 2026-12-23, commit fbcc5b6: 53 cases, 0 failures, synth_cells 12526,
each seen failing first on the RTL of ad6d50f, run build/dev/logic/old_ad6d50f of 2026-12-23):
- watch_step_p275, watch_step_m275: the transmitter stepped to +275 / -275 ppm of the reference after
  DONE: the beat alarm at 434 / 426 word clocks (bound 857: twice the integral's one-sided slew to
  1678 LSB at 16 LSB a vote, plus 18), ALARM 0x02, FAIL2[4] set, 147 / 33 PRBS errors before the flag;
  on ad6d50f DONE and `lol` 0 over 8,264 word clocks, ALARM, FAIL2 and LOSS 0, the integral at
  2,368 / -2,368 LSB (below that RTL's 4096), 147 / 33 errors.

THRW (0x26) names the slicer of a density or bubble alarm; INTEGPK and SLIPPK hold the largest
integral and slip count since DONE. Cases of the logic bench (signoff sim run build/dev/w_logic of
2026-12-23 in the link watch's branch worktree, 38 cases, 0 failures; every case first run on the
RTL of 806bed2 and seen failing there, design runs build/dev/old_watch, old_eyes, old_watch2):
- watch_stuck_mid0, watch_stuck_high128: A-middle's DAC stuck at code 0, A-high's at 128 after
  DONE: flagged 271 word clocks after the fault (bound 528), THRW 0x102 and 0x004; on 806bed2 `lol`
  stayed 0 and DONE for 1,056 word clocks with 9,005 / 6,438 PRBS errors;
- watch_beat: the transmitter stepped to +1500 ppm after DONE with the PLL locked: the slip alarm
  at 271 word clocks (94 slips in the window), `lol` latched, LOSS 0x0101; on 806bed2 `lol` 0 for
  4,160 word clocks and 20,261 errors;
- watch_freq_step: the transmitter stepped from +100 to -100 ppm after DONE: no alarm over 3,000
  word clocks, `lol` 0 at every word, 0 errors (the CDR's lock flag low for 768 words, INTEGPK 880);
  on 806bed2 `lol` rose for 768 word clocks and fell again, with no fail bit and no LOSS count;
- watch_freq_ramp: the same change as a ramp over 2,000 word clocks (a new transmitter offset each
  word clock), then 1,000 held: no alarm over 3,000 word clocks, `lol` 0 at every word, 0 errors,
  the CDR's integral from +864 to -864 LSB with its lock flag high throughout (run_logic.py run
  build/dev/ramp_logic of 2026-12-23, the cases watch_freq_step and watch_freq_ramp alone; the ramp
  raised no alarm on 806bed2 either, so this case was not seen failing first: it guards the alarms
  against a slow in-specification change);
- watchl_after_done: WATCHL reads 0 at every word clock from DONE (on 806bed2 X after the first
  short window); FAIL2 is read before a relock clears it (on 806bed2 0 after the flag);
- boost_equal_eyes: four equal eyes keep the default code 2 (806bed2 kept code 3 on scores 24, 25, 25, 26);
- the healthy records (ch2db, the bench channel and ch10db at tt; the measured tt / ss / ff blocks):
  ALARM 0, SLIPPK 0, INTEGPK 896-928 over two windows after each training and margin scan.
The ring pulled 3 % and 0.1 % below the rate (cases lol_pull_beyond_reach, lol_small_beat) is
flagged at 2,062 and 2,320 word clocks by the slip alarm, before the reference's watch; with the
eye alarm (below) the 3 % pull is flagged at 1,966 word clocks by it (ALARM 0x80, 724 PRBS errors
from the pull to the flag against 1,184), the 0.1 % pull still at 2,320 by the slip alarm (signoff sim run build/dev/logic/so_final3 of 2026-12-23, commit fbcc5b6: 53 cases, 0 failures, synth_cells 12526).

No alarm on the host channels, at every corner. Bench model runs the no-alarm check on every host
channel of the family (section "Host channels": the bench channel, ch2db, ch4db, ch6db, ch10db), at
each corner it runs at (tt, ss and ff under signoff), beside the logic bench's cases at tt. Each
family training (benches/lane.py channel_job: the front end measured on the channel at the corner,
the logic trained on that model at +100 ppm from band 31) is held 2000 word clocks at the trained
point, then reads through the register port, as the harness reads registers (nothing of the plant
or of the sent symbols), ALARM, THRW, SLIPPK, INTEGPK and STATUS (DONE and locked, `lol`). The
windows judged over the hold are the hold's word clocks in which STATUS read DONE with no margin
scan, over link_watch's 256-word window (the windows run back to back from DONE, so at least that
many were judged): 7 of 2000. The bench prints each channel's figures under its name
(<channel>_link_alarm, _link_thrw, _slip_peak, _integ_peak, _link_windows, _link_done, _link_lol)
and family_link_alarms, the channels alarmed: ALARM non-zero, no longer DONE, `lol` high, the
training failed, or fewer than two windows judged. The project's row model_family_link_alarms
(signoff/shortreach_pam4_rx.toml; the locked limits hold no row on the link watch) holds it at 0 at
every corner. In the clean-clone CI run of b8e8322 from 2026-12-23T13:00Z (bench model at tt / ss /
ff; the design runs build/dev/fw_model_tt and fw_model_ss before it read the same alarms):

| channel | trained code tt / ss / ff | ALARM, THRW, SLIPPK | INTEGPK tt / ss / ff | windows judged | DONE, `lol` |
|---|---|---|---|---|---|
| ch2db | 0 / 0 / 0 | 0 at each | 896 / 896 / 912 | 7 at each | DONE, 0 at each |
| ch4db | 0 / 0 / 1 | 0 at each | 896 / 912 / 912 | 7 at each | DONE, 0 at each |
| ch6db | 1 / 1 / 1 | 0 at each | 880 / 896 / 912 | 7 at each | DONE, 0 at each |
| bench | 2 / 2 / 2 | 0 at each | 880 / 912 / 912 | 7 at each | DONE, 0 at each |
| ch10db | 2 / 3 / 2 | 0 at each | 896 / 912 / 912 | 7 at each | DONE, 0 at each |

family_link_alarms is 0 at tt, ss and ff. INTEGPK is the integral's largest magnitude since DONE
(839 is 100 ppm: the training's +100 ppm reference), 880-912 LSB, about half of the beat alarm's
1678 (200 ppm; 4096 in that run's RTL). In the design runs before it every other figure of bench model, the CPU seconds and
the load aside, was the clean-clone CI run of 468c1cc's to its four digits: the reads come after the
hold's figures are taken. A failed family
training prints no link figure (nor margin, lock time or error count: benches/lane.py's docstring)
and counts as alarmed.

### Eye monitor

A ninth StrongARM slicer with its own thr_dac and demux12 (circuits/rx_lane.sp Xmsl, Xmdac,
Xmdmx) samples on phase A's data clock c0, beside phase A's data slicers. While EYECFG[0] is set,
training is DONE and no margin scan runs, rtl/eye_monitor.sv scans each of phase A's inner eyes
against the data slicer at its centre: eye 0 against A-low, eye 1 against A-middle, eye 2 against
A-high. For each eye the monitor's code steps above and then below the data threshold by a
successive approximation (six trials, 32 codes down to 1). Each trial has 8 word clocks of
settling, then a window of 32 words (256 phase-A symbols) in which it counts the symbols where the
two decisions differ; they differ exactly when the sample lies between the two thresholds, so the
count only grows with distance. A trial is kept while its count is below 4 (1.6 % of the
symbols). The reading is up + down + 1 codes (EYEk), and EDGEk shows where the data threshold sits
inside the eye. A whole scan takes 1,440 word clocks of settling and windows, 1,476 with each
trial's decision word clock (2.95 us); a change is flagged within two scans. The data slicers,
thresholds and word are untouched.

The eye alarm (ALARM[7]). Each eye's first reading after a training starts, or after EYECFG's
enable returns to 1, is that eye's reference; a later reading below 13/16 of it is an alarm of the
link watch: the sequencer leaves DONE, `lol` rises, LOSS counts it and FAIL2[4] (fail bit 12) is
set. A training's start also clears EYESTAT's valid bit and the flags (before, valid stayed 1 from
the first scan after reset through every later training). The latency is two whole scans (a
reading that holds no word from before the fault: 2 x 1476 word clocks with the decision's word
clock, at EYECFG's reset settings) and 2 word clocks; the bound the cases hold is 2,970. The
absolute flag (EYECFG[15:8]) stays a flag, no alarm. The alarm sees phase A's eyes only (the
monitor samples on phase A's clock), and not a data threshold moved inside its eye: the band
between the monitor's code and the data slicer's threshold holds no sample until the monitor's
code reaches a level, so the readings do not move (a design run held A-middle's DAC 30 codes above
its trained code, run_logic.py run build/dev/logic/b_try1 of 2026-12-23 with a form of case
eye_drop_alarm not kept: 576 PRBS errors, the readings 64 / 64 / 65 against 63 / 65 / 65;
`signoff/pending` logic-link-watch-threshold-in-eye). Cases (signoff sim run build/dev/logic/so_final3 of 2026-12-23, commit fbcc5b6: 53 cases, 0 failures, synth_cells 12526; on ad6d50f, run
build/dev/logic/old_ad6d50f of 2026-12-23, that RTL with this bench):

| case | fault after the references | PRBS errors, the fault alone | readings: reference, at the alarm (codes) | flagged after (word clocks) | ALARM, FAIL2[4] | on ad6d50f |
|---|---|---|---|---|---|---|
| eye_drop_noise20 | noise 1 -> 20 mV rms | 23 in 6,000 words | 64 / 65 / 65, 46 / 65 / 65 | 432 | 0x80, 1 | DONE, no alarm over 3,034 words (20 errors; readings 47 / 52 / 51) |
| eye_drop_noise30 | noise 1 -> 30 mV rms | 1,672 in 6,000 words | 64 / 65 / 65, 39 / 65 / 65 | 432 | 0x80, 1 | DONE, no alarm over 3,034 words (778 errors; readings 29 / 36 / 39) |
| eye_alarm_quiet_tt, _ss, _ff, _ch10db | none: three whole scans | 0 | within 1 code of the first scan (37-56) | no alarm | 0 | no alarm either |
| eye_valid_new_training | a new training after a scan | - | - | - | valid 0 from the training's start to the first scan of its DONE | valid 1 at each of 196 reads through the new training |

In the logic bench (the model's plant drawing the monitor's decision from the same sample and
noise draw as phase A's data slicers, with its own offset and DAC; signoff sim run
build/dev/e_logic2 of 2026-12-23 in the eye monitor's branch worktree, 37 cases, 0 failures):

| case | readings, eyes 0 / 1 / 2 (codes) | the plant's openings (codes) | PRBS errors over the scan |
|---|---|---|---|
| eye_monitor_tt | 46 / 47 / 48 | 47.16 / 47.63 / 48.03 | 0 |
| eye_monitor_ss | 54 / 54 / 56 | 55.29 / 55.18 / 56.05 | 0 |
| eye_monitor_ff | 37 / 38 / 38 | 38.05 / 38.95 / 38.54 | 0 |
| eye_monitor_ch10db | 52 / 53 / 52 | 53.55 / 52.05 / 52.15 | 0 |
| eye_noise_rise, 1 mV rms | 63 / 65 / 65 | 64.68 / 66.02 / 66.26 | 0 |
| eye_noise_rise, 30 mV rms | 35 / 36 / 38, each flagged below 47 | 35.82 / 36.56 / 37.36 | 458 |

Each reading is 0.971-1.018 of the plant's opening at the same criterion (the limit 20 %). The
noise rise (case eye_noise_rise) is flagged with a threshold that the link's software sets from
the link's own first reading (a quarter below it); the threshold from reset, 20 codes (about
40 mV, the specification's least eye at ss), lies below what 30 mV of noise leaves of the
example's eyes (`signoff/pending` eye-monitor-flag-policy). On the RTL of 806bed2 the same rise left
DONE, `lol` 0 and no flag with 423 PRBS errors in 1,716 words (design run build/dev/eyem_old).

On the transistor lane every lane deck ties the monitor's code, chosen before the run from the
training's THR registers (Ports, tm_0..tm_7), and reads dm0/dm1. Over the 65 compared phase-A
symbols bench lane counts the monitor's disagreements with A-middle (monitor_disagreements) and
those that the lane's own sampled levels give against both thresholds
(monitor_predicted_disagreements). The two thresholds are not the code's law. Before each lane's
transient, and apart from it, the monitor's threshold at its code and A-middle's at its code are
measured in situ (benches/monitor_lane.py insitu_thresholds_v; the noisy lane, the quiet lane's
circuits at ff from the same codes, takes the quiet lane's measurement and held clock runs,
benches/lane_deck.py lane_start). The decks are the lane file's own
front end, eight data slicers with their DACs and the monitor, clocked through the lane's clk_buf,
with the pads at DC through 50 ohm. The search is a bisection over c0 edges in x = v(sp) - v(sn) at
the edge plus the aperture, which are the prediction's own terms, taking 15-18 edges and 17-22 CPU
s a lane (16-27 edges and 20-32 CPU s on a die). On the nominal lanes the monitor decides 2.3-3.1
mV under its law (monitor_threshold_mv against monitor_law_mv), and A-middle within 0.11 mV of its
own. On a die the measurement holds the monitor's own untrimmed offset: 3.5 / 23.8 / 37.5 mV under
its law on the dies mm07 / mm01 / mm10 at ff, so that mm01's and mm10's monitors, at the code chosen
from the data thresholds, disagree with A-middle on no symbol (`signoff/pending`
lane-monitor-die-offset: the monitor has no trim of its own). Symbols whose level lies near a
threshold are counted apart (monitor_guard_symbols); near means within half the measurement's
bracket plus the aperture step times the difference between the level's slope and the
measurement's own. In the clean-clone CI run of b8e8322 from 2026-12-23T13:00Z the counts agree
symbol for symbol on 10 of its 11 lanes (disagreements / predicted): ss 10 / 10 and 10 / 10 with
every wire doubled, ff 11 / 11, the noisy lane 12 / 12, ch10db at tt 14 / 14, ch2db at ff 11 / 11,
the dies 18 / 18, 0 / 0, 0 / 0, none of their levels inside a band. On tt's bench channel they read
14 against 11: three +1/3 levels lay 0.03-0.51 mV above the monitor's 78.45 mV, inside the band,
and the monitor decided all three as a threshold above the one measured. Replayed on the in-situ
deck after each symbol's own 8 preceding sampled phase-A levels (benches/monitor_lane.py
replay_measure, a design run that bench lane does not yet make: 105-153 CPU s a symbol), the
threshold predicts all three and four more levels within 3 mV, with 0.20 mV or more to spare. The slicer's threshold
moves with its own decisions before (some 0.3 mV on the nominal monitor between a slow ramp up and
down), which one bracket does not hold (`signoff/pending` lane-monitor-prediction-bound,
lane-monitor-threshold-history; docs/failures/monitor-threshold-beside-data-slicers.md, attempts 2 and 3,
with the design runs at tt, ss and ff before it, where every lane agreed).
What it cannot see: phase B's eyes; the eye's width; an eye at the budget's 1e-12 rate (its
criterion is 4 in 256); in the plant, the slicers' own noise. The monitor's logic adds 1,471
cells, 181.8 um2 and 0.116 mW at the slow corner (signoff sim run build/dev/e_flow of
2026-12-23, against the CI run of 8aadf48); its analog blocks take 2.3-2.7 % of the lane's energy
(Energy by block).

### Dead link

The PRBS7 checker compares each bit with the xor of the bits 7 and 6 before it, and counts any
bit that follows seven zeros as an error too (the all-zero state is the LFSR's forbidden one;
PRBS7's longest run of zeros is six). Every stuck level is then an error stream: all zeros (-3)
by the seven-zeros rule, all ones (+1) and the alternating streams of -1 and +3 by the
recurrence. The count saturates at 65,535 (case prbs_saturation). A dead input counts 6,400
errors in 200 words, 0 on the RTL of 8b4f863 (case dead_input;
docs/failures/prbs7_check-dead-link.md).

### Logic ports (rx_logic)

| port | dir | clock | meaning |
|---|---|---|---|
| clk_2g | in | | 2 GHz from the lane's first div2 (the lane's port clk_2g) |
| ref_clk | in | | the 1 GHz reference: it counts the oscillator, ticks every time-out and clocks the watchdog behind lol (rtl/ref_monitor.sv) |
| rst_n | in | async | reset, active low; released through a two-flop synchroniser in each clock domain |
| din[15:0] | in | clk_2g | the lane's din0..din15: din[4u+s], unit interval u = 0..3, slicer s = 0 low, 1 middle, 2 high, 3 edge |
| word[31:0] | out | word_clk | 16 Gray-decoded symbols, symbol n in word[2n+1:2n], n = 0 first; levels -3 -1 +1 +3 = 00 01 11 10 |
| word_clk | out | | 500 MHz recovered word clock (clk_2g / 4; its own flop, a copy of the internal word clock's) |
| phase_code[7:0] | out | word_clk | to the lane's p7..p0 (rotator) |
| band_code[4:0] | out | word_clk | to the lane's b4..b0 (ring band) |
| thr_code[63:0] | out | word_clk | slicer k's code in thr_code[8k+7:8k], to the lane's tk_0..tk_7 |
| cal_en, lf_hold | out | word_clk | to the lane's cal and hold |
| bst_code[1:0] | out | word_clk | the CTLE's boost code, to the lane's bst0 ([0]) and bst1 ([1]): the training's choice (section "The boost and the sampling point"), or CFG[11:10] with CFG[12]. Added to the blocks page's ports: the boost is the logic's to choose |
| mon_din[1:0] | in | clk_2g | the lane's dm0 ([0]) and dm1 ([1]): the eye monitor's decisions, taken like din |
| mon_code[7:0] | out | word_clk | to the lane's tm_0..tm_7: the eye monitor's threshold code, 128 from reset and whenever the monitor does not run. Added to the blocks page's ports: the monitor is a ninth slicer with its own DAC (section "Eye monitor") |
| reg_addr[5:0], reg_wdata[15:0], reg_we | in | word_clk | register port: write on reg_we, read address |
| reg_rdata[15:0] | out | word_clk | read data, one word clock after the address |
| lol | out | ref_clk | loss of lock: high from reset until training is done and locked, whenever the oscillator has not been seen counting for 512 reference cycles, from any loss after DONE (the watch's count outside its window, or an alarm of the link watch) until the next training ends DONE, and while the reference is lost (section "Loss of lock after DONE"). Added to the blocks page's ports: a stopped oscillator freezes every word_clk register, the register port included, so only a register clocked by the reference can report it; a stopped reference stops the ref_clk registers, so the port is the OR of the ref_clk register and a word_clk register of the lost reference |

After reset: word 0, word_clk 0, phase_code 0, band_code 31 (the slowest band), thr_code 128
each, cal_en 0, lf_hold 0, bst_code 2, mon_code 128, reg_rdata 0, lol 1 (the logic bench's reset case counts X or Z on every output).

### Registers (rx_regs)

16-bit data, reads registered (data one word clock after the address):

| addr | name | access | bits |
|---|---|---|---|
| 0x00 | ID | R | 0x5034 |
| 0x01 | CTRL | W (pulses, read 0) | [0] start training, [1] start margin scan (only when training is done), [2] clear PRBS count, [3] inject one bit error into the PRBS generator |
| 0x02 | CFG | R/W | [12] boost override: the next training keeps the CTLE's boost at [11:10] and skips the boost search and the bias search (the vote bias stays 0); [11:10] that boost code; [9] relock: a loss after DONE (the reference's watch or the link watch) starts a new training after 4 ticks (1.02 us) in FAILED, so that FAIL2 and ALARM can be read first (as CTRL[0]); a lost reference does not; [8] PRBS loopback (checker fed by the generator; the training's own PRBS check reads the live decisions whatever it says); [4:0] reserved (once the band search's start code): writes ignored, read 0; the search always starts at band 31 |
| 0x03 | STATUS | R | [0] locked (training done: every loss leaves DONE), [1] training done, [2] training failed, [3] CDR locked, [7:4] train state (0 idle, 1 band, 2 trim, 3 pll wait, 4 cdr, 5/6/9/10/11 centring, 12 PRBS check, 13 frequency check, 14 a boost code or vote bias settling, 15 the training's margin scan, 7 done, 8 failed), [8] band busy, [9] band done, [10] band search without the rate, [11] trim done, [12] margin scan busy, [13] margin scan done, [14] lol (through a two-flop synchroniser into word_clk), [15] reference lost |
| 0x04 | FAIL | R | [7:0] the sequencer's fail bits 0..7: 0 the band search failed (bit 0 alone: a first count above the rate at band 31, or no band reaching it by band 0; bits 0 and 1: the step's time-out), 2 a slicer's trim never toggles, 3 trim time-out, 4 CDR lock time-out, 5 no eye (medians fewer than 4 codes apart), 6 centring time-out, 7 the frequency check (outside +-2 counts of 1024, or no count in time); [15:8] trim failure per slicer k |
| 0x05 | BAND | R | [4:0] band_code |
| 0x06 | COUNT | R | oscillator events (4 word clocks each) in the last window counted against the reference: 128 at the rate in a band-search window (1024 reference cycles), 1024 in the frequency check (8192) |
| 0x07 | PHASE | R | [7:0] phase_code |
| 0x08 | FREQ | R | CDR integral word (two's complement, 2^-12 code a vote): the learnt frequency offset |
| 0x09..0x0C | THR0..3 | R | thr_code pairs: 0x09 = {thr1, thr0}, ... 0x0C = {thr7, thr6} |
| 0x0D..0x10 | ZERO0..3 | R | trimmed zero codes, same packing |
| 0x11 | PRBS | R | PRBS7 checker error count (saturating; a single wrong bit counts 3) |
| 0x12..0x18 | MARGIN0..6 | R | {down steps, up steps} of item 0..6: thresholds A low, A middle, A high, B low, B middle, B high, then the phase (+: a larger phase code); after a training without CFG[12] its last phase scan (the threshold items 0) |
| 0x19..0x1C | LEVELS0..3 | R | centring results: bytes 0..3 the q = 3/4 codes, bytes 4..7 the q = 1/4 codes of A low, A high, B low, B high |
| 0x1D | FAIL2 | R | [4:0] the sequencer's fail bits 8..12: the CDR's integral at its clamp, PRBS errors in the training's check, reference lost, loss of lock after DONE (the watch's count outside 512 +- 2, or the oscillator stopped), the link watch's alarm after DONE (ALARM names which) |
| 0x1E | LOSS | R, W1C | [0] sticky: a loss after DONE (fail bit 10 or 11 raised in DONE, or an alarm of ALARM[4:0] or ALARM[7]: fail bit 12); [15:8] their count since reset or the last clear (saturating at 255); a write with bit 0 set clears both (a loss in the same word clock wins) |
| 0x1F | WATCH | R | events in the watch's last short window (4096 reference cycles) after DONE (512 at the rate; 0 until the first window) |
| 0x20 | WATCHL | R | the watch's last long window (32,768 reference cycles) after DONE: its count less 4096, two's complement (0 at the rate, and until the first window); the sum of its eight short counts' deviations from 512, each modulo 16, so exact while every short count is within 512 +- 7 (a short count farther off is a loss of lock already) |
| 0x21 | BOOST | R | [1:0] the CTLE's boost code at the port bst_code (2 from reset) |
| 0x22 | SCORE01 | R | the boost search's scores (the least of phase A's six threshold margins, steps; 0 for a code without an eye): [7:0] code 0, [15:8] code 1 |
| 0x23 | SCORE23 | R | the same: [7:0] code 2, [15:8] code 3 |
| 0x24 | BIAS | R | the CDR's vote bias, -31..+31, two's complement sign-extended to 16 bits (+: a later sample) |
| 0x25 | ALARM | R, W1C | the link watch's sticky alarms after DONE (section "The link watch after DONE"); a write clears the bits written 1: [0] lock (the CDR's lock flag low 4096 word clocks), [1] beat (the integral's magnitude at or beyond 1678, 200 ppm), [2] slip (more than 32 in a 256-word window), [3] density (THRW[7:0]), [4] bubble (THRW[15:8]), [5] the reference's watch (fail bit 11 in DONE), [6] the reference lost in DONE (fail bit 10), [7] eye (an eye monitor's reading below 13/16 of the eye's own reference: section "Eye monitor") |
| 0x26 | THRW | R | [k] slicer k's density of ones outside its bounds (k = 0, 1, 2: phase A low, middle, high; 4, 5, 6: phase B), [8 + k] the bubble of the pair (k, k + 1) (k = 0, 1, 4, 5); [7:0] cleared with ALARM[3], [15:8] with ALARM[4] |
| 0x27 | INTEGPK | R | the integral's largest magnitude since DONE was last entered (839 is 100 ppm) |
| 0x28 | SLIPPK | R | the largest window's slip count since DONE was last entered |
| 0x29..0x2B | - | R | reserved, read 0 |
| 0x2C | EYECFG | R/W | the eye monitor: [0] enable (1 from reset), [2:1] window, 16 << n words (1: 32 words), [7:3] the edge's count a window (4), [15:8] flag threshold in codes (20); reset value 0x1423 |
| 0x2D | EYESTAT | R, W1C [7] | [0] busy, [2:1] eye under way, [3] a whole scan done since the training started (cleared at each training's start), [6:4] eyes 0..2 flagged (latest reading below the threshold), [7] sticky: a reading below the threshold since the last clear (a write with bit 7 set clears it), [15:8] whole scans (saturating at 255) |
| 0x2E..0x30 | EYE0..EYE2 | R | [7:0] eye k's reading, up + down + 1 codes (0 until its first scan); eye 0 about A-low, 1 A-middle, 2 A-high |
| 0x31..0x33 | EDGE0..EDGE2 | R | eye k's up [15:8] and down [7:0] distances from its data threshold, codes |
| 0x34 | EYEMIN | R | [7:0] the least reading, [9:8] its eye |
| 0x35 | EYELAST | R | the last window's code [15:8] and count [7:0] (saturating at 255) |
| others | | R | 0 |

Training (CTRL[0]): band search with lf_hold high, offset trim with cal_en high, the PLL's
settling, the CDR until its lock detect, then the blind centring of the outer thresholds, then
(without CFG[12]) the boost search over codes 0..3, the chosen code's centring, the bias
search over the CDR's vote bias and a last centring, then the PRBS, clamp and frequency checks, each step with its time-out in reference time and its fail
bit; in DONE the watch (section "Loss of lock after DONE"); the margin scan (CTRL[1]) steps each data threshold and
then the phase code until the PRBS checker sees errors (rtl/README.md gives the steps' counts).

## The logic's flow (flow/)

`make flow` runs the kit's stock OpenROAD flow (ORFS, platform asap7) on rx_logic from rtl/
(Yosys with read_slang, synthesis on the slow Liberty), with its own config.mk and constraints
(flow/constraint.sdc, in ps and fF):
- clk_2g 440 ps (2.273 GHz: the fastest clk_2g the training delivers, 2.227 GHz during the PLL's
  pull-in, with 2 % beside it; section "Band search"); word_clk 1760 ps (a generated clock, clk_2g /
  4, on the gate after deser_1to4's word-clock flop); word_clk_port 1760 ps (the same clock as a
  generated clock on the port word_clk, its sense traced back to deser_1to4's port flop), against
  which word[*] leaves (400 ps outside the block, 20 % of the nominal word period); ref_clk 1000 ps.
  The ports' external budgets stay at their nominal-period values in ps: a faster ring does not
  shorten the delays outside the block.
- A set-up uncertainty of 36.9 ps on the three ring clocks: 2 x Q(1e-12) x sigma_t, with
  Q(1e-12) = 7.034 and sigma_t = 2.62 ps rms, the model's timing budget at ss (ring random jitter
  0.004 UI assumed, supply noise into phase 0.02055 UI rms; bench model, signoff run of
  2026-12-19T15:31Z at 726cc48). No hold uncertainty: each hold check but the raw word's compares
  one ring edge with itself, and the raw word has two clk_2g periods of hold.
- din against clk_2g: at most 150 ps (30 % of its nominal period outside the block) and at least 14 ps,
  the lower of the design review's 14 ps at ff and the demux12's least ck2-to-q at ff, 16.8 ps
  (design run build/dev/clocking_ff of 2026-12-20 in the flow's worktree, no wire).
- ref_clk and the ring clocks: every crossing either way goes through a two-flop synchroniser
  (the oscillator's count, the time-outs' tick, the watchdog behind lol, the watch's loss and
  the locked and done levels) or a held bus read after a synchronised handshake (the counts,
  WATCH and WATCHL among them); each is checked by a data-path maximum delay of clk_2g's timed
  period (440 ps) each way with no hold check. lol leaves against ref_clk (20 %); its word_clk
  register of the lost reference reaches the port through the OR within that maximum delay.
- The register port, the word and the plant controls against word_clk (400 ps, 20 % of its nominal period),
  rst_n a false path (its release is synchronised in each domain), the raw word's crossing from
  clk_2g into word_clk, and its crossing count's with it, a two-period multicycle each way
  (deser_1to4 loads both two clk_2g periods before word_clk rises and two after; the constraints'
  comment gives the reasoning), a 4x buffer
  of the kit driving each input and 5 fF on each output; a 5 % derate, early and late, on cell
  and net delays (set_timing_derate).
CORNERS = slow fast (the SS and FF Liberty of the platform), so that placement, the tree and the
repairs see both; the routed design is then timed once a corner in a session of its own
(flow/corner_report.tcl), as a generated clock's latency mixes corners in one session. Flow
settings of the stock asap7 designs: routability-driven placement off (GPL_ROUTABILITY_DRIVEN 0),
no last-gasp repair (SKIP_LAST_GASP 1), the platform's global-routing layer adjustments, and no
GDS merge (flow/Makefile asks the stock flow for the final report and SDC, which the bench
reads). Bench `flow` reads those reports, the router's violation count and the flow's finish
metrics, and prints its own CPU minutes (flow_cpu_min, the children's rusage around the flow;
Results: the rows flow_* and bench flow's table). The routed layout: docs/plots/flow_layout.png
(the flow's own picture of the release run).

Under signoff on the smaller logic (`signoff sim signoff/shortreach_pam4_rx.toml flow`, run
build/dev/m_flow of 2026-12-20 on main at 02a1743, beside one logic bench): clk_2g 0.5
ns and word_clk 2.0 ns; worst setup slack +59.0 ps (slow corner; fast +261.4 ps), worst hold
slack +20.4 ps (fast corner; slow +56.3 ps), TNS 0 at both; derate 5 % early and late at both; 0
violations after detailed routing; 10,497 cells, 1300 um2; power 1.00 mW at the slow corner and
1.64 mW at the fast one with the flow's default activity (leakage 19.7 and 0.9 uW); the flow's
own two-corner figures +59.0 ps setup and +2.4 ps hold (both corners in one session insert hold
buffers on word[*] that one corner at a time does not need); flow_cpu_min 53.8, detailed routing
35.7 of it (the aim of 45: `signoff/pending`, target-flow_cpu_min).

In the design run of the flow with the committed constraints (build/flow, 2026-12-19, `make -C
flow` on the working tree of commit c4a3c2e's RTL; bench flow's reader on its reports, not yet a
sign-off run): clk_2g 0.5 ns and word_clk 2.0 ns; worst setup slack +55.6 ps (slow corner; fast
+274 ps), worst hold slack +27.1 ps (fast corner; slow +62.1 ps), no negative slack at either
corner; derate 5 % early and late at both; 0 violations after detailed routing; 11,435 cells,
1364 um2 of cells (core utilisation 40 %); power with the flow's default switching activity at
the constrained clocks 0.82 mW at the slow corner and 1.35 mW at the fast one (leakage 17.6 and
0.8 uW); check_setup lists rst_n (no input delay: a false path) and word_clk (a clock output,
no output delay). The flow took 24.5 minutes on 6 cores, 13.7 of them in detailed routing. The
RTL change after it (one count module, rtl/popcount32.sv, the same logic) was synthesised again
in the flow (build/flow_chk: the word clock found as before), not placed and routed again.

Under signoff, on the committed RTL: `signoff sim signoff/shortreach_pam4_rx.toml flow` at commit 9be11ff (2026-12-20,
the flow on 8 threads, beside a second flow): clk_2g 0.5 ns and word_clk 2.0 ns; worst setup
slack +89.7 ps (slow corner; fast +294.5 ps), worst hold slack +24.4 ps (fast corner; slow +48.8
ps), no negative slack (TNS 0 at both corners); derate 5 % early and late at both; 0 violations
after detailed routing (router metric and report); 11,514 cells, 1373 um2; power 0.82 mW at the
slow corner and 1.35 mW at the fast one (leakage 17.7 and 0.8 uW); check_setup lists the same
three items; the flow's own two-corner figures +89.7 ps setup and +26.5 ps hold. Detailed
routing took 16.2 minutes (3735 CPU seconds). The routed layout, docs/plots/flow_layout.png, is
this run's.

With clk_2g timed at 440 ps (2026-12-22, `signoff sim signoff/shortreach_pam4_rx.toml flow`;
docs/failures/flow-clk_2g-over-speed.md): met at 6ae42b9 (signoff sim run
build/dev/g_v2_6/repo/build/dev/g_flow_6 of 2026-12-22, in a clone of the branch at that commit,
the flow beside a logic bench): clk_2g 0.44 ns and word_clk 1.76 ns; worst setup slack +20.65 ps
(slow corner, the port lol; fast +141.6 ps), worst hold slack +24.1 ps (fast corner; slow +55.2
ps), TNS 0 at both; derate 5 % at both; 0 violations after detailed routing; 11,998 cells, 1541.7
um2; power 1.73 mW at the slow corner and 2.84 mW at the fast one; the flow's own two-corner
figures +20.65 ps setup and -1.87 ps hold; flow_cpu_min 42.9. On the way there: the RTL of
2026-12-22 before it (62a81b0) missed by 82 ps after the clock tree's repair (build/dev/g_flow_1,
stopped there); four rewrites of deser_1to4's load enable and cdr_vote's vote, each with every
register's value unchanged, brought the flow's two-corner figure after global routing's repair to
-13.8 ps (24 endpoints at u_cdr.lgood_q; build/dev/g_flow_5 at d7275f9, unfinished); the sixth
form took the word's crossing count out of the word clock (deser_1to4 makes it beside the
deserialiser, taken into word_clk with the word; every register's value unchanged), and its
second version met by 0.22 ps, on din's hold-buffered input path (build/dev/g_flow_6 at ba79bb5),
which its third takes the count's gates off (docs/failures/flow-clk_2g-over-speed.md).

On one thread inside one core of the project's budget (bench flow holds it for the whole make and
passes NUM_CORES=1), with one site of padding in detailed placement and M2 and M3 kept freer in
global routing (flow/config.mk and flow/fastroute.tcl give the runs behind each; the failure note
flow-cost): `signoff sim signoff/shortreach_pam4_rx.toml flow --corner tt`, run
build/dev/flow/final_n1 of 2026-12-23 in the flow's worktree (load 5-9 on the 8 cores): clk_2g
0.44 ns and word_clk 1.76 ns; worst setup slack +53.8 ps (slow corner; fast +159.9 ps), worst hold
slack +21.7 ps (fast corner; slow +51.4 ps), TNS 0 at both; derate 5 % at both; 0 violations after
detailed routing (2521 after its first iteration, 187 after its second); 15,009 cells, 1942.6 um2;
power 1.849 mW at the slow corner and 3.042 mW at the fast one (leakage 29.6 and 1.35 uW); the
flow's own two-corner figures +53.8 ps setup and +3.5 ps hold; flow_cpu_min 40.4 (56.9 on 8
threads in the clean-clone CI run of b8e8322), detailed routing 32.0 of it, 40.6 minutes of wall
time. Bench `flow_sta` synthesises rx_logic as the flow does and times the netlist with OpenSTA
under flow/constraint.sdc at each library corner (flow/synth_report.tcl), and prints the derate it
reads back (row flow_sta_derate, the flow's fault aimed at it): 5 % at both corners in 0.81 CPU
minutes (signoff sim run build/dev/flow/sta_3 there); its slacks before placement are no figures
of the routed design.

The flow's `make lvs` fails as installed on this machine (tool notes), so no layout-versus-netlist
check of the logic is claimed; nothing analog is drawn.

Three paths of the first synthesis did not fit one 2 ns word clock at the slow corner (4.2 ns
at most): the centring's last word (docs/failures/train_seq-centring-path.md), the CDR's and the
PRBS checker's counts written as chains of increments (docs/failures/cdr_vote-one-word-path.md);
each was split or rewritten with the same register values word clock by word clock, except the
centring, which judges each trial code one word clock after its last word and forms its four
outer centres and the middle and edge correction one slicer a word clock with one shared unit
(eight word clocks; two before the centring was serialised), with the same codes. The word clock's generated clock and the
stock flow's clock-inverter repair: docs/failures/flow-word-clock-source.md.

## Self-test margin scan against the budget

The logic's margin scan (CTRL[1]) run on the model at each corner: cases margin_scan_tt, _ss and
_ff of the logic bench, each on the blocks measured at its corner (tests/cases/blocks_*_measured.json,
design runs of benches/blocks/measure_all.py), the plant at -100 ppm. The page "Self-test margin
scan against the budget" (docs/margin-scan.md, generated by docs/make_margin.py from the logic
bench of the last sign-off run: the clean-clone CI run of 94ae8e1 from 2026-12-20T13:07Z, 25 cases,
0 failures, where the least threshold margins are 18 / 18 / 17 steps and the phase 8 / 7 / 9 steps
at tt / ss / ff; the figures below are those of the release run of 2026-12-20T10:23Z at 8b4f863,
before the later end of training of the logic safe from every start: 16 cases, 0 failures; the plot docs/plots/margin_scan.png is the CI run's) sets every item beside the budget's voltage and timing margins for
the same blocks, in steps (a threshold step is the DAC's code at the slicer input, 2.13 / 2.01 /
2.23 mV at tt / ss / ff; a phase step is a rotator code, 1/32 UI). In that run:
- thresholds: the least of up and down over the six data thresholds is 18 / 18 / 16 steps (38.4 /
  36.2 / 35.7 mV) at tt / ss / ff, within one step of the model's own noise-free eye on the PRBS7
  pattern; the budget's deterministic eye is 12.9 / 12.6 / 11.4 steps and its margin at an
  estimated 1e-12 5.0 / -1.7 / 6.6 steps: every threshold item differs from both by more than one
  step (+4.6 to +7.4 steps against the deterministic eye, +9.4 to +21.7 against the 1e-12
  margin);
- phase: 8 / 8 / 8 steps (least of 10 / 8, 8 / 8, 8 / 10 up / down; 0.25 UI), against the
  budget's deterministic timing 5.6 / 4.5 / 5.6 steps (+2.4 / +3.5 / +2.4) and its 1e-12 margin
  2.0 / -0.2 / 2.0 steps (+6.0 / +8.2 / +6.0).
What the scan measures that the budget does not: the real PRBS7 pattern through the logic's own
decisions at its trained thresholds (peak distortion takes every cursor at its worst at once,
which 127 symbols of PRBS7 do not reach: most of the gap to the deterministic eye), the CDR's
dither during the scan, and a finite error floor (16 words a step: about 1/128 a symbol of one
phase, some 2.4 sigma of the plant's noise); what the budget has that the scan does not: the
random terms at 1e-12 (front-end noise and the pulse fit's residual; the ring's jitter and
supply noise, assumed) and deterministic terms assumed rather than measured (the page lists
them).

## The model (model/)

Built at each corner from the blocks that the same bench run measured (benches/blocks/*,
`measure_blocks`, written to blocks.json: docs/model-interface.md):
- pulse.py: the front end's pulse response for one unit level, fitted by least squares on a
  PRBS7 run of the transistor front end; peak-distortion analysis of the three eyes; the eye on
  a given symbol sequence by superposition, v(t) = dc + sum_n a_n p(t - n UI).
- budget.py: voltage (each eye's own half height by peak distortion with the CTLE's cubic and the
  pulse to 40 UI, less the trimmed offset, the DAC's resolution and the CTLE's nonlinearity as a
  bounded term, the Wiener fit's largest residual; against the front end's noise of a `.noise`
  run and the slicers' input-referred noise in quadrature, measured by a seeded transient's
  S-curve whose sources a `.noise` of the input and threshold pairs sizes,
  benches/blocks/slicer_noise.py) and timing (the span where the worst eye opens by 2
  (deterministic + Q sigma_v), less rotator INL and DNL (bench model's 256-code rotator deck,
  bench rotator's deck and figures: rotator.law, the endpoint LSB, the wrap step in the DNL),
  CDR dither, the transistor PLL's measured vctl ripple integrated by the
  ring, and the ripple tone of the noisy lane's stated supply; against the ring's random jitter,
  measured by a seeded transient of the ring at its lock point whose noise sources a `.noise` of
  the same deck sizes (benches/blocks/ring_jitter.py), through the PLL's response to a ring
  frequency disturbance, and the noisy lane's stated supply noise, stimulus/lane_noise.py,
  through the package network, the ring's measured supply sensitivity and the same response).
  Every term names its bench and deck (the run folder's budget.md, model/report.py
  budget_<term> figures); the trim residual is derived from the noise the trim sees and its 128
  decisions a code (rtl/offset_trim.sv; model/budget.py [T]), so no term is assumed. Each margin
  at 1e-12 is an estimate by the Q-function.
- cdr.py: the ring (each band's frequency over vctl the monotone cubic through its measured
  table points, PCHIP, as bench ring draws it; straight lines between the 50 mV points read the
  concave curve low and left the training's vctl 1.4 mV above the transistors' lock at tt,
  docs/failures/lane-cost.md, attempt 2), the phase-domain PLL (Kvco the curve's slope, the
  charge pump's measured gain, the loop filter's measured R1 C1 C2, the rotator's measured law)
  and the CDR. `CdrLogic` is
  rtl/cdr_vote.sv line by line, with the word's crossing count that rtl/deser_1to4.sv makes for it
  (an Icarus test of the two joined as rx_logic joins them compares phase, integral and lock flag
  at every word clock). `CdrVotes` is the same mission-state rule for many independent loops at once (any
  middle crossing votes, 4 words a vote, the integral's clamp, the accumulator, the 11-cycle
  latency to the rotator), and every time-domain run (jitter transfer, tolerance) uses it; a
  test feeds its decisions to `CdrLogic` and gets the same code in every cycle over 10,400 votes.
  The lock detect, idle and hold are `CdrLogic`'s alone: no time-domain run uses them.
- Jitter transfer at 0.1 UIpp: time-domain runs at 16 log-spaced frequencies from 0.2 to 50 MHz
  at -100, 0 and +100 ppm; the bandwidth bisected, the peaking found by a golden-section search
  (8 runs) about the largest grid gain (on a grid alone it read 0.50 dB where the search finds
  0.77 dB at tt: design run build/dev/model_tt_1 of 2026-12-20 on the tt blocks).
- Jitter tolerance at 500 kHz, at the budget's 1e-12 (`jtol_500khz_uipp`, the stretch row's
  figure): the largest sinusoidal jitter for which no sampling instant (the drawn random jitter
  left out) leaves the budget's timing window (`timing_window_low_ps`, `timing_window_high_ps`:
  the open span less rotator INL and DNL, the vctl and supply ripple and 7.03 sigma_t) and no
  symbol is wrong, in runs of 64,000 symbols (4 jitter periods after 2,000 words of settling)
  that draw the budget's random jitter sigma_t at every data and edge sampling instant and its
  sigma_v on every sample, at seeds 7-11 and the three offsets: the least over the seeds of each
  seed's least over the offsets (`jtol_500khz_median_uipp` the median). Beside it, as a check,
  `jtol_500khz_errorfree_uipp` (and its median): the same runs judged by no wrong decision in
  the 64,000 symbols alone, an error rate near 1e-5 at most.
- plant.py: what the logic trains on: each 2 GHz cycle the sixteen decisions from the model's
  waveform at the sampling instants that phase_code gives through the PLL, with each slicer's
  offset and the front end's noise; the ring from band, vctl, supply and temperature; with bench
  model's drift record the pulse, the threshold law and Icp from supply and temperature too (The
  drift tour, below).

### The drift tour

Bench `model` measures, besides the blocks at its corner's own point, the blocks at the corners
of the operating box (0.665-0.735 V, 0-105 C) on the same process corner, passives and netlist
(benches/blocks/drift.py; ss's point is the corner 0.665 V / 105 C and ff's 0.735 V / 0 C, so three
corners there, four at tt): the front end's pulse from a PRBS7 run of 128 symbols at the corner,
fitted on the record's own time grid, with its offset and common mode; the slicer's threshold
law (the slicer with its thr_dac at the corner and at that common mode, the three codes of the
record bisected within 50 mV of the record's thresholds to 0.39 mV); the charge pump's tail
current ia + ib (an operating point of cp_dac into xor_cp, vctl held at the corner's lock vctl),
which scales Icp; and the ring at the lock band and vctl. Bench lane does not measure them. The
plant (model/plant.py [B]) moves every one of them linearly between the record's point and the
corners (a fan of triangles over the box, exact at each measured point); the noise, the aperture,
the rotator's law, the loop filter and the slicers' mismatch offsets stay at the record's values.
The tour: the logic trains at the corner's own point (+100 ppm), holds there for 1,000 word
clocks (drift_margin_trained_mv), then goes to the nearest box corner (tt only) and round the
box's four edges back to it, one quantity moving a leg, 25,000 word clocks an edge (70 mV or 105 C
in 50 us). Before the box tour the case moved the ring alone, by its linear supply and temperature
terms, and along the diagonal (0.665 V, 0 C to 0.735 V, 105 C and back) where the two cancel in
the ring (docs/failures/model-drift-only-ring.md).

The corners as measured (bench model under signoff, runs build/dev/d21_tt2, d21_ss2 and d21_ff of
2026-12-21 at 620ceb1; the corner's own point first, marked *): the pulse's main cursor, the
front end's output common mode, the threshold step at the slicer input, the ring's drift at the
lock band and vctl, the vctl of 4 x the reference there, and Icp against the record's:

| bench corner | box corner | cursor | cm | threshold step | ring drift | lock vctl | Icp |
|---|---|---|---|---|---|---|---|
| tt | * 0.70 V, 25 C | 72.84 mV | 0.5210 V | 2.1576 mV | 0 | 0.3737 V | 1 |
| tt | 0.665 V, 0 C | 71.94 mV | 0.5091 V | 2.0020 mV | -26.7 MHz | 0.3786 V | 0.995 |
| tt | 0.735 V, 0 C | 75.94 mV | 0.5423 V | 2.2888 mV | +253.2 MHz | 0.3318 V | 0.987 |
| tt | 0.735 V, 105 C | 70.28 mV | 0.5220 V | 2.3682 mV | -181.5 MHz | 0.4093 V | 1.021 |
| tt | 0.665 V, 105 C | 67.26 mV | 0.4878 V | 2.0691 mV | -436.3 MHz | 0.4739 V | 1.023 |
| ss | * 0.665 V, 105 C | 70.02 mV | 0.4967 V | 2.0142 mV | 0 | 0.3630 V | 1 |
| ss | 0.665 V, 0 C | 74.43 mV | 0.5173 V | 1.9531 mV | +378.6 MHz | 0.2972 V | 0.970 |
| ss | 0.735 V, 0 C | 79.08 mV | 0.5512 V | 2.2400 mV | +725.1 MHz | 0.2406 V | 0.941 |
| ss | 0.735 V, 105 C | 73.61 mV | 0.5317 V | 2.3071 mV | +291.0 MHz | 0.3117 V | 0.987 |
| ff | * 0.735 V, 0 C | 71.57 mV | 0.5358 V | 2.3499 mV | 0 | 0.3396 V | 1 |
| ff | 0.665 V, 0 C | 68.09 mV | 0.5032 V | 2.0477 mV | -281.0 MHz | 0.3883 V | 1.010 |
| ff | 0.735 V, 105 C | 65.93 mV | 0.5158 V | 2.4231 mV | -358.9 MHz | 0.4040 V | 1.033 |
| ff | 0.665 V, 105 C | 63.28 mV | 0.4820 V | 2.1179 mV | -611.5 MHz | 0.4655 V | 1.037 |

The tour on them (same runs; the least margin of each leg in the bench's log, model.log):

| bench corner | drift_errors | bits | drift_margin_trained_mv | drift_margin_min_mv | where | model_cpu_s (load) | drift record, CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0 | 3,632,000 | 42.15 | 27.65 | the 105 C edge (27.65-27.68 mV on the legs at 105 C, 32.3-33.0 at 0 C) | 731.9 (20.0) | 140 |
| ss | 0 | 3,232,000 | 47.50 | 33.67 | the 0 C edge (33.67 mV on the leg from 0.665 to 0.735 V at 0 C, 35.8-35.9 at 105 C) | 525.1 (27.0) | 88 |
| ff | 0 | 3,232,000 | 35.86 | 24.31 | near 0.665 V, 0 C (24.31 mV on the 0 C leg from 0.665 V, 25.17 on the 0.665 V leg into it, 27.4-27.6 at 105 C) | 672.2 (21.5) | 108 |

Before the tour (the diagonal, the ring alone; signoff sim run build/dev/d21_base_tt of 2026-12-21
at a2cd2dc, load 11.0) bench model took 571.8 CPU s at tt; the drift record costs 88-140 CPU s of
ngspice a corner in the runs above (its four pulse runs about half of it at tt), the tour's one
training about what the two of the diagonal did. The loads of these runs (20-27 as they ended)
make their totals comparable only with each other.

The corners' pulses come from 128 symbols where the record's own comes from 160: at tt's own
point the 128-symbol fit lies within 0.13 mV a sample of the record's (0.04 mV rms; its
peak-distortion height 66.26 mV against 67.39 mV; design run build/dev/d21_pulse128_tt of
2026-12-21), so the corners carry that much of the method beside what moved.

Thresholds over supply and temperature. thr_dac's step follows the supply (2 a vdd / 256: 1.997 /
2.207 mV a code at 0.665 / 0.735 V at the DAC's output, its header) and the slicer's threshold
gain follows its input common mode, which the CTLE's output carries with the supply. The design
keeps that law and the model carries it as measured, rather than referencing the DAC to a
voltage that does not follow the supply: a fixed reference would not hold the input-referred
threshold either (the slicer's gain at the common mode still moves it), the eye it must track
moves with the supply and temperature as well (the pulse at the corners), and a reference and its
buffer are a block the blocks page does not have; the DAC's reach at ss was sized on the law as
it is (bench slicer_offset's outer_codes_spare_min). What the choice costs is read on the tour:
the thresholds the training set at the trained point stay in codes while the eye and the volts a
code move, and drift_margin_min_mv is the least margin that leaves.

Sampling margin (the agreement row's figure, model/pulse.py): over the compared symbols, the
least one-sided distance from a sample to any data threshold of the slicers that sampled it, on
the side its level lies; negative for a wrong decision. Inner eye height: the least of the three
eyes' openings (least sample of the upper level less the greatest of the lower) at the lane's
own sampling instants.

## Block benches: rotator, oscillator, slicer offset

Three short benches of the sign-off judge the rows that the specification reads from block
benches; their tables (min, typ and max over the corners, and the runs with every wire load
doubled) are generated into Results from the signoff run that the Results name.

**Rotator** (bench `rotator`, benches/rotator_bench.py). The phase detector and charge pump of
the phase-rotating PLL with the clock path in transistors: two clk_buf fed by 4 GHz sines behind
50 ohm stand for the ring's taps, div2 #1 and #2, quad_mux, cp_dac and xor_cp as the lane places
them, the bias block from the bench's 20 uA, the lane's clock loads; vctl held by the bench at the
ring's lock vctl (found first on the ring at that corner), the reference a PWL with 25 ps edges
behind 50 ohm. For each of the 256 codes, in order,
the reference delay at which the net current into vctl is zero (one deck of every code: one
point a code after a two-point slope at code 255, the deck's second code and each quadrant's
first code held one segment more; half a reference period of settling and 1 measured a code at
a largest step of 4 ps, in 68 % of the time points of the four chunks of 1 + 1 periods before
it (109,200 against 160,400), against which every zero came within 0.93 ps and the INL within 0.07 LSB at ss, signoff sim run
build/dev/rc3_ss of 2026-12-21; the failure note "rotator: 910-954 CPU s a corner against the
aim of 600"; the 1-period, 4 ps measurement came within 0.6 ps and 0.18 LSB of 2 periods at 3 ps,
build/dev/rotstudy; the chunk seams and longer settling checked earlier, build/dev/h2/study).
The LSB is the endpoint line's (codes 0 and 255), the INL is against it, the DNL takes the wrap
255 -> 0 one reference period later as code 0's step; codes per 4 GHz period are a quarter reference period over that LSB. The
least-squares reading is printed beside it (codes_per_period_fit, inl_fit_max_lsb): it reads
64.5 codes at ss, because the quadrant of codes 192..255 spans about 10 ps more than one 4 GHz
period (the rotator's sawtooth over each quadrant and a quadrant offset from the 1 GHz
dividers' duty cycle), which tilts a fitted line but not the count of codes the period takes
(docs/failures/rotator-codes-per-period.md). The INL plot at ss: docs/plots/rotator_inl_ss.png.

**Oscillator** (bench `ring`, benches/ring_bench.py). The ring and its four clock buffers as the
lane places them, started by an .ic of its taps and of the buffers' inputs (no source drives a
node of the ring), every band code at both ends of the loop filter's control range (vctl 0.15 and
0.55 V, the charge pump's range). covers_4ghz is 1 when some band's range holds 4.0 GHz; the spare
shares count the band codes whose whole range lies below or above it. The band plot:
docs/plots/ring_bands.png (dashed: every wire load doubled). At the lock point (the band the
logic's search picks and the vctl of 4 x the reference there) the bench also prints
supply_sensitivity_ghz_per_v, the slope of the ring's frequency between vdd (1 - 5 %) and
vdd (1 + 5 %), each read as the mean of 6 periods after 6 of settling; the model's
df_dvdd_hz_per_v, which its timing budget multiplies by the assumed supply noise, comes from the
same measurement. The ring's floor current mirrors the bias block's nbias and its control
devices sit under a cascode, so the supply moves little of the starving current. The control
device Nctl (3 fins) carries enough of the control current at the lock for a Kvco of about
5.6 / 8.4 / 7.8 GHz/V at ss / tt / ff there with the earlier 5-fin floor (design probes
build/dev/k21/D_*, +-25 mV); with a 2-fin Nctl and a 6-fin floor it was 3.6 GHz/V at ss and bench
model's PLL step measurement ran out of periods (docs/failures/ring_osc-supply-sensitivity.md).
The cross-coupled inverters are as strong as the main ones (7/7 fins), so that the common-mode
latched state of the two even single-ended loops does not hold, and the floor has 6 fins to give
back the speed they take (docs/failures/ring_osc-common-mode-latch.md); bench model's PLL step and
jitter transfer with them: 7.56 MHz, 0.51 dB at tt and 7.96 MHz, 0.38 dB at ss (signoff sim runs
build/dev/r41_model_tt, r41_model_ss of 2026-12-24). Bench ring at tt under signoff sim
(build/dev/r41_ring_tt of 2026-12-24, with its doubled-wire row), at ss and ff in design runs of
the same circuit (build/dev/h2_c2_ring_ss, h2_c2_ring_ff in a copy of the tree; ss doubled:
build/dev/r41_ring_ss_cw3):

| corner | lock band / vctl | supply sensitivity | cwire 0.3 fF: lock band, sensitivity | spare low / high | cwire 0.3 fF: spare low / high | band order |
|---|---|---|---|---|---|---|
| tt | 8 / 0.3512 V | -0.701 GHz/V | 7, -0.749 GHz/V | 68.75 / 12.5 % | 68.75 / 12.5 % | in order at both ends and both wire loads |
| ss | 5 | +0.608 GHz/V | 5, +1.199 GHz/V | 78.1 / 12.5 % | 81.25 / 9.375 % (stretch row missed: `signoff/pending`) | in order |
| ff | 11 | -0.828 GHz/V | not run | 56.3 / 15.6 % | not run | in order |

**The ring's start** (bench `ring_start`, benches/ring_start.py, every corner). rx_lane's bias
block, ring, four clock buffers (the data path's clock loads on c0 .. c270) and loop filter (hold
high: vctl at its preset) of 24 dies, the nominal one and mm01 ... mm23 (benches/mismatch.py: 10 mV
sigma of delvtrand on every transistor, the dies of bench lane_dies and the die screen), each with its
own supply through the package's resistance and the chip's decoupling, started three ways: a
power-up from 0 V (supply, bias current and ties ramped in 1 ns, no initial condition) at band 31,
the logic's reset band, and at the corner's lock band, and the common-mode latched state (a_k =
b_k) as a settled operating point (.nodeset on a first operating point of the die), released with
nothing holding any node. A die runs when, over the last 8 nominal periods, c0 and c180 each make
full-swing edges (80 % of vdd) at a steady rate (every period within 10 % of the median) and c180
rises half a period (+-1/8) after c0. Row ring_start_oscillates (the project's own, at least 1):
every die from every start. With the ring as it stood before (cross-coupled inverters 3/3, Npdc
slvt, a 5-fin floor) 20 of 72 cases failed at tt: 16 dies stayed in the latched state, mm12 and
mm21 did not run after either power-up (their bias chains' draws collapsed the footers' current).
Now 0 of 72 at tt, ss and ff (signoff sim run build/dev/r41_ring_start_tt, design runs
r41_ring_start_ss, _ff of 2026-12-24), 1257-1521 CPU s a corner on a loaded machine.

Before the bias rework (the floor's gate on vdd, no cascodes) the ring followed its supply at +3.87 /
+4.53 / +3.60 GHz/V at tt / ss / ff (measure_ring's df_dvdd_hz_per_v, vdd +-5 %), and with every
wire load doubled band 16 ran faster than band 15 at tt and ff. The frequency's curve over the
supply is not straight at ss: 3.969 / 3.997 / 4.001 GHz at vdd (1 - 5 %) / vdd / vdd (1 + 5 %),
0.84 GHz/V below vdd and 0.13 GHz/V above it; with every wire doubled, where the lock falls high
in band 7 (vctl 0.394 V), 3.945 / 3.998 / 4.026 GHz, 1.58 GHz/V below vdd and 0.84 above
(build/dev/k21_ring_ss). The ring's slope over vctl falls with vctl at ss (its frequency
saturates at ss's supply and temperature), so a lock high in its band has both a lower Kvco and a
larger supply sensitivity.

**Slicer offset** (bench `slicer_offset`, benches/slicer_offset.py). Thirty fixed, named seeds;
in each, every transistor of the CTLE, of each of the eight slicers and of each of the eight
threshold DACs gets its own delvtrand drawn with a 10 mV sigma (the conservative reading of
"each matched device"). The trim is the logic's own: rtl/offset_trim.sv in Icarus (cocotb),
whose trial codes are answered by transistor decks of the whole trim path (bias, termination,
the CTLE in its cal mode, the eight DACs and slicers, clock buffers) at each seed; one deck
cannot hold the trim's 180 word clocks of transistors at this cost, so the RTL and ngspice
take turns (the bench's header says how). A seed's decks (its trim, units and
after-trim measurements) run in one ngspice, loaded once in the seed's process through its shared
library, each trial loading its kind's circuit, altering its sources and running its transient
(benches/ngspice_shared.py), where about 30 ngspice processes a seed ran before. The offsets are each slicer's switching input referred to its input, with the CTLE in data
mode at zero pad input: after the trim in decks of the trim's own circuit in data mode with a
pair of DC sources in series with each slicer's inputs as the measurement's stimulus (they
carry the slicer's input current only and hold no node at a fixed voltage); before the trim on
slicer-and-DAC units driven through 500 ohm a side at the CTLE's output common mode, less the
CTLE's own output offset. Every deck starts each slicer in a stated previous decision, and the
bench measures each slicer's threshold after a 0 and after a 1 (hysteresis_min_mv / _max_mv):
formerly the threshold after a 1 lay 2.9-8.1 mV above the one after a 0 (the slicer's
memory: its output pull-ups were gated by the regeneration nodes with their drains on the held
outputs, docs/failures/slicer-memory-pullups.md), and it made up nearly all of the 6.2 / 7.2 /
7.8 mV left after the trim at tt / ss / ff. The pull-ups are now gated by buffered copies; the
slicer's block bench reads a memory of at most 0.10 mV without mismatch (Blocks).
Before the CTLE's redesign its own output offset was 55-69 mV sigma (up to 145 / 109 / 162 mV): its
split tails and bleed sources ran at high gm/ID. The redesigned CTLE has only its input pair in
the offset path (resistor tails and loads): 9.0 / 8.5 / 9.3 mV sigma, at most 19.5 mV over the
same seeds (docs/failures/ctle-offset-dac-reach.md). What is left of the zero codes' spread is the
slicers' and DACs' own offset (slicer_dac_offset_sigma_mv, 30.9 mV sigma at tt with the slicer
before its pull-ups were buffered, signoff sim run build/dev/so_tt of 2026-12-20 at b49498e).

**The outer thresholds' reach.** The trim sets each slicer's zero code; the logic's centring then
sets the low and high thresholds some 64-82 codes from it. The bench builds the model at its
corner and trains the logic on it once (+100 ppm, the model's slicers without offsets), takes
each outer slicer's distance from its zero code there (outer_distance_codes_min / _max) and adds
it to every seed's trimmed zero code: outer_codes_spare_min is the least number of DAC codes left
beyond an outer threshold over the 30 seeds (negative: the threshold needs a code beyond 0-255),
outer_spare_below_8 the number of seed-slicer pairs with fewer than 8. With the CTLE before
its redesign it was -25 at tt (5 of 30 seeds with an outer threshold beyond the DAC; signoff sim run
build/dev/so_tt of 2026-12-20 at b49498e); with the redesigned CTLE and the DAC's first step (1.94 /
1.81 mV a code at the slicer input at tt / ss) 12 / 6 (clean-clone CI run of d146117). The DAC's
step follows vdd, so ss, at the lowest supply, runs out of codes first; the step is now sized for
ss (2.00 mV a code there) and the DAC's common mode set to the CTLE's, which gave 21 / 17 / 31 codes
at tt / ss / ff in the clean-clone CI run of a613b53 (docs/failures/ctle-offset-dac-reach.md,
attempt 2), none of the 120 seed-slicer pairs under 8 at any corner. The figures of the sign-off
run are in Results.

**Every wire load doubled.** The report on how the eye, the rotator's INL and DNL and the
ring's band coverage move when every wire load doubles (0.15 to 0.3 fF), and the wire-load
budget a layout must hold, is the separate page "Every wire load doubled" (docs/wires-doubled.md,
generated by docs/make_wires.py from the same signoff run as the Results).

## How the lane is judged

Benches `model` and `lane` run one script (benches/lane.py) at tt, ss and ff. Both measure the
blocks at the corner, build the model, and run the logic on the model's plant (the RTL in
Icarus for bench lane, in one Verilator build a run for bench model, whose trainings' records are
Icarus's to the last digit: tb/logic_build.py). Bench `train` (tt) runs the same script's step 1
as bench lane measures it and one training, bench model's at +100 ppm: the row train_lock_time,
at which the planted fault thr_dac_attenuator_dropped_digit is aimed. Bench `model`: the whole training at +100 and -100 ppm from band 31, the band search's one
start (lock_word_clocks is the worst; the specification's "either end of the band range":
`signoff/pending`, deviation-lock_time-one-start), and the drift tour (The model, "The drift
tour"): drift_errors, and the least sampling margin met on the tour, drift_margin_min_mv, beside
the margin at the trained point, drift_margin_trained_mv. Bench `lane` runs the one training whose codes it takes (+100 ppm, from band 31)
and goes on to the transistors, in one transient through ngspice's shared library
(benches/ngspice_shared.py). Its start: two short helper runs of the clocking alone with vctl
held at the logic's voltage (a probe for I's phase, then 2 reference periods of the whole PLL
but its loop filter, the reference at its lock point against I from the rotator bench; their
figures are starts, none of the IP's), whose node voltages start the whole lane from its operating
point (.ic as a start, released at t = 0, C1 at the logic's vctl, no source on any node of the
IP). Then the whole lane at the logic's band, rotator and threshold codes, on the data path's
real clock loads, the transmitter continued from where the training left it against the
reference, the PLL closed on its loop filter throughout: the run halts every 2 reference
periods to read c0's drift over the last 8 and goes on to the data once two checks in a row
lie within 1.48 ps (3 ps over the compared window's 130 symbols, scaled to 8 periods) and the
second within 0.37 ps of the first (a settled drift; 48 periods at most, then the data run's
own lock check decides: docs/failures/lane-acquisition-start.md); 8 symbols of settling and 130
compared follow in the same transient. Bench lane's blocks leave out the PLL's step response,
which no lane row reads (blocks.json "omitted": ["pll_step"]). It checks lock over the
compared window (c0 against the reference and vctl's trend: an unlocked window counts every
compared symbol as an error), counts a missing, incomplete or bubbled symbol as an error,
compares the Gray-decoded bits with the sent PRBS7 bits, loads din and clk_2g with the logic's
input capacitance (DFFHQNx1 D 0.559 fF, BUFx4 A 0.539 fF, ASAP7 NLDM TT Liberty), and prints the
eyes at the lane's own sampling instants (its c0/c180 edges plus the slicer's aperture): heights,
widths at the programmed thresholds, the one-sided margins to each threshold, and the
best-phase eyes beside them, named so; the energy over the compared window, the whole lane's from
the bench's supply and each block group's through a 0 V ammeter in its supply (the data run
places the lane with each block's vdd pin on its group's net: front end (bias, termination,
CTLE), the eight threshold DACs, the eight slicers, the eight demultiplexers, and the clocking
(ring, clock buffers, dividers, quadrant multiplexer, cp_dac, xor_cp, loop filter); the rest is
the bench's 20 uA bias source and the control pins tied to the supply: energy_*_pj_per_bit in
bench lane's table under Results); and the model on the same symbols and instants against the
transistors.

The model's own timing. The model-against-transistor rows compare the two at the lane's own
sampling instants; beside them bench lane prints where the model itself would sample:
`model_sampling_offset_ps`, the instant that the logic's training on the model ends at (the
eye's lock point [L] of the top-level pulse plus the plant state's sampling phase, the aperture
included; moved by the plant's PLL phase error to where that PLL locks, and from the code at which
the state was sampled to the code that the lane drives, the PHASE register's, on the model's own
rotator law), against the same pulse
peak as the lane's `sampling_offset_ps`, with the transmitter's placement error in the compared
window added, and `sampling_offset_model_error_ps`, the model's less the lane's (the aim: within
2 ps). Its first form, at the state's code, read +5.96 ps at tt, -4.37 ps with every wire doubled
and +7.39 / +12.05 ps on ch10db in bench lane's signoff sim run build/dev/t3_lane_tt of 2026-12-22
(commit 2c2ddac); most of that was the code's move between the register read and the state
sample, the rest the rotator law between the record's eight codes (every 32nd; off by up to
8.9 ps between them against bench rotator's 256 codes at tt): the failure note "model: its own
sampling instant 4-12 ps from the transistor lane's". The aim is not met (`signoff/pending`,
model-own-timing; the clean-clone CI run's figures under Results). Bench model prints the PLL's
phase step beside its transistor check in the same way (`pll_step_overshoot_model_ps` against
`pll_step_overshoot_measured_ps` on the record's times, `pll_step_rms_difference_ps` the rms of
the two phase errors' difference there, and the settling times to within 1 ps,
`pll_step_settle_model_ns`, from the model's step run over 300 ns on the record's 1 ns step,
against `pll_step_settle_measured_ns`, extrapolated from the record's 14 ns by its tail's
exponential, with `pll_step_settle_error_pct`). Before the model's settling ran past the record's
end it read the record's last time, 14.0 ns, at every corner (bench model in the clean-clone CI
run of 55e96db: settling error -40 / -57 / -50 % at tt / ss / ff, a clipped figure, not a
comparison); in the clean-clone CI run of 2bfe4a8 the model settles in 24.0 / 33.0 / 23.0 ns against
23.4 / 32.2 / 28.2 ns (pll_step_settle_error_pct +2.6 / +2.3 / -18.5 %), overshoot
5.64 / 6.41 / 7.71 ps against 7.67 / 9.05 / 8.70 ps, 5.73 / 9.45 / 2.85 ps rms apart on steps of
32.1 / 35.8 / 33.6 ps: the model's loop overshoots less than the transistors' and settles about as
fast (within 1 ns at tt and ss, 5 ns sooner at ff).

Known from the tt eye of the clean-clone CI run of 2026-12-19T15:31Z at 726cc48
(`docs/plots/eye_tt.png`; bench lane at tt gave the same eye figures in the release attempt of
2026-12-20T03:00Z): the vertical opening peaks about 0.22 UI before the pulse's cursor
(107-113 mV there, the best-phase figures), while the logic's bang-bang CDR locks midway between
the data edges, a few picoseconds from the cursor (sampling_offset_ps -2.8 at tt), where the
eyes are 79-92 mV high:
the eyes as the receiver sees them are the lower figures, and they are the ones the rows judge.
The gap is the channel's and CTLE's post-cursor, which a CDR that votes on edges does not see.

### The din bits

The logic reads din by its convention (Ports, din0..din15), so where each bit's sample lands is a
figure of the lane, not only of the logic. Bench din_order (benches/din_order.py, every corner)
places each bit: rx_lane's eight threshold DACs at code 128, slicers and demux12 and both div2 by
the lane's own instance lines, four 4 GHz clocks with 15 ps edges behind 100 ohm, a seeded
+-30 mV level a half-UI slot at the slicer inputs behind 500 ohm a side; at each of 12 clk_2g
rising edges each bit against every candidate slot before the c0 edge that made it. Its row
din_order_misplaced (the project's own, at most 0) counts the bits that stand elsewhere than the
convention with one latency for all. At tt (signoff sim run build/dev/din_order_after_tt of
2026-12-24): 0 misplaced, u = 3's data 8 slots before that c0 edge, every bit at 100 % of the 12
edges, 266 CPU s. Bench lane reads the same on the whole transistor lane: the din words at
clk_2g's rising edges over its compared window, counted by the link watch's slip rule
(din_slips_per_window, the worst of the four word alignments, scaled to the watch's 256-word
window; row lane_din_slips, at most the watch's SlipMaxCount of 32): 0 on the nominal, the
doubled-wire and the ch10db lanes at tt (signoff sim run build/dev/lane_after_tt of 2026-12-24).
Before the edge demultiplexer of phase A was clocked as phase A's data ones, din7 and din15 held
the edge samples a ring period early and the nominal and ch10db lanes at tt counted 438.9 and 548.6 a window (design run build/dev/lane_before_tt of 2026-12-24)
(docs/failures/rx_lane-edge-a-demux-clock.md).

### The lane on mismatched dies

A die's model (benches/seed_lanes.py training_blocks) takes the CTLE's cal-mode offset off the
pulse's DC term at every boost code the record holds (front_end.dc_v and each front_end.boosts
entry), since the boost search plays every code's table; before, codes 0, 1 and 3 held the CTLE's
offset twice (docs/failures/mismatch-lane-offset-at-other-boost-codes.md). Bench lane_dies prints
the dies' aggregates beside their own figures (dies_* at ff), bench lane the host channels'
(channel_lanes_* at tt and ff): symbol_errors_max, sampling_margin_min_mv, symbols_checked_min,
lanes, each group's worst over its lanes; a side lane without a finite figure, or a failed side
training, fails its bench.
The project's own rows of the sign-off configuration judge them as the nominal lane's rows judge
it (beside the specification's locked rows, which hold none of them): lane_dies_symbol_errors
(at most 0), lane_dies_sampling_margin (at least 30 mV), lane_dies_symbols_checked (at least 127)
and lane_dies_run (3 dies) at ff; lane_channel_lanes_symbol_errors, _sampling_margin and
_symbols_checked at tt and ff (Results).

Bench `lane_dies` runs the whole transistor lane on three named seeds of bench `slicer_offset`,
chosen by the lane's own least margin over the corners (benches/seed_lanes.py, MISMATCH_LANES):
mm07, mm01 and mm10, all three at ff. The choice comes from a screen of all 30 seeds (design run
benches/die_screen.py, build/dev/d6_screen of 2026-12-21, on the circuits of main at a2cd2dc) that
predicts each die's sampling margin from the two parts of the die that its training on its own model
cannot take out: its front end (the die's bias, termination and CTLE transistors carrying PRBS7
through the channel: the eyes read on that transient at the model's CDR lock point, against
thresholds centred by the training's rule on the model's samples) and its phase-B clock, which the
model places exactly half a ring period after c0 but which the die's ring taps and clock buffers
move (the skew of c180 against c0 in a held run of the die's ring, buffers and dividers; phase A,
on c0, times the dividers and so the PLL's lock, which the die's model carries), less one DAC step
for the trim and the codes. Every seed predicted its least margin at ff (32.99-35.07 mV over the 30
seeds, the nominal lane 34.38 mV; at tt 36.62-39.64 mV, the nominal 38.44), and the three lowest lie
within 0.7 mV of the next three, their phase-B clocks 2.5-3.1 ps late (the skew explains most of
the spread: correlation -0.93 with phase B's margin at ff). On the nominal lane the screen read
34.38 / 38.44 / 42.99 mV at ff / tt / ss against bench lane's own 36.22 / 39.37 / 50.76 mV (the
clean-clone CI run of 0b11a81): close at ff and tt, 8 mV low at ss, where the transistor lane
samples 17 ps ahead of the pulse's cursor (sampling_offset_ps) and so nearer the best phase than the
model's lock point. Screened: ff and tt, all 30 seeds and the nominal lane; ss, the nominal lane and
mm01 only (40.43 mV against 33.25 at ff). Left out of the prediction: the slicers' and DACs' own
offsets beyond the trim's code, the DACs' own steps on the outer thresholds, the outer thresholds'
reach (at ff at least 31 codes beyond every outer threshold over the 30 seeds: bench
slicer_offset's outer_codes_spare_min in the clean-clone CI run of a613b53), the
slicers' own apertures and the error of the die's model in its PLL's lock.
Before the die screen the dies were mm15, mm24 (the largest CTLE output offsets of each sign) and mm01 (the
largest slicer-and-DAC offset), all at ss, chosen by the codes left beyond the outer thresholds
(bench slicer_offset's records of the clean-clone CI run of a613b53).

On such a die every transistor of the lane carries its own delvtrand draw (10 mV sigma): the CTLE,
slicers and DACs exactly as bench slicer_offset draws that seed, every other instance (bias,
termination, demultiplexers, ring, clock buffers, dividers, quadrant multiplexer, cp_dac, xor_cp,
loop filter, and each helper cell inside them) from a second stream of the seed. The die is trimmed
on its own transistors (bench slicer_offset's trim decks and the RTL offset_trim); its blocks are
measured on the die (its front end, ring, rotator and loop filter, every instance from the
die's lane file; no PLL step runs on a die, as in bench lane's own blocks, whose record says
"omitted": ["pll_step"]) and the rest of the training runs on the model built from them. The trim runs with
the CTLE's input nulled, so each zero code Z_k holds the CTLE's cal-mode output offset v_cal beside
the slicer's own offset s_k; the model counts the CTLE's offset once: its slicers at
o_k = thr_offset_v + (Z_k - 128 + 1/2) thr_v_per_code (v_cal + s_k), so that the model's own trim
finds Z_k again (zero_code_disagreements counts where it does not), and its pulse's DC term at the
die's fitted dc_v less v_cal (v_cal read from the trim's decks: trim_cal_offset_mv), so that in data
mode its slicers see dc_v + s_k. Formerly the pulse kept the whole dc_v beside o_k, the
CTLE's offset twice (docs/failures/mismatch-lane-double-counted-offset.md). The transistor lane then
acquires the clock and carries data from the codes of the logic's registers with the nominal lane's
rules, its eyes' margins taken against the thresholds that its own v(sp) - v(sn), which carries the
CTLE's offset itself, meets: thr_offset_v + (code_k - 128) thr_v_per_code - s_k, with
s_k = o_k - v_cal (within half a DAC step of the transistors' own). Each seed runs in a process of
its own beside the nominal lane, and its figures are printed as <seed>_<figure> (Results, bench
lane on mismatched dies). start_codes_from_logic, on every lane, reads the band, phase and
threshold codes back from the deck that the lane runs (the lane instance's nets on rx_lane's code
ports) and its loop filter's start, against the logic's registers (BAND, PHASE, THR0..3, read
through the register port at the lock) and the training's vctl: 0 when one differs.

Bench lane at ff with the three dies (signoff sim run build/dev/d6_ff of 2026-12-21 at commit
b8d22f4, load average 20-27 on the machine): 0 symbol errors in 130 at mm07, mm01, mm10 and the
nominal lane; sampling margins 40.19 / 32.27 / 42.03 mV (the nominal lane 40.62 mV), least eyes
85.9 / 77.2 / 90.4 mV (85.5), least widths 0.568 / 0.544 / 0.560 UI (0.560), the model at the
lanes' own instants within 0.2 / 8.7 / 0.7 % of the sampling margins, trim_cal_offset_mv -10.18 /
-8.88 / -0.12 against front_end_dc_mv -9.78 / -8.52 / +0.03, 56 / 32 / 55 codes spare beyond the
outer thresholds, zero_code_disagreements 0, start_codes_from_logic 1 at each, seed_cpu_s 2158 /
1508 / 1719. The screen's prediction held at mm01 (33.25 against 32.27 mV) and read 7-9 mV low at
mm07 and mm10, whose lanes sampled 15.3 and 20.9 ps ahead of the pulse's cursor (mm01 3.4 ps):
where the transistor PLL locks against the model's lock point is not in the screen.
With the CTLE's common-mode rework and the ring's bias rework, in the clean-clone CI run of 7f370b3 from 2026-12-21T21:33Z: 0
symbol errors in 130 at each, sampling margins 40.00 / 50.75 / 39.72 mV at mm07 / mm01 / mm10 (the
nominal lane 49.21 mV); the rest of their figures are in Results.

Trained on the nominal lane's model instead, the dies' PLLs locked their sampling instants 25-35 ps
from where that model put them (the die's clocking moves the lock phase), and mm15 made 20 symbol
errors in 130 (signoff sim run build/dev/lane_ss_seeds of 2026-12-20;
docs/failures/mismatch-lane-nominal-model.md). On its own blocks' model, mm15 at ss (design run
build/dev/seedtest2 of 2026-12-21): phase code 6 (7 on the nominal model), 0 symbol errors of 130,
sampling offset -11.8 ps, least eye 100.0 mV, least width 0.52 UI, sampling margin 47.0 mV, 10 codes
spare beyond the outer thresholds, 1351 CPU s. The CI run's figures of all three are in Results.

### The lane under noise

Bench lane at ff (benches/lane_deck.py NOISY_CORNER: the corner of the least quiet margin and of the
CTLE's largest common-mode gain at 4 GHz) runs, beside its quiet lane and in a process of its own,
the same lane from the same training's codes under stated, seeded noise (stimulus/lane_noise.py,
every part a bench part outside the die):

- the channel's intra-pair skew: the n leg 10 ps late, a 50 ohm LC ladder of ten 1 ps sections
  between the transmitter and its channel;
- common-mode noise at the transmitter: its reference node, under both Thevenin sources and pads,
  driven by a 48-tone multitone of 70 mV rms at the source, flat from 50 MHz to 6 GHz (tones and
  phases from the named seed noisy_lane_cm), so both outputs move together through their own 50 ohm;
- the supply through a real impedance: the board's source (a 32-tone multitone of 2 mV rms from
  10 MHz to 2 GHz, seed noisy_lane_supply, and 1.5 mV peak of ripple at 250 MHz) behind a package of
  0.1 ohm and 0.5 nH, and the chip's decoupling of 200 pF with 0.2 ohm of ESR on the lane's vdd;
  the lane's own current flows through it too.

What reached the transmitter's outputs and the lane's vdd pin is measured in the run over the
compared window and printed (noisy_tx_cm_noise_rms_mv, noisy_vdd_noise_rms_mv, noisy_vdd_noise_pp_mv),
beside the stated levels (noisy_stated_*). Under this noise c0 wanders by some 5-20 ps over 8
reference periods (the ring follows its supply), so the acquisition's stop rule cannot hold: the
noisy lane acquires for a fixed 24 reference periods (the quiet lane's acquisition at ff) and its
symbols are judged by their decisions; the quiet lane's lock rule over the compared window is
printed beside them (noisy_locked_by_lane_rule). The multitones are behavioural sources (a PWL of
samples every 25 ps put a breakpoint every 25 ps and cost more than three times the quiet lane's
time a nanosecond; design run build/dev/nz_ff of 2026-12-21).

In the design run build/dev/nz_ff of 2026-12-21 (ff, main's circuits before the ring's bias rework and the
CTLE's common-mode rework): 0 symbol errors of 130; eyes 69.7 / 79.6 / 57.3 mV (lower / middle / upper), least width
0.48 UI, sampling margin 20.5 mV (the quiet ff lane: eye 78.4 mV, margin 36.2 mV in the clean-clone
CI run of 0b11a81); 39.2 mV rms of common mode at the transmitter's outputs, 2.48 mV rms (12.8 mVpp)
at the lane's vdd; c0's drift over the compared window +5.27 ps (outside the quiet lane's 3 ps lock
rule: noisy_locked_by_lane_rule 0); 1668 CPU s. The sign-off run's figures are in Results.

### Host channels

The specification's bench channel is 8 dB at 4 GHz; an integrator's host may be shorter or longer.
The family (benches/parts/channel_family.py) is the bench channel's own RLGC section at other
lengths, its T line scaled with it, so every member has the bench channel's loss a unit length,
skin and dielectric split and impedance; bench channel measures each as it measures the bench
channel (loss between 50 ohm ports, the transient pulse against the inverse FFT of S21;
docs/plots/channel_family_loss.png):

| channel | sections | T line | loss at 4 GHz | pulse check |
|---|---|---|---|---|
| ch2db | 10 | 75 ps | 2.030 dB | 0.0050 % |
| ch4db | 20 | 150 ps | 4.055 dB | 0.0037 % |
| ch6db | 30 | 225 ps | 6.078 dB | 0.0029 % |
| bench (the specification's) | 40 | 300 ps | 8.106 dB | 0.0021 % |
| ch10db | 49 | 367.5 ps | 9.927 dB | 0.0016 % |

(signoff sim run build/dev/i15fe_channel of 2026-12-22 in branch i15-fe's worktree; the sign-off
run's figures are in Results.)

The model of a host channel is the run's blocks with the front end measured on that channel
(benches/blocks/front_end.py blocks_on_channel: the transmitter, the channel, the pads, rx_term and
the CTLE in transistors at every boost code, each pulse fitted with the CTLE's compression as an odd
cubic behind it, model/pulse.py [S]); it holds no drift record (the drift tour is the bench
channel's). Bench model trains the logic on each member's model at the corner (the boost search and
the bias search of section "The boost and the sampling point", +100 ppm from band 31), holds it
2000 word clocks and prints, under the channel's name, the trained code, the plant's least sampling
margin over the hold, the lock time, the bias, and the model's sampling instant against its eye's
best phase two ways: against the middle of the peak-distortion inner eye's open span in time (the
eye's timing centre, what the bias search seeks: sampling_offset_from_best_ps) and against its
tallest point (sampling_offset_from_tallest_ps). In the design runs of main at 2026-12-22
(signoff sim runs build/dev/m15_model_tt, m15_model_ss, m15_model_ff; the clean-clone CI run of
2971c0b printed the same, Results):

| channel | trained code tt / ss / ff | least sampling margin tt / ss / ff | lock word clocks tt / ss / ff | from the timing centre tt / ss / ff | from the tallest point tt / ss / ff |
|---|---|---|---|---|---|
| ch2db | 0 / 0 / 0 | 67.9 / 63.9 / 62.7 mV | 39,355 / 30,957 / 35,618 | +4.8 / +2.6 / +5.9 ps | +21.1 / +22.1 / -8.5 ps |
| ch4db | 1 / 1 / 1 | 51.8 / 51.7 / 44.4 mV | 31,427 / 40,613 / 33,430 | +2.0 / +6.8 / +6.4 ps | +29.6 / +30.1 / +36.6 ps |
| ch6db | 1 / 1 / 1 | 55.7 / 57.3 / 51.9 mV | 36,713 / 41,187 / 34,094 | +2.2 / +3.1 / +1.5 ps | +11.0 / +4.0 / +13.8 ps |
| bench | 2 / 2 / 2 | 48.5 / 53.3 / 43.8 mV | 37,561 / 40,783 / 35,848 | -4.2 / +2.3 / +1.9 ps | +7.6 / +4.7 / +19.9 ps |
| ch10db | 3 / 3 / 2 | 49.0 / 50.1 / 49.7 mV | 38,305 / 35,995 / 28,876 | -5.6 / +1.7 / +2.6 ps | +2.2 / -2.4 / +5.5 ps |

The least sampling margin over the family is 48.5 / 50.1 / 43.8 mV at tt / ss / ff (the aim: at
least 20 mV). The trained codes are the ones with the largest transistor eye at the same instant in
the front end's design runs of branch i15-fe (build/dev/i15fe/design_{tt,ss,ff}), at every corner
and channel. The sample sits within 7 ps (two rotator codes) of the eye's timing centre on every
channel; on the over-equalising side of a code (ch4db at code 1, the bench channel at ff) the
peak-distortion eye is skewed, its tallest point 20-37 ps before the timing centre and up to 30 mV
taller there (ch4db at ff: 91.8 mV at the sample, 122.0 at the tallest point): the bias search
centres the timing window, not the height (docs/failures/train_seq-bias-reach.md). The model's
instant in these figures is the plant's own lock point (the top-level pulse's) plus the plant's
sampling phase, whatever the trained code, against the trained code's own eye; before, the
plant's phase measured at code 2's lock point was added to another code's lock point (biased by
+4.7 ps on ch2db, -3.6 ps on ch10db; recomputed on the files of the clean-clone CI run of
093711e, the sample sits within 4.9 ps of the timing centre everywhere:
docs/failures/host-channels-best-phase-lock-point.md). The training
on ch2db at tt is plotted in docs/plots/training_ch2db_tt.png (the boost search's four codes, then
the bias search's phase scans).

Bench lane runs the whole transistor lane on the shortest and the longest member, each at the corner
where the model predicts its least margin (benches/host_channels.py CHANNEL_LANES: ch2db at ff, ch10db at
tt), beside the bench channel's lanes: each in a process of its own, its front end measured on the
channel, the training on its model, the lane's deck with that channel and the trained boost code,
its figures printed under the channel's name (ch2db_symbol_errors, ..., with the model's agreement
on the same symbols: ch2db_eye_height_model_error_pct, ch2db_sampling_margin_model_error_pct). In
the clean-clone CI run of 2971c0b (Results, "Bench lane on host channels of the family"): on ch2db
at ff, code 0, 0 symbol errors in 130, eyes 117.9 / 123.2 / 118.1 mV, least width 0.688 UI,
sampling margin 54.9 mV, the model within 0.9 % of the eye and 1.9 % of the margin; on ch10db at
tt, code 2 (the lane's handover training, whose plant has no slicer offsets, scored codes 2 and 3
within a code of each other, where bench model's chose 3), 0 errors, eyes 92.1 / 101.9 / 97.2 mV,
least width 0.488 UI, margin 42.7 mV, the model within 1.8 % and 4.1 %. The lane's sampling
instant lies 17.8 ps (ch2db) and 8.9 ps (ch10db) before its own inner eye's timing centre, where
the model's lies within 7 ps of its own (`signoff/pending`, bias-search-timing-centre).

## Energy by block

Bench lane's data run with the metered lane, over the 130 compared symbols (260 bits), logic
excluded: bench lane's runs at tt, ss and ff in the clean-clone CI run of 468c1cc from
2026-12-23T01:43Z (README, Results), with 0 symbol errors each, on the bench channel at the trained
boost code (2 at every corner):

| block group | tt pJ/bit | ss pJ/bit | ff pJ/bit | share at tt |
|---|---|---|---|---|
| front end: bias, termination, CTLE | 0.0442 | 0.0342 | 0.0608 | 51 % |
| clocking: ring, four clock buffers, two dividers, quadrant multiplexer, cp_dac, xor_cp, loop filter | 0.0252 | 0.0210 | 0.0322 | 29 % |
| eight threshold DACs | 0.0056 | 0.0051 | 0.0082 | 7 % |
| eight slicers | 0.0061 | 0.0055 | 0.0075 | 7 % |
| eight 1:2 demultiplexers | 0.0025 | 0.0024 | 0.0029 | 3 % |
| eye monitor: its threshold DAC, slicer and 1:2 demultiplexer | 0.0022 | 0.0019 | 0.0026 | 2.5 % |
| rest: the bench's 20 uA bias source and the control pins | 0.0009 | 0.0008 | 0.0009 | 1 % |
| the whole lane (energy_per_bit; limit 1.5 pJ/bit at tt) | 0.0867 | 0.0710 | 0.1150 | |

On the 2 dB host channel at ff (code 0) the whole lane took 0.1143 pJ/bit (the same run,
ch2db_energy_pj_per_bit): the boost code changes no current of the CTLE.

The clocking took 0.0297 / 0.0211 / 0.0405 pJ/bit at tt / ss / ff with the ring before its bias rework
(clean-clone CI run of 0b11a81).

The CTLE (1.0 mA at tt; 2.44 mA before its redesign, when the front end took 0.108 pJ/bit, 70 % of
the lane's 0.155) is about half of the lane's energy; the logic's own power is the flow's
(section The logic's flow: 0.82 mW at the slow corner with the flow's default activity, about
0.05 pJ a bit at 16 Gb/s).

## Results

The tables below are generated by docs/make_results.py from the last complete sign-off run: the
clean-clone CI run of commit 2bfe4a8 (the budget from measured terms, the stretch rows at 1e-12,
the model's own sampling instant, the logic's clk_2g timed at 440 ps) from 2026-12-22T15:00Z, 80
minutes, verdict SIGNOFF PASS (README, section Results); the release run of 8b4f863 is in the
README's section Release. Every figure but the CPU seconds and the PLL step's settling equals that
of the clean-clone CI run of 55e96db from 13:40Z the same day, and bench model's tt figures equal
those of the signoff sim run build/dev/t3_model_tt of 2026-12-22 on the RTL before the logic's
sixth form (its trainings are cycle for cycle the same).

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

Rotator (bench rotator: every one of the 256 codes, zero-current reference phase, vctl held at the ring's lock vctl, dividers, quad_mux, cp_dac and xor_cp in transistors). From spec/rotator/RUN/command.log of the signoff run of 2026-12-26T01:58Z at commit 9cd2d0e; min and max over the corners tt, ss, ff at cwire 0.15 fF, typ at tt; ss_cwire_3e-16: the same bench with every wire load doubled (cwire 0.3 fF):

| figure | min | typ | max | ss_cwire_3e-16 | unit |
|---|---|---|---|---|---|
| codes_per_period | 64 | 64 | 64 | 64 | codes |
| nonmonotonic_steps | 0 | 0 | 0 | 0 | steps |
| inl_max_lsb | 2.525 | 2.525 | 3.116 | 4.554 | LSB |
| dnl_max_lsb | 0.734 | 1.067 | 1.457 | 0.8593 | LSB |
| lsb_ps | 3.899 | 3.899 | 3.901 | 3.897 | ps |
| wrap_step_lsb | 1.321 | 1.48 | 1.48 | 1.582 | LSB |
| codes_per_period_fit | 64.3 | 64.4 | 64.46 | 64.66 | codes |
| inl_fit_max_lsb | 2.376 | 2.541 | 2.715 | 3.688 | LSB |
| lock_offset_ps | 9.424 | 9.424 | 14.13 | 10.7 | ps |
| codes_measured | 256 | 256 | 256 | 256 | codes |

Oscillator (bench ring: the ring and its four clock buffers, every band code at both ends of the loop filter's control range). From spec/ring/RUN/command.log of the signoff run of 2026-12-26T01:58Z at commit 9cd2d0e; min and max over the corners tt, ss, ff at cwire 0.15 fF, typ at tt; ff_cwire_3e-16, ss_cwire_3e-16, tt_cwire_3e-16: the same bench with every wire load doubled (cwire 0.3 fF):

| figure | min | typ | max | ff_cwire_3e-16 | ss_cwire_3e-16 | tt_cwire_3e-16 | unit |
|---|---|---|---|---|---|---|---|
| covers_4ghz | 1 | 1 | 1 | 1 | 1 | 1 |  |
| spare_low_pct | 56.25 | 68.75 | 78.12 | 59.38 | 81.25 | 68.75 | % |
| spare_high_pct | 12.5 | 12.5 | 15.62 | 12.5 | 9.375 | 12.5 | % |
| f_min_ghz | 0.8413 | 1.011 | 1.181 | 1.138 | 0.8147 | 0.9766 | GHz |
| f_max_ghz | 7.41 | 9.108 | 10.23 | 9.79 | 7.031 | 8.676 | GHz |
| monotonic_code | 1 | 1 | 1 | 1 | 1 | 1 |  |
| codes_measured | 32 | 32 | 32 | 32 | 32 | 32 | codes |

The ring's start (bench ring_start: the ring, its clock buffers, bias block and loop filter of 24 dies, a power-up at band 31 and at the lock band, and the common-mode latched operating point released). From spec/ring_start/RUN/command.log of the signoff run of 2026-12-26T01:58Z at commit 9cd2d0e; min and max over the corners tt, ss, ff at cwire 0.15 fF, typ at tt:

| figure | min | typ | max | unit |
|---|---|---|---|---|
| starts_all_oscillate | 1 | 1 | 1 |  |
| failed_cases | 0 | 0 | 0 | cases |
| failed_dies_reset | 0 | 0 | 0 | dies |
| failed_dies_lock | 0 | 0 | 0 | dies |
| failed_dies_cm | 0 | 0 | 0 | dies |
| cases_judged | 72 | 72 | 72 | cases |
| cm_latched_at_op | 1 | 8 | 8 | dies |
| lock_band | 5 | 8 | 11 |  |
| cpu_s | 809.9 | 865.8 | 947.4 | CPU s |

The din bits (bench din_order: rx_lane's DACs, slicers, demux12 and dividers, each din bit placed at clk_2g's rising edge against the logic's convention). From spec/din_order/RUN/command.log of the signoff run of 2026-12-26T01:58Z at commit 9cd2d0e; min and max over the corners tt, ss, ff at cwire 0.15 fF, typ at tt:

| figure | min | typ | max | unit |
|---|---|---|---|---|
| din_bits_misplaced | 0 | 0 | 0 | bits |
| din_latency_slots | 8 | 8 | 8 | slots |
| din_agreement_min_pct | 100 | 100 | 100 | % |
| edges_judged | 12 | 12 | 12 | edges |
| cpu_s | 127.1 | 130 | 135.4 | CPU s |

Slicer offset (bench slicer_offset: fixed, named mismatch seeds, delvtrand at 10 mV sigma on every device of CTLE, slicers and threshold DACs; trimmed by the logic's offset_trim). From spec/slicer_offset/RUN/command.log of the signoff run of 2026-12-26T01:58Z at commit 9cd2d0e; min and max over the corners tt, ss, ff at cwire 0.15 fF, typ at tt:

| figure | min | typ | max | unit |
|---|---|---|---|---|
| before_trim_max_mv | 99.64 | 100.1 | 106 | mV |
| after_trim_max_mv | 2.156 | 2.281 | 2.594 | mV |
| samples | 30 | 30 | 30 | seeds |
| before_trim_sigma_mv | 36.52 | 36.88 | 38.09 | mV |
| after_trim_sigma_mv | 0.5203 | 0.6086 | 0.6683 | mV |
| ctle_offset_max_mv | 17.66 | 18.73 | 19.29 | mV |
| hysteresis_min_mv | -0.375 | -0.125 | -0.125 | mV |
| hysteresis_max_mv | 0.125 | 0.125 | 0.125 | mV |
| trim_fail_bits | 0 | 0 | 0 | bits |
| outer_codes_spare_min | 14 | 20 | 29 | codes |
| outer_codes_spare_low_min | 14 | 20 | 29 | codes |
| outer_codes_spare_high_min | 21 | 26 | 34 | codes |
| outer_spare_below_8 | 0 | 0 | 0 | slicers |
| outer_distance_codes_min | 59 | 67 | 70 | codes |
| outer_distance_codes_max | 62 | 69 | 71 | codes |
| slicer_dac_offset_max_mv | 92.77 | 94.07 | 97.2 | mV |
| slicer_dac_offset_sigma_mv | 34.53 | 34.73 | 35.88 | mV |
| cpu_s_total | 2353 | 2507 | 2507 | CPU s |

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

The model's budget on the blocks that bench model measured in the same run (model/budget.py, recomputed on spec/model/RUN/blocks.json; each margin an estimate; each term's source the bench and deck that measured it in that run, as model/budget.py names it, the trim residual derived from the front end's and the slicer's noise and the trim's count (model/budget.py [T]); bench model's own budget.md in each run folder holds the same table at the trained boost code):

| part | item | ff | ss | tt | unit | kind | source (ff) |
|---|---|---|---|---|---|---|---|
| voltage | half the worst eye (PDA, 40 UI pulse) at the lock point | 37.04 | 46.87 | 41.76 | mV | available | the lower eye; eyes 74.09, 77.14, 74.09 mV high |
| voltage | trim quantisation (DAC step / 2) | 1.167 | 0.9979 | 1.073 | mV | deterministic | bench model, slicer sl_thr: slicer.thr_v_per_code |
| voltage | trim residual (the majority's noise at Q) | 4.675 | 5.703 | 3.822 | mV | deterministic | derived [T]: Q x sigma_N, sigma_N 0.6645 mV from 128 decisions a code (rtl/offset_trim.sv CountWords 16), front_end.noise_vrms, slicer.noise_fit_vrms and slicer.noise_dac_v2_per_hz over 16 words |
| voltage | threshold resolution (DAC step / 2) | 1.167 | 0.9979 | 1.073 | mV | deterministic | bench model, slicer sl_thr: slicer.thr_v_per_code |
| voltage | CTLE nonlinearity (the fit's largest residual) | 2.999 | 4.093 | 3.759 | mV | deterministic | bench model, front_end fe_pulse_b<N> (the Wiener fit's largest residual): front_end.fit_peak_v |
| voltage | front-end noise | 0.446 | 0.5488 | 0.4807 | mV rms | random sigma | bench model, front_end fe_noise (.noise of v(sp, sn)): front_end.noise_vrms |
| voltage | slicer noise | 5.925 | 7.205 | 4.788 | mV rms | random sigma | bench model, slicer_noise sn_tran (seeded transient, the S-curve's probit fit) and sn_dev (.noise of its pairs and thr_dac): slicer.noise_vrms (S-curve 5.918 +- 1.109 mV over 96 decisions, thr_dac 0.298 mV) |
| voltage | margin at BER 1e-12 (Q = 7.034) | -14.77 | -15.75 | -1.823 | mV | margin | estimate |
| timing | nearer end of the open span | 0 | 0 | 0 | UI | available | eye opening above 2 (det_v + Q sigma_v) = 103.62 mV |
| timing | rotator INL | 0.08364 | 0.09754 | 0.07887 | UI | deterministic | bench model, rotator_law rot_codes_law (its 256-code rotator deck, bench rotator's deck and figures): rotator.law |
| timing | rotator DNL | 0.02281 | 0.04516 | 0.03317 | UI | deterministic | bench model, rotator_law rot_codes_law (its 256-code rotator deck, bench rotator's deck and figures): rotator.law |
| timing | CDR dither (proportional step, at least a code, over the latency) | 0.0625 | 0.0625 | 0.0625 | UI | deterministic | rtl/cdr_vote.sv parameters (CdrGains) |
| timing | vctl ripple into phase | 0.003632 | 0.001526 | 0.002125 | UI | deterministic | bench model, pll_step (the transistor PLL's vctl, last 4 ns): pll_step.vctl_ripple_vs_pp |
| timing | supply ripple into phase | 0.002294 | 0.001696 | 0.001886 | UI | deterministic | bench lane's noisy-lane supply as stated (stimulus/lane_noise.py tones and network) x bench model, ring ring_c_supply: ring.df_dvdd_hz_per_v (1.5 mV at 250 MHz) |
| timing | ring random jitter | 0.006772 | 0.01044 | 0.008386 | UI rms | random sigma | bench model, ring_jitter rj_noise (.noise) and rj_tran (seeded transient): ring.jitter.kappa2_s (0.846 ps rms) |
| timing | supply noise into phase | 0.003119 | 0.002942 | 0.003009 | UI rms | random sigma | bench lane's noisy-lane supply as stated (stimulus/lane_noise.py tones and network) x bench model, ring ring_c_supply: ring.df_dvdd_hz_per_v (2 mV rms, 32 tones over 10 MHz-2 GHz) (0.390 ps rms) |
| timing | margin at BER 1e-12 | -0.2273 | -0.2847 | -0.2412 | UI | margin | estimate |

### Self-test margin scan against the budget

From the logic bench's run in `build/signoff/shortreach_pam4_rx/spec/logic/tt` of 2026-12-26T02:09:10Z at commit 9cd2d0e (53 cases, 0 failures in that run), cases margin_scan_tt, margin_scan_ss, margin_scan_ff: the logic's `margin_scan` on the model's plant at -100 ppm, each case on its corner's measured blocks (tests/cases/blocks_tt_measured.json sha256 f1587c2f9efa, tests/cases/blocks_ss_measured.json sha256 a25b9cd018dc, tests/cases/blocks_ff_measured.json sha256 f4dee6ed029b); the budget is model/budget.py recomputed on the same files. Steps are threshold DAC codes (thr_v_per_code, referred to the slicer input, where the budget's mV are too: no gain between) and rotator codes (1/256 of the 1 ns reference period, 3.906 ps, 32 a UI). 'Least' is the nearer of up and down. 'Model, noise-free' is the least of the same two directions on the model's own noise-free eye of the PRBS7 pattern at the scan's mean phase (the case's reference, tb/truth.py margins_expect). The budget's columns: the available half eye (peak distortion) or open span, the deterministic eye (available less the deterministic rows: the random terms removed) and the margin at BER 1e-12. The differences are the scan's least less the budget; a flag marks one of more than 1 step.

| corner | item | scan up | scan down | least | model, noise-free | budget: available | deterministic eye | at 1e-12 | least - deterministic | least - 1e-12 | flag (> 1 step) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | A low | 21 | 21 | 21 | 21 | 15.6 | 14.4 | +7.9 | +6.6 | +13.1 | vs deterministic, vs 1e-12 |
| tt | A middle | 22 | 20 | 20 | 21 | 15.6 | 14.4 | +7.9 | +5.6 | +12.1 | vs deterministic, vs 1e-12 |
| tt | A high | 22 | 21 | 21 | 21 | 15.6 | 14.4 | +7.9 | +6.6 | +13.1 | vs deterministic, vs 1e-12 |
| tt | B low | 20 | 22 | 20 | 20 | 15.6 | 14.4 | +7.9 | +5.6 | +12.1 | vs deterministic, vs 1e-12 |
| tt | B middle | 23 | 19 | 19 | 19 | 15.6 | 14.4 | +7.9 | +4.6 | +11.1 | vs deterministic, vs 1e-12 |
| tt | B high | 22 | 21 | 21 | 21 | 15.6 | 14.4 | +7.9 | +6.6 | +13.1 | vs deterministic, vs 1e-12 |
| tt | phase | 7 | 9 | 7 | 8 | 6.8 | 3.1 | -0.4 | +3.9 | +7.4 | vs deterministic, vs 1e-12 |
| ss | A low | 25 | 25 | 25 | 24 | 18.6 | 17.4 | +8.8 | +7.6 | +16.2 | vs deterministic, vs 1e-12 |
| ss | A middle | 25 | 25 | 25 | 24 | 18.6 | 17.4 | +8.8 | +7.6 | +16.2 | vs deterministic, vs 1e-12 |
| ss | A high | 26 | 25 | 25 | 25 | 18.6 | 17.4 | +8.8 | +7.6 | +16.2 | vs deterministic, vs 1e-12 |
| ss | B low | 25 | 25 | 25 | 24 | 18.6 | 17.4 | +8.8 | +7.6 | +16.2 | vs deterministic, vs 1e-12 |
| ss | B middle | 26 | 23 | 23 | 24 | 18.6 | 17.4 | +8.8 | +5.6 | +14.2 | vs deterministic, vs 1e-12 |
| ss | B high | 27 | 25 | 25 | 24 | 18.6 | 17.4 | +8.8 | +7.6 | +16.2 | vs deterministic, vs 1e-12 |
| ss | phase | 8 | 8 | 8 | 8 | 6.3 | 2.5 | -2.0 | +5.5 | +10.0 | vs deterministic, vs 1e-12 |
| ff | A low | 16 | 17 | 16 | 16 | 12.4 | 11.2 | +6.4 | +4.8 | +9.6 | vs deterministic, vs 1e-12 |
| ff | A middle | 18 | 16 | 16 | 16 | 12.4 | 11.2 | +6.4 | +4.8 | +9.6 | vs deterministic, vs 1e-12 |
| ff | A high | 18 | 17 | 17 | 16 | 12.4 | 11.2 | +6.4 | +5.8 | +10.6 | vs deterministic, vs 1e-12 |
| ff | B low | 16 | 18 | 16 | 16 | 12.4 | 11.2 | +6.4 | +4.8 | +9.6 | vs deterministic, vs 1e-12 |
| ff | B middle | 19 | 15 | 15 | 15 | 12.4 | 11.2 | +6.4 | +3.8 | +8.6 | vs deterministic, vs 1e-12 |
| ff | B high | 18 | 16 | 16 | 16 | 12.4 | 11.2 | +6.4 | +4.8 | +9.6 | vs deterministic, vs 1e-12 |
| ff | phase | 8 | 9 | 8 | 8 | 7.1 | 3.2 | -0.3 | +4.8 | +8.3 | vs deterministic, vs 1e-12 |

The same budget in its own units (model/budget.py on each corner's blocks; estimates with the noise and jitter assumed):

| corner | mV a threshold step | voltage: available | deterministic | random sigma | margin at 1e-12 | deterministic eye | timing: available | deterministic | random sigma | margin at 1e-12 | deterministic eye |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.158 | 33.69 mV | 2.66 mV | 1.99 mV | +17.06 mV | 31.04 mV | 0.2136 UI | 0.1170 UI | 0.0154 UI | -0.0114 UI | 0.0967 UI |
| ss | 2.014 | 37.47 mV | 2.51 mV | 2.44 mV | +17.80 mV | 34.96 mV | 0.1966 UI | 0.1187 UI | 0.0201 UI | -0.0638 UI | 0.0778 UI |
| ff | 2.350 | 29.12 mV | 2.85 mV | 1.59 mV | +15.07 mV | 26.27 mV | 0.2224 UI | 0.1213 UI | 0.0157 UI | -0.0096 UI | 0.1011 UI |

The scan in mV and UI, and the scan's own checks (each item within 3 codes of the model's noise-free eye between its worst and its mean sampling phase):

- tt (margin_scan_tt, pass, 13.64 CPU s): least threshold margin 19 steps = 41.0 mV; phase 7 up, 9 down = 0.219 / 0.281 UI; the CDR's sampling phase during the scan spanned -0.82 to +1.09 codes (10th to 90th percentile) about the model's eye centre. All 13 of its checks passed.
- ss (margin_scan_ss, pass, 15.81 CPU s): least threshold margin 23 steps = 46.3 mV; phase 8 up, 8 down = 0.250 / 0.250 UI; the CDR's sampling phase during the scan spanned -0.72 to +0.90 codes (10th to 90th percentile) about the model's eye centre. All 13 of its checks passed.
- ff (margin_scan_ff, pass, 11.42 CPU s): least threshold margin 15 steps = 35.2 mV; phase 8 up, 9 down = 0.250 / 0.281 UI; the CDR's sampling phase during the scan spanned -0.88 to +1.19 codes (10th to 90th percentile) about the model's eye centre. All 13 of its checks passed.

Where the scan and the budget differ by more than one step:

- tt: thresholds all six: least - deterministic eye +4.6 to +6.6 steps, least - 1e-12 margin +11.1 to +13.1; phase: least - deterministic +3.9, least - 1e-12 margin +7.4.
- ss: thresholds all six: least - deterministic eye +5.6 to +7.6 steps, least - 1e-12 margin +14.2 to +16.2; phase: least - deterministic +5.5, least - 1e-12 margin +10.0.
- ff: thresholds all six: least - deterministic eye +3.8 to +5.8 steps, least - 1e-12 margin +8.6 to +10.6; phase: least - deterministic +4.8, least - 1e-12 margin +8.3.

Thresholds: the model's own noise-free PRBS7 eye at the trained thresholds is +2.6 to +6.4 steps wider (least of up and down) than the budget's available half eye by peak distortion, and the scan reads -1.0 to +1.0 steps against that noise-free eye. So nearly all of the difference to the deterministic eye is the pattern: peak distortion takes every cursor at its worst at once, which the 127 symbols of PRBS7 do not reach, and the budget takes the worst of the three eyes for all six thresholds. The difference to the margin at 1e-12 adds the random allowance: 7.03 sigma of the budget's voltage noise (its random terms in quadrature) (tt 1.99 mV, ss 2.44 mV, ff 1.59 mV), where the scan's own floor costs about 2.4 sigma of the plant's noise alone.

Phase: tt scan least 7 against the model's noise-free 8 and the budget's open span 6.8 less its deterministic timing terms = 3.1; ss scan least 8 against the model's noise-free 8 and the budget's open span 6.3 less its deterministic timing terms = 2.5; ff scan least 8 against the model's noise-free 8 and the budget's open span 7.1 less its deterministic timing terms = 3.2 steps. The budget's deterministic timing terms (rotator INL, CDR dither over the decision latency, vctl ripple) take tt 3.7, ss 3.8, ff 3.9 steps that the scan's phase item does not see as such: its CDR votes are held, and it steps from the trained code through the rotator's own code law.

What the scan measures that the budget does not:

- The real PRBS7 pattern of the plant's transmitter through the logic's own decisions: the checker counts errors of the decoded words, at the thresholds the logic trained (the level-median estimates, offset-trimmed to the code of each slicer's seeded offset), each of the six data thresholds on its own eye and its own slicer, from wherever training put it (not the eye's centre the budget assumes).
- The CDR during the scan: while a threshold is stepped the CDR keeps dithering about its lock point (the spread above); while the phase is stepped its votes are held and only its integral turns the phase with the frequency offset, so any error of the integral drifts the phase through one step's settle and dwell (between phase steps the scan returns to the trained phase with the votes free: rtl/margin_scan.sv, SRecentre).
- A finite error-rate floor: each step dwells 16 words = 256 symbols (512 bits), of which one phase's slicers decide 128. A step passes when none of them errs, so the scan's edge sits near an error rate of 1/128 = 7.8e-03 a symbol of one phase, not 1e-12: against Gaussian noise about Q^-1(7.8e-03) = 2.42 sigma of the plant's front-end noise (tt 0.65 mV rms = 0.7 steps, ss 0.74 mV rms = 0.9 steps, ff 0.60 mV rms = 0.6 steps); a run with another noise seed may move an edge by a step.

What the budget has that the scan does not:

- The random terms at BER 1e-12 (Q = 7.034): in voltage the front-end noise and the pulse fit's residual taken as Gaussian (the plant has the noise but not the fit residual: the plant is the fit; at ss the residual, 2.32 mV rms, sets most of the budget's sigma); in timing the ring's random jitter (0.50 ps rms, assumed) and supply noise into phase (2.0 mV rms white to 1 GHz, assumed), neither of which the plant has. The scan cannot see a tail at 1e-12: it checks 512 bits a step.
- Deterministic terms assumed rather than measured: a trim residual of 0.50 mV beyond the DAC step, the rotator's INL, the CDR dither over the decision latency, a vctl ripple of 9.0 mVpp.

<!-- end results -->

## Cost of the benches

The benches' own CPU figures (one core; ngspice and Icarus included) in the clean-clone CI run of
8aadf48 from 2026-12-22T19:02Z (88 minutes on 8 cores alone on the machine: spec group 3892 s,
faults 1260 s; README, Results), against the aims for the benches' cost (benchmarks, not timed
tests: every run is sized by counts); the clean-clone CI run of 55e96db (72 minutes) in brackets.
The machine was slower a CPU second in the run of 8aadf48: bench rotator, whose work did not
change, took 504-521 CPU s a corner against 408-423, and bench lane, whose work did not change
either, 1017-1289 CPU s a lane against 877-1133:

| bench | figure | tt | ss | ff | aim |
|---|---|---|---|---|---|
| lane | CPU s a lane, the whole bench (lane_cpu_s) | 1060 (905) | 1157 (1002); 1018 with wires doubled (877) | 1289 (1133) | 900 on a quiet machine |
| lane | its acquisition, reference periods (acquire_ref_periods) | 18 (18) | 26 (26); 20 (20) | 30 (30) | |
| lane | blocks and training (model_cpu_s) | 284 (217) | 287 (226); 270 (220) | 284 (221) | |
| lane, mismatched dies | CPU s a seed (seed_cpu_s: trim, blocks, training, lane) | | | 1309 / 1295 / 1364 (1148 / 1135 / 1181: mm07 / mm01 / mm10) | |
| lane, noisy | CPU s (noisy_lane_cpu_s: its clock start and lane) | | | 1105 (995) | |
| lane, host channels | CPU s (<channel>_cpu_s: front end, training, lane) | 1063 (952, ch10db) | | 1097 (978, ch2db) | |
| slicer_offset | CPU s a corner, 30 seeds (cpu_s_total) | 2460 (2314) | 2270 (2118) | 2385 (2230) | 700 on a quiet machine |
| model | CPU s (model_cpu_s), with the drift tour, the host channels' jobs, the rotator's 256-code law and the slicers' noise | 1741 (1104) | 1706 (1066) | 1679 (1049) | 200 |
| model | the rotator's 256-code law (rotator_law_cpu_s) | 474 | 452 | 469 | |
| model | its blocks in all, ngspice (blocks_detail.json cpu_s total; the slicers' noise deck 62-64 of it) | 979 | 925 | 936 | |
| model, host channels | CPU s a channel's job (<channel>_cpu_s: its front end at four codes, training, hold; bench / ch2db / ch4db / ch6db / ch10db) | 45 / 84 / 90 / 109 / 142 | 52 / 81 / 106 / 120 / 147 | 46 / 86 / 95 / 111 / 139 | |
| rotator | CPU s a run, 256 codes (rotator_cpu_s) | 519 (422) | 504 (408); 487 with wires doubled (410) | 521 (423) | 600 |
| logic | CPU s of its 32 cases, and its wall time with 4 cases at a time | 901 CPU s, 749 s of wall time in the spec group | | | |
| flow | CPU minutes (flow_cpu_min) | 54.8 (51.8) | | | 45 |

CI's aim of 75 minutes on 8 cores is missed in this run (88 minutes). Both of CI's groups are bound
by their CPU seconds over the 8 cores, and bench model's two new decks (the rotator's 256-code law
and the slicers' noise, some 530 CPU s a corner) count twice: in the spec group and in the fault
thr_dac_attenuator_dropped_digit, whose row lock_time ran bench model at its three corners (since
2026-12-23 the fault is aimed at bench train's row train_lock_time at tt). The
logic bench's cases run 4 at a time (tb/run_logic.py, JOBS), so the fault that plants a slip in the
logic took 333 s in this run against 1026 s in that of 2bfe4a8 (80 minutes; spec group 3680 s,
faults 1029 s); the faults' last is now bench model's at its three corners (1256 s), the flow's
948 s. The aim was
met in the run of 55e96db (72 minutes) and missed in those of 2bfe4a8 (80) and 2971c0b (85).

Bench model's trainings on Verilator and bench train. The profile of bench model at tt
(signoff sim run build/dev/model/base_tt of 2026-12-23, on b8e8322's benches with the core budget,
load average about 8; its figures those of the clean-clone CI run of b8e8322 at tt to the digits
printed): model_cpu_s 1716.6, of which ngspice's blocks 844.5 (the rotator's 256-code law 421.2,
the drift record 100.4, the front end 69.1, the slicers' noise 54.6, the rotator 57.8, the PLL step
48.0, the ring 46.4 and its jitter 33.9, the slicer 13.1), the host channels' jobs 525.4 (their front
ends at four codes, some 70 a channel, and their trainings), the trainings of +-100 ppm and the drift
tour some 330 and the model's figures 17.8; a training's CPU was Icarus's (the plant 2.1 CPU s of
the +100 ppm training's 45-50: the failure note "The trainings on Verilator: the first build started
the logic unreset"). On one Verilator build a run (tb/logic_build.py) the same bench printed every
figure of that run to the last digit but its CPU seconds, and each of its eight trainings' records
(every key, the traces included) is the Icarus run's: model_cpu_s 1275.0, bench_cpu_s (the bench
channel's job: its training and its 2000-word hold) 12.9 against 48.8, the other channels' jobs
49.3 / 63.1 / 80.4 / 126.4 against 97.1 / 115.0 / 117.5 / 147.0 (ch2db / ch4db / ch6db / ch10db),
the drift tour's training 70.5 s of wall against 229.8 (signoff sim run build/dev/model/vl_tt of
2026-12-23, load average about 8; its blocks 789.5 CPU s, the same decks, the machine's noise).
At ss and ff (signoff sim runs build/dev/model/vl_ss and vl_ff of 2026-12-23, side by side, load
average about 8) every figure but the CPU seconds and every training's record equal those of the
clean-clone CI run of b8e8322 (Icarus, load average 22-23): model_cpu_s 1401.5 / 1402.1 against
1702.1 / 1643.6, bench_cpu_s 22.0 / 18.9 against 54.8 / 49.9 at ss / ff.
Bench train, the thr_dac fault's aim: train_cpu_s 233.3 at tt (its blocks 192, the Verilator build
and one training the rest; signoff sim run build/dev/model/train_tt of 2026-12-23), in place of the
fault's three runs of bench model (some 5,100 CPU s).
Bench logic_decode, the logic fault's aim: 59.2 CPU s on the clean tree, failures 0 (train_whole
37.1, deser_decode 0.7; signoff sim run build/dev/logic_decode_tt2 of 2026-12-23), and 44.3 CPU s
with failures 2 of 2 cases on a patched copy (signoff sim run build/dev/fault_decode_tt of that day
inside the copy build/dev/fault_copy), in place of the fault's run of bench logic's every case
(26.1 CPU minutes in the clean-clone CI run of 8d92ddd).

Bench logic on Verilator. Its cases run on one Verilator build a run (tb/run_logic.py), but the
two that need four-state values, reset_outputs (no output X or Z) and watchl_after_done (WATCHL read
defined), which stay on Icarus, where a check for X can fail. The whole bench on Icarus (signoff
sim run build/dev/logic_icarus of 2026-12-23, commit faca36f) and on the two builds (signoff sim
run build/dev/logic_mixed of 2026-12-24, commit 991c4f1) printed the same 95 figure lines but the
cpu_s ones, and every one of the 53 cases' records the same figures, checks and verdict
(tb/compare_logic.py: 0 differences). Its cases' CPU seconds: 1621.0 on Icarus (load average about
8.6, beside a CI run) against 479.8 (load average 3-4) and the Verilator build's 27.9; the signoff
sim command's user + system 1661.0 s against 523.6 s; max_clk_2g 139.3 against 25.2, the boost
cases 66-74 against 14-15, the two Icarus cases 29.4 against 24.3 in all (the load's share). The
planted fault pam4_decode_inner_gray_swapped on the two builds: 39 of the 53 cases failed,
deser_decode among them (design run build/dev/fault_logic_mixed of 2026-12-24, a copy with the
patch).

Bench rotator with one deck of every code at half a reference period of settling (the
failure note "rotator: 910-954 CPU s a corner against the aim of 600"): rotator_cpu_s
566.0 / 518.9 / 554.1 at tt / ss / ff, 564.3 / 522.4 / 575.7 with every wire doubled, 109,205-109,227
time points against the four chunks' 160,386 (signoff sim runs build/dev/rc3_ttff and
build/dev/rc3_ss of 2026-12-21, bench of commit 1abe2c9, load average 3.5-6, two runs at once). A time
point cost 4.4-4.9 ms there and 5.67 ms in the CI run above, so at that run's load the same
points come to about 620 CPU s of code deck beside the 39-47 s of the ring part.

Alone on the machine bench lane at tt took 1232 CPU s (signoff sim run build/dev/q_tt of
2026-12-21 at 0b11a81, load average 1.0), more than the 1124 of the loaded CI run: on this machine a
quiet run is not cheaper, and a simulated nanosecond of the whole lane costs about 30 CPU s either
way (docs/failures/lane-cost.md). Bench slicer_offset, in design runs beside two bench lane runs
(load 4.3-10.2): 3774 / 3023 / 3481 CPU s at tt / ss / ff (signoff sim runs build/dev/so_*_m of
2026-12-21 in its worktree; docs/failures/slicer_offset-cost.md). Earlier (the clean-clone
CI run of ee90a6b, 82 minutes): bench slicer_offset 4271-4514 CPU s a corner, about 30 ngspice
processes a seed; bench lane's data run 1.38-1.61 CPU s a simulated bit after 48-72 reference
periods of clock-only acquisition and 112 settling symbols, with a PLL step measurement in its
blocks; bench model 488-515 CPU s. What is not met is in `signoff/pending` (target-lane_cpu_s,
target-slicer_offset_cpu_s, target-ci_minutes, target-model_cpu_s, target-flow_cpu_min).

## Failure notes

Each design failure has a note under docs/failures/ (what was seen, cause, fix, figure after):
the CDR's jitter transfer (cdr_vote-jitter-transfer), the DACs under mismatch
(thr_dac-major-carry, thr_dac-mismatch-carry, cp_dac-mismatch-carry), the CTLE (ctle-peaking,
ctle-cal-residual, ctle-saturation-cal, ctle-offset-dac-reach), the ring (ring_osc-tuning-range,
ring_osc-startup-from-op, ring_osc-op-convergence, ring_osc-net-name-clash,
ring_osc-junction-band-coverage, ring_osc-plate-resistor-drop,
ring_osc-uic-start-coupling-cap), the rotator bench (rotator-codes-per-period, rotator-lead-in-ss), the
slicer-offset bench (slicer_offset-start-state, slicer_offset-units-after-trim,
slicer_offset-ff-operating-point), the loop filter
(loop_filter-slow-lock, loop_filter-preset-offset), the slicer (slicer-nand-latch-hysteresis,
slicer-threshold-gain-cm, slicer-memory-pullups), the training sequencer (train_seq-outer-median-beyond-dac,
train_seq-centring-path, train_seq-lock-on-a-beat, train_seq-timeouts-on-recovered-clock), the
reference's watch after DONE (ref_monitor-lost-lock-after-done), the band
search (band_search-over-speed-start, band_search-aliased-count), the PRBS checker
(prbs7_check-dead-link), the CDR's and PRBS checker's counts (cdr_vote-one-word-path), the margin
scan (margin_scan-phase-hold-drift), the logic's flow (flow-word-clock-source, flow-raw-word-crossing, flow-cost), the bench runner (spice_run-spiceinit-race), the core budget (cores-ticket-names-of-another-version), the sign-off's cost (signoff-ci-time), the lane
bench (lane-clock-training-start, lane-acquire-state, lane-data-clock-loads, mismatch-lane-nominal-model, lane-data-step, lane-eye-width-clipped,
rx_lane-supply-port-place), the channel (channel-degenerate-branches) and the model's drift case
(model-drift-only-ring, drift-pump-operating-point); the link watch and the eye monitor
(link_watch-faults-after-done, monitor-threshold-beside-data-slicers) and bench model's side runs
(family-training-stand-in-figures). The whole list is the folder itself.

## What is not met or not built yet

`signoff/pending` is the one list that CI prints (all three stretch rows judged at 1e-12 are
missed in the clean-clone CI run of 8aadf48, since the budget holds the slicers' measured
input-referred noise, 4.79 / 7.20 / 5.93 mV rms at tt / ss / ff, some ten times the front end's:
ber_voltage_spare -1.82 / -15.75 / -14.77 mV, ber_timing_spare -0.234 / -0.300 / -0.239 UI and
jtol_500khz 0 UIpp, no timing window being left, with the error-free check beside it at 1.057 /
1.019 / 1.051 UIpp; before the slicers' noise and the rotator's 256-code law the clean-clone CI run
of 55e96db read 31.97 mV, 0.0830 UI and 0.969 UIpp at tt; docs/failures/budget-measured-slicer-noise.md); the deviations from the specification
(thr_dac is an R-2R ladder, not a current-steering DAC; the lock row's "either end of the band
range" run from the slow end alone; the added ports lol and bst_code; the CTLE's cal nulling its
input; xor_cp's pumps set by the balancing amplifier), each with its reason; the boost's and the host channels' open parts
(the front end's noise at one boost code, the bias search's centre against the eye's tallest point
and the lane's own instant, the drift record at one code); the open parts of bench model's CPU and the flow (bench model's CPU target, the flow's CPU minutes; clk_2g's timed rate
is met since the flow times it at 440 ps); the benches' cost aims (bench lane, bench slicer_offset),
each out of reach after three recorded attempts (CI's 75 minutes are met in the clean-clone CI run
of 55e96db, 72 minutes, and missed in those of 2bfe4a8, 80, 8aadf48, 88, and 468c1cc, 99, against
the aim of 80 minutes); the model's own sampling instant against the lane's (model-own-timing)
and the limits of the budget's measured terms (the slicers' noise, the trim residual bound at the
budget's Q, the ring's jitter sources);
and
the open parts of the CTLE, the noisy lane, the drift tour, the die screen and the ring (the CTLE's remainders; the budget's supply terms from the noisy lane; the
drift tour's unmoved terms; the die screen's misses; the ring's lock high in its band at ss with
doubled wires); the link watch's and the eye monitor's open parts (the boost search's tie margin
without the slicers' noise, a beat slower than one slip a window; the monitor's phase A only, its
vertical reading only, its flag threshold from reset, the plant without the slicers' noise; on the
transistor lane the slicer's threshold history, which the in-situ prediction does not hold
(lane-monitor-threshold-history), and the monitor's own offset, which no trim takes out (4-38 mV
on the dies: lane-monitor-die-offset). Every binding row of the specification has a bench and is met in the release run of
2026-12-20T10:23Z at 8b4f863 (README, section Release) and in the clean-clone CI runs of 55e96db,
2bfe4a8 and 8aadf48 from 2026-12-22T13:40Z, 15:00Z and 19:02Z and of 468c1cc from
2026-12-23T01:43Z (Results, verdict SIGNOFF PASS in each).

Known weaknesses of the design, whose rows are met:
- The outer thresholds' reach under the specification's mismatch: with the redesigned CTLE (9.0 /
  8.5 / 9.3 mV sigma of output offset, at most 19.5 mV, benches/blocks/ctle.py) the zero codes'
  spread is mostly the slicers' and DACs' own offsets (about 31-33 mV sigma, up to 89 mV at tt),
  and the least spare beyond an outer threshold over the 30 seeds, outer_codes_spare_min, was 12 /
  6 DAC codes at tt / ss with the DAC's first step (clean-clone CI run of d146117; before the CTLE's redesign:
  -25 at tt, five seeds out of reach). With the step sized for ss it is 21 / 17 / 31 codes at tt /
  ss / ff (clean-clone CI run of a613b53, docs/failures/ctle-offset-dac-reach.md); the figures at
  every corner are in Results. The slicers' own offset (34-36 mV sigma with the DACs, up to 97 mV) is
  what limits the reach; a lower-offset slicer (its input pair and latch at lower gm/ID, or a
  preamplifier) is the next step if a larger population is to be served.
- The slicer's memory (2.9-8.1 mV before its pull-ups were buffered) is removed: over the 30 seeds the threshold
  after a 1 less that after a 0 lies within -0.375..+0.125 mV at every corner (hysteresis_min_mv
  -0.375 / -0.125 / -0.125, hysteresis_max_mv 0.125 at ss / tt / ff in the clean-clone CI run of
  2971c0b, Results), one and a half steps of the bench's 0.25 mV resolution at most (docs/failures/slicer-memory-pullups.md).
- The CTLE's boost code is the training's (section "The boost and the sampling
  point"); the training now takes 30-41 thousand word clocks (13 thousand before), well within the
  lock_time row's 100,000. The bias search centres the sample in the eye's timing window, which on an
  over-equalised code leaves the peak-distortion eye's tallest point 20-37 ps earlier and up to 30 mV
  taller (section "Host channels"); the transistor lane samples 9-18 ps early of its own eye's timing
  centre on the two host channels it runs (Results), where the model puts its instant within 7 ps;
  the model's own instant lies -1.8 to +11.3 ps from the lane's (sampling_offset_model_error_ps in
  the clean-clone CI run of 55e96db: -1.80 / -0.36 / +6.26 ps at tt / ss / ff on the bench channel,
  +10.22 at ss with every wire doubled, +3.09 on ch10db and +11.34 on ch2db; the section "How the lane
  is judged" and `signoff/pending`, model-own-timing).
- CI's cost (README, Results): 72 minutes in the clean-clone CI run of 55e96db and 80 in that of
  2bfe4a8 (the same work, the machine's CPU second 11-13 % slower), so the aim of 75 is met only on
  a fast day; bench lane, bench slicer_offset, bench model and the flow stay above their CPU aims
  (Cost of the benches).
- Under the noisy lane's supply noise c0 wandered by 5-20 ps over 8 reference periods with the
  ring before its bias rework (3.6-4.5 GHz/V at the lock point); with the reworked ring
  (at most 1.21 GHz/V, Oscillator above) the noisy lane at ff made 0 symbol errors in 130 with a
  sampling margin of 38.15 mV and held the quiet lane's lock rule over its compared window
  (noisy_locked_by_lane_rule 1; 2.44 mV rms at the lane's vdd, 38.9 mV rms of common mode at the
  transmitter), in the clean-clone CI run of 7f370b3 from 2026-12-21T21:33Z (the same figures as
  the design run build/dev/k21_lane_ff of 2026-12-21 in branch i21-ring's worktree); the noisy
  lane's fixed acquisition was kept.
- bench model's jitter-transfer peaking at ss is 0.918 dB against the limit of 1 dB in the
  clean-clone CI run of f51576d (0.461 dB in that of 0b11a81, before the CTLE's common-mode rework). Where it
  comes from, read on that run's ss blocks record with model/cdr.py jitter_transfer_by_ppm (the
  row's 16-point grid, bisection and golden section; design runs build/dev/jtran_seeds of
  2026-12-21 in the main checkout, a short script not kept): the largest peaking is at 0 ppm,
  0.918 / 0.880 / 0.938 dB at seeds 1 / 2 / 3, while at -100 and +100 ppm it is 0.33-0.47 dB; the
  same record with the front end's record of the CTLE before its common-mode rework (tests/cases/
  blocks_ss_measured.json) in its place gives 0.461 / 0.535 dB at 0 ppm, and with only that
  record's front-end noise (0.744 mV rms against 0.549) 0.913 / 0.848 dB. So the pulse of the
  reworked CTLE, not its lower noise nor the seed, raises the peaking at 0 ppm, where no frequency
  offset slews the bang-bang loop; at tt the same reading gives 0.71-0.72 dB at 0 ppm. Why that
  pulse raises the loop's gain has not been analysed further; the CDR's gains (rtl/cdr_vote.sv and
  model/cdr.py CdrGains together) are where a repair would go.
