# ctle: the common mode had the signal's gain, the bst pins fed the sources, the pair left saturation hot and fast

The CTLE of `circuits/ctle.sp` at a2cd2dc under common mode, supply
and the whole box (0.665-0.735 V, 0-105 C). Every figure is from `benches/blocks/ctle.py`, which
now prints them (common mode, supply, bst pins, box: its docstring), at the default boost code 2;
run folders of 2026-12-21 in the worktree of branch i21-ctle.

**Seen** (the bench on the circuit of a2cd2dc, `--ctle` of a2cd2dc's file, build/dev/c21_before_tt,
\_ss, \_ff; tt / ss / ff):
- common-mode gain from the pads to the outputs `cm_gain_dc_db` -2.24 / -2.73 / -2.00,
  `cm_gain_4ghz_db` +4.80 / +3.62 / +5.51, the largest up to 8 GHz +5.04 / +3.73 / +5.86; the
  differential gain at 4 GHz (`gain_4ghz_db`) +4.69 / +3.48 / +5.44, so `cm_rejection_4ghz_db`
  -0.10 / -0.14 / -0.07: no rejection at all.
- supply to the output common mode `psr_cm_max_db` +6.76 / +5.90 / +7.39 (+6.53 / +5.81 / +7.06
  at 4 GHz); with 10 mV on one pair device, supply and common mode to the output differential
  `psr_dm_mm_max_db` -30.7 / -31.8 / -30.6, `cm_to_dm_mm_max_db` -29.6 / -30.5 / -29.8.
- the bst pins: bst1 (at 1 at code 2) to the source nodes' common mode -5.4 / -4.9 / -5.6 dB at
  4 GHz, to the output common mode +3.9 / +2.7 / +4.7 dB at 4 GHz (`bst1_to_src_4ghz_db`,
  `bst1_to_out_cm_4ghz_db`): what drives a pin reaches the outputs amplified.
- over the box (`sat_margin_min_mv_box_<vdd mV>_<temp C>`): the least margin at 0.735 V, 105 C at
  every corner, +9.5 / +26.4 / -1.3 mV (`box_sat_margin_min_mv`): at ff there the pair leaves
  saturation (1.47 mA, `box_ctle_supply_ma_max`).

**Cause.**
- Both modes had the same degeneration: each source's own resistor tail RT in parallel with its
  varactors, whose other side (the bst pins, tied to a rail) is an AC ground for both modes. So
  the common mode got the whole boost (about 7 dB at 4 GHz at code 2) and its 4 GHz gain was the
  differential one.
- The varactors' channels were the bst pins, so a pin drove the source nodes through 335-500 fF
  a side, and the output varactors hung on the pins as well.
- The output common mode is vdd less the loads' drop: it follows the supply, and the tails'
  current follows (0.67 vdd - VGS) / RT, which raised it further (+6.8 dB at tt).
- With resistor tails the pair's vds is vdd - (1 + RL / RT) VS: a VGS that falls by dV (hot,
  fast) takes about 2 dV off it, and 200 fins ran at the lowest VGS of the three sizes tried.

**Attempts** (quick decks of the same bench's functions, build/dev/p21/*, 2026-12-21; figures at
tt unless named; "rejection" is `cm_rejection_4ghz_db`):
1. The varactors' channels on nodes of their own (b0s / b1s, fed from the pins through 50 kohm,
   output varactors through 20 kohm with 1 pF), their bodies at vdd: the bst pins reach the
   sources at -68 dB, but rejection only 5.42 / 4.46 / 6.28 dB at tt / ss / ff
   (build/dev/p21/a2f_<corner>): a depleted varactor's capacitance (its bit at 0) ends on its
   body, vdd, an AC ground for the common mode.
2. A shared tail: the two RT to one node and an nmos_lvt tail of 400 / 1000 fins at nbias below
   it: rejection 5.60 / 5.50 dB and the pair 79 / 101 mV out of saturation (`sat_margin_min_mv`,
   build/dev/p21/t400_tt, t1000_tt): at 0.7 V there is no headroom for a tail transistor beside
   the degeneration drop (VS 0.17 V) and the output common mode (0.52 V) the slicers need.
3. NMOS varactors the other way round (gate on b0s / b1s, channel on the source): rejection 4.85
   dB (build/dev/p21/f1_tt): their channels and junctions load the sources to vss.
4. Attempt 1 with the bodies on the channel node (the varactors float for the common mode in both
   states; an estimated n-well of 10 / 20 fF to vss) and the pair at 180 fins: rejection 8.27 /
   7.53 / 8.76 dB (build/dev/p21/c2_tt, c2_ss, v350_180_ff): the passive limit. The common mode
   now sees RT alone, so its gain is the differential DC gain, and the differential boost (7 dB at
   4 GHz) is all the rejection a passive, symmetric stage can give.
5. A resistive feedforward, each pad through 1.2 kohm + 2 pF to the output that follows it: the
   common mode at the pads moves against the outputs' common mode, the differential nearly with
   them, so the injected current cancels common mode and leaves the signal almost alone:
   rejection 14.0 / 13.6 / 14.4 dB (build/dev/p21/k12_<corner>), but the pads then reach the
   outputs with cal high: `calp_pp_mv` 108 (23 % of the eye, build/dev/p21/k12_full_tt), the cal
   no longer nulls the input.

**Fix** (`circuits/ctle.sp`, its header gives every size): attempt 4, with the feedforward of
attempt 5 taken from the pair's gates, behind the cal gates (RFP / RFN 1.1 kohm, CFP / CFN 2 pF to
outp / outn; no DC flows in them). With cal high the gates are open and gp = gn, so nothing
differential reaches the outputs. The cal gates grew from 40 to 160 fins a device, so that their
resistance in series with the feedforward stays small (with 40 fins the feedforward from the gates
gave 16.3 dB, but the codes' table came back less closely: the search's error 1.11 against 0.48
with 160 fins, build/dev/p21/opt2_q40.log). The boost varactors were resized by a coordinate
search on the four codes' peaks and peaking against a2cd2dc's (build/dev/p21/opt2_q160.log): NCA*
2660, NCB* 5820, NOF* 280, NOA* 510, NOB* 1000 fins. The pair is 180 fins (attempt 4). No
transistor line was added, so bench slicer_offset's draws are unchanged; the DC circuit differs
from a2cd2dc's only in the pair's fins and the cal gates' fins (no DC current in those).

**After** (build/dev/c21_ctle_tt, \_ss, \_ff; tt / ss / ff):
- `cm_rejection_4ghz_db` 15.18 / 14.89 / 15.46 (`cm_gain_4ghz_db` -10.63 / -11.53 / -10.16,
  `gain_4ghz_db` +4.55 / +3.35 / +5.30); `cm_gain_dc_db` -2.36 / -2.87 / -2.11: below the
  feedforward's corner (1 / (2 pi 1.1k 2p), about 70 MHz) the common mode keeps the DC gain, so
  `cm_gain_max_db` is that DC figure; at 1 GHz -9.7 / -10.7 / -9.2 dB.
- `psr_cm_max_db` -0.14 / -0.15 / -0.15 (the output common mode follows vdd 1:1 at DC, -3.7 dB at
  4 GHz); `psr_dm_mm_max_db` -59.8 / -58.2 / -59.3; `cm_to_dm_mm_max_db` -42.0 / -41.8 / -43.5.
- bst pins to the source nodes at most -60.6 / -59.6 / -61.1 dB, to the output common mode at most
  -51.2 / -52.0 / -50.6 dB up to 8 GHz.
- `box_sat_margin_min_mv` +16.8 / +34.0 / +5.8 (each at 0.735 V, 105 C); `ctle_supply_ma` 0.99 /
  0.80 / 1.30, at most 1.18 / 0.98 / 1.43 over the box.
- kept: `dc_gain_db` -2.38 / -2.89 / -2.12 (-2.32 / -2.83 / -2.06 before); `out_cm_v` 0.527 /
  0.504 / 0.541 (0.523 / 0.499 / 0.537); `mm_cal_offset_ratio` 1.000; `calp_pp_mv` 0.002 / 0.16 /
  0.0001; `ctle_mm_offset_sigma_mv` 8.90 / 8.39 / 9.16, `ctle_mm_offset_max_mv` 18.73 / 17.66 /
  19.29 (9.02 / 8.52 / 9.27 and 18.98 / 17.94 / 19.52 before).
- the codes' peak (GHz) / peaking at 4 GHz (dB), tt | ss | ff, before in brackets: code 0 4.72 /
  1.76 (4.83 / 1.30) | 4.40 / 2.11 (4.50 / 1.64) | 4.50 / 1.20 (4.61 / 0.70); code 1 5.17 / 4.67
  (5.17 / 4.66) | 4.61 / 4.43 (4.72 / 4.38) | 5.42 / 4.72 (5.42 / 4.74); code 2 5.05 / 6.93 (5.05
  / 7.01) | 4.61 / 6.24 (4.61 / 6.31) | 5.29 / 7.42 (5.42 / 7.50); code 3 5.17 / 8.34 (5.17 /
  8.69) | 4.72 / 7.40 (4.72 / 7.71) | 5.67 / 9.05 (5.54 / 9.43). Codes 1 and 2 are kept; the
  feedforward narrows the range: code 0 about 0.5 dB more peaking, code 3 0.3-0.4 dB less.
- front end (256 PRBS7 symbols, the bench channel): `eye_height_min_mv` 118.7 / 118.3 / 114.1
  (108.5 / 108.2 / 103.1), `eye_width_min_ui` 0.640 / 0.616 / 0.656 (0.640 / 0.624 / 0.648),
  `post1_mv` -15.1 / -6.7 / -20.0 (-20.6 / -12.8 / -24.9), `tran_sat_margin_min_mv` +46.4 / +16.5
  / +56.7 (+44.4 / +14.4 / +54.2), `compression_300mv_pct` 2.0 / 2.8 / 1.8.
- the block check's front-end runs now start from the operating point (the pads and bias held by
  .ic and released at t = 0) instead of uic: from uic the boost filters' nodes took tens of ns to
  reach their level (eye_height_min_mv 71.1 at tt in a first run). The circuit of a2cd2dc gives the
  same eyes either way (108.5 / 108.2 / 103.1).

**What the figures predict for the noisy lane** (white noise over 10 MHz-8 GHz, the block
check's `tx_cm_white_*` and `vdd_white_*` readings): 30 mV rms of common mode at the transmitter
(its matched-load level) gives 7.9 / 6.8 / 8.7 mV rms at tt / ss / ff of output common mode (25.9
/ 23.0 / 28.3 before) and, with 10 mV on one pair device, 0.10 / 0.11 mV rms differential; 2 mV
rms on vdd gives 1.30 / 1.29 mV rms of output common mode (3.8 / 3.5 before; the same reading of
build/dev/c21_before_<corner>) and 0.002 mV rms differential. An outer threshold about 70 codes
out moves about 0.5 mV per mV of output common mode (the slicer's threshold step at 0.40 / 0.60 V
of input common mode), so about 4 mV rms from the transmitter's common mode and 0.7 mV rms from
the supply. Below about 70 MHz the common mode is not rejected, and rx_term's common mode is
terminated only through its 2 pF: the pads see twice the transmitter's matched-load common mode at
low frequency (`tx_cm_to_pad_cm_dc_db` +6.0), so common-mode noise below 100 MHz reaches the
outputs at +3.1 to +3.7 dB (`tx_cm_to_out_cm_dc_db`).

**Lane runs** (signoff sim, bench lane at code 2, at a9f160d's netlist, run folder
build/dev/c21_lane_ss, 2026-12-21 14:05-15:32Z on 3 CPUs beside a machine load of 8-24): every row
met at ss: 0 symbol errors of 130, eye_height_slow 110.2 mV (at least 40), eye_width_slow 0.528
UI (at least 0.3), sampling_margin_mv 53.7, model agreement 5.9 % (eye) and 5.7 % (margin),
0.0691 pJ/bit (front end 0.0342), eye with every wire doubled 105.2 mV. The three dies: 0 symbol
errors each, eye_height_min_mv 107.8 / 118.3 / 110.9, sampling_margin_mv 53.4 / 57.0 / 54.5,
0 trim fail bits, 0 zero-code disagreements, outer_codes_spare_min 8 / 53 / 12 for mm15 / mm24 /
mm01 (10 / 52 / 15 in the CI run of 0b11a81, whose dies had margins of 48.4 / 50.9 / 44.3 mV):
the larger front-end eye puts the outer thresholds a few codes further out. Bench lane at tt and
ff and bench slicer_offset at ss were not run (the runs at tt and ff were started at 14:41Z and
stopped unfinished at 15:01Z to leave the CPU to ss).

**In the lanes** (recorded 2026-12-23). The CTLE's common-mode gain is 15.2 / 14.9 / 15.5 dB below
its differential gain at 4 GHz at tt / ss / ff (block check, design runs build/dev/c21_ctle_* of
2026-12-21 in branch i21-ctle's worktree). In the clean-clone CI run of 7f370b3 from
2026-12-21T21:33Z the pair stays saturated in every quiet lane's PRBS transient (bench lane's
ctle_sat_margin_min_mv, benches/lane_deck.py lane_ctle_sat with the block check's readers): +45.5
/ +16.2 / +55.5 mV at tt / ss / ff, +16.0 at ss with every wire doubled, dies mm07 / mm01 / mm10 at
ff +34.2 / +44.9 / +42.4 mV. Open: in the noisy lane at ff the pair leaves saturation,
noisy_ctle_sat_margin_min_mv -15.2 mV at N2 (N1 -1.1 mV) under the transmitter's 38.9 mV rms of
common-mode noise, though it carried 0 errors with a sampling margin of 38.1 mV (that run). Bench
lane runs at its corner's own supply and temperature, so the box's corners are the block check's
DC sweep alone (+5.8 mV at ff, 0.735 V, 105 C). The boost codes 0 and 3 moved by about +0.5 / -0.3
dB of peaking with the common-mode feedforward (codes 1 and 2 within 0.1 dB); the common mode below
about 100 MHz reaches the outputs at +3.1 to +3.7 dB, not measured in a lane.
