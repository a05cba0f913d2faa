# cdr_vote: jitter transfer of the built gains outside the binding rows

**Seen.** The RTL and the model each had their own CDR. `rtl/cdr_vote.sv` had DecimWords 4,
KpLsb 4096 (1 code a vote), KiLsb 16 and any crossing of the middle threshold votes, with an
11-cycle latency through rx_logic. The model (`model/cdr.py`) used D 8, Kp 2560, Ki 48, only
a -> -a transitions and a 2-word latency, so its 7-8 MHz / 0.5 dB described logic that was not
built. When the model ran the RTL's own gains and rule (helper H8, `build/dev/h8`, blocks_example,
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
