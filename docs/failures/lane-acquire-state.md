# Bench lane: the PLL's second acquisition run started from three nodes

**Seen.** In the first design run of the new bench lane at tt (build/dev/lead/lane_tt),
the PLL's first acquisition run from the logic's codes (band 13, code 122, vctl
0.3751 V) ended 5.8 ps from locked; the second run, meant to continue from its last state,
started with c0 stuck near 0.54 V for about 100 ps and vctl falling 35 mV in 2 ns, and ended
41 ps from locked.

**Cause.** The clock run's deck had `save v(c0) v(ref) v(vctl)` ahead of `tran`, so its
`wrdata ... all` held only those three vectors: the next run's `.ic` set vctl and c0 and left
every other node to the operating point, a state the ring and dividers never had.

**Fix.** No `save` line in the clock run (benches/lane.py, Lane.clock_run): the last state is
every node voltage (193 nodes at tt). After it (build/dev/lead/lane_tt_b), the second run from
the first one's state locked: c0 drift -0.26 ps over the last 8 reference periods, and the data
run from there had 0 errors in 130 symbols, sampling 2.0 ps from the eye centres.
