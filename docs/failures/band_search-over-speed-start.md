# band_search: the search started at the fastest band and clocked the logic at 4.7-7.9 GHz

- Seen: the design review of commit 8b4f863: `band_code` reset to 0 and the band
  search started at CFG's band-start code (reset 0), band 0 being the fastest band (12.5 GHz at tt
  and 15.8 GHz at ff at the preset vctl). The logic bench's case max_clk_2g, run on that RTL (design
  run build/dev/old_new_cases of 2026-12-20, a scratch worktree of 8b4f863 with the new bench),
  recorded the fastest clk_2g from reset to DONE: 6.94 GHz on the example blocks, 6.28 at tt, 4.71
  at ss and 7.93 at ff, against the 2 GHz (500 ps) that the flow times; the same from a start of 31,
  since band_code is 0 from reset until the start (the first 14 words).
- Cause: the search could start at either end of the band range (the register's start code) and
  stepped toward the rate from there; from the fast end the ring, and so clk_2g and word_clk, ran
  far above the rate for every window until the count crossed the target (about ten bands).
- Fix: band_code resets to 31 (the slowest band, rx_logic and band_search); the search always starts
  there and steps toward faster bands only, stopping at the first band whose count is at or above
  the rate (the nearer of the last two is kept); a search that ends without the rate returns
  band_code to 31. CFG[4:0] (the start code) is reserved: writes ignored, reads 0. The model bench
  trains from that one start at both signs of the reference's offset (benches/lane.py TRAIN_RUNS).
- After: case max_clk_2g on the changed RTL (the signoff run build/dev/logic_2 of 2026-12-20,
  `signoff sim signoff/shortreach_pam4_rx.toml logic` at commit ab1f68d): the band search's windows
  reach 2.089 GHz at most (tt, band 12 counted before band 13 was kept; at most one band step above
  2 x ref by construction), and the whole training from reset to DONE 2.227 GHz (example blocks,
  -100 ppm), reached during the offset trim, not by the search: the PLL's acquisition after
  lf_hold's release takes vctl to 0.406 V at band 11 for a moment (the model's XOR detector and loop
  filter). That is inside the ring's spread at the lock band (its rate at the top of the control
  range: 2.53 GHz clk_2g at band 11), the bound the case checks; the logic does not control it, and
  the flow's clock-period figures say how much of it the logic's timing covers.
- The deviation (recorded 2026-12-23; `signoff/pending`, deviation-lock_time-one-start): the
  specification's lock row says "from either end of the band range"; bench model trains from band 31
  at +100 and -100 ppm (two trainings a corner, not four) and lock_word_clocks is the worst of those.
  The logic bench's cases band_search_low_end, slow_osc_band0 and max_clk_2g write the old low-end
  start (CFG[4:0] = 0) and check that the search still starts at 31 (build/dev/logic_2 above).
