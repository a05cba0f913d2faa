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
  front end is sized for: the search measures it first, and a later code (0, 1, 3 in that order)
  replaces the code kept so far only when it scores more than BoostWinSteps above it. The noise argument
  for the margin is unchanged; only the side a tie falls to moved. Four equal eyes keep code 2
  (case boost_equal_eyes); a host channel whose code wins clearly keeps it (boost_ch2db code 0).
- **A first form failed the flow.** The rule's first form kept the search's order (0, 1, 2, 3)
  and chose over the four scores after the last scan: a chain of three comparisons behind
  margin_scan's score into bst_o. The clean-clone CI run of 74ec6c4 (2026-12-25T04:23Z) met every
  other row, the dies at ff among them (49.76 / 43.99 / 43.53 mV for mm01 / mm07 / mm10, all at
  code 2), and failed flow_setup_slack: -0.616 ns at the slow corner, the paths u_train.sidx_q to
  u_train.bst_o (the flow's 12,704-cell synthesis against 12,553). Measuring the default code
  first keeps one comparison a code, the structure the flow met before.
- **Runs.** Design runs build/dev/s43_die_fix/mm07 (the die's own bias point, code 2 by the old
  rule's noise: 43.99 mV) and build/dev/s43_die_fix/mm01 (code 1: 36.16 mV); the clean-clone CI
  run of 74ec6c4 (the first form) and that of 9ea362b (the sequential form, 2026-12-25T07:08Z,
  SIGNOFF PASS): dies mm01 / mm07 / mm10 at ff 46.02 / 43.78 / 43.56 mV, all at code 2; the
  nominal lanes 56.79 / 58.39 / 49.71 mV at tt / ss / ff; the flow's setup slack +0.0568 ns.
