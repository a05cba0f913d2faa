# ctle: its offset under mismatch ate the outer thresholds' reach

The CTLE of repair 3 (`circuits/ctle.sp` at a0e439e) checked against the
specification's mismatch (delvtrand 10 mV sigma on every device). Every figure names its run.

**Seen** (the design review of commit 8b4f863, figures of bench slicer_offset at tt / ss / ff):
- The CTLE's output offset over the 30 seeds: 55-69 mV sigma, at most 145 / 109 / 162 mV
  (`ctle_offset_max_mv`). The slicers' trimmed zero codes spread over 36-195.
- The outer thresholds sit 65-81 DAC codes (about 2 mV a code) from each slicer's trimmed zero
  code, so for the worst seeds they would need codes from about -29 to 283, outside the DAC's
  0-255: about 8 % of dies with no outer-eye margin (the review's estimate).
- The same CTLE drew 2.44 mA at tt (70 % of the lane) and left saturation by 35.5 mV at ss in the
  PRBS run (`tran_sat_margin_min_mv`); its peak followed the passives' spread (4.5 / 5.7 / 7.6 GHz
  at ss / tt / ff). Its block figures at tt before this work: build/dev/before_tt of 2026-12-20
  (`benches/blocks/ctle.py`, dc_gain_db -2.18, peak_freq_ghz 5.67, ctle_supply_ma 2.44,
  tran_sat_margin_min_mv -0.41).

**Cause.** Every device that carries DC current in the signal path moves outp - outn:
- the split tails N3/N4 ran at gm/ID about 20 (480 fins at 2.5 uA a fin) with RS between the
  sources: a tail's current error reaches the output almost fully (the tail-to-pair ratio is about
  (gm/ID)_tail x I x RS / 2); 10 mV on one tail gave 39 mV at the output;
- the 800-fin PMOS bleeds in weak inversion under the common-mode loop: 10 mV on one bleed gave
  23 mV;
- the four-device 60:1 bias chain and the loop's amplifier added their own errors.
Against them the input pair alone (14.1 mV sigma of delta-VTH times the DC gain) is small.

**Fix** (`circuits/ctle.sp`, its header gives every size and the analysis). One source-degenerated
stage in which only the input pair carries DC current: an nmos_lvt pair (200 fins a side) on
resistor tails (338 ohm a side to vss) with resistor loads (350 ohm) that set the output common
mode; no bleed, no common-mode loop, no bias chain (`nbias` unused). The degeneration capacitance
and the output pole are MOS varactors (no DC current, so their mismatch adds no offset) switched
by the new boost code `bst0 bst1`; the code changes only capacitance, so the DC gain and the offset
are the same at every code. The `cal` switches are in series with the gates and drive only their
capacitance (no DC current), with a shunt across the gates in cal mode.

**After** (`benches/blocks/ctle.py` at tt / ss / ff, run folders build/dev/ctle_v5b_{tt,ss,ff} of
2026-12-20; its Monte-Carlo draws each seed's CTLE as bench slicer_offset does,
`slicer_offset.mismatch_cells`):
- `ctle_mm_offset_sigma_mv` 9.0 / 8.5 / 9.3, `ctle_mm_offset_max_mv` 19.0 / 17.9 / 19.5 (the
  first cut's 55-69 mV sigma, up to 162 mV); `mm_cal_offset_ratio` 1.000 at every corner.
- `ctle_supply_ma` 1.01 / 0.83 / 1.33 (was 2.44 at tt).
- `tran_sat_margin_min_mv` +44.4 / +14.4 / +54.2; `out_cm_v` 0.523 / 0.499 / 0.537.
- peaks of the four boost codes 4.50-5.54 GHz at every corner (tables in the header).
- front-end eyes (256 PRBS7 symbols) `eye_height_min_mv` 108.5 / 108.2 / 103.1, `eye_width_min_ui`
  0.640 / 0.624 / 0.648 (repair 3: 107.0 / 98.7 / 85.0 and 0.680 / 0.608 / 0.704).
- the whole lane at code 2 (bench lane, signoff sim with --at cwire=1.5e-16, build/dev/lane5_tt
  and lane5_ss of 2026-12-20): 0 symbol errors at tt and ss, `eye_height_min_mv` 90.9 / 104.8
  (the review's ss figure before: 77.5), `eye_width_min_ui` 0.504 / 0.464, `energy_pj_per_bit`
  0.0919 / 0.0708 (0.1547 / 0.1324 before), the model's errors 3.3 / 3.0 % (eye height) and
  1.4 / 3.0 % (sampling margin). Bench model at tt (build/dev/model5_tt): the trained outer
  thresholds sit at codes 46-51 and 198-210, 77-82 codes from the middle slicers' 127-128.
- open: the whole lane at ff (build/dev/lane5_ff, same settings) decided all 130 symbols
  correctly (0 errors when its data.dat is read again with `lane.Lane.decisions`), eye 77.8 mV,
  0.496 UI, 0.1235 pJ/bit, but bench lane's lock rule read c0 drifting -3.33 ps against the
  reference over the compared window (`LOCK_DRIFT_PS` 3.0; vctl trend -0.60 mV there, +0.30 mV
  at the end of acquire_2) and so counted every symbol as an error (symbol_errors 130). The CTLE
  reaches the clocking only through the training (band 20, phase 0 from the model built on the
  new front end) and the nbias net (two 4-fin gates fewer on it). Beside it, the same bench at
  ff with the repair-3 CTLE (a copy of a0e439e, signoff sim with the same settings, run folder
  /tmp/ctle_old/build/lane_ff_old, not kept) trained band 20, phase code 2 (this CTLE: band
  20, code 0) and passed with 0 symbol errors, but its c0 drift over the same window was
  -2.31 ps with the same vctl trend (-0.60 mV): the PLL is still settling in the data window at
  ff with either CTLE, and the rule had 0.7 ps to spare before. So the miss is the lock rule's
  thin margin at ff moved by the other training outcome, not the CTLE's signal; not fixed here
  (the data run's start state after acquire_2, or a longer acquire, is the lever: bench lane).
- `outer_codes_spare_min` (bench slicer_offset) is a new figure and was not run
  here. A rough reading, not a measurement: with the CTLE's offset at most about 20 mV (about
  10 codes) the CTLE alone leaves some 35 codes of spare beyond the outer thresholds; the
  slicers' own untrimmed offsets come on top.

**Attempts on the way** (each a full `benches/blocks/ctle.py` run unless named a prototype; the
prototype AC decks are build/dev/proto/*, 0.32 fF a slicer):
1. nmos_slvt pair, 400 fins at 1.25 uA a fin, RT 518 ohm, RL 400 ohm, varactors as now
   (build/dev/v1_{tt,ss,ff}): offset 7.3-7.7 mV sigma, 1.01 mA, peaks 4.25-5.35 GHz, but the pair
   left saturation in the PRBS run by 38 / 66 / 27 mV (`tran_sat_margin_min_mv`) and -28 / -51 /
   -26 mV at DC: the slvt pair's small VGS (0.21 V) put its sources at 0.26 V, and with the
   per-side output swing and the sources following the gates there was no vds left. Front-end
   eyes 74 / 70 / 69 mV (DC gain -3.9 dB).
2. nmos_lvt pair (VGS 0.30 V, sources at 0.17 V), 200 fins, RT 338 ohm, RL 400 / 370 ohm
   (build/dev/v2a_{tt,ss}, v2b_ss): eyes 108-111 mV, but still 21 / 3 mV short of saturation at ss,
   and with the block bench's old slicer load (1.5 fF a slicer, 8 times the slicer's measured
   0.15-0.21 fF: `slicer_input_capacitance`, build/dev/cin_*) the peaks fell to 3.2-3.8 GHz. The
   bench now loads 0.32 fF a slicer, as the lane's training deck.
3. RL 350 ohm (build/dev/v3a_ss, v3b_ss, v3c_ss, v3b at tt and ff as build/dev/ctle_v3b_*):
   saturated at ss (+10 to +12 mV), but the ff peaks of codes 0 and 3 were 6.36 and 6.01 GHz
   (on the 40-a-decade grid). More output varactor (200 fixed, 450 / 900 switched fins; prototype
   scan of build/dev/proto) moved every peak into 4.50-5.42 GHz (build/dev/ctle_v4_*): the first
   working cut (commit baa4cb4). The whole lane carried PRBS with 0 symbol errors at tt and ss
   (build/dev/lane_tt, lane_ss: eye_height_min_mv 66.9 / 88.9, eye_width_min_ui 0.496 / 0.440,
   energy_pj_per_bit 0.0923 / 0.0709), but code 2 over-equalised the bench channel (post1_mv
   -32.0 at tt, main_over_isi 4.18 against repair 3's 5.08), so the tt eye at the CDR's phase
   (66.9 mV) lay far below its best phase (99-105 mV).
4. Less degeneration varactor (2500 / 5000 fins) and 300 fixed output-varactor fins
   (build/dev/ctle_v5b_*, the design above): post1_mv -20.6 at tt, main_over_isi 5.19; every
   code's peak in 4.50-5.54 GHz.

**The outer thresholds' reach after the redesign** (bench slicer_offset's outer_codes_spare_min,
the clean-clone CI run of 11c9d46 from 2026-12-20T17:55Z): 12 codes at tt (none of the 120
seed-slicer pairs under 8; -25 with the old CTLE, signoff sim run build/dev/so_tt of 2026-12-20 at
b49498e), 6 at ss (2 pairs under 8, both of seed 1); the same in the run of d146117 from 19:07Z; ff not measured yet (bench slicer_offset stopped on an operating point at ff in both runs).
ctle_offset_max_mv there 19.0 / 17.9 mV at tt / ss. The spread left is the slicers' and DACs' own
offset: slicer_dac_offset_sigma_mv 33.1 / 32.9, _max_mv 88.9 / 87.4 (seed 1's slicer at about -87
mV). At ss two things add up: the DAC's step at the slicer input is 1.81 mV (1.94 at tt), so the
same offset takes more codes, and the centring puts the outer thresholds 77 codes from the zero
code (73-75 at tt), since the CTLE's gain is highest there (front-end eye 108 mV). This is the
first attempt at the 8-code aim (the CTLE); the aim is open in `signoff/pending`
(target-outer_codes_spare_min). Next attempts, in order: the slicer's own offset (its input and
threshold pairs at lower gm/ID, or a preamplifier in front of the latch), and the CTLE's gain at
ss matched to the DAC's reach (the lane's least eye at ss is 106 mV against the 40 mV row).

**Attempt 2: the DAC's step sized for its reach at ss** (circuits/thr_dac.sp, R_pU/R_nU 41k -> 42.5k,
R_pD/R_nD 210k -> 360k). Analysis: in mV the two corners needed the same reach (outer threshold
143 / 139 mV from the zero code, slicers' and DACs' own offset up to 88.9 / 87.4 mV at tt / ss),
but the DAC's step follows vdd (0.665 V at ss) and its common mode (0.476 V at ss) sat 23 mV under
the redesigned CTLE's output (0.499 V), where the slicer's threshold gain is below 1: 1.81 mV a code at
the slicer input at ss against 1.94 at tt, so ss ran out of codes first. The attenuator now gives
a = 0.3843 (2.10 mV a code at tt at the DAC's output, 1.99 at ss) and a common mode of 0.743 vdd
(0.520 V at tt, 0.494 at ss), the CTLE's; the step at the slicer input stays "about 2 mV"
(2.00 / 2.30 mV at ss / ff in bench slicer_offset's dac_step_mv). The ladder is unchanged, so
its linearity and monotonicity under mismatch are the same (benches/blocks/dac.py design runs
build/dev/dac_mm_{tt,ss,ff} of 2026-12-20: 0 non-monotonic steps over 30 seeds, least step
0.85-1.00 LSB).

**After attempt 2** (bench slicer_offset, signoff sim runs of 2026-12-20 on this DAC, 30 seeds):
ss (build/dev/so_ss in the DAC's worktree): outer_codes_spare_min 17 (low 17, high 22), no
seed-slicer pair under 8, outer distances 69-70 codes, dac_step_mv 2.005, slicer_dac_offset_max_mv
92.4 (sigma 34.4; 87.4 and 32.9 with the old DAC at its lower common mode; the rise is not traced), after_trim_max_mv 2.16; ff (build/dev/so_ff in the worktree of the ff
operating-point fix, the same DAC; the folder was not kept): outer_codes_spare_min 31 (low 31, high 35), distances 59-61,
dac_step_mv 2.297, slicer_dac_offset_max_mv 96.7, after_trim_max_mv 2.59. The clean-clone CI run of
a613b53 from 2026-12-20T22:27Z gave the same figures at ss and ff and 21 codes at tt: the aim of 8
is met at every corner. The slicers' own offset (34-36 mV sigma with the
DACs) is what a further margin would come from (a lower-offset slicer), not needed for the aim.
