# link_watch: the threshold watch judged its window after the sums had restarted

- Seen: the first form of rtl/link_watch.sv (logic bench, design run build/dev/w_new1 of
  2026-12-23, cases watch_stuck_mid0, watch_stuck_high128, watch_beat, watch_freq_step): every
  case's first window flagged all six data slicers' densities (THRW 0x77) 272 word clocks after
  DONE, whatever the fault: watch_freq_step, a healthy link, left DONE with 11,561 PRBS errors
  counted after the relock-free FAILED (the thresholds held, the CDR free) and ALARM's density bit.
- Cause: the window's sums restart at the word clock after its last word (last_q), and the judge
  was a register of last_q, so it compared the new window's first word (0..8 ones) against the
  bounds of 2048 samples.
- Fix: the window is judged in the word clock of last_q itself, from registers: the sums of its
  first 255 words plus the last word's registered count (one add and one compare before the flags'
  registers); the sums restart at that edge.
- After: design run build/dev/w_new2 of 2026-12-23: watch_freq_step passes (ALARM 0, THRW 0, 0 PRBS
  errors over 3,000 word clocks after the step), watch_stuck_mid0 flags slicer 1 alone (THRW 0x102:
  its density and the bubble of pair 0-1) 271 word clocks after the fault.
