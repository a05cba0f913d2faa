# lane: the PLL read locked on one window while it was still settling

**Seen.** Bench lane at ff with issue 13's CTLE (design run build/dev/lane5_ff of 2026-12-20 in
the CTLE's worktree, commit 7dd1290): the acquisition runs from the logic's codes read c0 drifting
-54.51, +4.22 and -0.62 ps over their last 8 reference periods; the third read locked (at most
3.0 ps), so the data run started from its state, and over the data run's compared window c0
drifted -3.33 ps: "NOT LOCKED", and the bench counted all 130 symbols as errors, though every
decision was right. At tt and ss the same tree locked in the second run and the data runs drifted
less than 3 ps.

**Cause.** After the logic's codes the transistor PLL pulls in its phase (the first run's tens of
ps) and settles with a slow swing of its frequency around the reference's (the loop's bandwidth
is a few MHz; the three readings change sign). One window of 8 periods reads the frequency error
at one moment of that swing: a reading under 3 ps can be a zero crossing, not the end of it.

**Fix.** benches/lane.py acquire: the acquisition ends only when ACQUIRE_LOCKED_RUNS = 2 runs in a
row read locked (a lock that breaks restarts the count), with ACQUIRE_RUNS = 5 runs at most
(test_acquire_needs_two_locked_runs_in_a_row). The lock rule itself (3.0 ps over the window, in
every run and in the data run) is unchanged. It costs one more 24-period clock run at every corner;
issue 14's acquisition in one deck that stops at lock is to take this over.

**After.** The figures are the clean-clone CI run's at the end of issue 13 (README, Results).
