# lane: the one-deck acquisition's first starts

The aim: bench lane acquires the clock in one deck that stops at lock, on the data path's
real clock loads, and seeds the data run from its end. The bench now runs the whole lane in one
transient through ngspice's shared library, halting every 2 reference periods to read the lock
rule; the data run is that transient continued. Its first two starts failed; all three runs below
are design runs at tt of 2026-12-20 in this worktree (build/dev/l1_tt, l2_tt, l3_tt), from the
same blocks and training (build/dev/prep_tt: band 13, code 255, vctl 0.3751 V), on a machine
loaded by a CI run (load average 30-43 on 8 cores).

**1. The reference idle for a probe (l1_tt).** The lane started from 0 V with uic (ring taps set
apart, bias, DACs, vctl and the pads given), the reference held low for 1.5 periods while the
bench read I's phase, then started at I's lock point (ngspice `alter` in the halt).
*Seen:* vctl rose from 0.375 to 0.418 V within 1 ns and stayed near 0.40 V while the reference
was idle; I's periods were 905, 960, 970, 995 ps; the reference, started 40 ps from its lock
point, found c0 75 ps off it 2 ns later, and the lock rule held only after 24 periods (c0 drift
+52.8, +44.2, +33.6, +24.3, +16.1, +10.0, +5.5, +2.4 ps over the last 8 at 8 ... 24 periods).
The lock point itself was right: the loop settled with the reference 253.4 ps after I against
the 253.9 ps that the rotator's law gave. The data run then sampled 51.6 ps off the eyes'
centres (31 symbol errors of 130).
*Cause:* (a) the pump started from 0 V: xor_cp's balancing amplifier's gate g at 0 V turns both
pmos pumps fully on (a known weakness, docs/failures/lane-clock-training-start.md), and with the
reference idle the phase detector is not balanced (about 10 uA into vctl); (b) the transmitter
was placed against a reference starting at t = 0 (t_first_for), not at its real start.
*Fix:* t_first_for takes the reference's start (test_transmitter_follows_a_reference_that_starts_late);
the probe moved out of the lane's run (next).

**2. The reference from the start, the pump from 0 V (l2_tt).** I's phase from pll_step.py's
probe run (vctl held), the reference started at 714 ps at I's lock point, the lane from 0 V
with uic. *Seen:* at 8 and 10 periods c0 drifted -459 and -469 ps over the last 8 (the ring
about 5.7 % fast), vctl 0.416 V: the loop slipped cycles; the run was stopped there.
*Cause:* the same pump start: vctl kicked some 40 mV up in the first nanosecond (Kvco about 8
GHz/V, so the ring some 8 % fast) before the loop could act, now with no idle time for it to
share into C1.
*Fix:* the clocking starts from pll_step.py's held run (the whole PLL but its loop filter, vctl
held at the logic's voltage, 2 periods, the reference at its lock point): its 189 node voltages
(the pump's g and nd among them) start the lane with uic (Lane.clock_start).

**3. The clocking from the held run, with uic (l3_tt).** c0 drift -29.0 ps over the last 8 at 8
periods (vctl trend -18 mV), -3.0 at 10, then +5.5, +9.7, +11.2, +10.9, +9.7 ps at 12 ... 20
periods; stopped there. *Cause:* a hand-over with uic starts every device's internal nodes at
0 V (`.ic` cannot name them); an earlier run saw the clocks move by some 33 ps so
(docs/failures/lane-clock-training-start.md), and the loop's R1 C1 tail (10 ns) then holds the
drift above the lock rule for tens of periods. *Fix:* the lane starts from its operating point
with the held run's 189 node voltages held, released at t = 0 (no uic; the DACs, CTLE, slicers
and demultiplexers at their operating point with them).

**4. The operating point around the held state (l4_tt).** The operating point took ngspice's
dynamic gmin stepping and converged. c0 drift +15.7, +26.3, +22.3, +17.2 ps over the last 8 at
8 ... 14 periods, vctl trend -12.5 mV over the first 8; stopped there. *Cause:* the held run's
reference was continued by a new generator that started at the held run's start phase (714 ps)
from t = 0, so the reference stood low for its first 0.7 ns where the held run's pulse was still
high: the phase detector saw a missing edge and pumped vctl, the same kick as in 1.
*Fix:* the lane's reference continues the held run's (refclk.continued_source_line: the
generator's delay one period earlier, negative, so the edge before t = 0 is under way; ngspice's
PULSE takes a negative delay, checked on a 3 ns deck: falling mid-edge at 226.5 ps and rising
at 726.5 ps for -286 ps).

**5. The acquisition stopped on the loop's ringing (signoff sim run build/dev/s2_tt of
2026-12-20, load average 21-40).** With the reference continued the loop locked fast: c0 drift
-6.54 ps over the last 8 at 8 periods, +0.28 ps at 10, where the acquisition stopped. The
compared window that followed (symbols 88-217) read +5.08 ps against the lock rule's 3.0 ps, so
all 130 symbols counted as errors, although every decision was right (least one-sided margin
39.7 mV, sampling 4.7 ps before the eyes' centres, eye heights 89.5 / 93.5 / 90.6 mV).
*Cause:* one check at 3 ps over 8 periods is a weaker rule than the compared window's 3 ps over
16.25 ns, and a ringing drift passes it as it crosses zero. *Fix:* the acquisition stops when
the drift lies within the compared window's own rate (ACQUIRE_DRIFT_PS, 1.48 ps over 8 periods)
at two checks in a row.

**6. After.** Signoff sim run build/dev/s3_tt of 2026-12-21 (commit 84c4bdf, load average
12-40, its processes stopped for some minutes by other work on the machine): c0 drift -6.54, +0.28, +2.80
... +1.97, +1.46, +1.13 ps at 8, 10, 12 ... 24, 26, 28 periods, the acquisition stopped at 28;
the compared window (symbols 232-361) read +0.07 ps and +0.11 mV, 0 symbol errors in 130, eye
heights 88.6 / 93.9 / 90.8 mV, least margin 41.2 mV, sampling 4.4 ps before the centres. The
same bench at ss with every wire doubled (build/dev/s3_ss, run ss_cwire_3e-16): stopped at 30
periods, +0.59 ps over the compared window, 0 errors, least eye 105.7 mV. The cost this left is
in docs/failures/lane-cost.md.

**7. The stop on the ringing again, at ff (signoff sim run build/dev/m_ff of 2026-12-21, main's
merge of this work).** The drift over the last 8 periods read -14.28, -9.06, -4.65, -1.35, +1.03 ps
at 8 ... 16 periods: two checks in a row within 1.48 ps, so the acquisition stopped at 16, with the
drift still rising through the band; the compared window that followed read +3.11 ps against the
lock rule's 3.0 ps and all 130 symbols counted as errors (every decision right). *Cause:* two
checks within the band say nothing of where the drift is going; a ringing that crosses the band
slowly enough passes. *Fix:* the second of the two checks must also lie within ACQUIRE_SETTLED_PS
(a quarter of the band, 0.37 ps) of the first (lane.acquired; the tt run's stop at 28 periods,
+1.46 then +1.13 ps, passes it; test_acquisition_stops_only_on_a_settled_drift). The ring curve of
lane-cost.md's attempt 2 also starts the loop nearer its lock at every corner.
