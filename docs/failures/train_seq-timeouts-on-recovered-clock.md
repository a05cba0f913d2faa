# train_seq: time-outs counted the clock under search

- Seen: on the RTL of commit 8b4f863 every time-out of train_seq counted word clocks, which come
  from the oscillator under search; the design review's probe with ref_clk stopped ended in the band
  step's time-out (FAIL 0x03) after 20,002 word clocks, and a stopped oscillator stopped every
  register, the register port included, so that nothing could say so. The logic bench's cases on
  that RTL (design run build/dev/old_new_cases2 of 2026-12-20, a scratch worktree of 8b4f863 with
  the new bench): ref_stopped ended FAILED with FAIL 0x03 after 20,002 word clocks, and with the
  reference stopped after DONE training stayed DONE and locked for the 4,500 word clocks watched;
  osc_stopped found no output that changes while the oscillator is stopped (training stayed DONE).
- Cause: the only clock the sequencer had was the recovered one. A slow oscillator stretched every
  time-out by its own slowness, a stopped one froze them, and a stopped reference was only noticed
  through the band step's time-out, by chance.
- Fix: ref_monitor.sv (the reference's side of the logic) makes a tick every 256 reference cycles
  (the MSB of a 9-bit ref_clk counter through a two-flop synchroniser into word_clk); every time-out
  of train_seq counts ticks (band 256, trim 32, PLL wait 8, CDR 128, centring 64, frequency check
  64). No tick for 4096 word clocks is a lost reference: any step but idle fails with bit 10, DONE
  included. A watchdog in ref_clk counts reference cycles since the oscillator's last edge, and the
  new port lol (a ref_clk register) is high from reset until training is done and locked, and
  whenever the watchdog reaches 512 reference cycles.
- After: on the changed RTL (the signoff run build/dev/logic_2 of 2026-12-20, `signoff sim
  signoff/shortreach_pam4_rx.toml logic` at commit ab1f68d): ref_stopped FAILED with bit 10 4,090
  word clocks after the start, STATUS's lost-reference bit set, lol high; with the reference back a
  training locks, and a reference stopped after DONE fails with bit 10 and drops locked 4,012 word
  clocks later (lol, a ref_clk register, holds its last value, 0, while the reference is stopped).
  osc_stopped: lol low once trained, high 520 ns after the oscillator stopped (read in 10 ns steps;
  512 reference cycles of watchdog and its synchroniser), low again when it ran on, training still
  DONE.
