# link_watch: faults after DONE that made errors with no alarm

- Seen: a design review's probes on the logic bench's plant at ad6d50f (no case held them): after
  DONE the transmitter stepped to +275 or -275 ppm (204 / 198 PRBS errors), the front end's noise
  raised to 20 or 30 mV rms (64 / 1,550 errors in 6,000 words), phase A's or phase B's middle
  threshold moved 30 or 40 codes (1,134 to 13,647 errors), the ring's table jumped by x0.85 (186
  errors): each with DONE, `locked` 1, `lol` 0 and no alarm to the end of the watch. After a trip of
  the link watch FAIL and FAIL2 read 0 (only ALARM named the cause), and EYESTAT's valid bit was never
  cleared by a new training. The new cases saw the same on the RTL of ad6d50f with this bench (run
  build/dev/logic/old_ad6d50f of 2026-12-23): the +-275 ppm steps DONE and `lol` 0 over 8,264 word
  clocks with 147 / 33 errors, the integral at 2,368 LSB at most; 20 and 30 mV of noise DONE over
  3,034 word clocks after the rise (23 and 1,672 errors in 6,000 words before it); EYESTAT's valid 1
  through a new training.
- Cause: the beat alarm sat at 4096 LSB (488 ppm), so a step that the CDR follows below that made
  errors while the integral slewed and no alarm; the slip alarm needs about half a UI of phase
  error, which a followed step never reaches. The eye monitor's flag was an absolute 20 codes from
  reset and no eye flag left DONE; 20 mV of noise leaves the example's eyes at 46-48 of 64 codes.
  No fail bit belonged to the link watch. The eye monitor's valid bit counted scans since reset.
- Fix: (1) IntegBeatLsb 1678 (200 ppm: twice the +-100 ppm need; the healthy links' INTEGPK is
  880-928): the +-275 ppm steps are flagged by the beat alarm 434 / 426 word clocks after the step.
  (2) The eye alarm (ALARM[7]): each eye's first reading after a training's start or the monitor's
  enable is its reference; a later reading below 7/8 of it is an alarm of the link watch (readings
  moved by one code at most over three scans on the tt, ss and ff measured records and ch10db): 20
  and 30 mV of noise are flagged 432 word clocks after the rise. (3) Fail bit 12 (FAIL2[4]): set by
  every alarm of the link watch that leaves DONE. (4) A training's start clears EYESTAT's valid bit
  and the flags.
- After: signoff sim run build/dev/logic/so_final3 of 2026-12-23, commit fbcc5b6: 53 cases, 0 failures, synth_cells 12526: the new cases watch_step_p275, watch_step_m275, eye_drop_noise20,
  eye_drop_noise30 and eye_valid_new_training pass, each seen failing first on ad6d50f; the quiet
  cases eye_alarm_quiet_tt / _ss / _ff / _ch10db raise no alarm; every earlier case passes (the
  +-100 ppm step and ramp with no alarm, INTEGPK 880 and 864 against 1678).
- Not repaired (`signoff/pending` logic-link-watch-threshold-in-eye, logic-link-watch-phase-b,
  logic-link-watch-ring-jump, logic-link-watch-margin-scan-pause): a data threshold moved inside its
  eye (the eye monitor's readings do not move: the band between the monitor's code and the data
  slicer's threshold is empty until the monitor's code reaches a level; in a design run A-middle's
  DAC held 30 codes above its trained code made 576 errors with the readings 64 / 64 / 65 against
  63 / 65 / 65, run build/dev/logic/b_try1 of 2026-12-23); phase B's eyes (no monitor on phase B's
  clock); the ring's table jump; and a margin scan still pauses every alarm of the link watch.

## The eye alarm at 7/8 tripped on the drift tour (2026-12-23)

**Seen.** In the clean-clone CI run of 8d92ddd (2026-12-23T18:59Z) bench model's drift tour at ss
left DONE: link watch ALARM 128 (the eye alarm), lol 1, the sequencer FAILED, drift_errors 65535
and drift_margin_min_mv -202.9 (row hold_through_drift failed; tt and ff passed). The logic
bench's eye_alarm_quiet cases hold each corner's record fixed, so no case moved the box.
**Cause.** The monitor's readings are in DAC codes, and the DAC's step moves over the box: at ss
2.2827 mV a code at 0.735 V, 105 C against the record's 1.9958 (+14.4 %), so a reading can fall
by about an eighth with the eye in mV unchanged.
**Fix.** The alarm at 13/16 of the reference (16 open < 13 r, rtl/eye_monitor.sv [R]). With 20 mV
rms of noise the readings fell to 0.73-0.80 of their references (case eye_drop_noise20), below
13/16. Not yet run through CI; the drift's own worst reading is not measured (a case that moves the
box in the logic bench is not built).
At 13/16, on commit 8586880: bench model at ss (signoff sim run of 2026-12-23 20:21Z-20:38Z in a
worktree of that commit) held through its drift tour, drift_errors 0, drift_margin_min_mv 43.13,
row hold_through_drift met; the logic bench's eight eye and loss-of-lock cases passed (eye
0 at 46 of 64 codes with 20 mV rms of noise, 39 with 30).
