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

**Fix (attempt 1).** benches/monitor_lane.py measures the monitor's threshold at its lane code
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

## Attempt 2: the thresholds measured in situ

**What ran.** benches/monitor_lane.py insitu_thresholds_v, before each lane's transient and apart
from it (the lane's deck and every figure of its data path unchanged). It uses one deck for each of the
two slicers, the monitor at its code and A-middle at its code. Each deck holds the lane file's own lines
(a die's own cells on a mismatched die) through the run's header and netlist:
rx_term, the CTLE at the trained boost code, the eight data slicers at their trained codes with
their thr_dacs, the monitor's DAC and slicer, the four clk_buf driven from four 4 GHz sines a
quarter period apart, each q on its demux12's 0.4 fF input, and the bias block. The pads are
driven at DC through 50 ohm about rx_term's own common mode, at the lane's 2 ps largest step and
trtol. One transient runs through ngspice's shared library, in a process of its own. It halts
100 ps after each c0 edge and reads the decision and x = v(sp) - v(sn) at the edge plus the
aperture, which are the prediction's own terms. It then alters the pads for the next edge, so the
search is a bisection in x, one edge a step, down to a 0.1 mV bracket (A-middle: 0.2 mV). The
prediction uses the two measured thresholds in place of the law. The band keeps half the bracket
plus 0.78 ps (the aperture record's step) times the slope by which a level differs from the
measurement's own at its instant. The kick decks and the law's resolution and residual terms are
gone.

Two findings from the design runs (build/dev/ins_tt, ins_ss, ins_ff of 2026-12-23, on the measured
blocks of tests/cases at a tt lane's codes):
- The CTLE's output does not hold a step: its feedforward (1.1 k, 2 pF) leaves a tail of some
  2 ns. A jump of the pads from the monitor's level (some 200 mV) to A-middle's (near 0) spoiled the
  search that followed in the same transient (bracket 2.3 mV after 9 edges). Each slicer therefore
  gets its own deck from its own operating point, and each step's input is corrected by the drift
  that the last step left (_next_u).
- The slope of x at the monitor's instants is about -0.09 mV/ps at every edge. That is the
  neighbours' kick at the c0 edge, and the lane has it too. The measured threshold already holds it,
  so the band takes only the part of a level's slope that differs from it.

Monitor in situ against the law at code 166: 78.62 / 74.06 / 85.53 mV against 82.05 / 76.34 /
89.49 mV at tt / ss / ff (-3.4 / -2.3 / -4.0 mV). A-middle: 0.17 / -0.14 / 0.14 mV against
0.07 / -0.20 / 0.20 mV, that is within 0.1 mV of its law. So the shift belongs to the monitor's
place near the +1/3 level, where A-high decides 0 and A-middle and A-low decide 1. It is not a
shift shared by every slicer.

**Bench lane at tt** (signoff sim run build/dev/mp_lane_tt of 2026-12-23 at commit 05f4514, load
5-6). At tt this configuration also runs the lane with every wire doubled (tt_cwire_3e-16), each
with its ch10db lane. Every lane had 0 symbol errors, and every figure of the data path equalled
the CI run of 468c1cc's tt lane (45 figures of the datasheet's table; not the monitor's or the CPU
seconds):

| lane | code | in situ / law mV | disagreements / predicted | mismatches | in the band / differing | least distance mV | edges | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 166 | 78.45 / 81.59 | 12 / 12 | 0 | 2 / 0 | 0.04 | 16 | 19.0 |
| tt, ch10db | 162 | 70.27 / 73.01 | 11 / 11 | 0 | 0 / 0 | 1.04 | 18 | 20.9 |
| tt, every wire doubled | 166 | 78.66 / 81.36 | 12 / 12 | 0 | 0 / 0 | 0.49 | 15 | 17.1 |
| tt, every wire doubled, ch10db | 162 | 70.45 / 72.80 | 13 / 13 | 0 | 0 / 0 | 1.06 | 18 | 20.7 |

The band's common part (half the bracket) is 0.03-0.05 mV for the monitor and 0.08 mV for A-middle.

**Cost.** 15-18 c0 edges in two decks a nominal lane, 17-22 CPU s (monitor_measure_cpu_s, over the tt, ss and ff runs below), and 16-27 edges, 20-32 CPU s on a die. The first
attempt's 22 kick decks took 13.4 CPU s on the same codes, on the same machine at load 8
(build/dev/cost_tt, beside the tt lane run; the in-situ decks 19.5 CPU s there). The lost attempt's
12 bisection decks took 150-180 CPU s.

**The threshold's history.** One threshold for each slicer does not hold what its own decisions before
do to it. x was ramped slowly up and then down through the monitor's threshold on the tt lane's own
deck, a step of 0.19 mV each c0 edge (build/dev/ramp_tt_mon, script build/dev/die_ramp.py):
- Going up after a run of 0s, the monitor flips between 78.30 and 78.49 mV.
- Going down after a run of 1s, it flips between 78.58 and 78.78 mV.

That is some 0.3 mV. The bisection's 78.45 mV (78.41 .. 78.49), whose edges mix both histories,
lies inside the up-ramp's interval. The band holds half the bracket (0.04 mV), not this 0.3 mV.

On the die mm10 at ff, A-middle's threshold moved far more. The ramp up flipped between 6.47 and
7.04 mV, with one 1 already at 4.75 mV. The ramp down still decided 1 at 3.32 mV, which is more than
3.7 mV of history (build/dev/die_ramp_mm10). Two searches on that die's decks disagree:
- The bench's search, which started at A-middle's law without the die's offset, gave 6.22 mV
  (5.84 .. 6.60).
- A search started at the law less the lane's known offset gave 8.33 mV (8.26 .. 8.39;
  build/dev/die_mm10).

The monitor's two searches on that die agree: 50.35 (49.89 .. 50.81) and 50.09 (49.97 .. 50.20) mV.

One more way was tried: keep a bracket for each previous decision (the class of an edge) in the same
24 edges. On the tt deck the after-0 bracket came out inverted by 0.01 mV, with only 4 points after
a 1, in 44 CPU s (build/dev/cls_tt). The history is longer than one decision, so that form was not
kept.

**Bench lane at ff, first run** (signoff sim run build/dev/mp_lane_ff of 2026-12-23, at commit
05f4514). Its run with every wire doubled was stopped so that no more than six simulations ran at once.

| lane | code | in situ / law mV | disagreements / predicted | mismatches | in the band / differing | least distance mV | CPU s |
|---|---|---|---|---|---|---|---|
| ff | 162 | 76.46 / 79.44 | 12 / 12 | 0 | 1 / 0 | 0.67 | 22.5 |
| ff, ch2db | 162 | 76.40 / 79.44 | 21 / 21 | 0 | 0 / 0 | 1.23 | 20.5 |
| ff, die mm01 | 147 | 20.62 / 44.42 | 0 / 0 | 0 | 0 / 0 | 33.17 | 22.7 |
| ff, die mm10 | 165 | 50.35 / 87.59 | 0 / 0 | 0 | 1 / 0 | 0.61 | 29.7 |

Two points from this run:
- The dies' monitors sit 24 and 37 mV under their law. That is their own untrimmed offset, and
  the prediction now holds it (lane-monitor-die-offset). In the CI run of 468c1cc, mm10's monitor
  disagreed on none of the symbols where the law gave 16.
- The die mm07 failed its lane, and with it the bench. A-middle's bracket came out inverted by
  0.002 mV: x = -8.734 mV decided 0 and x = -8.736 mV decided 1, a level at the threshold within
  its history. insitu_thresholds_v called that unbracketed and raised, so the noisy lane never
  finished.

**Changed after it** (commit ae8a6ba):
- An inverted bracket is now the span where both decisions were seen, printed as
  monitor_insitu_inverted or monitor_data_insitu_inverted. It is no longer a failure.
- A decision still regenerating at the read is read up to twice, 20 ps later each time.
- The searches stop at 16 and 12 edges, not 12 and 9.
- A-middle's search starts at its law less the lane's known offset (a die's trimmed offset).

None of these changes touches a nominal lane's search: the tt run's searches used at most 9 and 7
edges, no bracket was inverted and every decision was read at once. So the tt figures above are
those of ae8a6ba.

**Bench lane at ff, second run** (signoff sim run build/dev/mp_lane_ff2 of 2026-12-23, at commit
ae8a6ba, load 5-13 with other runs beside it). Again its run with every wire
doubled was stopped. Every lane had 0 symbol errors. Every figure of the data path equalled the CI run of 468c1cc:
the nominal lane's 49 figures in the datasheet's table and each die's 23, all but the monitor's and
the CPU seconds.

| lane | code | in situ / law mV | disagreements / predicted | mismatches | in the band / differing | least distance mV | edges | CPU s |
|---|---|---|---|---|---|---|---|---|
| ff | 162 | 76.46 / 79.44 | 12 / 12 | 0 | 1 / 0 | 0.67 | 18 | 21.5 |
| ff, noisy lane | 162 | 76.46 / 79.44 | 12 / 12 | 0 | 0 / 0 | 1.10 | 18 | 21.6 |
| ff, ch2db | 162 | 76.40 / 79.44 | 21 / 21 | 0 | 0 / 0 | 1.23 | 17 | 21.1 |
| ff, die mm07 | 168 | 90.10 / 94.43 | 19 / 19 | 0 | 0 / 0 | 4.32 | 27 | 31.9 |
| ff, die mm01 | 147 | 20.62 / 44.42 | 0 / 0 | 0 | 0 / 0 | 33.17 | 16 | 20.0 |
| ff, die mm10 | 165 | 50.08 / 87.59 | 0 / 0 | 0 | 0 / 0 | 0.88 | 26 | 31.5 |

On the dies, A-middle in situ against its law less the trimmed offset: mm07 -9.13 / -11.24 mV,
mm01 -4.28 / -7.60 mV, mm10 8.33 / 1.06 mV. The lane's own margins still use that law (bench lane's
figures are unchanged), so a die's A-middle stands 2-7 mV off the threshold its margins are taken
against. No bracket was inverted in this run.

Against the first attempt (CI run of 468c1cc, guard band of kick bounds) on the same codes:
- ff: 12 / 13 then, 12 / 12 now.
- mm10: 0 / 16 then, with 11 symbols differing outside the band; 0 / 0 now.
- The band held 10 symbols at ff then, and holds 1 now.

The lost attempt's ff symbol (0.20 mV off within the aperture step's slope term) did not come
back: the least distance of any ff level from the in-situ threshold is 0.67 mV, and the one symbol
in the band decided as predicted. So nothing needed a finer aperture step. The band keeps the slope
term, and a level like that one would be counted in monitor_guard_symbols.

**Bench lane at ss** (signoff sim run build/dev/mp_lane_ss of 2026-12-23, at commit 2f82922, load
1-2). At ss this configuration also runs the lane with every wire doubled. Every lane had 0 symbol
errors, and every figure of the data path equalled the CI run of 468c1cc's: 41 and 43 figures of
the datasheet's table.

| lane | code | in situ / law mV | disagreements / predicted | mismatches | in the band / differing | least distance mV | edges | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss | 167 | 76.04 / 77.64 | 12 / 12 | 0 | 0 / 0 | 0.62 | 17 | 19.3 |
| ss, every wire doubled | 168 | 78.03 / 79.65 | 11 / 11 | 0 | 1 / 0 | 0.20 | 17 | 19.1 |

In the CI run the same lanes read 12 / 15 (9 symbols in the band, 3 of them differing) and 11 / 11
(2 in the band).

**Open.**
- The threshold's history (some 0.3 mV on the nominal monitor, more than 3.7 mV on mm10's
  A-middle) is not in the band. In every lane but two, the least distance of a level from the
  monitor's threshold was 0.49 mV or more. The two were the nominal tt lane (0.04 mV) and ss with
  every wire doubled (0.20 mV), both inside their bands, and all four in-band symbols of these runs
  decided as predicted.
- The first edge of each search decides from the deck's operating point.
- No limits row reads these figures.

**The CI run** (the clean-clone CI run of b8e8322 from 2026-12-23T13:00Z, with the clock runs'
and the clocking block bench's loads counting the monitor's slicer and demux12, so every lane's
state differs a little from the design runs above: at ss the training chose vote bias 6 where the
run of 468c1cc chose 10). The counts agree symbol for symbol on 10 of the 11 lanes:

| lane | disagreements / predicted | in the band / differing | in situ against the law mV | CPU s |
|---|---|---|---|---|
| tt, bench channel | 14 / 11 | 3 / 3 | -3.14 | 24.6 |
| tt, ch10db | 14 / 14 | 0 / 0 | -2.74 | 27.4 |
| ss | 10 / 10 | 0 / 0 | -1.62 | 23.4 |
| ss, every wire doubled | 10 / 10 | 0 / 0 | -1.66 | 24.6 |
| ff | 11 / 11 | 0 / 0 | -2.98 | 27.6 |
| ff, noisy | 12 / 12 | 0 / 0 | -2.98 | 27.6 |
| ff, ch2db | 11 / 11 | 0 / 0 | -3.04 | 25.2 |
| ff, dies mm07 / mm01 / mm10 | 18 / 18, 0 / 0, 0 / 0 | 0 / 0 | -3.54 / -23.80 / -37.51 | 33.7 / 25.0 / 39.1 |

On tt's bench channel three +1/3 levels lay 0.03-0.51 mV above the monitor's in-situ threshold
(78.45 mV, bracket 78.41-78.49 mV), inside the band, and the monitor decided all three 0 where the
bracket's middle says 1: the lane's threshold at those symbols stood higher than the bracket, as
the slicer's history moves it after 1s (0.3 mV on the slow ramp). So attempt 2 leaves the counts
unequal where levels fall within the threshold's own history of it. A third attempt has to hold the
history: the threshold measured after the lane's own preceding monitor decisions (not the sent
symbols), or a slicer with less memory.

## Attempt 3 (design run): the threshold after the lane's own history

**What ran.** Offline, on the tt lane state of the clean-clone CI run of b8e8322 (its bench channel:
its header, cells, lane log, saved vectors and in-situ record), with the worktree's circuits/rx_lane.sp
(unchanged since b8e8322). Bench lane's code path is unchanged. The function is
benches/monitor_lane.py replay_measure (with its schedule _Replay; bench lane does not call it).
The scripts are build/dev/hist_levels.py and build/dev/replay.py:
- hist_levels.py reads the run's data.dat through the bench's own readers (Lane.demux_reads for the
  monitor's dm0/dm1 and A-middle's demux, wave.sample at the c0 edge plus the aperture, the instants of
  the run's eye.npz). It gives the 65 phase-A symbols' x, the monitor's and A-middle's decisions and, for
  each symbol, x and the monitor's decision at the 8 preceding phase-A instants (the CTLE's output,
  never the sent symbols). It gives back the run's counts: 14 disagreements, 11 predicted.
- replay.py runs replay_measure for one symbol n and one K. The deck is insitu_body's (the lane's
  codes [60, 128, 196, 128, 60, 128, 196, 128], boost 2, monitor code 166, pads through 50 ohm,
  clocks through their source resistors, 2 ps largest step). One transient repeats K c0 edges and
  then the tested edge.
  - The pads' differential at each of the K edges is learned from the last repetition's error. After
    4 repetitions that only learn, x at those edges stands at the lane's own x_{n-2K} .. x_{n-2}.
  - Then up to 8 bisection steps follow. A step counts only when every replayed x is within 0.5 mV of
    its level and every replayed edge decided as the lane's monitor did there. The counted steps had
    level errors of 0.05-0.48 mV.
  - The bracket is lo (the largest tested x decided 0) and hi (the least decided 1).

Run folders: build/dev/rp_k{2,4,8}_{row} (row: the symbol's place among the phase-A symbols in
build/dev/levels.json), the start-guess repeats build/dev/rp_k4_1_s78.0, rp_k4_1_s79.0,
rp_k8_1_s78.5, rp_k8_40_s79.5 and rp_k8_50_s78.3. At most 3 replays ran at once (load about 3).

**The three in-band symbols.** They are 204, 282 and 302. Their distances from the in-situ 78.446 mV
are +0.27, +0.51 and +0.03 mV. Their bands are 0.89, 0.78 and 0.10 mV wide, the slope term included.
(The CI run's section above first gave them as within 0.03-0.1 mV, which held for 302 alone; it now
gives these distances.) The other rows are
the checks: every phase-A symbol within 3 mV of the in-situ threshold. The next are 5.6 mV away.

| symbol | x mV | slope mV/ps | lane monitor | in situ says | K = 2 bracket mV | K = 4 bracket mV | K = 8 bracket mV | replay says (K 2 / 4 / 8) |
|---|---|---|---|---|---|---|---|---|
| 204 (band) | 78.715 | +1.00 | 0 | 1 | 78.646 .. 78.722 | 78.757 .. 78.912 | 78.913 .. 78.956 | open (middle 1) / 0 / 0 |
| 282 (band) | 78.955 | +0.86 | 0 | 1 | 79.213 .. 79.283 | 79.121 .. 79.303 | 79.216 .. 79.287 | 0 / 0 / 0 |
| 302 (band) | 78.479 | -0.16 | 0 | 1 | 78.827 .. 79.205 | 78.787 .. 78.870 | 78.852 .. 78.898 | 0 / 0 / 0 |
| 202 | 77.077 | +0.41 | 0 | 0 | 78.428 .. 78.754 | 78.694 .. 79.194 | 78.842 .. 79.012 | 0 / 0 / 0 |
| 296 | 76.268 | +1.07 | 0 | 0 | 78.657 .. 80.173 | 78.676 .. 78.796 | 78.859 .. 78.968 | 0 / 0 / 0 |
| 312 | 79.667 | +0.98 | 1 | 1 | 78.379 .. 78.966 | 78.558 .. 78.762 | 78.679 .. 78.753 | 1 / 1 / 1 |
| 318 | 79.245 | +0.47 | 1 | 1 | 78.589 .. 78.751 | 78.683 .. 78.796 | 78.777 .. 78.825 | 1 / 1 / 1 |

"Replay says" is 1 when x lies above the bracket, 0 when below, and open when x is inside it.

Start-guess repeats, run to see how much the bisection's own path moves a bracket:
- Symbol 204 at K = 4, started at 78.0 and 79.0 mV: 78.785 .. 78.914 and 78.719 .. 78.879. The least
  margin over x is 0.004 mV.
- At K = 8: symbol 204 78.908 .. 78.968, symbol 282 79.238 .. 79.272, symbol 302 78.852 .. 78.943.
  The middles moved by 0.003-0.022 mV.

No bracket came out inverted.

**Cost.** About 1.3 CPU s a c0 edge, with three replays at once at load about 3:
- K = 2: 27-36 edges, 35-49 CPU s a symbol.
- K = 4: 45-60 edges, 66-99 CPU s a symbol.
- K = 8: 81-108 edges, 105-153 CPU s a symbol.

For comparison, the in-situ measurement took 24.6 CPU s for the whole lane in the CI run.

**Conclusion.** With K = 4 or K = 8, replaying the history predicts all three in-band symbols as
the monitor decided them (0), and all four checks too. With K = 2 it does not: symbol 204's bracket
holds its level, and the bracket's middle says 1. At K = 4, symbol 204's margin (0.004-0.07 mV
over the three start guesses) is below the replay's own spread, so K = 4 predicts it only just. At
K = 8 the margins of the three are 0.20, 0.26 and 0.37 mV against a bisection spread of 0.02 mV.
From K = 4 to K = 8 the middles moved by up to 0.18 mV (symbol 296), so the memory reaches past
four phase-A decisions at the 0.1-0.2 mV level.

At K = 8 the replayed thresholds run from 78.72 to 79.25 mV from symbol to symbol. That is a
spread of 0.53 mV, and every one lies 0.27-0.81 mV above the in-situ 78.446 mV, whose own steps
around the threshold are a history of their own. So the threshold's uncertainty near a level is
some 0.5-0.8 mV without the lane's history. No static prediction holds a level closer than that to
the in-situ threshold; this run had three such levels. A threshold measured after the lane's own
eight preceding sampled levels predicted every level here, with 0.2 mV or more to spare.

Not replayed:
- The pads stay at DC between phase-A edges, so phase B's levels in between are not replayed.
- Nor is the lane's slope at the instant: up to +1.1 mV/ps, against the deck's -0.09 mV/ps.

The replay predicted the three symbols without either.

**Open.**
- replay_measure runs only after a lane run, because it needs the run's own x; bench lane does not
  call it. Calling it for each symbol inside a band would cost some 105-153 CPU s a symbol at K = 8.
  At tt's three symbols that is about 400 CPU s, against 24.6 s for the in-situ measurement.
- The state is one lane at one corner. Neither the ss lane with every wire doubled nor the other
  in-band symbols of the design runs have been replayed.

**The clock runs' loads** (recorded 2026-12-23). benches/blocks/pll_step.py's and rotator.py's
CLOCK_LOADS and benches/blocks/clocking.py's chain loads count the eye monitor's slicer on c0 and
its demux12 on q2/q2b (four slicers on c0, five demux12 on q2/q2b). clocking.py at tt: c0's buffer
1.1-1.4 ps slower, c0 to c90 58.47 against 59.62 ps (design runs build/dev/clocking_tt and
clocking_tt_old of 2026-12-23).
