# eye monitor: its threshold on the lane is not its code's law

**Seen.** The first lanes with the eye monitor ran on the lane states of the CI run of 093711e
(its tt and ss lane decks: the same start, transmitter and reference, the stops of its
acquisition), on the lane with the monitor, the data compared as bench lane compares it
(design runs build/dev/mon_short_tt and build/dev/mon_short_ss of 2026-12-23, the script
build/dev/mon_short.py). The data stayed as it was: 0 symbol errors, sampling margin 53.89 mV at
tt against 53.76 mV in that run. The monitor's decisions against A-middle's did not match the
ones predicted from the lane's sampled levels and the threshold law
(thr_offset_v + (code - 128) thr_v_per_code):
- tt, code 166 (law 81.59 mV): 6 disagreements against 7 predicted. Symbol 202's level lay 1.99 mV
  under the law's threshold, and the monitor decided it above. Across the 65 phase-A symbols, only a
  threshold in (72.34, 79.60) mV agrees with every monitor decision at the lane's sampling
  instants. Moving the instants anywhere within -21 .. +21 ps never brings 81.59 mV into that
  interval, so this is not the instant.
- ss, code 167 (law 77.64 mV): 12 against 13, one symbol differing. The consistent interval there
  is (76.37, 76.88) mV: the lane's threshold is about 1 mV under the law.

The first guard band (the slicer record's threshold resolution, its line's residual and the
aperture's step times the level's slope: 0.52 mV plus the slope term) did not cover these
symbols, so each state printed 1 symbol mismatch.

**Cause.** The DAC's law is not the cause. The monitor measured alone at its own code, as the slicer
record measures a threshold, gave 81.84 mV at tt and 77.93 mV at ss: within 0.3 mV of the law. The
likely cause is the data slicers next to it. On one input pair shared with phase A's three data
slicers at their trained codes, fed through the slicer record's 500 ohm a side, the monitor's
threshold moved to 89.19 mV at tt and 82.14 mV at ss (+7.35 / +4.21 mV). This is the neighbours'
kick on the shared input while they decide a level near the monitor's threshold (design runs
build/dev/kick/tt and build/dev/kick/ss, script build/dev/kick_probe.py). In the lane the shift is
smaller and has the other sign (-1 to -2 mV). The CTLE's output nodes carry capacitance and a
source impedance that the 500 ohm stand-in does not have. The lane's own shift has not been
measured on its own.

**Fix (this attempt).** benches/monitor_lane.py measures the monitor's threshold at its lane code
before each lane run, alone and beside the data slicers (kick_thresholds_v: 22 short decks, some
15 CPU s). Both differences go into the guard band as a bound, not as a prediction. Recomputed on
the same two runs' data, no symbol outside the band differs (monitor_symbol_mismatches 0):
- tt: the band is 8.12 mV wide, 4 symbols fall inside it, and 1 of them differs.
- ss: the band is 4.89 mV wide, 9 symbols fall inside it, and 1 of them differs.

The whole counts still differ by that one symbol (6 against 7, 12 against 13).

**Open.** To predict the shift itself rather than bound it, the kick deck needs the CTLE's own
output (its resistance and the nodes' capacitance) in place of the 500 ohm sources. A band of
5-8 mV leaves some 4-9 of the 16 or so +1/3 symbols in a run unpredicted.

**After.** bench lane with the monitor and this band (benches/lane.py --dev, design runs
build/dev/m_lane_tt and build/dev/m_lane_ss of 2026-12-23), and the CI run's ff lane state on the
lane with the monitor (build/dev/mon_short_ff, band terms from build/dev/kick/ff), and so for the
run with every wire doubled at ss (build/dev/mon_short_ssw, build/dev/kick/ss_cwire). Every run had
0 symbol errors, monitor_symbol_mismatches 0 and no monitor decision missing:

| lane | code | disagreements / predicted | band mV | inside / differing | least distance mV |
|---|---|---|---|---|---|
| tt, bench channel | 166 | 6 / 7 | 8.13 | 4 / 1 | 0.16 |
| tt, ch10db | 162 | 13 / 14 | 7.18 | 10 / 1 | 0.05 |
| ss, bench channel | 167 | 12 / 13 | 4.88 | 9 / 1 | 0.77 |
| ff, bench channel (CI state) | 162 | 12 / 13 | 10.91 | 12 / 1 | 1.06 |
| ss, every wire doubled (CI state) | 168 | 11 / 12 | 4.36 | 4 / 1 | 0.34 |

In every run the one symbol that differs is a +1/3 symbol just under the law's threshold that the
monitor decided above it: its threshold in the lane is lower than the law.
