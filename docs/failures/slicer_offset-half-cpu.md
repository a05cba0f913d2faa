# slicer_offset: half the CPU a corner not reached

**Seen.** In the clean-clone CI run of b8e8322 (2026-12-23 13:00Z, 8 cores, every bench of CI
beside it) bench slicer_offset cost 2335 / 2140 / 2249 CPU s at tt / ss / ff (cpu_s_total), the
most of any bench a corner. For CI to fit a 2-core machine (120 minutes, some 240 CPU minutes)
the aim was at least half less at every corner, with the same seeds, mismatch draws, trim (the
RTL offset_trim in Icarus against the transistors) and printed figures within the bench's
resolution.

**Where the CPU goes (that run, command.log and the seeds' spice_mm*.log at tt).**

| part | CPU s | trials | CPU s a trial | what it is |
|---|---|---|---|---|
| cpu_s_trim | 885.9 | 270 | 3.28 | 9 a seed: the RTL's 8 successive-approximation codes and its check at the result, each a lane circuit in cal mode (512 devices, about 295 ps at 1 ps) |
| cpu_s_lane | 670.2 | 180 | 3.72 | after0 3 + after1 3 a seed, the same circuit in data mode |
| cpu_s_units | 357.8 | 330 | 1.08 | before0 8 + before1 3 a seed, eight slicer + DAC units (about 107 ps) |
| cpu_s_model | 383.2 | - | - | block measurements 336 s (ring 43, ring_jitter 35, front_end 80, slicer 14, slicer_noise 58, rotator 58, pll_step 48) and the training 44 s |
| cpu_s_front_end | 28.8 | 30 | 1.0 | the seeds' operating points |

A trial's cost is its transient (device evaluations x Newton iterations x time points, the
failure note "slicer_offset: 700 CPU seconds a corner not reached"). The same logs show how many
trials solved their operating point through gmin stepping (some 300-400 Newton iterations against
5-20): at tt 35 of the 270 trim trials, 33 of the 90 after0 trials (23 of them a seed's first),
40 of the 90 after1 trials (30 a seed's first), 1 of 330 unit trials; at ss 26 and at ff 34 of
the after1 trials, again nearly every seed's first. A seed's first after0 trial took the seed's
trim guesses (the CTLE in cal mode) and its first after1 trial its after0 guesses (the other
stated decision) before the guess seed's of the same kind and state.

**What was done (each a saving on the same work, the same seeds, draws and RTL).**
1. The model's blocks as bench lane's: measure_blocks without the PLL's step response, and so
   without ring_jitter and slicer_noise, which no training reads (bench lane's handover training
   on those blocks locked at the same band, phase, thresholds and 33165 / 43469 / 40076 word
   clocks at tt / ss / ff in the same CI run). cpu_s_model at tt 383.2 -> 255.0 (blocks 336 ->
   199 s).
2. Narrower first windows on the full windows' grids, so that a threshold inside one ends in the
   full search's own final interval (the same estimate): after1 and before1 over T0 +-0.5 mV in
   2 steps (was +-1 mV in 3; |T1 - T0| was 0.125 mV for every slicer at tt and ff and for all but
   one at ss, 0.375 mV, in the CI run), before0 over the guess +-12.5 mV in 6 steps (was +-50 mV
   in 8), the guess's DAC step now the DAC's at the run's vdd (the guess lay within 5.4 mV of
   before0 at every corner in the CI run, 10.1 mV with the old fixed step). Trials a seed 26 -> 22
   (lane 6 -> 5, units 11 -> 8).
3. A seed's first trial of a kind and state takes the guess seed's guesses of that kind and state
   first (SeedSpice._guess).

| run (tt, 30 seeds) | what | cpu_s_total | trim (trials) | lane (trials) | units (trials) | model | front end |
|---|---|---|---|---|---|---|---|
| CI run of b8e8322 (before) | - | 2335.5 | 885.9 (270) | 670.2 (180) | 357.8 (330) | 383.2 | 28.8 |
| build/dev/so/so_tt_a | 1 and 2 | 2108.2 | 921.9 (270) | 612.7 (150) | 282.1 (240) | 255.0 | 31.6 |
| build/dev/so/so_tt_b | 1, 2 and 3 | 1903.3 | 885.4 (270) | 488.4 (150) | 271.8 (240) | 224.8 | 28.7 |

(signoff sim runs of 2026-12-23, `signoff sim signoff/shortreach_pam4_rx.toml slicer_offset
--corner tt --out build/dev/so/<run>` in the branch's worktree, SRX_CORES=2, load average 8-10 on
the 8 cores from other runs on the machine.) Every printed figure of so_tt_a but the deck counts and
the CPU seconds is the CI run's, digit for digit, and so is every seed's offset, threshold and
zero code in slicer_offsets.json (1200 values); so_tt_b's too, with the fail bits and every trim
step's codes and decisions. In so_tt_b 21 of the 150 lane trials went to gmin stepping (7 a
seed's first), against 73 of 180 in the CI run. The trim's 270 trials are the same work in all
three runs (the same codes, decisions and guesses, 35 of them in gmin stepping in each), so their
CPU shows the machine's state: 885.9 / 921.9 / 885.4 s.

**Why not half.** After these the seeds' trials are 9 trim, 5 lane and 8 unit trials a seed, and
the trim's and the lane's are some 80 % of the bench: each of them is one transient of the whole
512-device circuit, and each is one bit of a search that the figures need.
- The trim's 9 are the RTL's own: 8 codes of its successive approximation and the check at its
  result, each a decision that the next code depends on. Predicting them (from a unit threshold
  or a slope) and checking only the result would feed the RTL decisions that no transistor made,
  where the bench's trim is the RTL against the transistors; the prediction's error (the units
  lie up to 5 mV, 2.5 codes, from the lane) would also make most seeds' checks fail.
- after0 needs 3 bisection steps for 0.4375 mV over the 3.5 mV that the trim leaves (the trim's
  own decisions put it within one code, 2.0-2.3 mV, about 5 of the 8 intervals); after1 2 steps.
- A slow ramp (one transient, the S-curve) costs a clock period, 250 ps, a decision a slicer: 8
  levels of 0.4375 mV are 2 ns against the 3 trials' 0.9 ns, and its decisions follow the
  slicer's own last decision, not a stated one.
- The time points: the four clock groups fire 62.5 ps apart, so a lane trial runs about 295 ps
  whatever its phases; a larger step moved the thresholds by up to 4.9 mV (the bench's step
  study); ngspice's options move a deck's Newton iterations by a few % (bench rotator's study,
  the failure note "rotator: 910-954 CPU s a corner against the aim of 600").
- Fewer devices: the eight DACs are half the devices and static in a bisection, but no ideal
  source may stand in for them.
What is left of the trim's gmin stepping (35 trials at tt, mostly in a seed's middle codes, the
direct Newton attempt failing on a singular matrix at a slicer's internal node) has no known
cause; it is some 2 % of the bench.

**Figure after.** The bench with 1, 2 and 3 at the three corners (signoff sim runs
build/dev/so/so_tt_b, so_ss_b, so_ff_b of 2026-12-23, one after the other from 17:10Z to 18:12Z,
SRX_CORES=2, load average 4-10 from other runs on the machine; `make test` ran beside so_ff_b in the same
budget), against the CI run of b8e8322:

| corner | cpu_s_total before / after | trim (the same 270 trials) | lane (trials) | units (trials) | model | at the CI run's rate |
|---|---|---|---|---|---|---|
| tt | 2335.5 / 1903.3 | 885.9 / 885.4 | 670.2 (180) / 488.4 (150) | 357.8 (330) / 271.8 (240) | 383.2 / 224.8 | -18.5 % |
| ss | 2140.5 / 2226.4 | 761.4 / 969.2 | 563.3 (181) / 582.3 (164) | 387.7 (332) / 359.7 (242) | 389.9 / 272.9 | -18.3 % |
| ff | 2248.8 / 2344.5 | 796.5 / 1020.5 | 666.2 (190) / 619.8 (158) | 350.9 (330) / 347.4 (240) | 389.2 / 311.7 | -18.6 % |

At ss and ff the same trim trials cost 27 / 28 % more CPU than in the CI run (the machine's
state: a CPU second here varies by up to a factor of 2 with it, "Known traps and settings on
this machine", section "Costs and circuit facts"), so the raw totals rose; "at the CI
run's rate" divides each total by its trim's ratio. At ss three seeds' after1 (mm04, mm15, mm25)
ended at the narrow window's end and were searched again over the full window, as the method
says (the CI run's |T1 - T0| of 0.375 mV). Every printed figure but the deck counts and CPU
seconds is the CI run's at tt and ss, digit for digit, with every seed's thresholds, zero codes,
fail bits and trim steps; at ff one unit threshold of 480 (seed mm08, slicer 4) moved by one
step of before0's resolution, 0.39 mV (13.54 / 13.67 mV after a 0 / 1 there, 13.93 / 13.81
here), so before_trim_sigma_mv reads 38.0861 against 38.0857 and slicer_dac_offset_sigma_mv
35.8828 against 35.8829; every other ff figure, the two batch decks of the CI run gone
(decks_batch 0: mm10's and mm29's first after1 trials, whose operating points failed in the
library from after0's guesses). About 18.5 % less at every corner on the same work: half is out
of reach for this method without a cheaper trial (a trial is the whole 512-device circuit over
its four clock groups) or fewer of them, which the figures' searches do not allow.
