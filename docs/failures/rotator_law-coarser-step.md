# rotator_law: a 5 ps step reads a different law

**Seen.** Bench model's part rotator_law (benches/blocks/rotator.py measure_rotator_law: bench
rotator's deck of all 256 codes in one chunk) adds about as many CPU seconds to bench model as
bench rotator's code deck costs: 470 CPU s at tt for one 256-code deck at the 4 ps largest step
(design run build/dev/r256_law_step4e-12 of 2026-12-22, benches/rotator_bench.py --dev --vctl
0.338956, load average 3-6), 108,797 time points in rot_codes_k0, none rejected.

**Cause.** As the failure note "rotator: 910-954 CPU s a corner against the aim of 600" found,
the cost is the simulated time over the step: every time point sits at the largest step but at
the PWL breakpoints (3.78 ps on average), 92 % of ngspice's time in loading the matrix. The
settling (half a period a code) and the measured period a code are the law's settling
criterion; fewer time points a code with the same criterion means a larger step.

**Tried.** The same deck at a 5 ps largest step (design run build/dev/r256_law_step5e-12 of
2026-12-22, beside the 4 ps run, the same vctl): 88,405 time points in rot_codes_k0 (19 % fewer),
409 CPU s against 470 (13 % fewer). The figures: inl_max_lsb 2.486 against 2.399, dnl_max_lsb
1.112 against 1.023, lsb_ps 3.9000 against 3.8984, lock_offset_ps 9.29 against 8.89; every zero
0.78 ps later on average and spread by up to 0.81 ps about that shift; the INL of a code moved
by up to 0.22 LSB and its DNL by up to 0.28 LSB, the largest DNL from code 240 to code 112. The
4 ps run's figures equal those of bench rotator's signoff sim run /work/diag_timing/rot_tt of
2026-12-22 at tt to the digits printed (every zero to the femtosecond).

**Not adopted.** A 5 ps step measures another law (the step's error, about 0.1 LSB of INL and DNL
and up to 0.3 LSB at a code, is the size of the seam), and the budget's terms would no longer be
bench rotator's figures. Bench model runs the law at bench rotator's own settings (LAW_SETTLE
0.5, LAW_T_STEP_S 4 ps); its CPU seconds are in bench model's rotator_law_cpu_s.

**In bench model's budget** (recorded 2026-12-23). The budget's rotator INL and DNL are the law's
inl_max_lsb and dnl_max_lsb in its endpoint LSB (model/budget.py [B6]): rotator_law_inl_max_lsb
2.405 / 3.679 / 2.859 and rotator_law_dnl_max_lsb 1.021 / 1.171 / 0.895 at tt / ss / ff in the
clean-clone CI run of 8aadf48 from 2026-12-22T19:02Z (bench rotator's inl_max_lsb 2.399 / 3.672 /
2.855, dnl_max_lsb 1.023 / 1.176 / 0.899 in that run), rotator_law_cpu_s 473.8 / 452.0 / 468.9. At
tt in the signoff sim run build/dev/r256_model_tt of 2026-12-22 (branch i22-r256's worktree):
9.376 and 3.979 ps against 4.821 and 0.220 from the eight codes on the same record, its leads
within 0.04 ps of bench rotator's, ber1e12_timing_margin_ui 0.0165 UI without the slicers' noise
(0.0830 on the same blocks from the eight codes), rotator_law_cpu_s 439.9, model_cpu_s 1663.5.
