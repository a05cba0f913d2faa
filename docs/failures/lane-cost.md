# lane: bench lane's cost, attempt 1 (aim: at most 15 CPU minutes a lane, quiet machine)

**Seen.** lane_cpu_s = 1477 CPU s at tt (signoff sim run build/dev/s3_tt of 2026-12-21, load
average 12-40 on 8 cores while it ran, 12.7 at its end) and 1416 CPU s at ss with every wire
doubled (build/dev/s3_ss, run ss_cwire_3e-16, load 12-40), 1251 CPU s at ss (the same folder,
run ss, acquisition 22 periods, load average 2.0 at its end, higher before). Of the tt run: blocks 168 CPU s (no
PLL step), blocks and training together 186 (model_cpu_s), the lane's one transient about 1290
(data_cpu_s_per_bit 1.71 over 47 ns: 28 reference periods of acquisition, 8 settling and 130
compared symbols, the tail), its operating point included. No run was made on a quiet machine;
the tool notes' factor of about two between a loaded and a quiet run would put it near 750 CPU s,
which is an estimate, not a figure.

**Cause.** The acquisition now runs on the whole lane (the real clock loads, as required):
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
its end, the machine shared with other runs); model_cpu_s 223.4 of it, the transient about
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

## Attempt 3: the clock start on the lane's real clock loads, its lock point from the held run's pump current

**Built** (benches/lane.py: Lane.start_deck, Lane.clock_start, locked_start_s, pump_means_a,
start_nets). The probe and the held run place the lane's clocking with every threshold DAC (at the
logic's codes), slicer and demux12 as circuits/rx_lane.sp places them, the logic's pin loads on din
and clk_2g, the slicers' data inputs sp, sn quiet at the front end's output common mode (blocks
front_end cm_v); vctl held by the bench, the pump's slow node nd started at vctl. The held run (3
reference periods) aims the reference at the rotator bench's lock point after I, as before; its mean
current into vctl over the last period, over the pump's gain (rotator icp_a_per_s), moves the lane's
reference by I / icp (later for a current into vctl: a c0 late). With nd from 0 V that current took
4-5 periods to settle (15.2, 7.3, 2.1, 0.94, 0.75, 0.74 uA), with nd at vctl 1.22, 0.68, 0.64, 0.67
uA (scratch runs build/dev/l3_check of 2026-12-21 at tt, the reference some 10 ps from its lock).

**Seen** (signoff sim runs of 2026-12-21 in branch i14-lane3's worktree at commit b0fa871, a machine
shared with other runs: load average 13-27 while these ran):

| run | corner | pump current a period (nA) | move | acquisition, drift at 8, 10 ... (ps) | periods (attempt 2) | lane_cpu_s (load at end) |
|---|---|---|---|---|---|---|
| build/dev/l3_ss2 | ss, wires doubled | +634, +1060, +988 | +14.97 ps | -3.16, -1.28, -0.32, +0.06, +0.14 | 16 (26) | 1395.3 (23.8) |
| build/dev/l3_ff | ff | +1660, +149, +39 | +0.54 ps | -6.06, -5.25, -4.17, -3.06, -1.98, -1.16, -0.56, +0.03, +0.60, +0.83 | 26 (24) | 1807.6 (17.6) |
| build/dev/l3_tt | tt | +759, +156, +124 | +1.74 ps | -4.70, -5.15, -4.09, -3.00, -2.05, -1.47, -1.11 | 20 (12) | stopped at 20 periods (1054 CPU s so far) to free a core |

Every lane row met at ss with doubled wires and at ff: 0 symbol errors in 130, lock drift +0.57 and
+0.43 ps over the compared window, least eye 104.9 / 78.3 mV, sampling margin 52.3 / 36.1 mV, model
agreement 3.5 / 2.3 % and 3.2 / 6.3 % (eye height / margin; ss with doubled wires / ff). At ss the start lay where it was aimed: the lane's first reference periods read 313.0, 312.4,
313.9 ps after I against the held run's 315.1 ps, and the lane settled at 313.6-314.8 ps. At ff it
did not: 257.8, 258.3, 259.8, 261.0 ps after I in the first periods against the held run's 263.5 ps,
settled at 263.4-264.5 ps, so the loop's lock point was right and the hand-over moved I by some 6 ps.
The held run's last c0 edges carried on at their period against the lane's first ones: +0.56, +2.88,
+2.73, +4.17, +3.18, +3.95 ps (c0 late within four edges), and the lane's vctl stood at 354.2 mV on
average over 0.10-0.25 ns (least 351.7 mV) against the 361.5 mV it starts at.
With the loads' own node voltages in the lane's .ic as well (845 of the held run's nodes, not only
the clocking's 189; signoff sim run build/dev/l3b_tt at tt, commit 8949532) the drifts were the same
within 0.05 ps (-4.71, -5.20, -4.12, -3.02, -2.06, -1.48 ps at 8 ... 18 periods), so the loads' state
at the hand-over is not the cause; -1.48 ps at 18 periods lay just outside the 1.48 ps band and that
run stopped at 26 periods (+0.04 ps): every lane row met (0 symbol errors in 130, lock drift -0.01 ps,
least eye 88.1 mV, sampling margin 40.6 mV, model agreement 4.2 / 1.8 %), lane_cpu_s 1658.5 at a load
of 10.7 as it ended (model_cpu_s 243.0, data_cpu_s_per_bit 1.83).

**Cause.** Two left, neither a load error. (1) The hand-over of vctl: the held run holds vctl with
an ideal source, so it has no ripple, and the lane starts vctl at its mean while its pump at once
drives R1 and C2 (0.62 ns) from whatever point of its 2 GHz cycle the hand-over falls on; at ff vctl
ran up to 10 mV low for some 0.2 ns and c0 came 3-4 ps late, of the size of the 4.7-10.6 ps that
attempt 2 put down to the stand-in loads (at ss with doubled wires, where the lane started within
2 ps of its lock, vctl stood 1.6 mV above its start over 0-0.10 ns and 1.8 mV under it over
0.25-0.50 ns, and c0's first six edges kept to the held run's within 0.22 ps). (2) The logic's vctl against the lane's lock: 0.3732 against 0.3737 V at tt
(build/dev/l3_tt), which the loop must integrate onto C1 through the phase error (C1 dV / icp, about
26 ps ns of it for 0.5 mV); attempt 2's start, 4.8 ps early at tt, happened to supply part of it,
and a start at the lock phase does not. The loop then settles on its R1 C1 tail, so 16-26 periods
where 10 are the stop rule's least. The start runs on the real loads also cost some 110 CPU s (about
960 devices at about 25 CPU s a ns for 1.5 + 3 periods: the 1.5-period probe took 36 CPU s and a
4-period held run 102 in build/dev/l3_check) against some 6 for the stand-in decks: at ss with
doubled wires the bench cost 1395 CPU s (load 23.8) with 10 periods fewer than attempt 2's 1460
(load 6.9).

**Tried after, not kept** (design runs of 2026-12-21 in this worktree, the lane's first 3 periods
only, build/dev/l3c_ff at commit ac8406f and l3e_ff, l3e_tt at 91ae621): C1's node held instead of vctl in the held run, so
that vctl carries the ripple into the lane. The held run is then a closed loop of type 1 (R1's
proportional path; about 2.6 ns by Kvco 8 GHz/V, icp 7e4 A/s and R1 2.7 k, an estimate), its mean current settles towards (lock vctl -
logic's vctl) / R1 rather than reading the phase, and in 3 periods not even that (-15.2, +1.45,
+0.80 uA at ff with the loop filter's hold started off; +11.1 ps of move, against +0.54 with vctl
held): reverted (commits 734cc91, 360799f).

**Where 900 CPU s stands.** Not reached; best figure of this attempt 1395.3 CPU s (ss with doubled
wires, load 23.8), against 1124-1469 in the clean-clone CI run of 0b11a81 and 1232 at tt alone on
the machine (attempt 2). What one lane costs on this bench (tt, figures of the runs above and of
attempt 2): blocks 217-223 CPU s (ring 53-66, front end 30-31, slicer 25-26, rotator 100-110, from
blocks_detail.json of build/dev/l3_*) and the training, together model_cpu_s 243-250; the clock
start 6 (stand-in decks) or about 110 (real loads); the lane's operating point with its .ic some
tens of CPU s; then about 30 CPU s a simulated ns of the whole lane: at least 10 reference periods of
acquisition (the stop rule's 8-period window and its second check 2 periods later) and the data run's
8 settling and 130 compared symbols with the delay and tail (about 18.3 ns). The least this
architecture can cost is therefore about 250 + 6 + 30 x 28.3, some 1100 CPU s, with a start at the
stand-in decks and an acquisition at its least; 900 needs about 7 ns fewer of the whole lane or
cheaper blocks.

**Next** (a rethink, this being the third attempt). The start: vctl's .ic on the ripple that the held
run's own pump current makes on R1 and C2 at the hand-over instant, not at its mean, and the
logic's vctl error taken as it is. The cost: the floor above is the bench's shape, not its start;
900 CPU s needs the lane's transient some 7 ns shorter (the compared window opening on the
acquisition's own locked window instead of after it would save up to 8 ns, a shorter lock window
some 4) or bench lane's blocks cheaper (the rotator's record, 100-110 CPU s, now only the held run's
first aim and the model's law), each a change of what a row or the blocks mean.

**Clean-clone CI runs since** (recorded 2026-12-23; lane_cpu_s at tt / ss / ff, then ss with every
wire doubled):
- 0b11a81 from 2026-12-21T06:22Z (attempt 2): 1124 / 1434 / 1469 at tt / ss / ff.
- 7f370b3 from 2026-12-21T21:33Z: 1038.2 / 996.7 / 1167.3, 875.8.
- 2971c0b from 2026-12-22T02:15Z: 1163.4 / 1275.1 / 1405.5, 1107.9, with the front end at four
  boost codes and the longer training (blocks and training 252-258 CPU s against 158-162), on a
  machine slower a CPU second than the run before; the lanes on host channels 1239.6 (ch10db, tt)
  and 1274.1 (ch2db, ff).
- 55e96db from 2026-12-22T13:40Z: 904.8 / 1001.5 / 1133.1, 877.4, on a machine faster a CPU second
  than the run before (bench rotator 408-423 CPU s against 508-529).
- 468c1cc from 2026-12-23T01:43Z: 1303.5 / 1318.6 / 1392.7, 1089.0, with the eye monitor (127 of the
  lane's 1501 devices; the tt deck's first 8.25 ns 263.6 CPU s against 232.8 without it, design runs
  build/dev/cut_mon, cut_nomon of 2026-12-23 in branch i27-monlane's worktree) and its kick
  measurement (14-20 CPU s a lane); the host-channel lanes 1220.2 (ch10db, tt) and 1281.8 (ch2db, ff).
- b8e8322 from 2026-12-23T13:00Z: lane_cpu_s 990-1260.
The aim stays out of reach in this bench's shape (Where 900 CPU s stands, above).

## CI on two cores: where bench lane's CPU goes, and what that leaves to cut

**Seen.** In the clean-clone CI run of b8e8322 (2026-12-23T13:00Z, load 23 on 8 cores) bench lane
ran ten transistor lanes, 977-1420 CPU s each (lane_cpu_s, noisy_lane_cpu_s, ch10db_cpu_s,
ch2db_cpu_s, mm*_seed_cpu_s), some 180 CPU minutes with model_cpu_s (234.8-245.5 a bench run) and
the monitor's in-situ thresholds (23.4-39.1 a lane): the largest share of CI's some 700.

**The profile** (signoff sim run build/dev/lane/base_tt of 2026-12-23 at c2c10be, tt, 2 cores of the
budget, load 7.6 at its end; every figure but the CPU seconds and the load equal to the CI run's, 174
of 174; each batch deck's CPU from its deck_cpu.tsv, the shared-library transient's from this process's
CPU polled against its log): lane_cpu_s 1166.2 = blocks 188.0 (ring 47.7, front end 70.9 of which
the four boost-code pulse decks 70.3, slicer 12.7, rotator 56.6 of which rot_codes 53.7, loop
filter 0.0) and the training, together model_cpu_s 243.0; the monitor's in-situ thresholds 22.6;
the clock start 7.6 (lane_probe 2.44, lane_held 5.15, bias_point 0.05); the CTLE's DC sweep 0.02;
the one transient some 892: its operating point with the first 8.8 ns 218 (about 33 of it the
operating point, at the 2 ns segments' 20-23 CPU s a ns), the acquisition to 24 reference periods
(24.8 ns) 552 with it, the data run's 18.1 ns (8 settling and 130 compared symbols, the delay,
the tail) 340. The acquisition is 62 % of the transient, and the transient 77 % of the lane.

**What it leaves to cut without changing a figure's meaning.**
- Shared now: the noisy lane runs the quiet lane's circuits at ff from the same codes, and its
  lane_probe, lane_held and monitor_insitu decks were the quiet lane's line for line (CI run of
  b8e8322, ff/noisy against ff): it takes the quiet lane's (lane_deck.lane_start), about 8 CPU s of
  held clock runs and 25-28 of in-situ measurement a bench run at ff.
- Not worth sharing: a host channel's lane measures nothing another lane measures at a cost
  (fe_cin 0.2, fe_noise 0.02, bias_point 0.03, rx_cm 0.00, ctle_sat 0.02 CPU s, equal decks; its
  four pulse decks are its channel's, its clock start and monitor its own codes'); a die shares
  nothing (every deck of ff/mm01/die differs from the nominal's, the transmitter's files aside:
  every instance is its own cell); the slicers' threshold decks (11, about 8 CPU s) already run
  once a corner (the dies take the nominal slicer record).
- Not cut: the acquisition. No lane starts locked: c0's drift over the first 8 periods read 1.9
  to 44.4 ps (either sign) on the nine lanes of the CI run of b8e8322 that check it (the noisy lane
  acquires for a fixed 24), and the lock rule held after 20-36 periods. The lead-in is the PLL's
  own acquisition from the logic's vctl (the lane starts at it: start_codes_from_logic;
  acquire_ref_periods counts it), and attempt 3 above (the start on the real clock loads) did not
  make it cheaper. What would: the compared window opening inside the
  acquisition's last locked window rather than SETTLE_SYMBOLS after it, up to 8 ns, about 170
  CPU s a lane at tt's 21 CPU s a ns, some 1700 over CI's ten lanes; that moves which symbols a
  row judges, a change of what the rows mean, not made here.

**The operating point** alone (the CI run's tt lane_run deck with a 2 ps transient, design run
build/dev/lane/op_test of 2026-12-23): 31.9 CPU s, 625 iterations: the direct Newton fails, then
ngspice's dynamic gmin stepping. `.options noopiter` would skip the failing direct Newton (at most itl1, 100
iterations by default, some 5 CPU s a lane at 50 ms an iteration) but orders the matrix on other values, so every later solve's rounding moves: not taken.

**After** (each non-CPU figure equal to the CI run of b8e8322's, digit for digit):
- tt, signoff sim run build/dev/lane/after_tt of 2026-12-23 at a2bf5b8 (2 cores of the budget, its
  tt_cwire_3e-16 row stopped; load 6.6 at its end): 174 of 174 figures equal; lane_cpu_s 1144.4
  (CI 1145.0, base_tt 1166.2), ch10db_cpu_s 973.0 (CI 977.0, base_tt 1027.5): nothing at tt is
  shared, the differences are the load's; the transient's log: the operating point with the first
  8.8 ns 205.3 CPU s, 2 ns segments 35.3-47.3, the data run 345.5, the transient 869.6, the
  operating point and acquisition 60 % of it.
- ff, design run build/dev/lane/ff_noisy of 2026-12-23 at a2bf5b8 (the bench's own lane_start,
  start_noisy and lane_steps on the CI run's ff header, cells, blocks and training codes, the two
  lanes beside a host channel's lane on 2 cores): the nominal and the noisy lane's lane_run decks
  equal the CI run's line for line, and 179 of 179 of their figures equal; noisy/ ran no
  lane_probe, lane_held or monitor_insitu (7.6 + 28.8 CPU s its start costs, which the nominal
  lane's deck_cpu.tsv and monitor_measure_cpu_s show); noisy_lane_cpu_s 1294.8 against the CI run's
  1117.2 at a heavier load (noisy_data_cpu_s_per_bit 1.903 against 1.589, +20 %), so the saving
  shows in the decks not run, not in that figure.

**Also found.** A side job (a host channel's lane, a die) holds one core of the budget and ran its
block pools inside it at once: the front end's four boost-code pulse decks, the ring's and the
rotator's pairs, four ngspice processes in one core (seen in base_tt: tt_cwire_3e-16's ch10db job,
fe_pulse_b0 .. b3 at 99 % each). cores.held now gives a thread inside an inherited core that core
when no other thread computes in it, else a free core of the budget, or waits
(tests/test_cores.py).
