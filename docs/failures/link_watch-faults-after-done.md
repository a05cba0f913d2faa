# train_seq / ref_monitor: faults after DONE that nothing flagged

- Seen: the logic bench's cases of the link watch on the RTL of 806bed2 (a worktree of that commit
  with this bench; design runs build/dev/old_watch, build/dev/old_eyes and build/dev/old_watch2 of
  2026-12-23, the model's plant on the example blocks unless named):
  - a threshold DAC stuck after DONE (watch_stuck_mid0: phase A's middle at code 0;
    watch_stuck_high128: phase A's high at 128): `lol` 0, DONE and `locked` 1 for the 1,056 word
    clocks watched, 9,005 and 6,438 PRBS errors, no fail bit, LOSS 0;
  - the transmitter stepped to +1500 ppm of the reference after DONE (watch_beat), the PLL locked:
    `lol` 0, DONE and `locked` 1 for 4,160 word clocks, 20,261 PRBS errors; the CDR's lock flag high
    throughout, its integral from 16 to 1,104 LSB;
  - the transmitter stepped from +100 to -100 ppm (watch_freq_step): `lol` high and `locked` low
    for 768 word clocks, then low again, DONE, 0 PRBS errors, no fail bit, LOSS 0: `lol` neither
    latched nor meaningful;
  - WATCHL read X from the first short window's acknowledge after DONE (watchl_after_done);
  - with relock, FAIL2 read 0 right after the watch's flag (lol_pull_beyond_reach): the restart
    cleared fail bit 11 in the flag's word clock;
  - four equal eyes in the boost search (boost_equal_eyes on blocks_tt_boosts_bench.json with every
    code's pulse the same): code 3 chosen on scores 24, 25, 25, 26 (noise seed equal_eyes_5), code 1
    with two other seeds.
- Cause: after DONE only ref_monitor's watch ran (the oscillator against the reference), which the
  PLL keeps at the rate whatever the data do; `locked` was `SDone && cdr_locked`, so `lol` followed
  cdr_vote's lock flag, which counts the votes' balance only (a beat balances them; an integral's
  slew unbalances them for a while); the register behind WATCHL (wldev_hold_q) had no reset and
  was copied out at every short window; relock restarted in the loss's word clock; the tie rule was
  a strict >, so a one-step lead of the scan's noise won.
- Fix: rtl/link_watch.sv (the CDR's lock flag low for 4096 word clocks, its integral at 488 ppm,
  slips, each data slicer's density of ones and each phase's bubbles over 256-word windows; ALARM
  names the alarm, THRW the slicer); `locked` = DONE, every loss leaves DONE (`lol` latched until the
  next DONE) and counts in LOSS; wldev_hold_q with the reset; relock after 4 ticks in FAILED; the
  tie rule with a margin of 2 steps (train_seq.sv's header derives it); the frequency check counted
  again at the last centring's lock.
- After: signoff sim run build/dev/w_logic of 2026-12-23, 38 cases, 0 failures: the stuck DACs
  flagged 271 word clocks after the fault, naming the slicer (THRW 0x102, 0x004); the beat 271
  word clocks after the step (slips); the frequency step raised nothing over 3,000 word clocks
  (`lol` 0 at every word, ALARM 0, the CDR's lock flag low for 768 of them); WATCHL 0 at every word
  clock from DONE; the relock after 432 word clocks in FAILED; four equal eyes keep code 0 (scores
  24, 25, 25, 26).
- Merged (recorded 2026-12-23): run_logic.py run build/dev/trial_logic_all, 43 cases, 0 failures.
  The case watch_freq_ramp (+100 to -100 ppm over 2000 word clocks after DONE) raises no alarm, 0
  errors (run_logic.py run build/dev/ramp_logic of 2026-12-23); it passed on 806bed2 too, so it was
  not seen failing first.
