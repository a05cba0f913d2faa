# train_seq: DONE and locked on a beat, with the eye closed

- Seen: on the RTL of commit 8b4f863 (design run build/dev/old_new_cases of 2026-12-20, the scratch
  worktree of 8b4f863 with the new bench): case cdr_no_lock (the reference 2000 ppm off the
  transmitter, beyond the CDR integral's 976 ppm) ended DONE and locked after 6,622 word clocks,
  then 2,301 PRBS errors in 500 words; case eye_closed (the front end's pulse with a post-cursor of
  0.5 x the pulse one UI late: the peak-distortion eye at the lock point -164 mV) ended DONE and
  locked, then 6,552 errors in 500 words.
- Cause: cdr_vote's lock detect counts the balance of its votes over two windows of 64 votes and the
  share of votes with a transition. A phase that slips steadily through the eye (a frequency offset
  beyond the loop's reach) gives votes of both signs in nearly equal numbers, and so does a closed
  eye; train_seq took the lock detect for lock and went on to DONE with no check of what it had
  found.
- Fix: cdr_vote's lock detect is unchanged (model/cdr.py mirrors it bit for bit). After the centring
  train_seq runs the checks a beat cannot pass (states SCheck and SFreq): the PRBS checker cleared
  and run on the live decisions for 1024 words (loopback overridden), any error failing (fail bit
  9); the CDR's integral must not touch its clamp from the lock to the check's end (fail bit 8); and
  the frequency check, started at the lock, must count the oscillator within +-2 of 1024 events in
  8192 reference cycles (fail bit 7). DONE only when all three pass; each failing check keeps its
  bit.
- After: on the changed RTL (the signoff run build/dev/logic_2 of 2026-12-20, `signoff sim
  signoff/shortreach_pam4_rx.toml logic` at commit ab1f68d): cdr_no_lock FAILED with bit 9 (PRBS
  errors) after 13,018 word clocks, the integral at -640 LSB (not at its clamp: the slip keeps the
  votes balanced, so the PRBS check is the one that sees it); eye_closed FAILED with bit 9 after
  13,289.
