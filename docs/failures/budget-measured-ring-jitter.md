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
     model at this commit's parent): FIGURES_ATTEMPT_3.
- Cause: the ring's own random jitter. Its period jitter is some 0.37-0.41 ps rms at tt (a
  random walk of kappa^2 = 5.5-6.6e-16 s), and the PLL follows a ring frequency disturbance only
  inside its few-MHz band, so the phase error it leaves is about 1.1 ps rms (sigma_ring^2 =
  2 kappa^2 integral |y/d|^2 df): 7.03 times that is 7.5 ps, 0.06 UI, against the 0.028 UI that
  the assumed 0.5 ps took. The vctl ripple (measured 5.6 mVpp at 2 GHz at tt against the assumed
  9 mVpp) and the stated supply's terms (0.39 ps rms and 0.31 ps of ripple tone at tt) are small
  beside it; the CDR's dither (0.0625 UI) and the rotator's INL (0.039 UI) are the largest
  deterministic terms, as before. The voltage row stays met (32.0 mV at tt against 10): the
  bounded 3.8 mV of the CTLE's residual in place of 7.03 times the fit's 1.4 mV rms gains more
  than the 40 UI tail and the span's Q sigma_v take.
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
