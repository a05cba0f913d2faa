# sign-off: CI past its 120 minutes once the flow came in

- Seen: the CI of commit 574be56 (the first with bench flow and the flow's fault) timed out at
  120 minutes; the CI of 194ab16, one issue earlier and without the flow, had passed in 2920 s.
  The release attempt of df0a741 on a clean clone (2026-12-19 from 21:18Z, alone on the machine)
  showed why: its spec group was still running after 85 minutes, bench slicer_offset reached its
  time-out of 45 minutes at all three corners with its after-trim decks half done (a fail, not a
  slow pass), bench lane took 60-66 minutes a corner and bench flow, listed last, started only
  when the lanes ended (64 minutes in).
- Cause: three things together.
  1. The machine's speed varies. The same rotator decks cost 3069 CPU seconds in that attempt and
     1148 in the bench's own earlier measurement; the lane's data run 2.7-3.3 CPU seconds a bit
     against 1.0-1.2 in the 15:31Z run. On 2026-12-20 a lone ngspice run took 97 s and eight
     copies side by side 126-148 s each.
  2. The flow costs about 90 CPU minutes (detailed routing 67 of them, design run build/flow), and
     the sign-off ran it twice: in the spec group, where it is the last-listed bench, and again
     for its fault.
  3. signoff gives each fault's run jobs // (number of faults) cores: at -j 8 with four faults,
     2, so the thr_dac fault's three model runs went two and then one (about 30 minutes each in
     the damaged CI run of df0a741).
- Fix (commit after 574be56):
  - bench rotator at 1 settling period and a 4 ps step, with a chunk's second code held one
    segment more (RESETTLE): half the CPU; every zero within 0.6 ps of the 2-period, 3-ps zero, INL
    within 0.18 LSB (benches/rotator_bench.py, the comment at SETTLE). measure_rotator, which
    feeds the model, is unchanged.
  - the flow's fault is planted by the release alone (release = true; the configuration and the
    README, Sign-off, say so); CI plants the other three.
  - CI runs signoff with -j 12, so that each fault's run has 3 cores.
  - the benches' time-outs (minutes) are set for the slower speed (lane and slicer_offset 110,
    flow 90, model 50, rotator 50, logic 30, ring 20).
- Not done: a lower placement density for the flow (CORE_UTILIZATION 30, PLACE_DENSITY 0.45,
  build/flow_t3) left detailed routing as costly (2533 violations after its first pass against
  2361, 23.7 CPU minutes against 25.3) and was stopped there.
