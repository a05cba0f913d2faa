# front_end: the Wiener fit's decompression beyond the cubic's peak (ch2db, boost code 3)

**Seen.** The first version of `benches/wave.py` fit_wiener_pulse (passes of a linear pulse, the
cubic y - dc = a1 L + a3 L^3 by least squares, then the output decompressed by Newton) stopped on
the 2 dB host channel at boost code 3, tt (the waveform of the design exploration's run
`build/dev/i15/fe_tt/ch2db_b3` in the main checkout, 2026-12-22): "the decompression of the output
(a1 1.167, a3 -1.72 /V^2) does not converge". Every other (channel, code) at tt converged. The
largest output |y - dc| of that run is 373 mV; the cubic of the first pass peaks at 383 mV, that of
the second at 370 mV (a study script on the same waveform, not kept; its printed figures).

**Cause.** At code 3 on the shortest channel the CTLE limits harder than an odd cubic can follow:
the least-squares cubic over all samples peaks below the largest outputs, and for those samples
a1 z + a3 z^3 = y has no real root, so Newton runs away.

**Fix.** The decompression holds an output beyond (1 - 1e-3) of the cubic's peak at the turning
point (the held branch of model/pulse.py's g, which holds g(+-x_turn) beyond x_turn), counts those
samples (held_fraction, in measure_front_end.detail), and the fit still fails when g turns inside
the fitted swing of x (1 + 3 c x^2 <= 0), so a held sample never hides a non-monotonic g. The fit
also runs until it has converged (at least 5 passes, at most 30), not a fixed count.

**Figure after.** Design runs `build/dev/i15fe/design_{tt,ss,ff}/ch2db` (2026-12-22, script
`build/dev/i15fe/design.py`): ch2db code 3 converges in 5 passes, c = -1.101 / -1.241 / -0.986
/V^2, rms 10.96 / 7.71 / 11.86 mV (linear fit 20.63 / 16.77 / 21.19 mV) at tt / ss / ff, with
1.2 / 0.7 / 0.7 % of the window's samples held; the largest |x| at tt is 541 mV, under x_turn
550 mV. No other (channel, code) holds a sample. The model's inner eye there at its lock point is
-22.8 / 7.9 / -61.7 mV against the transient's -34.1 / 6.5 / -62.5 mV: code 3 stays the worst
code of ch2db on both, so the held samples do not change which code the model picks.
