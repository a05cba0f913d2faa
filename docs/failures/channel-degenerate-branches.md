# channel: degenerate ladder branches in the first fit

**Seen.** The first fit of `benches/parts/channel_fit.py` (refinement on |S21| only, run in
`/work/main` at tt, numpy model) met its figures — 8.102 dB at 4 GHz, largest |IL − target|
0.154 dB, worst S11 −20.9 dB — but left branches that do nothing: a skin branch of 18 µΩ with
8 fH, one of 0.22 mΩ with 30 fH, and a dielectric branch of 260 MΩ with 2 aF. The skin
resistances did not rise with their corner frequencies as an R ~ sqrt(f) ladder should.

**Cause.** Only |S21| constrained the fit; with 14 free values, branches traded against each
other and against the ladder's L and C, and the optimiser took branches out of use instead of
keeping the shape of a skin/dielectric ladder.

**Fix.** The refinement now adds a weight (3 per unit of log change, `BRANCH_WEIGHT`) on each
branch's departure from its distributed-line start (R = 2 Z0 α_c, G = 2 α_d / Z0 fitted by
non-negative least squares), so every branch stays within a small factor of a physical
skin/dielectric ladder.

**After.** Same run: 8.106 dB at 4 GHz, largest |IL − target| 0.186 dB, worst S11 −22.7 dB,
smallest branch 0.034 Ω (skin) and 30 µS (dielectric). Under signoff
(`signoff sim signoff/shortreach_pam4_rx.toml channel --corner tt --out build/dev/channel/signoff`):
loss_4ghz_db = 8.1057, pulse_fft_error_pct = 0.0021. No limit was missed before or after; the
note records why the fit has its branch weight.
