# bench lane: a halt that lands on the reference's edge read as a transient that ended early

## Seen
The noisy lane at ff with every wire load doubled (bench lane's row ff_cwire_3e-16, not one of
CI's rows) stopped at its first halt, 24 reference periods after the reference's start:
"ngspice_shared: the transient ended at 2.427e-08 s, before 2.427e-08 s" (signoff sim run
build/dev/k21_lane_ff2 of 2026-12-21 in branch i21-ring's worktree). Run again alone at the 1 ps
fallback step it stopped at the same instant (design run build/dev/nz2_ffw of 2026-12-21, main at
7fb3b9f with the fallback widened for the test, not kept). ngspice's log shows, as in every lane
run's first halt, "condition met: stop when time > 2.42706e-08", "doAnalyses: Too many iterations
without convergence" and "tran simulation interrupted": the same three lines stand in the CI run
of 7f370b3's noisy lane at ff, which went on, so they are ngspice's words for a halt by `stop`,
not a failed convergence.

## Cause
Every halt of the lane's transient (benches/ngspice_shared.py Session.run_to) is at
t_s = t_ref_start + n / f_ref, and the reference is a PULSE source that starts at t_ref_start
with period 1 / f_ref, so t_s is one of its breakpoints, where ngspice always places a time point.
The command sends t_s in 10 digits ("stop when time > 2.427059926e-08"); ngspice halts on the
breakpoint's time point, which lies past that rounded value, but the bench compared the last time
point with t_s itself, which can lie a fraction of its last digit above it: then the breakpoint
is "past" for ngspice and "before" for the bench. Whether a run meets it depends on where the
rounding falls, so any lane run, quiet or noisy, could meet it.

## Fix
Session.run_to compares the last time point with the stop as ngspice reads it (t_s rounded to the
command's 10 digits), and prints both with 10 digits when it does fail. The command that ngspice
gets is the same string as before, so no run's time points or figures change.

## Figure after
The same noisy lane at ff with every wire doubled, run again alone on main with the fix at the
2 ps step (its job from build/dev/k21_lane_ff2: the training's codes and blocks of that run; design
run build/dev/nz2_ffw of 2026-12-21): past its halt at 24 reference periods, 0 symbol errors in 130,
least eye 81.1 mV, sampling margin 23.3 mV, the quiet lane's lock rule held over the compared
window, 38.7 mV rms of common mode at the transmitter, 2.40 mV rms at the lane's vdd, the CTLE's
least saturation margin -15.0 mV (N2), 948 CPU s. `make test` passed (420); no whole CI run was
made of the fix.
