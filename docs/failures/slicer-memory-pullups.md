# slicer: the output pull-ups on oa/ob gave the slicer a memory of 3-8 mV

**Seen.** Bench slicer_offset measures each slicer's threshold after a previous 0 (T0) and after a
previous 1 (T1): T1 - T0 was 2.9-8.1 mV over its 30 seeds at tt, ss and ff (hysteresis_min_mv /
hysteresis_max_mv of the review's signoff runs of commit 8b4f863), nearly all of the 7.8 mV
trimmed offset at ff. At a0e439e a dev run of 3 seeds at tt (`benches/slicer_offset.py --dev
--corner tt --seeds 3 --jobs 1`, build/dev/so_tt_before of 2026-12-20) gave 3.44-5.94 mV and an
after-trim maximum of 5.53 mV. Without mismatch, the block bench's new memory figures
(`benches/blocks/slicer.py --corner tt --memory`, build/dev/mem_before_tt of 2026-12-20: the
trial input after two decisions 150 mV to one side, 0.05 mV resolution) gave T1 - T0 = 3.52 /
3.61 / 4.25 mV at 0.40 / 0.50 / 0.60 V of input common mode and 4.00 / 3.96 mV at codes 64 / 192;
the same deck on the slicer of a0e439e at code 128 and 0.50 V (scratch trace
build/dev/trace/trace.py, variant base): 3.76 mV at tt, 5.57 mV at ss, 3.47 mV at ff. The sign
is T1 > T0: after a 1 the slicer needs more input to decide 1 again.

**Cause.** The PMOS pull-ups N17 (q) and N19 (qb) were gated by the regeneration nodes oa / ob,
with their sources on vdd and their drains on the held outputs. After a 1, q = vdd: N17 has
source and drain at vdd, and as oa falls through the regeneration its channel forms between two
equal potentials (the whole gate capacitance); N19's drain sits at qb = 0, so its channel is
pinched off at the drain (about Cgs alone). A scratch AC deck of one N17 (pmos_slvt nfin=3 with
its junction areas, tt, build/dev/trace/cgg.sp) gave the gate capacitance with the drain at vdd
/ at 0: 68 / 68 aF with the gate at 0.70 V, 98 / 91 aF at 0.55 V, 131 / 112 aF at 0.50 V,
155 / 127 aF at 0.45 V. So after a 1, oa (which must fall to decide 1) carries up to 29 aF more
than ob, falls later, and the slicer leans towards 0: T1 > T0, the sign that the bench records.
The NAND-latch failure note (slicer-nand-latch-hysteresis) had moved the pull-downs behind the
inverters N13-N16, but left these two gates on oa / ob.
Trace (scratch trace.py, variant nopull: N17 / N19 drains moved from q / qb to vdd, so that only
their drain's state changes and oa / ob keep the same gates): T1 - T0 = 0.00 mV at tt (code 128,
0.50 V, 0.05 mV resolution; q / qb then pulled up by the keepers alone), against 3.76 mV with
the drains on q / qb. Nothing else in the slicer carries the memory.

**Fix.** N17 and N19 are gated by buffered copies of oa / ob: ra = not sa, rb = not sb, from two
more inverters N25-N28 (nfin=2, the size of N13-N16) with their own wire loads. Every gate on oa,
ob, da and db now has its source and drain on nodes that are reset every cycle (oa / ob see the
cross pair, the reset devices and the inverters N13-N16, whose outputs sa / sb are reset to 0),
never on q / qb. The price: q's rising edge goes through one more inverter.

**After** (commit 8895f21 and later):
- No mismatch, 0.05 mV resolution: the block bench's hyst_* figures (0.40 / 0.50 / 0.60 V and
  codes 64 / 192) are 0.00 mV at tt (build/dev/slicer_tt of 2026-12-20), at most 0.05 mV at ss and
  0.10 mV at ff (build/dev/slicer_ss, build/dev/slicer_ff: one or two bisection steps, at codes
  64 / 192 only); the trace's variant buf: 0.00 mV at tt, ss and ff.
- Bench slicer_offset, dev runs of 3 seeds (build/dev/so_tt_after, so_ss_after, so_ff_after of
  2026-12-20): hysteresis_min_mv / _max_mv = -0.875 / +0.625 mV at each of tt, ss and ff, which is
  the bench's own resolution (the after-trim T1 search, 0.78 mV, against the T0 search's
  0.44 mV; the before-trim ones 0.75 and 1.56 mV) and not a memory; after_trim_max_mv 1.95 /
  1.95 / 2.16 mV at tt / ss / ff (the seeds' draws are not the earlier ones: the bench draws in
  file order, and the four new devices shift every later draw).
- Under mismatch at 0.05 mV resolution (scratch build/dev/trace/seeds.py, 6 seeds, every device of
  one slicer drawn from N(0, 10 mV) with numpy default_rng(100 + seed), DACs nominal, code 128,
  0.50 V, the block bench's hysteresis decks): T1 - T0 = 0.00-0.05 mV at tt and at ff
  (seeds_new_tt, seeds_new_ff; thresholds -20 ... +69 mV) and at ss (seeds_new_ss); the slicer of
  a0e439e with the same seeds at tt: 3.22-3.91 mV (seeds_old_tt; its draws are the same up to N16).
- t_cq and the rest: see the header of circuits/slicer.sp (build/dev/slicer_tt / _ss / _ff).
- Bench slicer_offset, all 30 seeds at tt after its T1 search was made two-sided (T0 +-2 mV, 0.25 mV;
  T0 before the trim at 0.39 mV), on the merged tree with the redesigned CTLE (signoff sim run
  build/dev/so_tt_merged of 2026-12-20 at c32538f): hysteresis_max_mv +0.125, hysteresis_min_mv
  -0.125, after_trim_max_mv 1.84 (6.16 at 8b4f863). ss and ff: the clean-clone CI run at the end of
  the front end's redesign (README, Results).
