# cdr_vote: jitter transfer of the built gains outside the binding rows

**Seen.** The RTL and the model each had their own CDR. `rtl/cdr_vote.sv` had DecimWords 4,
KpLsb 4096 (1 code a vote), KiLsb 16 and any crossing of the middle threshold votes, with an
11-cycle latency through rx_logic. The model (`model/cdr.py`) used D 8, Kp 2560, Ki 48, only
a -> -a transitions and a 2-word latency, so its 7-8 MHz / 0.5 dB described logic that was not
built. When the model ran the RTL's own gains and rule (`build/dev/h8`, blocks_example,
0 ppm, 0.1 UIpp), the jitter-transfer bandwidth was 25.6 MHz with 3.7 dB of peaking (rows: 1-10
MHz, at most 1 dB).

**Cause.** The slew-limited bang-bang bandwidth is about 0.29 SR / A with SR = Kp / D: 1 code
every 4 words is 3.2 times the slew of 0.625 code every 8 words. At D 4 the 11-cycle latency is
also two thirds of a vote, which adds peaking.

**Fix.** One source: `model/cdr.py` reads cdr_vote.sv's `parameter int` lines as CdrGains'
defaults (ValueError when one is missing or rx_logic overrides them), and CdrLogic follows the
RTL line by line (pytest against Icarus on cdr_vote.sv; the logic bench's cdr_track cases compare
it with the RTL's phase_code every cycle in closed loop). Gains now DecimWords 8, KpLsb 2560,
KiLsb 64, IntegMaxLsb 8192, same vote rule (the outer thresholds are not centred yet while the
CDR locks in training).

**After.** `.venv/bin/python -m model.report tests/cases/blocks_example.json`
(`build/dev/h8/final_report/report.txt`): bandwidth 7.04 / 7.96 / 7.12 MHz and peaking 0.50 /
0.68 / 0.58 dB at -100 / 0 / +100 ppm; jitter tolerance at 500 kHz 1.013 / 1.048 / 1.021 UIpp.
With another seed (`build/dev/h8/sw3_2560_64_8_l-_s8.txt`) the 0 ppm peaking read 0.59 dB. The
logic bench (`build/dev/h8/bench_final`): failures = 0 of 13 cases, 0 CdrLogic mismatches over
11996 cycles in each cdr_track case.

## Second attempt: the measured blocks records

**Seen.** On the first measured record at tt (`build/dev/lead/model_tt/blocks.json`, the same file
as `build/dev/h6/blocks_tt_final3/blocks.json`) a model run (`build/dev/lead/model_tt.out`)
gave jitter-transfer bandwidth 7.30 MHz, peaking 1.14 dB (row: at most 1 dB) and jitter tolerance
at 500 kHz 0.934 UIpp. Runs of D 8 / Kp 2560 / Ki 64 on the tt, ss and ff records
(`build/dev/h6/blocks_{tt,ss,ff}_final3`) with `model/cdr.py`'s `jitter_transfer` and
`jitter_tolerance_uipp` as `model.report.figures` calls them (`build/dev/h9/sweep1_*.jsonl`): the
peaking is 0.44-0.52 dB at -100 and +100 ppm but 1.14 (tt), 1.13 (ss) and 0.64 dB (ff) at 0 ppm,
at 3.8 MHz; bandwidth 7.06-8.66 MHz.

**Cause.** At 0 ppm no frequency offset rotates the code between votes, so every vote's step comes
back late by the loop's whole delay: about SR (latency 5.5 ns + half a vote window, 8 ns at D 8, +
the PLL's lag). The measured PLLs are slower than the example's (model closed loop 74 / 46 / 65 MHz
at tt / ss / ff against 97 MHz; charge-pump gain 69 / 51 / 71 kA/s against 81) and the front ends
quieter (0.73-0.79 mV rms against 1 mV, a sharper phase detector), so the overshoot grew. The
integral gain is not the cause: Ki 32 and 48 at Kp 2560 peaked 1.27-1.33 dB at 0 ppm; Kp is (Kp
3072: 2.0-2.2 dB; Kp 2304: 0.37-0.53 dB but 0.90 UIpp; Kp 2048: 1.54 dB at ss, the code's
quantisation makes the 0 ppm figure uneven in Kp).

**Fix.** `rtl/cdr_vote.sv`: DecimWords 4, KpLsb 1280, KiLsb 16 (IntegMaxLsb 8192, latency 11 cycles
unchanged). The same slew Kp / D and the same integral gain per time Ki / D^2 as before, with half
the step and half the age of a vote. One word clock less latency (phase from acc_d, 7 cycles)
was screened too: D 8 / Kp 2560 / Ki 64 at 7 cycles peaked 0.44-0.45 dB at 0 ppm at tt and ss
(`build/dev/h9/sweep2_*.jsonl`), as good, but it lengthens the raw_q -> phase_q 500 MHz path by the
offset adder and changes cdr_vote's phase_o, the model's latency and the bit-true test; not done.

**After.** `build/dev/h9/sweep{2,3,4}_*.jsonl` (seed set 0: jitter-transfer seeds 1 + 100 k and
tolerance seed 7, the report's; seed set 1: 1001 + 100 k and 8), table `build/dev/h9/table_1280_16_d4.md`:
bandwidth 7.04-8.03 MHz, peaking at most 0.54 dB (ff, 0 ppm), at tt / ss / ff and -100 / 0 / +100
ppm. Jitter tolerance at 500 kHz 0.958-0.991 UIpp at tt and 0.914-1.004 at ff (the stretch row,
1 UIpp, is missed by up to 0.09 UIpp; Kp 1312 / Ki 18 reads 0.99-1.03 with 0.66 dB, Kp 1344 / Ki 20
1.004-1.080 with 0.79 dB: the tolerance costs peaking margin), and 0 at ss with any gains: the
budget's timing window there is -7.46 / +3.16 ps (`model/budget.py` timing_window_s) and the loop's
own dither with no jitter at all already reaches +4.8 to +6.6 ps (`build/dev/h9/diag_ss.txt`), an
eye limit, not a gain. Whole trainings of rx_logic on model.plant with the measured records
(`tb/train.py` train_on_model, `build/dev/h9/train_*`, +-100 ppm from band 0 and 31): locked with
settled thresholds after 5713-14284 word clocks (row: 100,000; 12 runs), 0 errors in 32000 bits after lock;
the supply and temperature drift runs were not run. pytest `tests/test_model_*.py`
(`build/dev/h9/pytest.txt`, with the new test_built_gains_peaking_at_zero_ppm); logic bench
`build/dev/h9/bench`: failures = 0, cases = 13, slow_oscillator_flagged = 1,
reset_unknown_outputs = 0, 0 CdrLogic mismatches in both cdr_track cases; verilator lint and
`tb/synth_check.ys` clean (`build/dev/h9/lint.log`, `build/dev/h9/synth.log`).

## Third attempt: the model's CDR made bit-true, the peaking searched, random jitter drawn

**Seen.** A review of commit 8b4f863 found that `simulate()` in `model/cdr.py`, which gives the
jitter-transfer and tolerance rows, had its own numpy copy of the vote rule that no test tied to
`CdrLogic` or the RTL; that the peaking was read on a 16-point grid (0.50 dB at tt and 0 ppm where
a finer grid over 1-8 MHz read 0.66 dB); and that the tolerance at ss (0.06 UIpp in the release
attempt of 2026-12-20T03:00Z) was a knife edge of the budget's timing window (-11.17 / +6.88 ps
at ss, `model/budget.py` timing_window_s: the open span less 7.03 sigma_t and the unsimulated
deterministic terms), not a limit of the loop.

**Cause.** The timing window takes the whole 1e-12 allowance for the random jitter (7.03 times
sigma_t = 2.62 ps at ss) as a fixed bound on every sampling instant, while the loop's own dither
at ss already reaches +4.8 to +6.6 ps with no jitter at all (`build/dev/h9/diag_ss.txt`).

**Fix (model/cdr.py).** `CdrVotes`: cdr_vote's mission-state rule (votes on any middle crossing,
decimation window, integral clamp, unwrapped accumulator) for many loops at once;
`simulate_runs()`: the time-domain run for a batch of independent loops (each on its own seeded
generator, so a run gives the same figures alone or in a batch), the PLL solved exactly over a
vote window with the code change at its cycle; `simulate()` is one run of it. The test
`test_simulate_runs_decisions_give_cdr_logic_codes` feeds four batched runs' decisions to
`CdrLogic.cycle` and gets the same code in every cycle (10,400 votes, with the integral at its
clamp in one run); `test_cdr_votes_word_by_word_against_cdr_logic` compares 12,000 votes on other
gains. The peaking is a golden-section search (8 steps, `GoldenMax`) between the grid points either
side of the grid's largest gain. The tolerance (`jitter_tolerance`, criterion "errors") draws the
budget's random jitter sigma_t (`budget()["sigma_t_s"]`: ring random jitter and supply noise into
phase [B4]) at every data and edge sampling instant and its sigma_v (front-end noise and the pulse
fit's residual [B1]) on every sample, over seeds 7-11 at -100, 0 and +100 ppm, and passes a run
with no wrong decision in its 64,000 compared symbols (4 jitter periods after 2,000 words); it
prints the least and the median over the seeds (each seed's least over the offsets). The budget's
timing window stays a separate figure (criterion "window", seed 7: `jtol_500khz_window_uipp`, with
`timing_window_low_ps` and `timing_window_high_ps`).

**After, built gains (D 4, Kp 1280, Ki 16, latency 11 cycles).** Bench model at tt,
`build/dev/model_tt_1` (2026-12-20, commit of branch i12-model, load average 40 on 8 cores, the
release run beside it): lock_word_clocks 9616, drift_errors 0, jtran_bandwidth 7.515 MHz,
jtran_peaking 0.770 dB at 3.41 MHz (0 ppm), jtol_500khz 1.078 UIpp (median 1.092), against the
timing window 0.937 UIpp (window -19.70 / +15.76 ps), model_figures_cpu_s 25.3, model_cpu_s 559.1
(blocks 312 CPU s of ngspice, the six trainings about 220). The same functions on the measured
records (`tests/cases/blocks_{ss,ff}_measured.json`, `build/dev/chk2.py`): ss 7.45 MHz, 0.37 dB,
1.038 UIpp (median 1.043), window 0 (at -100 ppm even 0.05 UIpp leaves the window); ff 7.17 MHz,
0.85 dB at 3.13 MHz (0 ppm), 1.073 UIpp (median 1.087), window 0.959. With the jitter-transfer
seeds moved by 1000 (`build/dev/screen_base_s1001.jsonl`, `build/dev/screen_ss.jsonl`) the 0 ppm
peaking reads 0.87 dB (tt), 0.28 (ss), 0.88 (ff): the binding row holds with 0.12 dB to spare.

**Tuning attempts (model only, the measured records, `build/dev/screen.py`, jitter-transfer seed
1; peaking the worst of -100 / 0 / +100 ppm, always at 0 ppm unless ss; tolerance the least over
five seeds and three offsets).** None adopted: the built gains meet every binding row and the
tolerance row, and each change below loses somewhere.

| attempt | tt: bw / peaking / jtol | ss | ff | verdict |
|---|---|---|---|---|
| built: Kp 1280, Ki 16, D 4, 11 cycles | 7.52 MHz / 0.77 dB / 1.078 UIpp | 7.45 / 0.37 / 1.038 | 7.17 / 0.85 / 1.073 | kept |
| 1: Ki 12 | 7.61 / 0.81 / 1.062 | 7.46 / 0.32 / 1.009 | 7.14 / 0.85 / 1.046 | no less peaking, less tolerance |
| 2: Kp 1216 | 7.01 / 0.89 / 1.027 | 7.26 / 0.36 / 0.984 | 6.97 / 0.88 / 1.035 | tolerance under 1 UIpp at ss |
| 3: Kp 1344, Ki 20 (the second attempt's candidate) | 7.75 / 0.90 / 1.150 | 7.95 / 0.48 / 1.104 | 7.70 / 1.007 / 1.141 | peaking over 1 dB at ff (binding) |
| 4: latency 7 cycles | 7.59 / 0.48 / 1.084 | 7.52 / 0.32 / 1.038 | 7.25 / 0.69 / 1.068 | not built (below) |

Runs: `build/dev/screen_a.jsonl` (1, 2 at tt and ff), `build/dev/screen_ss.jsonl` (1, 2, 4 at
ss), `build/dev/screen_1344_20.jsonl` (3), `build/dev/screen_lat7.jsonl` (4 at tt and ff).
The 0 ppm peaking of 0.8-0.9 dB does not follow Ki or Kp (attempts 1 and 2): it follows the loop's
delay. One word clock less (attempt 4) would take the 0 ppm peaking to 0.48-0.69 dB, but it needs
cdr_vote's phase output taken from acc_d (the offset adder on the raw_q -> phase_q path that the
flow times), the model's RTL_LATENCY_CYCLES, the word-level Icarus test and the logic bench's
cdr_track cases changed together; not done here.
