# sign-off: CI past its 120 minutes once the flow came in

- Seen: the CI of commit 574be56 (the first with bench flow and the flow's fault) timed out at
  120 minutes; the CI of 194ab16, one issue earlier and without the flow, had passed in 2920 s.
  The release attempt of df0a741 on a clean clone (2026-12-19 from 21:18Z, alone on the machine)
  showed why: its spec group was still running after 85 minutes, bench slicer_offset reached its
  time-out of 45 minutes at all three corners with its after-trim decks half done (a fail, not a
  slow pass), bench lane took 60-66 minutes a corner and bench flow, listed last, started only
  when the lanes ended (64 minutes in).
- Cause: four things together.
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
  4. Under signoff the flow ran on one thread: signoff starts a bench's command with
     OMP_NUM_THREADS=1 (the one core it allots the run), flow/Makefile took NUM_CORES from plain
     `nproc`, which reports that variable, and ORFS passed it on (`openroad -threads 1`). Seen in
     the release attempt of 2026-12-20 from 03:00Z: detailed routing single-threaded, its first
     pass half done after 10 minutes with the machine otherwise idle; the flow's fault would have
     run the same flow again.
- Fix (commits cd82fb7, 975f497 and the one after):
  - flow/Makefile takes NUM_CORES from `nproc --all` (the machine's 8).
  - the benches that run several ngspice at once (slicer_offset, rotator) lower their priority
    under signoff (benches/spice_run.py, yield_to_serial_benches: nice 10), so that bench lane's
    and bench model's single chains and the flow's single-threaded steps are not slowed by them:
    in that attempt bench lane took 80-86 minutes a corner, bench model about 65, against 29 for
    a lane run with one other beside it (signoff sim ... lane --corner tt of 2026-12-19 18:47Z).
  - bench rotator at 1 settling period and a 4 ps step, with a chunk's second code held one
    segment more (RESETTLE): half the CPU; every zero within 0.6 ps of the 2-period, 3-ps zero, INL
    within 0.18 LSB (benches/rotator_bench.py, the comment at SETTLE). measure_rotator, which
    feeds the model, is unchanged.
  - the flow's fault is planted by the release alone (release = true; the configuration and the
    README, Sign-off, say so); CI plants the other three.
  - CI runs signoff with -j 16: each fault's run gets 4 cores, and bench flow starts once seven
    runs have ended. A release attempt at -j 12 (2026-12-20 from 01:34Z, commit cd82fb7) started
    the flow only 55 minutes in, when a twelfth run ended, and the flow then ended its spec group.
  - every bench's time-out (minutes) near CI's 120 minutes: in that attempt bench model reached
    its 50 minutes at all three corners in its drift runs (the trainings' Icarus runs, under a
    load of about 30 on the 8 cores), so the attempt was stopped; there bench lane took 74-79
    minutes, slicer_offset about 67, rotator 30-31.
- The flow's fault left CI before the one-thread flow (cause 4) was found. The release run of
  2026-12-20T10:23Z at 8b4f863 (clean clone, -j 16), which plants all four faults, took 80
  minutes with its set-up (spec group 3890 s, faults 923 s), and issue 12's flow settings
  (routability-driven placement off, no last-gasp repair, no GDS merge) cut the flow to 58.6 CPU
  minutes, 17 minutes wall on 8 threads (signoff sim run build/dev/flow_3 of 2026-12-20 in the
  flow's worktree): CI plants the flow's fault again (the configuration has no release = true).
- Not done: a lower placement density for the flow (CORE_UTILIZATION 30, PLACE_DENSITY 0.45,
  build/flow_t3) left detailed routing as costly (2533 violations after its first pass against
  2361, 23.7 CPU minutes against 25.3) and was stopped there.
