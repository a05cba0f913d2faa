# lane: bench lane's cost, attempt 1 of issue 14's part 2 (aim: at most 15 CPU minutes a lane, quiet machine)

**Seen.** lane_cpu_s = 1477 CPU s at tt (signoff sim run build/dev/s3_tt of 2026-12-21, load
average 12-40 on 8 cores while it ran, 12.7 at its end) and 1416 CPU s at ss with every wire
doubled (build/dev/s3_ss, run ss_cwire_3e-16, load 12-40), 1251 CPU s at ss (the same folder,
run ss, acquisition 22 periods, load average 2.0 at its end, higher before). Of the tt run: blocks 168 CPU s (no
PLL step), blocks and training together 186 (model_cpu_s), the lane's one transient about 1290
(data_cpu_s_per_bit 1.71 over 47 ns: 28 reference periods of acquisition, 8 settling and 130
compared symbols, the tail), its operating point included. No run was made on a quiet machine;
the tool notes' factor of about two between a loaded and a quiet run would put it near 750 CPU s,
which is an estimate, not a figure.

**Cause.** The acquisition now runs on the whole lane (the real clock loads, as issue 14 asks):
about 27 CPU s a nanosecond under this load, four times the old clock-only decks, and it lasts 28
(tt) to 30 (ss) reference periods. From the logic's vctl the loop's phase rings and then creeps on
the R1 C1 tail (10 ns): the logic's vctl lies 1.5-2 mV from the transistors' lock (0.3751 against
0.3735 V at tt), and the compared window's lock rule (3 ps over 16 ns) is met only once that tail
has settled, at the acquisition's end or in the settling symbols.

**Next.** Measure on a quiet machine first. Then the levers, each to be tried and recorded: a
shorter compared window is not one (the limit asks for 127 symbols); the acquisition's cost a
nanosecond (the data path's devices are in it only for their clock loads: their inputs could be
left quiet, the CTLE and DACs still in); the tail itself (it belongs to the loop filter's zero,
docs/failures/loop_filter-slow-lock.md).
