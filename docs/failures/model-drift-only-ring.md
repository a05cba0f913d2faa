# model: the drift row moved only the ring, along the diagonal where supply and temperature cancel

**Seen.** Bench model's drift case (hold_through_drift: drift_errors) trained the logic at
0.665 V and 0 C, then ramped the supply to 0.735 V while the junction warmed to 105 C over
50,000 word clocks, and back in a second run trained at 0.735 V and 105 C. In the plant
(model/plant.py, set_conditions) only the ring moved, by its two linear terms (df_dvdd, measured at
vdd +-5 %, and df_dtemp, at 0 and 105 C); the pulse, the CTLE's gain, the slicers' threshold law,
the offsets, Icp, the rotator and the loop filter stayed at the corner's values. On that
diagonal the two terms cancel in the ring: at tt vctl moved 0.3801 -> 0.4101 V over the first
ramp and 0.3546 -> 0.3318 V over the second, 0 errors in 2 x 1,600,000 bits (signoff sim run
build/dev/d21_base_tt of 2026-12-21 at a2cd2dc, load average 11 as it ended). The same blocks at
the box's corners (below) put the ring's lock vctl at 0.3786 / 0.3318 / 0.4093 / 0.4739 V at
0.665 V 0 C / 0.735 V 0 C / 0.735 V 105 C / 0.665 V 105 C against 0.3738 V at tt's own point: the
two corners off the diagonal were never visited. And thr_dac's step follows vdd (1.997 / 2.207 mV
a code at 0.665 / 0.735 V, circuits/thr_dac.sp's header), so the outer thresholds, 140-176 mV
out, move 7-9 mV over the box while the eye moves too: drift_errors = 0 showed that the CDR and
the PLL follow the ring, not that the receiver holds its eye.

**Cause.** The plant had no record of the blocks at other supplies and temperatures than the
corner's own point, so it could move only what had a coefficient (the ring), and the case's one
ramp moved both quantities together.

**Fix.** Bench model measures a drift record
(benches/blocks/drift.py) at each corner of the box that is not the corner's own point (three at
ss and ff, four at tt), on the same process corner, passives and netlist: the front end's pulse,
offset and common mode (a PRBS7 run of 128 symbols fitted on the record's time grid), the
slicer's threshold law with its thr_dac at that supply, temperature and common mode (thr_dac's
supply law carried into the model as measured: datasheet, The model, "Thresholds over supply and
temperature"), the pump's tail current (Icp scales with it) at the corner's lock vctl, and the
ring at the lock band and vctl. The plant moves the pulse, the threshold law, Icp and the ring
linearly between the record's point and the corners (model/plant.py [B]). The case is now a tour:
trained at the corner's own point, held 1,000 word clocks, then (tt) to the nearest corner and
round the box's four edges back to it, one quantity a leg, 25,000 word clocks an edge; the plant
keeps the least noiseless sampling margin, printed as drift_margin_min_mv beside drift_errors
(and drift_margin_trained_mv, over the hold).

**Figure after.** Bench model under signoff at 620ceb1 (runs build/dev/d21_tt2, d21_ss2, d21_ff
of 2026-12-21, load average 20.0 / 27.0 / 21.5 as they ended): drift_errors 0 / 0 / 0 at tt / ss /
ff over 3,632,000 / 3,232,000 / 3,232,000 bits; the least sampling margin on the tour,
drift_margin_min_mv, 27.65 / 33.67 / 24.31 mV against 42.15 / 47.50 / 35.86 mV at the trained
point (drift_margin_trained_mv): tt's least on its 105 C edge, ss's and ff's on the 0 C edge from
0.665 V. The ring's lock vctl over the box: 0.3318-0.4739 V at tt, 0.2406-0.3630 V at ss,
0.3396-0.4655 V at ff (the lock band at the record's point; datasheet, The model, "The drift
tour", for every corner's pulse, threshold step, ring drift and Icp). lock_word_clocks 13406 /
12883 / 11492, jtran 7.17 / 7.63 / 7.24 MHz with 0.46 dB of peaking: the rows met as before.
model_cpu_s 731.9 / 525.1 / 672.2 (the drift record 140 / 88 / 108 CPU s of ngspice), against
571.8 at tt before the change (build/dev/d21_base_tt, load 11.0).
