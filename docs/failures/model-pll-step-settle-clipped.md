# model: the PLL step's settling read the record's last time

- Seen: bench model's first print of the PLL step's agreement, in the clean-clone CI run of
  55e96db from 2026-12-22T13:40Z: pll_step_settle_model_ns 14.0 ns at tt, ss and ff alike, and
  pll_step_settle_error_pct -40 / -57 / -50 % against the transistor record's 23.4 / 32.2 / 28.2 ns.
- Cause: model/loop.py pll_step_check ran the model's step on the record's own times, 15 points
  over 14 ns (benches/blocks/pll_step.py cuts its run for the CPU budget and extrapolates its
  settle_s past the end by the tail's exponential). The model had not settled within 1 ps by 14 ns,
  so step_figures returned the last time: a clipped figure, not a comparison.
- Fix: the model's settling comes from its own step run on the record's 1 ns step over 300 ns
  (STEP_SETTLE_SPAN_S; a ValueError if it has not settled by then, or if the record holds fewer
  than two points); overshoot and the rms difference stay on the record's times. In the clean-clone
  CI run of 2bfe4a8 from 2026-12-22T15:00Z: 24.0 / 33.0 / 23.0 ns against 23.4 / 32.2 / 28.2 ns,
  +2.6 / +2.3 / -18.5 %.
