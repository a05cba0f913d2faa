# train_seq: outer thresholds off by up to 5 codes where the outer level lies beyond the DAC

**Seen.** Logic bench on the model's plant (tests/cases/blocks_example.json, seeded 10 mV sigma
slicer offsets, +100 ppm), case train_whole, dev run `build/dev/h4/m3` (first version of the
centring): trained A-high threshold 216 against the model's level midpoint 221.2 (-5.2 codes),
B-low 39 against 35.1 (+3.9 codes); the case's 4-code check failed. Doubling the centring window
(32 to 64 words a code) gave the very same codes, so the error was not statistical. The margin scan
(same run) showed the same asymmetry: A-high 38 steps up against 26 down.

**Cause.** The blind estimate takes the +3 level's median as the code where the high slicer says
"above" for a quarter of the positive symbols. On the example blocks the +3 level sits at
3 x 88 mV = 264 mV at the slicer, and the DAC reaches (255 - 128) x 2.067 mV = 262 mV from the
slicer's zero; a slicer whose own offset adds to that (A-high, zero at code 135.7) cannot reach the
median at all. A direct probe of the plant (build/dev/h4/centre_probe.py, ppm 0, phase at the lock
point) showed the "above" fraction flat at 0.50 from code 190 to 250 for both high slicers: the
quarter point lies beyond 255, the search stopped at 255, and the mean of the two medians came out
low (mirrored for the low slicer at code 0).

**Fix.** rtl/train_seq.sv: where an outer median's search ends at the DAC's end (within
SatGuardCodes = 1 of code 0 or 255), that centre comes from the inner medians and equal level
spacing: with r = inner median - zero (codes) and d = (r_low + r_high) / 2 the signal's own offset,
the outer level is 3 r - 2 d and the centre 2 r - d. Where both medians are reachable the measured
mean is kept (it follows a compressed outer level).

**After.** Run `build/dev/h4/final` (whole bench, model plant): train_whole thresholds
[40, 126, 219, -, 35, 128, 210, -] against [39.9, 126.8, 221.2, -, 35.1, 127.6, 210.1, -], largest
error -2.2 codes (A-high); margin_scan item A-high 29 up / 32 down (model eye: 30 / 32). Open: the equal-spacing
fallback assumes a linear front end at the outer level; the DAC's reach against the outer level
(264 mV vs 262 mV on the example blocks) is a design question for thr_dac, not for the logic.
