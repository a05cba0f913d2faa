# lane: the data run's clock loads moved the PLL's lock phase inside the compared window

**Seen.** Bench lane at ff with the redesigned CTLE and slicer: 0 wrong decisions, but the lock rule
read c0 drifting -3.33 ps over the compared window against its 3.0 ps (design run
build/dev/lane5_ff of 2026-12-20 in the CTLE's worktree, commit 7dd1290), and -3.32 ps on the
merged tree (signoff sim run build/dev/lane_ff_merged of 2026-12-20 at c32538f), so the bench
counted all 130 symbols as errors. The same bench before that redesign read -2.31 ps at ff (clean-clone
CI run of 94ae8e1, 2026-12-20T13:07Z): thin already.

**Cause.** Not the acquisition: a clock-only run continued from the last acquisition run's state
stayed within -0.14 ps over 24 reference periods (scratch deck build/dev/exp_ff/expA of
2026-12-20). In the data run c0's edges against the reference's grid moved -0.55, -1.81, -3.00,
-3.86, -4.08 ps at 1.5, 4.7, 7.7, 10.7, 12.2 ns and then stayed within 0.4 ps (read from that
run's data.dat): a step of the loop's lock phase, settled in about 12 ns. The clock runs carry
stand-in capacitors for the data path's clock loads (1.33 fF a slicer clock pin, 0.9 fF a
demultiplexer clock pin); the real pins of the data run load the clock buffers and the first
divider differently, the divided clocks reach the phase detector later or earlier, and the loop
moves the ring to a lock phase some 4 ps away. The first attempt, ending the acquisition only after
two locked runs in a row (commit 6788015, reverted), answered a cause that the scratch run ruled
out.

**Fix.** SETTLE_SYMBOLS 8 -> 112 (14 ns) in benches/lane.py: the data run's first 14 ns carry data
but are not compared, so the compared window and its lock rule (unchanged: 3.0 ps, 5 mV of vctl
trend) start after the step has settled. It costs some 14 ns of the whole lane a corner. The
lasting fix is the real loads in the clock runs (the acquisition rebuilt as one deck that
stops at lock, seeding the data deck).

**After.** Signoff sim run build/dev/lane_ff_settle of 2026-12-20 and the clean-clone CI run at the
end of the front end's redesign (README, Results).

**Lasting fix.** The clock runs with stand-in capacitors are gone: bench lane
acquires on the whole lane, every slicer, demux12 and divider on its clock as in the data run,
and the data run is that transient continued (benches/lane.py, Lane.lane_run), so the lock it
stops at is the data run's own; SETTLE_SYMBOLS is 8 again. The runs that showed it are named in
docs/failures/lane-acquisition-start.md.
