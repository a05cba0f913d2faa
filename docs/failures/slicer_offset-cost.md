# slicer_offset: 700 CPU seconds a corner not reached

- Seen: bench slicer_offset cost 3734 CPU seconds at ss in the signoff sim run
  /work/wt_dac/build/dev/so_ss of 2026-12-20 (cpu_s_trim 1260 in 271 decks, cpu_s_units 869 in
  452, cpu_s_lane 1335 in 241, cpu_s_model 269), 1840-2119 on quieter runs, in about 30 ngspice
  processes a seed. The aim: one ngspice a seed and at most 700 CPU seconds a corner on a
  quiet machine, with the same seeds, resolutions and figures.
- Where a deck's CPU goes (`rusage everything` on three decks of the current bench's dev run
  build/dev/base3_tt of 2026-12-20, tt, seeds 1-3, batch `ngspice -b`; a CI run on the 8 cores
  beside it, load average about 40):

  | deck | CPU s | netlist load, expansion, parse | operating point | transient | of it: device evaluation | time points |
  |---|---|---|---|---|---|---|
  | trim_mm02_03 | 4.72 | 0.06 s | 0.30 s (17 iterations) | 4.41 s (970 iterations) | 3.98 s | 312 |
  | after0_mm02_02 | 4.83 | 0.04 s | 0.43 s | 4.37 s (997 iterations) | 3.91 s | 312 |
  | before0_mm02_05 | 1.96 | 0.05 s | 0.34 s | 1.62 s (374 iterations) | 1.46 s | 124 |

  The same decks without an analysis took 0.02-0.03 CPU s: the process's start, the OSDI load and
  the parse are about 1 % of a deck. The transient is 83-93 % of it, and 90 % of the transient is
  device evaluation (about 540 BSIM-CMG devices, 3.1 Newton iterations a time point, every point
  at the 1 ps largest step, none rejected), as the tool notes found for the lane. So the cost is
  trials x time points x devices, and about 30 processes a seed are not where it goes.
- The budget: 700 CPU s a corner less the model's process (269-310 CPU s: its block
  measurements, 257 s in the dev run above, of which pll_step 74 s and rotator 96 s, and the
  training 28 s) leaves about 400 s for 30 seeds, 13 s a seed. A seed takes 9 trim trials and 8
  lane trials of 312 time points and 15 unit trials of 124: about 7200 time points of about 540
  devices, some 60 CPU s on a quiet machine (a trim deck 2.7-3.2 s quiet). Reaching 13 s needs
  4.5 times fewer device evaluations at the same step, the same trials' resolution and the same
  stated previous decisions.
- Attempts (dev runs at tt, seeds 1-3, one simulation at a time, beside a CI run that kept the
  load average at 32-41 on the 8 cores; the model's process does the same work in every run, so
  its CPU seconds show the load: 282 in the reference run, 359 and 376 in the attempts):

  | run | what | decks trim / units / lane | cpu_s_trim | cpu_s_units | cpu_s_lane | seeds' parts | cpu_s_model | cpu_s_total |
  |---|---|---|---|---|---|---|---|---|
  | build/dev/base3_tt | the earlier bench (batch decks) | 27 / 45 / 24 | 118.1 | 84.6 | 150.0 | 354.1 | 282.2 | 636.5 |
  | build/dev/lib3full_tt | 1: one ngspice a seed, full windows | 27 / 45 / 24 | 139.5 | 85.2 | 198.8 | 429.5 | 359.0 | 791.1 |
  | build/dev/lib3_tt | 2: and narrow windows first | 27 / 33 / 18 | 173.6 | 84.6 | 181.2 | 445.0 | 376.2 | 824.1 |
  | build/dev/lib3m_tt | 3: and shorter trial ends | 27 / 33 / 18 | 146.7 | 79.7 | 166.8 | 399.3 | 387.5 | 789.9 |

  The simulated time of all the transients of a run, the part of the cost that the load does not
  move: 20865 ps in the reference run and in attempt 1, 17649 ps in attempt 2 (-15 %), 16927 ps
  in attempt 3 (-19 %). The same trim deck (trim_mm02_03 of the reference run) three times
  alternately as a batch deck and as a trial in the shared library: 3.13-3.37 against 3.31-3.59
  CPU s (the library's start and the circuit's parse 0.03 s), at a load average of 34.

  Every other printed figure of both attempts is the reference run's, digit for digit (offsets,
  sigmas, hysteresis, zero codes' spare, resolutions 0.390625 / 0.4375 mV).
  1. One ngspice a seed (the fix that the aim names): the seed's whole chain (front end, trim, lane and
     unit bisections) in one process, ngspice's shared library through ctypes, each circuit
     loaded once, every trial altering its sources and rerunning its transient (operating point
     included). The same 96 trials; the seeds' CPU rose with the load (scaled by the model's
     CPU, 337 against 354 s): what it saves, the parse and the process's start, is the 1-2 %
     the split above shows.
  2. Narrow windows first with the same resolutions (each narrow window a run of the full
     window's own final intervals, so a threshold inside it gets the full search's estimate;
     a threshold at a narrow window's end is searched again over the full window): 18 of 96
     trials fewer (units 45 to 33, lane 24 to 18), about 15 % of a seed's time points; the CPU
     figures moved less than the load did (the trim's part, the same 27 trials in all three
     runs, went from 118 to 174 s).
  3. Shorter trial ends: a trial runs to its latest read + 1 ps (5 ps before) with a delay
     allowance of the seed's first trial's latest clock delay + 1 ps (6 ps before; the latest
     edge moved by 0.06 ps at most between a seed's decks of a kind in the reference run), and
     the lane's bisections start from the trim's allowance (the same circuit and clocks) instead
     of the full 50 ps: 4 % less simulated time, no trial run again for a late edge.
- Not tried, with the reason: a larger time step (2 ps moved thresholds by up to 4.9 mV, the
  bench's own step study), an earlier read (a decision that changes the state reaches vdd / 2 up
  to 50 ps after the clock edge in build/dev/base3_tt: a read at 40 ps would read some as the
  previous decision without an error), looser Newton tolerances (the figures' accuracy), fewer
  devices (every device of the IP stays, no ideal source stands in for the DACs), one long
  transient of several trials (each trial must start from its stated previous decision, which a
  continuing run does not give).
- The whole bench at tt with all three (signoff sim run build/dev/so_tt_i14 of 2026-12-20/21 at
  commit acda4a2, `signoff sim signoff/shortreach_pam4_rx.toml slicer_offset --corner tt`,
  SLICER_OFFSET_JOBS=2, load average 8-20 beside other runs; its processes stood stopped, state
  T, from about 00:02Z to 00:18Z, as did other simulations on the machine): cpu_s_total 3499.9
  (cpu_s_trim 1296.8 in 270 trials, cpu_s_units 575.1 in 330, cpu_s_lane 1288.7 in 181, one of
  them run as a batch deck after its operating point failed in the library, cpu_s_model 289.5,
  cpu_s_front_end 38.0). Beside it the CI run of a613b53 at tt (the batch-deck bench, its
  slicer_offset run ending about 00:25Z at a higher load, its model's process 373.1 CPU s):
  cpu_s_total 4285.1 (trim 1573.7 in 270 decks, units 821.3 in 450, lane 1514.9 in 242). Every
  printed figure the same but after_trim_sigma_mv 0.5861 / 0.5878, hysteresis_max_mv 0.375 /
  0.125, hysteresis_min_mv -0.125 / -0.375 and dac_step_mv 2.1258 / 2.1281: three slicers of
  240 (seed 10 k7, 11 k3, 19 k4) moved by one after0 step (0.4375 mV) and their after1 by
  0.06-0.19 mV, within the resolutions. Both run ngspice's SPARSE solver ("Using SPARSE 1.3 as
  Direct Linear Solver" in the library's logs and in the batch decks' logs of build/dev/base3_tt;
  an earlier version of this note said the batch decks ran KLU: they do not).
- Found in that run: the lane trials cost 7.1 CPU s each against the trim's 4.8, because their
  operating points went to gmin stepping: three of the four after0 trials of most seeds, which
  took the trim's guesses (the CTLE in cal mode), and every after1 trial, which took after0's
  (the other stated decision; the batch decks' after1 did too, the CI run above, but not their
  after0 after the first, which took the seed's first lane deck's node voltages: guess_file of
  the batch-deck bench). Fix, after that run: each kind (the
  trim's, the lane's, the units') and stated decision gets its own guesses from its first trial
  (SeedSpice._guess), and every trial loads its circuit again (about 0.03 s), so that its
  operating point starts as a batch deck's. Checked on seed 1 only (dev runs at tt of
  2026-12-21, load average about 13): with the reload alone (build/dev/fix1_tt) the after0
  trials still went to gmin stepping, 112.8 CPU s for the seed (lane 44.9); with the own guesses
  too (build/dev/fix2_tt) only each kind and state's first trial did, 87.6 CPU s (trim 36.0,
  lane 29.2 in 6 trials, units 20.8), its thresholds and zero codes those of build/dev/base3_tt
  exactly. At that rate a corner would be about 30 x 88 + 290 = 2930 CPU s at that load; the
  30-seed runs below took more.
- The bench with that fix, after branch merge-lane was merged in (commit 2c0285d: one
  benches/ngspice_shared.py for both benches, the lane's Session on this bench's Library), at the
  three corners: signoff sim runs build/dev/so_ss_m, build/dev/so_ff_m and build/dev/so_tt_m of
  2026-12-21 (`signoff sim signoff/shortreach_pam4_rx.toml slicer_offset --corner C --out
  build/dev/so_C_m`, SLICER_OFFSET_JOBS=3, one after the other from 03:51Z to 04:59Z, beside two
  bench lane runs of 2 jobs each; one-minute load average on the 8 cores 4.9-8.0 / 4.3-7.0 /
  6.5-10.2, sampled each minute; wall time 17 / 20 / 22 minutes):

  | run | corner | cpu_s_total | cpu_s_trim (trials) | cpu_s_units (trials) | cpu_s_lane (trials) | cpu_s_front_end | cpu_s_model | batch decks | trials in gmin stepping |
  |---|---|---|---|---|---|---|---|---|---|
  | build/dev/so_ss_m | ss | 3023.3 | 1182.9 (270) | 622.3 (332) | 881.1 (180) | 42.6 | 288.0 | 0 | 31 of 782 |
  | build/dev/so_ff_m | ff | 3480.5 | 1418.8 (270) | 624.7 (330) | 1104.2 (184) | 45.2 | 280.5 | 0 | 49 of 784 |
  | build/dev/so_tt_m | tt | 3774.4 | 1532.8 (270) | 689.7 (330) | 1210.0 (180) | 47.2 | 287.9 | 0 | 92 of 780 |
  | build/dev/so_tt_i14 (before the fix) | tt | 3499.9 | 1296.8 (270) | 575.1 (330) | 1288.7 (181) | 38.0 | 289.5 | 1 | 180 of 780 |

  The fix halved the trials whose operating point went to gmin stepping (at tt mostly a seed's
  first after0 trial, from the trim's guesses, and its first after1 trial, from after0's; at ss
  mostly the first after1 alone) and took the lane's trials from 7.1 to 6.7 CPU s each at tt (4.9 at ss,
  6.0 at ff). Every figure and every seed's thresholds and zero codes of so_tt_m are so_tt_i14's,
  digit for digit. Yet so_tt_m's total is the larger: the same 270 trim trials took 1533 against
  1297 CPU s, rising from 3.5-3.8 s a trial among its first seeds to 5.2-5.6 among its last as
  the load rose to 10 (the same trial costs 3.5-9.7 CPU s within one run): the CPU seconds follow
  the machine's load more than the bench's work, as in the attempts above.
  Against the bench on main (clean-clone CI run of ee90a6b from 2026-12-21T00:56Z, its Slicer
  offset table in the datasheet and the README's results rows): every row met as there
  (after_trim_max_mv 2.156 / 2.156 / 2.594 mV at tt / ss / ff, samples 30, before_trim_max_mv
  99.58 / 99.37 / 105.6), outer_codes_spare_min 21 / 17 / 31 (high 27 / 22 / 35, distances
  66-68 / 69-70 / 59-61), ctle_offset_max_mv 18.98 / 17.94 / 19.52, dac_step_mv 2.126 / 2.005 /
  2.297 (the datasheet's 2.00 / 2.30 at ss / ff), slicer_dac_offset_max_mv 93.68 / 92.38 / 96.68, before_trim_sigma_mv 36.79 / 36.46 /
  37.98, trim_fail_bits 0; different within the resolution (0.4375 mV a lane threshold):
  after_trim_sigma_mv 0.5861 / 0.5779 / 0.6454 against the CI run's 0.5878 at tt and its
  least and largest 0.583 / 0.6474 over the corners, and at tt hysteresis_max_mv 0.375 against
  0.125 and hysteresis_min_mv -0.125 against -0.375 (the three slicers of one after0 step named
  above); at ss and ff the hysteresis figures (0.125 / -0.375, 0.125 / -0.125) lie within the
  CI run's over the corners (hysteresis_max_mv 0.125 at each, hysteresis_min_mv -0.375 ... -0.125).
  The CI run's cpu_s_total was 4514 at tt and 4271-4514 at the other corners (its own 16 jobs on
  the machine). Bench lane's mismatched dies trim with this bench's chain without its
  bisections (slicer_offset.run_trim, as benches/mismatch_lane.py calls it): in a one-off check
  of it on seed mm15 with so_ss_m's header and cells (build/dev/trimcheck_ss of 2026-12-21, not a
  bench lane run) it found the zero codes 111 124 95 104 86 109 109 142 in 9 trials, so_ss_m's and
  those of the CI run's mm15 lane at ss.
- Best figure: 3023.3 CPU s a corner (ss, build/dev/so_ss_m, load average 4.9-8.0), 3480.5 at
  ff and 3774.4 at tt in the runs above, 19 % less simulated time than the batch-deck bench, the
  figures within their resolutions.
  700 CPU s a corner is out of reach for this method: it needs about 4.5 times fewer device
  evaluations at the same step, trials and stated previous decisions.
- Clean-clone CI runs since (recorded 2026-12-23; cpu_s_total at tt / ss / ff): 0b11a81 from
  2026-12-21T06:22Z 4066.4 / 3741.8 / 3844.2 (one ngspice a seed through its shared library,
  narrower first windows, shorter trial ends, each trial kind's own guesses; merged); 7f370b3 from
  2026-12-21T21:33Z 2331.2 / 2083.1 / 2221.6; 2971c0b from 2026-12-22T02:15Z 2863.4 / 2656.9 /
  2737.8 (its model process with the front end at four boost codes and the longer training, on a
  machine slower a CPU second than the run before); 55e96db from 2026-12-22T13:40Z 2313.9 / 2117.7
  / 2230.0 (the lane trials' first guesses from the named seed mm01, a machine faster a CPU
  second); 468c1cc from 2026-12-23T01:43Z 3274.2 / 2937.0 / 3115.2 (its model process's longer
  training and the eye monitor's plant decisions); b8e8322 from 2026-12-23T13:00Z 2140-2335 a
  corner. A trial's CPU is its transient's device evaluations (process start, parse and model load
  about 1 %), so 700 still needs some 4.5 times fewer of them at the same 1 ps step.
