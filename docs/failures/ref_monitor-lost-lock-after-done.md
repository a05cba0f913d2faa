# ref_monitor / train_seq: a loss of lock after DONE not flagged

- Seen: on the RTL of commit 5b65615 (design run build/dev/lol_old3 of 2026-12-21: a scratch copy
  of the project at 8b56345, whose RTL is that of 5b65615, with the bench of the loss-of-lock cases,
  tb/ as in the commit of this note; the model's plant on the example blocks). Case lol_pull_beyond_reach:
  after DONE at band 11 the ring's pull ramped over 2,000 word clocks until the top of the band's
  control range sat 3 % below 4 x ref; from word 1,837 of the pull the ring was beyond 5859 ppm,
  and for the 6,000 word clocks watched `lol` stayed 0, `locked` 1 and `cdr_locked` 1, vctl at its
  0.55 V rail, the ring's mean 3.9 % below the rate over the last 2,048 word clocks, 21,444 PRBS
  errors counted. Case lol_ref_stopped: the reference stopped after DONE; the sequencer ended
  FAILED with the reference-lost bit and STATUS read the reference lost, but `lol` stayed 0 for
  the 4,496 word clocks watched. Case osc_stopped: `lol` rose 510 ns after the oscillator stopped
  and fell again once it ran on, training still DONE, no fail bit. Case lol_small_beat (design run
  build/dev/lol_old4 of 2026-12-21): the top of the control range 0.1 % below the rate, the ring's
  mean 2,213 ppm below it, beyond the CDR's reach: for 34,968 word clocks `lol` 0, `locked` 1,
  `cdr_locked` 1, the PRBS count saturated at 65,535. (A design review had found the
  first two on probes of copies of 5b65615.)
- Cause: `locked` was `SDone && cdr_locked` and `lol` followed it. The CDR's lock detect counts only
  the balance of its votes, which a beat satisfies (train_seq-lock-on-a-beat); the checks a beat
  cannot pass (PRBS, the integral's clamp, the frequency count) run once, before DONE; the
  watchdog of ref_monitor fires only when no oscillator edge comes for 512 reference cycles (word
  clock below about 7.8 MHz). So after DONE nothing counted the oscillator against the reference.
  `lol` was a ref_clk register alone, which a stopped reference freezes at its last value. And
  `train_locked`, a state decode ANDed with `cdr_locked`, entered the ref_clk synchroniser without
  a flop of its own domain.
- Fix (commits 46ade29, then 6353b54 for the long window): ref_monitor's watch. While training is done
  (train_seq's SDone registered in word_clk, two flops into ref_clk), the reference counts the
  oscillator's events in back-to-back short windows of 4096 reference cycles (512 at the rate) and
  long windows of eight of them (4096). A short count outside 512 +- 2 (every offset within 1953
  ppm passes, every one beyond 5859 ppm fails), a long one outside 4096 +- 2 (244 and 732 ppm:
  every offset beyond the CDR's reach of 976 ppm fails), or the watchdog run out, sets the watch's
  loss, which raises `lol` at once and is held until the reference sees training
  neither done nor locked. The loss crosses into word_clk through two flops; train_seq leaves DONE
  for FAILED with fail bit 11 (FAIL2[3]). The port `lol` is the OR of the ref_clk register and the
  word_clk register of the lost reference (no tick for 4096 word clocks), so a stopped reference
  raises it too. rx_regs: LOSS (0x1E), a sticky bit and a count of the losses in DONE (bit 10 or
  11), cleared by a write; WATCH (0x1F) and WATCHL (0x20), the watch's last counts; CFG[9] relock, with which a loss
  by the watch starts a new training at once. `locked` and `done` are registered in word_clk
  before their synchronisers. cdr_vote's lock detect is unchanged.
- Attempts: the first fix (46ade29) had the short window alone. Its sure refusal, 5859 ppm, lies
  far beyond the CDR's reach of 976 ppm; the model's ring pulled just beyond the PLL's reach (the
  top of the range 0.1 % below the rate) beat at a mean of about 2,200 ppm, which a short window
  passes (its count 511 of 512 in the run below). The long window (8 short ones) refuses beyond
  732 ppm. That second form (6353b54) counted, summed the long window and compared in one
  reference cycle: the flow (signoff sim run build/dev/lol_flow of 2026-12-21, stopped after
  global routing) missed ref_clk's 1000 ps at its slow corner by 389 ps at wlost_q (56 endpoints,
  the path from the oscillator's synchroniser through the event count's incrementer and the long
  sum's adder to the compares). The watch then took three reference cycles, each step from
  registers (82869b1): the short count held, then the long sum, then both compares. The 16-bit
  long sum alone still missed by 127 ps at global placement (flow run build/dev/lol_flow2, stopped
  there). Now (68ce0f0) the long window sums the short counts' deviations from 512, each taken
  modulo 16 as a signed 4-bit number, in 7 bits: exact while every short count is within 512 +- 7,
  and a short count farther off is a loss already.
- After: signoff sim run build/dev/lol_logic3 of 2026-12-21T15:06Z (`signoff sim
  signoff/shortreach_pam4_rx.toml logic` at 2e07893, the RTL of 68ce0f0: 29 cases, 0 failures): lol_pull_beyond_reach `lol` high 2,168
  word clocks after the ring left 5859 ppm (the ring's mean 3.9 % below the rate over the window
  before), LOSS 0x0101, then with relock a new training locked at band 8 with 0 PRBS errors in 500
  words; lol_small_beat flagged by the long count (4088, WATCHL -8; the short one 511) 16,351 word
  clocks after the pull began, FAILED with bit 11; lol_ref_stopped `lol` high 4,053 word clocks after
  the stop, FAILED with bit 10, LOSS 0x0101; lol_pull_followed (half the PLL's reach) `lol` 0 and
  `locked` 1 for all 16,800 word clocks, 0 PRBS errors, WATCH 512, WATCHL 0; osc_stopped FAILED with
  bit 11 and `lol` high after the oscillator ran on. Timing: ORFS's synthesis and floorplan alone
  on 68ce0f0 (build/dev/lol_fp, the flow's config, no placement) report ref_clk's worst set-up slack
  +174.8 ps at the slow corner (the event count's incrementer into whold_q), against -453 ps for
  6353b54 and -36 ps for 82869b1 at the same stage. The whole flow on it (signoff sim run
  build/dev/lol_flow3 of 2026-12-21 at b294f5d): every flow row met, set-up slack 62.1 ps, hold
  21.7 ps, 0 DRC violations.
