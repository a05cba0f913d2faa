# The boost search's tie rule kept code 1 at ff, where code 2's eyes are taller

- **Seen.** The landing CI run of f47c62f failed on one row: lane_dies_sampling_margin 28.19 mV
  (at least 30) at ff. The signoff sim run build/dev/s43_lane_ff (bench lane at ff, 2026-12-25,
  the same tree) gave the same figure to the digit, on die mm07: boost code 1 (scores 0 / 16 / 18
  / 13 for codes 0..3), vote bias 11, its eyes at the sampling instants 69.3 / 72.2 / 67.7 mV
  against 97.9 / 89.7 / 89.1 mV at their best phases, the instant 12.7 ps early of the inner eye's
  timing centre (the model's own instant 12.0 ps later than the lane's). The same run's lane with
  every wire doubled also kept code 1 (scores 0 / 17 / 18 / 13) and read 28.17 mV (no row reads
  that lane's margin at ff), with best-phase eyes of 97.9 / 89.3 / 88.6 mV; die mm01 kept code 1 on
  0 / 16 / 18 / 14 (40.28 mV). The lanes that chose code 2 at ff had taller eyes: the nominal lane
  (scores 0 / 16 / 20 / 14) 114.5 / 115.9 / 113.8 mV at their best phases and a 48.76 mV margin,
  die mm10 (0 / 16 / 19 / 13) 42.81 mV.
- **Cause.** At ff codes 1 and 2 score within the tie margin (2 steps, the scan's noise: train_seq
  "After DONE"), and the rule kept the lowest code on a tie. Which code a lane trains to then
  follows the noise of one scan: with the die's own bias point (docs/failures/
  mismatch-lane-nominal-bias-point.md) the same die mm07 scored code 2 one step higher and kept it
  (design run build/dev/s43_die_fix/mm07). The score is the least vertical margin at the training's
  own sampling instant; it does not see how fast that margin falls away from the instant, and at ff
  code 1's eyes fall faster, so a lane kept at code 1 lost 12 mV to a timing error of the size the
  handover carries (sampling_offset_model_error_ps, pending row model-own-timing).
- **Fix.** The tie is now decided toward the default code, BoostCodeDefault (2), the code the
  front end is sized for (train_seq boost_pick): another code is kept only when it scores more than
  BoostWinSteps above the code kept so far (codes 0, 1, 3 taken in that order). The noise argument
  for the margin is unchanged; only the side a tie falls to moved. Four equal eyes keep code 2
  (case boost_equal_eyes); a host channel whose code wins clearly keeps it (boost_ch2db code 0).
- **Runs.** See the commit that carries the fix.
