# budget: the slicers' measured noise leaves no 1e-12 voltage margin

- Seen: with the slicers' own input-referred noise in the voltage budget (benches/blocks/slicer_noise.py,
  slicer.noise_vrms, added in quadrature to the front end's 0.48 mV) and the trim's residual
  derived from it (model/budget.py [T]) in place of the assumed 0.5 mV, bench model at tt
  (signoff sim run build/dev/sn_model_tt of 2026-12-22) gave ber1e12_voltage_margin_mv -1.82 mV
  (the stretch row ber_voltage_spare asks at least 10; 31.97 mV in the clean-clone CI run of
  55e96db, before the slicer's noise), ber1e12_timing_margin_ui -0.167 UI (0.0830 there) and
  jtol_500khz_uipp 0 (0.969 there): the eye no longer opens by 2 (det_v + Q sigma_v) = 87.2 mV
  anywhere (the eyes are 83.5 / 88.1 / 83.5 mV high), so there is no timing window. The
  error-free tolerance beside it, jtol_500khz_errorfree_uipp, stayed 1.057 UIpp (1.046 there).
  The rows that gate (lock_time, jtran_*, hold_through_drift, model_family_margin) stayed met.
- Cause: the slicer's noise, 4.79 mV rms at tt (the S-curve's 4.78 +- 0.81 mV over 96 decisions
  and thr_dac's 0.29 mV), 7.20 / 5.93 mV at ss / ff (design runs build/dev/sn_dev/ss, ff of
  2026-12-22), ten times the front end's: 7.03 sigma_v takes 33.9 mV of the 41.8 mV half eye at
  tt, and the trim's residual (Q x 0.54 mV, the majority of 128 decisions under that noise) 3.8 mV
  more. The input and threshold pairs (N1-N4, nmos_slvt nfin=4) have 7.7 nV/sqrt(Hz) each referred
  to the gate at the integration's largest current (that run's sn_dev; gm about 0.39 mS, the
  drain noise over the gate-referred noise in the design run build/dev/sn_proto/tt_g1), 15.4
  nV/sqrt(Hz) of the four at the input; the slicer integrates over a few ps (da at 0.40 V 2.5 ps
  after the clock's mid-level crossing, that run's sn_bias: the 32-fin tail on da / db that carry
  junction and wire load only), so the noise band reaches some 100 GHz: sigma^2 = S / (2 T) gives
  T = 5 ps for 4.8 mV (an estimate by hand from those figures).
- Fix: none in this change: the rows are stretch rows and the design is not tuned here. The
  slicer's noise falls as its integration lengthens (more capacitance on da / db, or a slower
  tail edge) or as the pairs' gm rises (wider input and threshold pairs: 4 k T gamma / gm at
  the gate), each at the cost of clock-to-q, kick-back and input capacitance on the CTLE, rows
  of their own (slicer block bench, bench lane) to run again; the trim's residual falls as
  1 / sqrt(CountWords) (rtl/offset_trim.sv: 16 words, 128 decisions a code).
- After: the rows ber_voltage_spare, ber_timing_spare and jtol_500khz are not met at tt; the
  figure's limits are in the deck's header (the latch's own noise left out: the figure is low if
  anything).
- 2026-12-23, at every corner (the clean-clone CI run of 8aadf48 from 2026-12-22T19:02Z):
  ber1e12_voltage_margin_mv -1.82 / -15.75 / -14.77 mV at tt / ss / ff (31.97 / 36.42 / 28.07 mV
  without the slicers' noise in the clean-clone CI run of 55e96db); budget_slicer_noise_mvrms 4.79 /
  7.20 / 5.93 mV rms (the S-curve's fits 4.78 +- 0.81 / 7.20 +- 1.54 / 5.92 +- 1.11 mV, the fit's
  standard error 17-21 %) against the front end's 0.48 / 0.55 / 0.45 mV; budget_trim_residual_mv
  3.82 / 5.70 / 4.67 mV (sigma_N 0.543 mV at tt; model/budget.py [T]: the successive
  approximation's majority of 8 CountWords decisions a code, CountWords read from
  rtl/offset_trim.sv). The residual is bounded at the budget's Q (7.03), where a trim is one event
  a start, not one a bit, so the bound is pessimistic for a part's residual; the slicer's memory is
  shown not to move the trim's point ([T]'s docstring). Left out of the slicers' noise: the
  latch's own noise (N5-N8), flicker, the front end's noise at the trim's null as distinct from
  the pads' (front_end.noise_vrms serves), and the plant's training noise (model/plant.py draws
  front_end.noise_vrms alone). No design change tried yet: more capacitance on da / db, wider
  pairs or a larger CountWords would move it, each a change of the slicer that every bench reads.
