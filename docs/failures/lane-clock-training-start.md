# lane bench: the clock training spent most of its run slipping cycles

**Seen.** Lane bench at tt, band 11 (dev runs under `build/dev/`, not committed):

1. `lane_tt5`: closed-loop training at rotator code 0 from 0 V (uic) with vctl and C1 at the
   band search's 0.348 V. In the first nanosecond the pumps' own start-up pushed vctl to
   0.402 V; the loop slipped cycles until about 18 ns and crept onto lock with the R1 C1 tail.
   It locked (+0.23 ps of drift over the last 8 of 64 reference periods), but 64 periods of the
   clocking alone cost about 14 CPU minutes, and the relock at the found code (16 periods from
   that state) missed the lock check by its tail (-3.33 ps against 3 ps).
2. `clk_test`: the loop started from a state reached with vctl held by a source for 3 periods:
   the ring's phase against the reference was random and the loop slipped for 16 ns (vctl
   0.30-0.35 V) before the same tail: -5.85 ps of drift after 40 periods.
3. `clk_test2` to `clk_test5`: the code planned from the held run by the rotator's law, and the
   held run moved in time (a later kick, then a run cut short) so that it would end at the
   lock's phase. The kick moved the divider onto another 4 GHz edge; the cut-short run started
   the loop on the lock's phase (I 433 ps after the reference, lock found at 439 ps), yet vctl
   still rose 6.5 mV in the first 1.5 ns and the loop slipped about 65 ps before it came back.

**Cause.** Three things, found in these runs:
- A state handed from one run to the next with `uic` starts every device's internal drain and
  thermal nodes (BSIM-CMG's `#di`, `#t`, which `.ic` cannot name) at 0 V: the clocks moved by
  about 33 ps at the hand-over. Without `uic` (the operating point solved with the handed node
  voltages held) the next run continued within 1 ps.
- The bias started from 0 V: 20 uA charges the mirrors' gates slowly (nbias 0.31 V instead of
  0.339 V after 4 ns), so every current crept up during the run.
- xor_cp's balancing amplifier is slow from power-up: with vctl held at 0.348 V its dummy node
  nd went to 0.44 V and was still moving after 12 ns, so the pump's current is not yet that of
  its phase detector when the loop closes. This is a weakness of the block, not of the bench;
  it stays open for the block's next revision (the lane's lock time row comes with the logic).

**Fix.** The bench hands state on without `uic`, starts the bias at its operating point (a
transient of the bias block alone: ngspice's `op` of that block alone gave nonsense, its
devices' thermal nodes at 1e20 and more, with no error), plans the rotator code from a 4-period held run by the
rotator's law (the code-0 lock of run 1 sat 1.1 ps from that law) and closes the loop at that
code for 32 reference periods from the held run's state: the loop may slip at first, but it
locks where the code puts it, so c0 ends on the eye centres without a second training
(benches/lane.py, clock_start, clock_plan, clock_training).
