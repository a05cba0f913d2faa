# band_search: an aliased count passed a slow oscillator

- Seen: the design review of commit 8b4f863 started the search at band 31 on the
  bench's slow plant (the ring table scaled to 0.187, so that band 0 at the top of the control range
  is 0.8 x 4 GHz): band 22 was "found" from a count of 266 (a 55.8 MHz word_clk sampling the 62.5
  MHz reference / 16), and training ended DONE, locked = 1, fail = 0, with the plant's PLL unlocked
  and 8,017 PRBS errors in 500 words. The logic bench's case slow_osc_band31 on that RTL (design run
  build/dev/old_new_cases2 of 2026-12-20, a scratch worktree of 8b4f863 with the new bench) saw the
  same: a count of 266 at band 22 (the target 256), DONE and locked after 4,105 word clocks.
- Cause: the reference's divided square wave (a level of 8 reference cycles) was sampled by
  word_clk, the clock under search. Below about 125 MHz of word_clk (a 1 GHz ring) a level can fall
  between two samples and the count aliases: the slower the oscillator, the more edges it can miss,
  and a count near the target comes out of an oscillator far below it.
- Fix: the counting moved to the reference (rtl/ref_monitor.sv). The oscillator crosses into ref_clk
  as one bit, a square wave of 8 word clocks (a level of 4 word clocks, 32 ring periods), through a
  two-flop synchroniser, and the reference counts its edges in a window of its own cycles (1024 for
  the search, 128 events at the rate). A slower oscillator only gives fewer events; a level is
  missed only above 32 GHz of ring (the fastest point of any ring table of the bench is 17.5 GHz).
  After the CDR's lock the same counter runs a window of 8192 reference cycles (1024 events) and
  training is refused (fail bit 7) outside +-2 counts (+-1953 ppm).
- After: case slow_osc_band31 on the changed RTL (the signoff run build/dev/logic_2 of 2026-12-20,
  `signoff sim signoff/shortreach_pam4_rx.toml logic` at commit ab1f68d): every band from 31 to 0
  counted below the target (82 events at band 0), training FAILED with the band search's flag (fail
  bit 0) 36.5 us after the start in the reference's time, band_code back at 31, lol high.
