# bench model: a failed family training or drift tour printed stand-in figures

**Seen.** benches/lane.py's channel_job wrote `sampling_margin_mv = -1000.0`, `lock_word_clocks =
100001` and every bit of the 2000-word hold as an error for a host channel whose training failed,
and bench model went on: family_figures then printed `family_sampling_margin_min_mv = -1000`, a
literal that the row model_family_margin read as if it were a margin. The drift tour
(benches/lane_training.py train_all) did the same for a tour that never locked: 3,632,000 drift
errors (every bit of a tour that never ran) and -1000 mV for both drift margins.
tests/test_family_link_watch.py, run on a copy of ad6d50f, failed on every one of these forms.

**Cause.** A failed side run was turned into numbers that pass through every check as figures: a
row then fails by a value nobody measured, or, with a looser limit, would pass on it.

**Fix.** A failed family training prints `<channel>_training_failed = 1` and its fail bits, a
comment line naming the channel, its state, its fail bits and its run folder, and no margin: its
family margin is left out, so model_family_margin fails for a missing figure, and the channel
counts as alarmed in family_link_alarms (the project's row model_family_link_alarms). A drift tour
that did not lock prints no drift_errors and no drift margins: their rows fail for the missing
figure. The bench still exits 0, since a non-zero exit turns every row of the bench into an error
rather than a failure, and the planted fault tests/faults/thr_dac_attenuator_dropped_digit.patch
is caught only by spec:lock_time failing. lock_word_clocks keeps 100001 for a training that did not
lock: the harness runs each training to DONE, FAILED (final: the training leaves the relock bit
clear) or lock_time's own 100,000 word clocks, so 100001 is the least whole count that says "not
locked within the limit", a censored measurement that the log names, not a guess at a lock time
(train_all's docstring).

**After.** signoff sim runs of bench model at tt and ss (build/dev/fw_model_tt, fw_model_ss of
2026-12-23): every figure as in the CI run of 468c1cc, no training failed; the 17 tests of
tests/test_family_link_watch.py pass, among them one that fails every training as the fault does
(100001 printed, no drift or family-margin figure, 5 channels alarmed). The fault itself was not run
end to end by these runs; the CI run plants it.

**In CI** (recorded 2026-12-23). Bench model's family trainings (the bench channel, ch2db, ch4db,
ch6db, ch10db) read ALARM, THRW, SLIPPK, INTEGPK and STATUS through the register port at the end of
their 2000-word hold (7 windows judged): family_link_alarms 0 at tt, ss and ff in the clean-clone
CI run of b8e8322 from 2026-12-23T13:00Z (INTEGPK 880-912, SLIPPK 0, 7 windows judged on every
channel), against the project's row model_family_link_alarms (max 0).
