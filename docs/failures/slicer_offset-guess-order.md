# slicer_offset: a seed's first guesses came from whichever seed wrote first

- Seen: bench slicer_offset shares, among its seeds' processes, the node voltages that the first
  trial of each kind (the trim's, the lane's, the units') and stated previous decision writes, the
  starting guesses (.nodeset) of every later trial of that kind. Which seed wrote them depended on
  the order of the processes: in the signoff sim run build/dev/h_so_tt of 2026-12-22 (branch
  i22-house's worktree, tt), seed mm02 wrote four of the five shared guess files and mm01 one. A
  seed's decks therefore started from another seed's state, and which one changed from run to
  run with the machine's load: a run's operating points, and with them its CPU seconds and the
  rare trial that needs a rescue, were not reproducible from the seeds alone.
- Cause: the guess files were written by the first process to reach a kind, with no owner named;
  every seed's chain started at once.
- Fix (benches/offset_decks.py, benches/slicer_offset.py, "Operating points"): the guesses come
  from a fixed, named seed, the first of the list (mm01), whose chain runs alone before the other
  seeds start, so that its guesses of every kind and state are on disk before any other seed needs
  them; a seed's first trial of a kind and state takes its own of the other state, else mm01's.
  The guess seed itself solves its first trial of a kind from the state guesses alone.
- Cost: mm01's chain before the others adds about one seed's chain of wall time to the bench (its
  CPU seconds are the same work).
- After: in the clean-clone CI run of 55e96db from 2026-12-22T13:40Z, before_trim_max_mv 100.1 /
  99.64 / 106.0, after_trim_max_mv 2.281 / 2.156 / 2.594 and outer_codes_spare_min 20 / 15 / 30 at
  tt / ss / ff, each equal at its printed resolution to the clean-clone CI run of 2971c0b's (before
  the fix): the guesses are starting points only, and every trial still solves its own operating
  point. cpu_s_total 2313.9 / 2117.7 / 2230.0 (2863.4 / 2656.9 / 2737.8 there, on a machine slower
  a CPU second); the bench's three corners ended 54-55 minutes into that run's spec group.
