# budget: the measured ring jitter leaves the 1e-12 timing margin below 0.1 UI

- Seen: with the budget built from what bench model measures (model/budget.py: the ring's random
  jitter from benches/blocks/ring_jitter.py, the transistor PLL's vctl ripple, the noisy lane's
  stated supply noise through the package network, the CTLE's nonlinearity as a bounded term, the
  pulse to 40 UI, and the timing span where the eye opens by 2 (det_v + Q sigma_v)), the stretch
  rows ber_timing_spare (model.ber1e12_timing_margin_ui, at least 0.1 UI) and jtol_500khz
  (model.jtol_500khz_uipp, at least 1 UIpp, now the tolerance at the budget's 1e-12) are not met.
  Three recorded attempts, the design unchanged in each (figures at tt / ss / ff where run):
  1. The budget on its assumptions (0.5 ps rms of ring jitter, 2 mV rms of white supply noise,
     9 mVpp of vctl ripple, the fit's rms residual as Gaussian, the span at 2 det_v): 0.1372 /
     0.1153 / 0.1427 UI, jtol_500khz_uipp 1.073 / 1.062 / 1.065 UIpp error-free over 64,000
     symbols (clean-clone CI run of 2971c0b, 2026-12-22T02:15Z; README, Results).
  2. The measured budget on the tt blocks of the design run build/dev/b_model_tt0 of 2026-12-22
     (its waveforms refitted for the tail, the residual and the ripple, the ring's jitter from
     the design run build/dev/rj_tt3: 0.406 ps rms a period at band 9, vctl 0.3398 V): 0.078 UI;
     with an earlier sizing (the referred noise split over the four taps, band 13, design run
     build/dev/rj_tt2) 0.087 UI, jtol at 1e-12 0.974 UIpp, error-free 1.065 UIpp.
  3. The signoff sim runs build/dev/b_model_tt, b_model_ss, b_model_ff of 2026-12-22 (bench
     model at commit b484284, loads 5-20): ber1e12_timing_margin_ui 0.0830 / 0.0309 / 0.0954 UI,
     jtol_500khz_uipp (at 1e-12) 0.969 / 0.886 / 0.971 UIpp, the error-free check beside it
     1.046 / 1.059 / 1.070 UIpp, ber1e12_voltage_margin_mv 31.97 / 36.42 / 28.07 mV at tt / ss /
     ff; every binding row of bench model met with the figures of the CI run of 2971c0b.
- Cause: the ring's own random jitter. Its period jitter is 0.37 ps rms at tt and 0.47 ps at ss
  (a random walk of kappa^2 = 5.5e-16 and 8.8e-16 s: bench model's ring_jitter decks in the runs
  above), and the PLL follows a ring frequency disturbance only inside its few-MHz band, so the
  phase error it leaves is 0.97 / 1.44 / 0.89 ps rms at tt / ss / ff (sigma_ring^2 = 2 kappa^2 integral
  |y/d|^2 df): 7.03 times that is 6.8 and 10.2 ps, 0.055 and 0.081 UI, against the 0.028 UI that
  the assumed 0.5 ps took. The vctl ripple (measured 5.6 / 4.8 mVpp at 2 GHz at tt / ss against
  the assumed 9 mVpp: 0.40 / 0.23 ps into phase) and the stated supply's terms (0.39 / 0.27 ps
  rms, 0.31 / 0.17 ps of ripple tone) are small beside it; the CDR's dither (0.0625 UI) and the
  rotator's INL (0.039-0.041 UI) are the largest deterministic terms, as before, and the span
  itself shrinks (0.250 / 0.222 UI at tt / ss against 0.282 / 0.257) where the eye must open by
  2 (det_v + Q sigma_v) with the CTLE's bounded 3.8 / 4.1 mV residual in det_v. The voltage row
  stays met (31.97 / 36.42 mV at tt / ss against 10): the bounded residual in place of 7.03
  times the fit's 1.4 mV rms gains more than the 40 UI tail takes.
- Fix: none in this change: the design is not tuned to pass (the rows are stretch rows). A
  design that fails three times is rethought, not tuned: the timing budget's room is set by the
  ring's noise against the PLL's bandwidth (sigma_ring^2 falls as 1 / f_bw for white frequency
  noise) and by the CDR's dither, a code held over the decision latency. Either a quieter ring
  (more current in the starved stages: kappa^2 falls with the stage current) or a wider PLL
  (the jitter-transfer rows bound the CDR, not the PLL) would move it; each is a design change
  of the clock path with its own rows (ring supply sensitivity, lock time, PLL step) to run
  again, not a change of the model.
- After: the rows stay in signoff/pending (stretch-ber_timing_spare, stretch-jtol_500khz) with
  these figures.
- 2026-12-23, the measurements since (figures at tt / ss / ff where run):
  4. With the rotator's 256-code law besides (signoff sim run build/dev/r256_model_tt of
     2026-12-22): ber1e12_timing_margin_ui 0.0165 UI at tt (the law's INL 9.38 ps and DNL 3.98 ps
     against 4.82 and 0.22 from the eight codes), jtol_500khz_uipp 0.717 UIpp.
  5. With the slicers' measured noise in sigma_v besides (docs/failures/budget-measured-slicer-noise.md;
     clean-clone CI run of 8aadf48 from 2026-12-22T19:02Z): ber1e12_timing_margin_ui -0.234 / -0.300
     / -0.239 UI; the eye nowhere opens by 2 (det_v + Q sigma_v) (budget_required_opening_mv 87.2 /
     125.2 / 103.6 mV), so the open span is empty and the margin is the deterministic and random
     timing terms' sum below zero; jtol_500khz_uipp 0 / 0 / 0 UIpp (seeds 7-11), the error-free run
     beside it, jtol_500khz_errorfree_uipp, 1.057 / 1.019 / 1.051 UIpp (the slicers' noise drawn on
     every sample). With the measured ring jitter alone (clean-clone CI run of 55e96db) the ring's
     0.97 / 1.44 / 0.89 ps rms after the PLL took 7.03 sigma: 0.055 / 0.081 / 0.050 UI.
  No design change tried yet: the slicers' noise is the first change to make, a quieter ring or a
  wider PLL the next.
- 2026-12-23, the ring jitter's sizing (benches/blocks/ring_jitter.py): a seeded transient whose
  sources are sized from the deck's noise referred to one tap above 4 f_ring (6.3 pA/sqrt(Hz) at
  tt, flat within 9 %), one such source on each of the four taps; the noise of the ring's internal
  nodes that are not taps and the cyclostationary modulation of the devices' noise are not
  modelled. The figure agreed within 9 % between noise scales 1 and 2 and two seeds (0.372 / 0.370
  / 0.406 ps rms a period: design runs build/dev/rj_tt_s1, rj_tt3 and the signoff sim run
  build/dev/b_model_tt).
- 2026-12-23, the flow's constraint: flow/constraint.sdc's set-up uncertainty on the ring clocks,
  36.9 ps, is 2 x Q(1e-12) x sigma_t from the budget's assumed ring jitter at 726cc48 (datasheet,
  The logic's flow); the measured budget at ss gives sigma_t = 1.47 ps rms (ring random jitter
  1.445 ps, supply noise 0.266 ps) and so 20.7 ps (clean-clone CI run of 55e96db from
  2026-12-22T13:40Z, its model/ss budget.md): some 16 ps more pessimistic than the measured budget
  asks, not re-derived, as the flow meets every row with it.
