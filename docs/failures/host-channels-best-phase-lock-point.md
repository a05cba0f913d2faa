# Host channels: the best-phase offsets read at the trained code's own lock point

**Seen** (a design review of commit 806bed2, read line by line). Bench model prints, for each host
channel's training, the model's sampling instant against its eye's timing centre and its tallest
point (<channel>_sampling_offset_from_best_ps, _from_tallest_ps; benches/host_channels.py
best_phase_offsets_ps). The instant was formed as lock_time_s of the trained code's pulse plus the
plant's state sampling_phase_s. The plant measures sampling_phase_s from its own lock point,
Plant.t_lock_s, which is the record's top-level pulse's (code 2) whatever code it plays
(model/plant.py, Boost). At any code but 2 the instant was off by that code's lock point less code
2's: on the tt records tests/cases/blocks_tt_boosts_*.json +4.72 ps at code 0 on ch2db, +3.52 /
+4.14 ps at code 1 on the bench channel and ch10db, -3.60 ps at code 3 on ch10db. Bench lane's own
model instant (benches/lane_deck.py lane_steps, model_sampling_offset_ps) already took the top-level
pulse's lock point.

**Cause.** The plant's convention (one lock point for every code) was not carried into the figure
when the boost codes came in.

**Fix.** The instant is lock_time_s of the record's top-level pulse (the plant's t_lock_s) plus
sampling_phase_s; the offsets and the peak-distortion heights are then taken against the trained
code's own eye. tests/test_side_lanes.py test_best_phase_offsets_take_the_plants_own_lock_point
(failed on the old form at codes 0, 1 and 3).

**Figure after**, recomputed on the files of the clean-clone CI run of 093711e from
2026-12-22T20:44Z (each channel's blocks and its training's plant state,
build/dev/d_exp/best_phase_recompute.py; its old form gives that run's printed figures within
0.001 ps). From the timing centre, old -> new, tt / ss / ff:

| channel | code tt / ss / ff | from the timing centre | from the tallest point |
|---|---|---|---|
| ch2db | 0 / 0 / 0 | +4.76 / +2.58 / +5.94 -> +0.06 / -1.50 / +0.16 ps | +21.09 / +22.09 / -8.48 -> +16.39 / +18.01 / -14.25 ps |
| ch4db | 1 / 1 / 1 | +1.98 / +6.85 / +6.37 -> -0.21 / +4.86 / +3.82 ps | +29.59 / +30.05 / +36.57 -> +27.40 / +28.06 / +34.02 ps |
| ch6db | 1 / 1 / 1 | +2.16 / +3.07 / +1.48 -> -0.68 / +0.59 / -1.86 ps | +10.96 / +3.98 / +13.85 -> +8.12 / +1.51 / +10.51 ps |
| bench | 2 / 2 / 2 | -4.21 / +2.26 / +1.94 ps (unchanged) | +7.59 / +4.70 / +19.90 ps (unchanged) |
| ch10db | 3 / 3 / 2 | -5.57 / +1.68 / +2.61 -> -1.97 / +4.88 / +2.61 ps | +2.23 / -2.37 / +5.54 -> +5.83 / +0.83 / +5.54 ps |

The sample now sits within 4.9 ps of the eye's timing centre on every channel and corner (7 ps
before); the skew of the over-equalised eye is as it was, its tallest point 27-34 ps before the
sample on ch4db at code 1 and 19.9 ps on the bench channel at ff. The peak-distortion height at the
sample moved by at most 4.0 mV (ch10db at tt, 91.2 -> 87.2 mV).
