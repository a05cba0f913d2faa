# prbs7_check: a dead link counted no error

- Seen: the design review of commit 8b4f863: 200 all-zero words (every symbol at
  -3, every slicer low) gave err_cnt 0. On that RTL (design run build/dev/old_new_cases of
  2026-12-20, the scratch worktree of 8b4f863 with the new bench) case dead_input counted 0 errors
  in 200 dead words, and case prbs_saturation never saw its count leave 0 in 2,500 dead words, so
  the saturating sum was never reached by any case.
- Cause: the self-synchronising checker compares each bit with the xor of the bits 7 and 6 before
  it; an all-zero stream obeys 0 = 0 xor 0, so it is a valid "PRBS" for the recurrence alone. The
  all-zero history is the LFSR's one forbidden state, which the checker did not look at.
- Fix: every bit that follows seven zeros counts as an error (PRBS7's longest run of zeros is six,
  so a live link is never hit). With the recurrence's own mismatches every stuck level is an error
  stream: all zeros (-3) by the new rule, all ones (+1) and the alternating streams of -1 and +3 by
  the recurrence. The count still saturates at 65535.
- After: on the changed RTL (the signoff run build/dev/logic_2 of 2026-12-20, `signoff sim
  signoff/shortreach_pam4_rx.toml logic` at commit ab1f68d): dead_input counted 6,400 errors in 200
  dead words (32 a word) and its training FAILED with the CDR's time-out (bit 4, no transition to
  vote on); prbs_saturation reached 65535 after 2,200 dead words, stayed there 300 words more and
  returned to 0 on a clear.
