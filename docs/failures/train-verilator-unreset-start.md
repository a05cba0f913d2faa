# The trainings on Verilator: the first build started the logic unreset

**Seen.** Bench model's trainings cost most of its CPU seconds outside ngspice, and the profile of
one (the +100 ppm training on the blocks of the clean-clone CI run of b8e8322 at tt, cocotb's
profiler on, design run build/dev/model/prof/t1 of 2026-12-23) put 15.4 of its 57.7 CPU s in
Python, of which the plant (model/plant.py cycle and its PLL step) about 8 with the profiler's
own cost; the plant alone, 136,848 cycles without cocotb, took 2.1 CPU s. The rest is Icarus
(vvp) simulating rx_logic and tb_top: the simulator, not the plant, is the cost. The same
training on a first Verilator build (cocotb 2.1's runner, `--timing`, design run
build/dev/model/prof/vl) took 13.5 CPU s, but its record was not Icarus's: lock_word_clocks
33124 against 33165, max_clk_2g_hz 5.19 GHz against 2.05, boost_scores [2, 18, 24, 19] against
[0, 19, 25, 19], phase_code 14 against 12; the trace first differed at word 7360 (vctl).

**Cause.** tb_top's registers start at a value (rst_n = 1) and the harness drives rst_n low at
t = 0 (tb/bench.py setup). Icarus, an event-driven simulator, takes that as rst_n's falling edge
and resets rx_logic at once, so the first word already plays band 31. Verilator without
`--x-initial-edge` sees no edge at time zero: the logic ran its first word unreset, band_code 0
(the fastest band: hence the 5.19 GHz clk_2g), the plant's clock and noise draws moved from
there, and every figure after it moved a little.

**Fix.** `--x-initial-edge` (tb/logic_build.py VERILATOR_ARGS, with `--timing` and two lint
waivers for tb_top's run-time delays and its 64-bit accumulator): the same training's record on
the rebuilt model equals Icarus's in every key, the 33,165-word trace included (design run
build/dev/model/prof/vl2, 14.0 CPU s; build/dev/model/prof/api for the -100 ppm training:
lock_word_clocks 41676, the CI run's figure). The build takes some 27 CPU s on one core (make
-j 1), once a bench run: benches model and train build it in their run's folder (logic_verilator)
and every training of the run, the host channels' jobs included, runs on it. A build whose
sources or options are not today's is refused (logic_build.runner_for, tests/test_logic_build.py).
Bench model's whole figures on Verilator against Icarus at tt: the datasheet, "Cost of the benches".
