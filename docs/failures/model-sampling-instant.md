# model: its own sampling instant 4-12 ps from the transistor lane's

- Seen: bench lane's first print of the model's own sampling instant (model_sampling_offset_ps,
  where the logic's training on the model ends, against the pulse's peak) beside the lane's
  (sampling_offset_ps), signoff sim run build/dev/t3_lane_tt of 2026-12-22 at 2c2ddac: model less
  lane +5.96 ps at tt, -4.37 ps at tt with every wire doubled, +7.39 / +12.05 ps on the host channel
  ch10db (the aim: within 2 ps).
- Decomposed on that run's files (train_job/train.json, blocks.json, eye.npz, data.dat; scripts
  outside the repository, /work/diag_timing/decomp*.py), model less lane in ps as
  H + tau + L + S + r:

  | case | code: state -> register | error | H | tau | L | S | r |
  |---|---|---|---|---|---|---|---|
  | tt | 125 -> 127 | +5.96 | +7.44 | +0.32 | -1.68 | +0.35 | -0.47 |
  | tt, wires doubled | 129 -> 128 | -4.37 | -4.03 | -0.75 | -0.06 | +0.93 | -0.46 |
  | ch10db | 209 -> 210 | +7.39 | +4.13 | +0.18 | +2.54 | +0.72 | -0.17 |
  | ch10db, doubled | 9 -> 10 | +12.05 | +4.00 | +0.16 | +8.63 | -0.57 | -0.15 |

  H, the figure's own error: the training reads the logic's registers first (the lane runs the
  PHASE register's code) and samples the plant's state some word clocks later, when the CDR has
  moved one or two codes on. tau: the plant's PLL phase error at that sample. L: the rotator's law
  at the register's code, read by the record's rotator deck at that code (runs
  /work/diag_timing/zero_nom, zero_dbl), less the model's linear interpolation of the record's
  eight codes (every 32nd). S: the closed transistor PLL with the lane's loads against the
  zero-current phase of the same deck. r: left over. The transmitter's placement (within 0.004 ps
  of tx_alignment_error_ps), phase A against B (0.02 ps), the aperture (once on each side) and the
  reference pin's delay (0.016 ps) came out at zero.
- Cause: the figure was formed at the state's code, not the lane's (H), and the model's rotator law
  between every 32nd code is a straight line where the transistor law is not: against bench
  rotator's 256 codes at tt (signoff sim run /work/diag_timing/rot_tt of 2026-12-22) the
  interpolation is off by up to 8.9 ps (10.3 ps with every wire doubled); every 16th code 8.5
  (9.8), every 8th 3.5 (3.8), every 4th 2.9 (2.8) ps: the law has steps at its seams that only
  the whole law resolves.
- Fix 1 (benches/lane_deck.py lane_steps, benches/lane_training.py): the model's instant moved to
  the register's code on the model's own law, and to the plant's lock point (less its phase
  error). On the same run's data: -1.80 / +0.41 / +3.09 / +7.90 ps.
- Second try, on top of fix 1 (branch i22-rot, commit 0e4f5b4, not merged): the record's rotator
  law at every 8th code (benches/blocks/rotator.py ROT_CODES; 136-141 CPU s of rotator deck against
  53 for the eight codes). Signoff sim run build/dev/r8_lane_tt of 2026-12-22 in that branch's
  worktree: model less lane -6.86 ps at tt, +3.46 with every wire doubled, +3.30 on ch10db, +1.64
  on ch10db doubled (the trained codes moved with the law: 175, 194, 4, 215). Of these, the lane's
  law at the code less the model's is -2.64 / +3.84 / +3.70 / +1.65 ps (every 8th code is still up
  to 3.8 ps off), and at tt a further -4.2 ps stands where the plant's PLL phase error at its one
  state sample was 3.41 ps (0.06-0.91 ps in the other three): one sample of the plant's state is not
  its lock point when the code has just stepped. Not merged: its largest error (6.86 ps) is no
  better than fix 1's (7.90 ps on the first run's data) for 85 CPU s more a blocks record.
- Not met (signoff/pending, model-own-timing). Three recorded measurements: as first built, with
  fix 1 (the clean-clone CI run prints it at tt, ss and ff), with the 8-code step. Next, a model
  change rather than a finer table: the model's instant as the mean of the plant's instants over
  the hold after the training (not one state sample), and the whole 256-code law, which bench
  rotator measures in some 520 CPU s a corner and bench lane could not afford (target-lane_cpu_s).
- 2026-12-23, the figures of fix 1 in CI (the clean-clone CI run of 55e96db from
  2026-12-22T13:40Z), model less lane: -1.80 / -0.36 / +6.26 ps at tt / ss / ff, +10.22 at ss with
  every wire doubled, +6.27 for the noisy lane (ff), +3.09 on ch10db (tt), +11.34 on ch2db (ff),
  +2.17 / +3.50 / -6.77 for the dies mm07 / mm01 / mm10 (ff). The PLL step's agreement printed by
  bench model there: pll_step_rms_difference_ps 5.73 / 9.45 / 2.85; its settling error read the
  record's 14 ns end (-40 / -57 / -50 %, clipped), and with the model's settling run over 300 ns
  (model/loop.py pll_step_check) +2.6 / +2.3 / -18.5 % in the clean-clone CI run of 2bfe4a8
  (docs/failures/model-pll-step-settle-clipped.md).
