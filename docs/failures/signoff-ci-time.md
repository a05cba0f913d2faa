# sign-off: CI past its 120 minutes once the flow came in

- Seen: the CI of commit 574be56 (the first with bench flow and the flow's fault) timed out at
  120 minutes; the CI of 194ab16, an earlier commit without the flow, had passed in 2920 s.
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
  minutes with its set-up (spec group 3890 s, faults 923 s), and the shorter flow's settings
  (routability-driven placement off, no last-gasp repair, no GDS merge) cut the flow to 58.6 CPU
  minutes, 17 minutes wall on 8 threads (signoff sim run build/dev/flow_3 of 2026-12-20 in the
  flow's worktree): CI plants the flow's fault again (the configuration has no release = true).
- Not done: a lower placement density for the flow (CORE_UTILIZATION 30, PLACE_DENSITY 0.45,
  build/flow_t3) left detailed routing as costly (2533 violations after its first pass against
  2361, 23.7 CPU minutes against 25.3) and was stopped there.

## CI within 75 minutes on 8 cores, three attempts

- **Seen.** The clean-clone CI run of 8b4f863 took 74.5 minutes on 8 cores and that
  of ee90a6b 82 (the lanes on mismatched dies added). The aim is 75 minutes with the dies.
- **Attempt 1** (bench slicer_offset in one ngspice a seed, merged): the clean-clone CI run of
  ee90a6b took 82 minutes alone on the machine (slicer_offset 4271-4514 CPU s a corner).
- **Attempt 2** (bench lane's one transient that stops at lock, no PLL step in its blocks, the
  model's ring curve; merged): the clean-clone CI run of 0b11a81 took 85 minutes alone
  (2026-12-21T06:22Z to 07:47Z: spec group 4147 s, faults 868 s); bench slicer_offset 3742-4066 CPU s
  a corner, bench lane 1124-1469, the dies 1324-1721 each.
- **Attempt 3** (the lane's clock start on its real clock loads, docs/failures/lane-cost.md attempt
  3): it cost more than it saved (lane_cpu_s 1395-1808 under load, signoff sim runs build/dev/l3_*
  of 2026-12-21 in branch i14-lane3's worktree), so it was not merged.
- **Cause.** The spec group is bound by its CPU seconds, not by one chain: in the run of 0b11a81
  the benches' own CPU figures add up to some 33,000 CPU s (slicer_offset about 11,600, bench lane
  with its dies about 9,800, rotator about 4,800, flow about 3,600, model about 1,600, logic about
  1,500), and 33,000 / 8 cores is 69 minutes, the spec group's 4147 s. The faults (868 s) and the
  set-up and tests (about 2 minutes) come on top. 75 minutes in all needs the spec group near 58
  minutes, some 5,600 CPU s fewer, which none of the three attempts reached: each bench's cost aim
  (target-lane_cpu_s, target-slicer_offset_cpu_s) stayed out of reach in its own shape.
- **Next.** CI's 75 minutes are taken up again, with bench rotator at 600 CPU s a corner
  (its clocks from a bench source through 50 ohm into the dividers instead of the free-running
  ring: some 2,400 CPU s of the 4,800) as the first lever. The drift tour's block
  measurements (88-140 CPU s a corner of bench model) and the noisy lane at ff (about 1,700 CPU s,
  design run build/dev/nz_ff of 2026-12-21) are added, so the next run's minutes grow first: README says what
  this stop's clean-clone CI run took.

## CI within 80 minutes on 8 cores (recorded 2026-12-23)

- **Seen.** Clean-clone CI runs: 72 minutes for 55e96db, 80 for 2bfe4a8, 88 for 8aadf48, 95 for
  093711e, 99 for 468c1cc (spec group 4560 s, faults 1256 s), 84 for b8e8322 from
  2026-12-23T13:00Z on nearly the same work (544 tests; spec group 3837 s, faults 1098 s; bench
  slicer_offset 2140-2335 CPU s a corner, bench model 1644-1713, lane_cpu_s 990-1260, the flow 56.9
  CPU minutes). The aim is 80 minutes.
- **Cause.** The same decks' CPU seconds move by up to a factor of 2 with the machine's state, and
  CI's some 700 CPU minutes are bound by the 8 cores, not by one chain.
- **Next.** Nothing cut yet: CI's cost printed, one core budget and cheaper benches. A machine with
  2 cores holds some 240 CPU minutes in CI's 120 minutes.

## The release run and CI runs before the core budget (moved from the README, 2026-12-23)

**Release.** `signoff run signoff/shortreach_pam4_rx.toml --release -j 16` ran to its end on a
clean clone of commit 8b4f863, set up as CI sets it up (`make setup`, an empty HOME, `../shared`
beside it), from 2026-12-20T10:23Z to 11:43Z (80 minutes with setup): spec group 33 of 33 items
passed in 3890 s, the four faults 4 of 4 caught in 923 s (the flow's fault, planted by the
release alone, among them), verdict **SIGNOFF PASS**. The machine was not quite alone: three
design runs ran beside it at nice 19, one process each. Its spec group's benches ended, in minutes from its start:
channel 0, ring 1-4 a run, logic 10, model 20-22, flow 36, lane 37-40 a corner, rotator 48-49,
slicer_offset 64 (the longest chain). Three earlier attempts (df0a741 from 2026-12-19T21:18Z,
cd82fb7 and 975f497 on 2026-12-20 from 01:34Z and 03:00Z) stopped before their ends when the work
that started them stopped, at bench time-outs and a one-thread flow under signoff, all mended before this run
(docs/failures/signoff-ci-time.md).

CI's cost. CI runs the spec group and the four faults, as the release run above does (80
minutes on 8 cores at 8b4f863). The clean-clone CI run of b8e8322 (2026-12-23, 13:00Z-14:24Z,
alone on the machine) took 84 minutes: 544 tests, spec group 3837 s, faults 1098 s. Its spec
group's benches ended, in minutes from CI's start (setup and tests took 3): channel 2, ring 4-11 a
run, rotator 22-24, logic 25 (44 cases), lane 47-56 a run, flow 50, model 51-52, slicer_offset
64-65. Its CPU seconds were lower than in the run of 468c1cc on nearly the same work (bench
slicer_offset 2140-2335 a corner against 2937-3274, bench model 1644-1713 against 1900-1978,
lane_cpu_s 990-1260 against 1303-1393, the flow 56.9 CPU minutes against 62.7): the machine's
speed, not a saving (a CPU second here varies by up to a factor of 2 with the machine's state).
The eye monitor's in-situ measurement takes 23-39 CPU s a lane, against 15-20 for the decks it
replaced. The run of 468c1cc (2026-12-23, 01:43Z-03:22Z) took 99 minutes: 520 tests, spec group
4560 s, faults 1256 s; its spec group's benches ended at channel 1, ring 4-11, rotator 23-26, logic
26 (43 cases), lane 51-61, flow 53, model 56-58, slicer_offset 75-76; from minute 61 to 75 bench
slicer_offset's three corners ran alone, four simulations a corner at once (load average 10-12 at
minute 74), so that the group stays bound by its CPU seconds over the 8 cores.
Of the faults, bench model's at its three corners took 19 minutes there, the flow's 16, the logic's 6.
The aim of 80 minutes is missed (`signoff/pending`, target-ci_minutes). Before, three clean-clone
CI runs on 2026-12-22, each alone on the machine:
55e96db took 72 minutes (13:40Z-14:52Z: spec group 3317 s, faults 930 s), 2bfe4a8 80 minutes
(15:00Z-16:20Z: 3680 s, 1029 s; the same work, every bench's CPU seconds 11-13 % higher) and
8aadf48 88 minutes (19:00Z-20:28Z: 3892 s, 1260 s), with bench model's two new decks, some 530 CPU s
a corner that count in the spec group and again in the fault whose row lock_time runs bench model at
three corners, on a machine slower a CPU second still (bench rotator, unchanged, 504-521 CPU s a
corner against 408-423 and 458-480). The aim of 75 minutes on 8 cores is missed (`signoff/pending`,
target-ci_minutes). In the run of 8aadf48 the spec group's benches ended, in minutes from its
start: channel 1, ring 4-12 a run, logic 21 (its cases four at a time), rotator 24-27, flow 48,
lane 46-54 a run, model 50-52, slicer_offset 64-65 (the longest chain); of the faults, bench
model's at its three corners (thr_dac_attenuator_dropped_digit) took 1256 s, the flow's 948 s and
the logic's 333 s (1026 s in the run of 2bfe4a8, its cases then one at a time). Both groups are bound by their CPU seconds over the 8 cores, not by one chain
(docs/failures/signoff-ci-time.md).


## CI with the core budget and its cost printed (2026-12-23)

- **Run.** The clean-clone CI run of 8d92ddd, 2026-12-23T18:59Z-20:19Z, alone on the 8-core
  machine: 79.3 minutes, 539.7 CPU minutes (.ci/cost.py, the kernel's process accounting; some 700
  in the run of b8e8322), spec group 4177 s, faults 444 s (1098 before), verdict SIGNOFF FAIL.
- **Failure 1, bench channel timed out (20 minutes).** Its one ngspice run waited for a core of the
  budget for the whole time-out: the waiters polled every 50 ms and a bench that freed a core and
  took the next one at once (a lane's decks one after another) kept winning. Fix: cores.py serves
  the waiters in the order they came (a ticket queue in the budget's folder; tests/test_cores.py).
- **Failure 2, hold_through_drift at ss (drift_errors 65535).** The eye alarm (ALARM[7]) at 7/8 of
  an eye's first reading tripped on bench model's drift tour and left DONE; see
  docs/failures/link_watch-gaps-after-done.md. Fix: 13/16.
- **Wall time.** The spec group ended with bench lane at ff (minute 69) and the flow (one thread),
  which signoff started at minute 30 once a run's slot was free and which ended at minute 71.
- **Not run yet.** Both fixes have not been through a CI run.

## CI of bb4c662: the queue in arrival order starved the short benches (2026-12-23)

- **Run.** The clean-clone CI run of bb4c662, started 2026-12-23T22:07Z alone on the 8-core
  machine (make test 593 passed, LOCK PASS), stopped at 22:42Z once bench channel had timed out.
- **Seen.** Bench channel ran its first decks at 22:10, then each of its next decks (0.2-1.5 CPU s)
  waited 5-7 minutes for a core (ch4db_ac written at 22:12:02, run at 22:19:07; ch6db_ac written
  at 22:24:57 and never run): signoff ended it at its 20 minutes with 6 of its figures printed.
  Bench ring at tt waited as long for each of its decks (minutes: 30). The budget's queue held 14
  waiters; the long runs (bench lane's lanes, slicer_offset's trims, bench model's blocks) took a
  core again as soon as their last deck ended, so the queue never emptied and a bench of many short
  decks one after another waited the queue's whole length for each of them.
- **Cause.** A queue in arrival order is fair a deck, not a run: a run of ten short decks waits ten
  times behind everything queued.
- **Fix.** benches/cores.py serves the waiter of the run ($SIGNOFF_DIR) that has used the fewest
  core seconds (its finished holds and those it still holds; each core's lock file names its
  holder's run and start), and a run's own waiters in the order they came (tests/test_cores.py:
  test_a_freed_core_goes_to_the_least_served_run_first). A check on 2 cores of the budget with six
  runs each holding a core for 0.6 s six times: a seventh run's ten takes of 10 ms took 1.54 s in
  all (/tmp/fair_check.py, not kept), against some 18 s that the arrival order would give.

## CI of 6c43717: every hold counted, bench lane at ff waited behind its own trims (2026-12-23)

- **Run.** The clean-clone CI run of 6c43717 (the least served run first, every hold counted),
  started 2026-12-23T22:44Z alone on the 8-core machine beside two design runs of at most two
  simulators each in the same budget.
- **Seen.** Bench channel ended in 2 minutes (22:47:44-22:49:37) and bench ring's six runs by
  23:11. Bench lane at ff ran its three dies' trims first (three cores, some 25 minutes); its run's
  core seconds then stood far above every other run's, so its first block deck (ring_a_fast, written
  at 22:51:17) ran at 23:31:41 and its second at 23:53:04: its blocks ended at 23:55, 68 minutes into
  the spec group, with its six lanes still to run.
- **Cause.** A run's side jobs (the trims, the lanes of the dies) compute beside its own decks; counted
  as the run's core seconds they put the bench's own next deck behind every other run's.
- **Fix.** A long hold (cores.held(long=True): a side job, a logic simulation under cocotb, an
  analysis through ngspice's shared library, the flow) counts to no run; a run's core seconds are its
  batch decks' (tests/test_cores.py).

## CI of 5736539: the side jobs ranked as early as their runs' first decks (2026-12-24)

- **Run.** The clean-clone CI run of 5736539 (long holds counted to no run; bench logic on
  Verilator; the logic fault aimed at bench logic_decode), started 2026-12-24T00:28Z alone on the
  8-core machine, stopped at 00:52Z, 20 minutes into its spec group.
- **Seen.** Bench channel ended in 7 minutes. At minute 18 of the spec group bench lane at ff's
  three dies had held three cores since its start, two of slicer_offset's trims two more and three
  rotator decks the rest, with 24 waiters; bench ring at tt had run 6 of its 13 decks after 19 of
  its 30 minutes (all 13 by minute 17 in the run of 6c43717).
- **Cause.** A long hold's waiter ranked by its run's short holds alone, as early as that run's
  first deck, so the side jobs took the cores that came free.
- **Fix.** A long hold's waiter ranks by all its run's core seconds, a deck's by its run's short
  holds' (benches/cores.py, tests/test_cores.py). The short benches' time-outs (channel, ring,
  train, flow_sta) are 60 minutes, as the configuration's comment on the time-outs says why.

## CI of d50fc4a: SIGNOFF PASS in 76.8 minutes (2026-12-24)

- **Run.** The clean-clone CI run of d50fc4a (a deck's waiter ranked by its run's short holds, a
  long hold's by all its run's; the short benches' time-outs 60 minutes), 2026-12-24T00:55Z-02:12Z
  alone on the 8-core machine: tests 602 passed, LOCK PASS, spec group 53 of 53 in 4240 s, faults 4
  of 4 in 166 s, **SIGNOFF PASS**; 76.8 minutes of wall time, 495.5 CPU minutes (.ci/cost.py).
- **Seen.** Bench channel ended at minute 3 of the spec group, bench ring's six runs by minute 21,
  bench lane at ff's blocks at minute 30 (67 in the run of 6c43717), the flow started at minute 17
  and ended at 58, and the spec group at 71, with bench lane at ff.
- **Where the CPU went.** Bench lane 210 CPU minutes (ten lanes), slicer_offset 104, model 70, the
  flow 40, rotator 30, bench logic 11.5 (28.6 on Icarus in the run of 8d92ddd), the faults 10. The
  aims (240 CPU minutes, 45 minutes on 8 cores, 110 on two) are not met: `signoff/pending`.

## CI of 1f8959a: the same decks at 2.3 times the CPU, stopped before the time-outs (2026-12-24)

- **Run.** The clean-clone CI run of 1f8959a (the din bits' and the ring's repairs with benches
  din_order and ring_start, each at tt, ss and ff), started 2026-12-24T19:50Z alone on the 8-core
  machine, stopped at 21:32Z, 95 minutes into its spec group.
- **Seen.** make test 631 passed, LOCK PASS. Bench rotator's decks took 983-1025 CPU s a corner
  against 432-444 in the run of d50fc4a (the deck does not hold the ring: the same work), bench
  model's three corners 1633-1660 CPU s of ngspice by then, still in the rotator law; the flow had
  routed for 57 minutes. Benches din_order (0 misplaced, 215-224 CPU s) and ring_start (every die
  from every start, 1403-1468 CPU s) ended at each corner. Bench lane at ff had measured its blocks
  and started its dies but not its nominal lane, 95 minutes into its 115, bench model at 110 and
  bench slicer_offset at 115 likewise: the run would have ended SIGNOFF FAIL on their time-outs.
- **Cause.** The machine's speed: design runs of the same day took 1062-1272 CPU s for bench
  rotator's deck at tt. At that speed CI's some 525 CPU minutes (d50fc4a's 495.5 and some 30 of the two new
  benches) take some 1200, over 150 minutes on 8 cores.
- **Fix.** The long benches' time-outs 165 minutes (model, lane, rotator, ring_start,
  slicer_offset, flow), as the configuration's comment says, so that a slow machine fails on CI's
  own 180 minutes, not on a bench's guard; CI's cost aims stay open in `signoff/pending`.

## CI after the repairs of the din bits and of the ring's start (2026-12-25)

- **Runs.** The landing CI run of f47c62f: 9950 s, 1086.1 CPU minutes, SIGNOFF FAIL on
  lane_dies_sampling_margin (28.19 mV at ff). The clean-clone CI run of 74ec6c4
  (2026-12-25T04:23Z, alone on the 8-core machine): 145.5 minutes, 977.9 CPU minutes, SIGNOFF FAIL
  on flow_setup_slack (-0.616 ns). The clean-clone CI run of 9ea362b (07:08Z-09:29Z, alone): 136.1
  minutes, 884.6 CPU minutes, spec group 7515 s, faults 335 s, SIGNOFF PASS.
- **Cause of the cost.** Benches din_order (9.3 CPU minutes over the three corners) and ring_start
  (54.6) came in, and the machine ran the same decks at about twice the CPU of the run of d50fc4a
  (bench rotator 14.0-14.5 CPU minutes a corner against 7.2-7.4). The time-outs of the long
  benches (165 minutes) held; nothing was cut. The aims stay open in signoff/pending
  (target-ci_minutes, target-ci_cpu_min, target-ci_two_cores).

## The landing CI run of 7b4c35d: bench logic gave no figure, bench lane at ff behind its dies (2026-12-25)

- **Run.** The landing CI run of 7b4c35d (comments only after 9ea362b, whose clean-clone CI run had
  passed): 9536 s, 1037.9 CPU minutes (.ci/cost.py; 884.6 in the run of 9ea362b on the same decks),
  SIGNOFF FAIL on the spec group, faults 4 of 4.
- **Seen.** The part of that run's output on record holds the spec group's closing notes but not
  its failed items. Its note "the project's own commands, whose figures are taken as printed"
  names 12 benches, bench logic not among them (13 in the run of 9ea362b), so bench logic printed
  no figure. Bench logic is 16.7 CPU minutes; in the run of 9ea362b it ran 34 minutes of wall time
  (07:44-08:18Z) with its cases waiting for cores among every other run's, under its time-out of
  60 minutes. On a machine that took 17 % more CPU for the same work that guard is the likely end;
  the record does not say which.
- **Cause.** A bench's wall time under the core budget is the queue's, not its own work's: a
  60-minute guard on a 17-CPU-minute bench is not a guard against a hung run but a bet on the
  machine's speed and on the other runs' queue.
- **Fix.** Every bench's time-out 165 minutes, as the long benches' already were, so that a slow
  machine fails on CI's own 180 minutes, not on a bench's guard (the configuration's comment on the
  time-outs).
- **Seen in the run of 9ea362b, the spec group's end.** The spec group ended at minute 125 with
  bench lane at ff: its three dies (side processes, three long holds from the bench's start) had
  ended by minute 41, but their core seconds counted to bench lane at ff's run, so its own block
  decks ended at minute 50 (lane at tt's at 44), its training on Verilator (a long hold, ranked by
  all the run's core seconds) waited until minute 93, and its nominal, noisy and ch2db lanes ran to
  minute 125, the last 16 minutes beside few other runs.
- **Fix.** Bench lane_dies runs the three dies as a run of its own (benches/lane.py dies_steps),
  at ff, its rows lane_dies_* reading its aggregates; bench lane runs the nominal lane, the noisy
  lane and the host channels' lanes. Signoff sim runs of 2026-12-25 side by side on the 8-core
  budget (build/dev/s44_dies_ff and build/dev/s44_lane_ff, 12:22Z-13:14Z, the test suite running
  beside them) printed the figures of the run of 9ea362b: the dies 46.02 / 43.78 / 43.56 mV (mm01 /
  mm07 / mm10, boost code 2, 0 errors), the nominal lane at ff 49.71 mV, ch2db 60.20 mV, the noisy
  lane 0 errors; lane_dies_cpu_s 7505.5.
- **Run after both fixes.** The clean-clone CI run of 1db7070 (2026-12-25T13:23Z-15:35Z, alone on
  the 8-core machine): 131.9 minutes, 862.5 CPU minutes, tests 636 passed, LOCK PASS, spec group 56
  of 56 in 7302 s, faults 4 of 4 in 310 s, SIGNOFF PASS, the dies' figures those of the run of
  9ea362b. Bench logic took 57 minutes of wall time (13:42-14:39Z, 18.2 CPU minutes), within 3 of
  its old guard. Bench lane_dies started at minute 31 (the last bench run that its rows' order
  gives signoff's 16 slots) and ended at minute 72; bench lane at ff's blocks ended at minute 24 and its training at minute 31.
- **Still seen.** The spec group's last 25 minutes ran the nominal lanes at tt and ff, with most
  cores idle: the monitor's in-situ measurement (a side job of some 50 CPU s) waited some 30 minutes
  for its core at both corners (13:59-14:30Z at ff, 14:01-14:33Z at tt), the noisy lane's job at ff
  30 more (to 15:00Z, its parent waiting in jobs.start), and the transient at tt, which takes a core
  again for each of its segments, ran 14:34-15:23Z for some 30 CPU minutes. Not changed: a rule that
  puts a bench's own next step before other runs' decks is open in signoff/pending (target-ci_minutes).

## CI of 9cd2d0e: the same decks in 106.9 minutes (2026-12-26)

- **Seen.** The clean-clone CI run of 9cd2d0e (2026-12-26T01:53Z-03:40Z, alone on the 8-core
  machine, `env HOME= CI=true bash .ci/run`): 106.9 minutes, 653.1 CPU minutes, tests 639 passed,
  LOCK PASS, spec group 56 of 56 in 5870 s, faults 4 of 4 in 265 s, SIGNOFF PASS. Between 1db7070
  and 9cd2d0e only comments, docs and the doubled-wire report's generator changed, and every design
  figure of the results tables came out the same; every bench run took 8-40 % less CPU (bench
  rotator 8.3-9.3 CPU minutes a corner against 12.6-13.6, bench flow 47.4 against 70.6). The
  machine ran faster: no cost was cut.
- **Still seen.** The last bench runs other than the nominal lanes ended at 03:10Z (slicer_offset,
  model, lane at ss); bench lane at tt ended at 03:28Z and at ff at 03:36Z, so the spec group's last
  26 minutes ran those two alone (the command logs' times; the load average read 3.0 at 03:24Z and
  1.0 at 03:34Z). Bench logic took 41 minutes of wall time (02:09-02:50Z). target-ci_minutes,
  target-ci_cpu_min and target-ci_two_cores carry this run's figures.
