# eye_monitor: the reset's flag threshold did not flag a noise rise

- Seen: design run build/dev/e1 of 2026-12-23 (tb/run_logic.py --only eye_monitor_tt,eye_noise_rise
  at the RTL of this work before its first commit): on the example blocks the monitor read 63 / 65 / 65
  codes for the three eyes at 1 mV rms of noise and 35 / 36 / 38 codes after the rise to 30 mV
  (the plant's own openings at the same criterion 35.8 / 36.6 / 37.4 codes), but none was flagged:
  EYECFG's flag threshold from reset, 20 codes (about 40 mV, the specification's least eye at the
  slow corner), lies below what 30 mV of noise leaves, 35 codes (72 mV at 2.067 mV a code).
- Cause: at the monitor's criterion (4 disagreements in 256 phase-A symbols, 1.6 % of the symbols)
  a noise of sigma takes some 1.5 to 2 sigma off each edge, about 15 codes each way at 30 mV: half
  of a 64-code eye. An absolute floor set at the least eye the specification allows flags an eye
  that is too small for the link, not an eye that shrank on a link with room to spare.
- Fix: the flag threshold is a register field (EYECFG[15:8]) that the link's software sets from the
  link's own eyes. The case eye_noise_rise sets it a quarter below the least reading of the first
  scan (47 codes from 63) and then starts a fresh scan (EYECFG's enable to 0 and back to 1). The
  reset keeps 20 codes, the specification's floor, so that an unset monitor flags only an eye
  below what the specification allows.
- After: design run build/dev/e2 of 2026-12-23: the readings after the rise, 35 / 36 / 38 codes,
  are all below 47: EYESTAT's three flags and its sticky bit set, EYEMIN 35 (eye 0); before the
  rise none flagged.
