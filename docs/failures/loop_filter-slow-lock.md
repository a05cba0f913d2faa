# loop_filter: the transistor PLL did not lock within the lane bench's clock training

**Seen.** Lane bench, clock training at tt (band 11, rotator code 0, vctl started at the band
search's 0.346 V), with the first loop filter R1 1.3 k, C1 22 pF, C2 0.9 pF: after 36 and after
64 reference periods c0 still slipped against the reference (vctl about 0.346 V, c0 period
250.5 ps against the 249.98 ps of four times the reference), so the lock check failed. The
rotator design check (benches/blocks/rotator.py, behavioural VCO) had shown lock only 60-80
reference periods after release with this filter.

**Cause.** That filter crossed over at 31 MHz with its zero at 5.6 MHz: the R1 C1 time constant
(29 ns) set a lock tail of tens of reference periods, and the loop's pull-in from a frequency
error of a few tenths of a percent took longer than the training. A full-lane run costs about
25 s of CPU a nanosecond and the clocking alone about 13 s, so a training of 100 periods or more
does not fit the lane bench's budget (25 CPU minutes a corner).

**Fix.** R1 2.7 k, C1 3.7 pF, C2 0.23 pF: crossover 65 MHz at 8 GHz/V, zero 16 MHz, pole
272 MHz, 63 degrees of phase margin (the loop math is in circuits/loop_filter.sp), R1 C1 10 ns.
The 2 GHz ripple on vctl grows about fourfold (about 11 mV peak-to-peak, about 1 ps of clock
phase by estimate).

**After.** Lane bench, dev run `build/dev/lane_tt5` (tt): the PLL locked in the clock training
from the band search's vctl, c0 drifting +0.23 ps over the last 8 of 64 reference periods,
locked vctl 0.3483 V. The trace of that run showed the tail: c0's phase against the reference
moved 76 ps between 20 and 60 ns with a time constant near R1 C1, after about 18 ns of cycle
slips that started when the pumps' own start-up from 0 V (uic) pushed vctl from 0.348 V to
0.402 V in the first nanosecond. The bench now starts the loop from a state reached with vctl
held by a source for 3 reference periods (benches/lane.py, clock_start), so that start-up does
not reach vctl.
