# lane bench: the eye widths were cut at half a UI either side

**Seen.** The tt eye of dev run `build/dev/lane_tt6` (plotted with docs/plot_lane.py) showed the
three eyes open from about -0.15 UI to past +0.5 UI of the sampling point, while the bench's
scan of vertical openings stopped at +-0.5 UI: the printed widths (0.664-0.672 UI) were the
scan's edge, not the eyes'.

**Cause.** lane_wave.eye_openings scanned the offset from the symbol centres over one UI in all,
on the assumption that the eye is centred on the sampling point. The bench samples where the
vertical opening peaks, which is not the middle of the open span.

**Fix.** The scan spans one UI either side (past its own UI a symbol's samples meet its
neighbours' and the eye shuts by itself). Re-reading the same run's waveform gave 0.712-0.728 UI
at tt. Its test had used a repeating -3 -1 +1 +3 pattern, under which the wider scan never
shuts (1.5 UI); it now uses the PRBS7 symbols, where each eye is open for one UI.
