# link_watch: a beat far beyond the CDR's reach barely moves the integral

- Seen: the logic bench's case watch_beat (the transmitter stepped to +1500 ppm of the reference
  after DONE, the PLL locked), on the RTL of 806bed2 (design run build/dev/old_watch of 2026-12-23)
  and again with the first form of the link watch (build/dev/w_new3 of 2026-12-23): the CDR's
  integral rose from 16 to 1,104 LSB over 4,096 word clocks (about 270 LSB a thousand word
  clocks; 839 LSB is 100 ppm by cdr_vote.sv), far from the beat alarm's 4,096; the lock flag stayed high; 20,261
  PRBS errors. A beat alarm on the integral alone would have taken some 15,000 word clocks at
  that rate, with no bound that the loop's statistics give.
- Cause: with the sampling instant sweeping the UI every 42 words, a bang-bang vote is early half
  the time and late the other half; the loop's own move makes the helping half a little shorter,
  so the votes lean to the offset's side by about a tenth, and the integral gains about 1.6 LSB a
  vote. The lock detect's windows (imbalance 20 of 64) pass such votes.
- Fix: the slip alarm (link_watch.sv [2]): pairs of agreeing middle decisions whose edge sample
  disagrees, counted over the threshold watch's 256-word window. First bound 120 of 3,840: missed,
  the beat gave 100 a window (SLIPPK, build/dev/w_new3); bound 32 (0 seen on every healthy record).
- After: signoff sim run build/dev/w_logic of 2026-12-23: watch_beat flagged by the slip alarm 271
  word clocks after the step (94 slips in the first window), ALARM 0x04, `lol` high, LOSS 0x0101;
  on every healthy record of the bench SLIPPK read 0. The ring pulled beyond the PLL's reach
  (lol_pull_beyond_reach, lol_small_beat) is now flagged by the same alarm first: 2,062 and 2,320
  word clocks after the pull's start (2,168 and 16,351 by the reference's watch before).
