# lane: bench lane's cost, attempt 1 of issue 14's part 2 (aim: at most 15 CPU minutes a lane, quiet machine)

**Seen.** lane_cpu_s = 1477 CPU s at tt (signoff sim run build/dev/s3_tt of 2026-12-21, load
average 12-40 on 8 cores while it ran, 12.7 at its end) and 1416 CPU s at ss with every wire
doubled (build/dev/s3_ss, run ss_cwire_3e-16, load 12-40), 1251 CPU s at ss (the same folder,
run ss, acquisition 22 periods, load average 2.0 at its end, higher before). Of the tt run: blocks 168 CPU s (no
PLL step), blocks and training together 186 (model_cpu_s), the lane's one transient about 1290
(data_cpu_s_per_bit 1.71 over 47 ns: 28 reference periods of acquisition, 8 settling and 130
compared symbols, the tail), its operating point included. No run was made on a quiet machine;
the tool notes' factor of about two between a loaded and a quiet run would put it near 750 CPU s,
which is an estimate, not a figure.

**Cause.** The acquisition now runs on the whole lane (the real clock loads, as issue 14 asks):
about 27 CPU s a nanosecond under this load, four times the old clock-only decks, and it lasts 28
(tt) to 30 (ss) reference periods. From the logic's vctl the loop's phase rings and then creeps on
the R1 C1 tail (10 ns): the logic's vctl lies 1.5-2 mV from the transistors' lock (0.3751 against
0.3735 V at tt), and the compared window's lock rule (3 ps over 16 ns) is met only once that tail
has settled, at the acquisition's end or in the settling symbols.

**Next.** Measure on a quiet machine first. Then the levers, each to be tried and recorded: a
shorter compared window is not one (the limit asks for 127 symbols); the acquisition's cost a
nanosecond (the data path's devices are in it only for their clock loads: their inputs could be
left quiet, the CTLE and DACs still in); the tail itself (it belongs to the loop filter's zero,
docs/failures/loop_filter-slow-lock.md).

## Attempt 2: the model's ring curve, so that the acquisition starts at the transistors' lock

**Seen.** Of attempt 1's 28 reference periods of acquisition at tt, 18 were the loop filter's
tail: the drift over the last 8 periods read -6.54, +0.28, +2.80, +3.76, +4.04, +3.96, +3.52,
+2.79, +1.97, +1.46, +1.13 ps at 8, 10 ... 28 periods (signoff sim run build/dev/m_tt of
2026-12-21, main's merge of this work, load 2-8), vctl 0.3736 V by the 10th period but C1 still at
the logic's 0.3751 V. With vctl held at 0.3751 V the transistors' ring ran 4.0083 GHz in the held
clock run (lane_held.dat of that run), and bench ring's own lock point was 0.3737 V; the model read
4.0007 GHz there.

**Cause.** The model drew each band's frequency as straight lines between the ring table's points,
50 mV apart (0.35 and 0.40 V: 3.862 and 4.138 GHz at band 13); the ring's curve is concave there, so
the model read the frequency low and the training left vctl 1.4 mV above the transistors' lock.

**Fix.** model/cdr.py [R1]: each band's curve is the monotone cubic through its table points
(PCHIP, as bench ring draws it), Kvco its slope, and the plant reads it on a 2.5 mV grid. On the
same blocks the training ends at 0.3732 V (tt).

**Figure after.** lane_cpu_s 1116.9 at tt, acquisition 12 periods (drifts -3.13, -0.68, -0.61 ps
at 8, 10, 12), 0 symbol errors in 130, least margin 39.4 mV, lock drift -0.36 ps over the compared
window (signoff sim run build/dev/p_tt of 2026-12-21 in the model's worktree, load average 5.8 at
its end, the machine shared with two helpers' runs); model_cpu_s 223.4 of it, the transient about
890 (data_cpu_s_per_bit 1.79 over 31 ns). At the other corners the acquisition stayed long
(signoff sim runs build/dev/p_ff and p_ss of 2026-12-21 in the model's worktree, under a load of
7-10): ff 24 periods (drifts -9.18, -6.75, -4.84, -3.30, -1.78, -0.43, +0.48, +0.95, +1.06 ps at
8 ... 24), 0 errors, lane_cpu_s 1591.5 at a load of 10.2; ss with every wire doubled 26 periods
(-19.62, +1.31, +6.12, +5.19 ... +1.21), 0 errors, 1460.4 at 6.9; ss 26 periods and the seeds mm15,
mm24, mm01 18, 32 and 22 (that run's figures were lost to a broken Python environment; its rerun
is build/dev/p_ss2). The logic's vctl now lies within 0.2-0.4 mV of the lane's lock at ff and ss
(0.3615 against 0.3613 V, 0.3576 against 0.3572), so what is left is a kick of the phase: c0
moves 9-20 ps against the reference in the first 8 periods, and the loop's slow tail (its R1 C1
zero, docs/failures/loop_filter-slow-lock.md) takes 10-20 periods to bring the drift under the
stop rule. The kick is the lock phase: the held run places the reference at the rotator bench's
lock point against I, measured with stand-in clock loads, and the lane's real loads move the lock
some picoseconds (docs/failures/lane-data-clock-loads.md saw 4 ps at ff).

**On a quiet machine.** The tt lane alone on the machine (signoff sim run build/dev/q_tt of
2026-12-21 at 0b11a81, load average 1.0 at its end): lane_cpu_s 1232.4, model_cpu_s 250.4,
data_cpu_s_per_bit 1.96, the same 12 periods of acquisition and 0 errors: more than the 1116.9 of
build/dev/p_tt under a load of 5.8, so on this machine a quiet run is not the factor of two
faster that attempt 1 estimated; the transient costs about 30 CPU s a simulated nanosecond either way.

**Where the kick comes from** (read from the data files of build/dev/p_ss2, q_tt and p_ff: the
reference's rising mid-edge after I's at each reference period). The held run aims the reference
at the rotator bench's lock point after I: 293.0 / 253.9 / 262.9 ps at ss / tt / ff. The lane's
first periods read 282.4 / 249.2 / 256.7 ps (10.6 / 4.7 / 6.2 ps short of the aim), and the lane
settles at 306.0 / 254.0 / 263.9 ps (13.0 / 0.1 / 1.0 ps past it). Two errors, both of the
stand-in clock loads of the helper runs and the rotator bench (1.33 fF a slicer clock pin, 0.9 fF
a demultiplexer clock pin, benches/blocks/pll_step.py CLOCK_LOADS): the held run's ring state,
carried into the lane, drives real loads there, so I comes out of the dividers some picoseconds
later than in the held run; and the lock point itself lies 13 ps later at ss on the real loads.

**Next (attempt 3).** The probe and the held run on the lane's real clock loads (the slicers,
demultiplexers and dividers as in the lane, the data inputs quiet; starts, none of the IP's
figures), and the lock point read in the held run from its mean pump current (the XOR pump's gain,
rotator.icp_a_per_s), or the rotator bench on the same real loads; then the acquisition starts
within a picosecond or two of its lock at every corner.
