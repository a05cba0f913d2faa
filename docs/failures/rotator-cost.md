# rotator: 910-954 CPU s a corner against the aim of 600

**Seen.** In the clean-clone CI run of f51576d (2026-12-21, load average about 40-45) bench
rotator took 948 / 939 / 954 CPU s at tt / ss / ff and 910 at ss with every wire doubled (cwire
0.3 fF): the ring part (the lock vctl) 39-47 s, the four code decks 863-915 s
(spec/rotator/*/rotator_cost.json of that run). The aim is at most 600 CPU s a
corner with all 256 codes and the same figures.

**Cause (where the CPU goes).** Each code deck is 220 BSIM-CMG devices (two clk_buf 16, two div2
72, quad_mux 32, cp_dac 41, xor_cp 57, the bias block 1) over 150 ns: 12 periods of lead-in, the
first code's two slope points (1 + 3 segments), one segment of resettling and 64 codes of 1 + 1
reference periods. In the CI run every deck took 39,672-39,697 time points (3.78 ps on average:
every point at the 4 ps largest step except at the PWL breakpoints), none rejected, 3.84 Newton
iterations a point; 158,742 points a corner in all, 92-93 % of ngspice's time in loading the
matrix. In the runs below (load average 4-6) a time point cost 4.7-5.2 ms (1.3-1.4 ms a Newton
iteration, about 6.4 us a device an iteration), about 1.35 CPU s a simulated ns; so the cost is
the simulated ns: 256 codes x 2 periods alone were 512 of the 600 ns. What else was tried on a
short deck (tt, vctl 0.3737 V, codes 40-45 in one chunk, 8,425 time points; build/dev/study/o_*
of 2026-12-21, made by a study script beside the bench, build/dev/study/optstudy.py):
- ngspice's options: abstol 1e-10, reltol 2e-3, vntol 1e-5, chgtol 1e-13, method=gear, bypass,
  KLU moved the Newton iterations by -2.1 to +2.3 % and the CPU within the load's noise (bypass
  and KLU left every zero unchanged to 1 fs): no lever.
- A coarser step: 6 / 8 ps took 32 / 48 % fewer points, but moved the zeros by +2.4 / +4.6 ps
  against 3 ps, spread over 1.0 / 1.7 ps (4 ps: +0.8 ps, spread 0.3 ps); a larger cap with the
  step left to the truncation-error control (10 ps, trtol 1) took 28 % fewer points and moved the
  zeros by +3.9 ps, spread over 1.9 ps; 20 ps (trtol 1 and 3) stopped with "timestep too small"
  at ibias. The
  waveform does not allow a coarser step: something switches every 30-60 ps (c0 and c180 at
  4 GHz, the 2 GHz and 1 GHz dividers, pa/pb, the reference and the XOR outputs).
- Cheaper clocks: the code decks run no ring already (two clk_buf from 4 GHz sines behind 50 ohm;
  the ring runs only in the lock-vctl part, 36-47 s). Bench clocks into the dividers would drop
  the two clk_buf, 16 of the 220 devices, and with them c0's own waveform: 47.5 % duty at tt
  (rot_codes_k0.dat of build/dev/study/o_base), which sets div2 #1's quadrature and so the
  quadrant offsets of the INL. Not done: it would change what the row reads.
- Settling (ss, vctl 0.3630 V, codes 40-80 in one chunk, against 2 settling periods;
  build/dev/study/ss_set2, ss_set1, ss_set0.5, ss_set0.25): 1 period within 0.38 ps (local INL
  within 0.13 LSB), 0.5 within 0.92 ps (0.28 LSB), 0.25 within 1.24 ps (0.40 LSB); 0.5 at 78 % of
  the time points of 1. The errors are largest at the codes whose step is large (the cp_dac's
  segment changes at multiples of 16 and the quadrant changes) and drift over several codes after
  them (a transient slower than a segment), not a slope error: the run's own slope against the
  2-period run's changes them by less than 0.03 ps.

**Attempts.**
1. Half a settling period a code (SETTLE 0.5, segments of 1.5 periods), the later slope point
   held 4 segments (6 periods, as 3 segments of 2 before), 2 chunks two at once (signoff sim run
   build/dev/rc1_ss of 2026-12-21, load average 4-6): 608.5 CPU s at ss (ring 42.6, chunks
   565.9), 632.4 at ss with every wire doubled (44.3 + 588.1), 113,956 time points. Figures
   against the CI run (ss; doubled wires): INL 3.94 against 4.04 LSB; 4.79 against 4.90; DNL 1.01
   against 0.96; 0.90 against 0.83; seam 0.15 against 0.08; 0.16 against 0.07 LSB; 64 codes a
   period, 0 non-monotonic steps, lsb_ps 3.8966 against 3.8952; lock_offset_ps 8.05 against 8.06;
   every zero within 0.70 / 0.87 ps of the CI run's after their common shift (code 0, the wrap,
   the farthest). Missed 600 by 8 and 32 CPU s.
2. One chunk of all 256 codes (one lead-in, one probe, one slope; led by code 255 and ending on
   it, the seam): 574.0 / 547.1 CPU s at ss / with doubled wires (ring 37.7 / 36.2), 108,040
   time points (signoff sim run build/dev/rc2_ss of 2026-12-21, load average 4-5). Met the CPU,
   not the figures: code 128 came out 2.8 / 3.5 ps early (its step switches both quadrant bits
   p7 p6 and every DAC bit; in the CI run's four chunks it followed a chunk's head and its
   resettling segment), DNL 1.26 / 1.40 LSB at code 129 against 0.96 / 0.83. INL 3.97 / 4.83.
   On the way zero_phases kept its zeros by code, so that one chunk's two readings of code 255
   overwrote each other; it keeps them by position now (tests/test_rotator_bench.py).
3. As 2, with each quadrant's first code (0, 64, 128, 192) held one segment more before its own
   (REHOLD, 3 segments more than attempt 2): met, see After.

**Fix.** One deck of every code (led by code 255 at two points, ending on it at one: the seam),
half a reference period of settling and one measured a code, the later slope point held 4
segments, the deck's second code and each quadrant's first code held one segment more; 411
simulated ns with the probe against 606, about 109,200 time points against 160,386. The bench
prints rotator_cpu_s and rotator_time_points. With one ngspice process it no longer lowers its
priority under signoff (that was for the benches that run several at once).

**After.** Signoff sim runs build/dev/rc3_ss (ss and ss with every wire doubled, at once) and
build/dev/rc3_ttff (tt and ff at once, then tt and ff with every wire doubled) of 2026-12-21,
bench of commit 1abe2c9, load average 3.5-6: rotator_cpu_s 566.0 / 518.9 / 554.1 at tt / ss /
ff, 522.4 at ss with doubled wires (ring part 25.7-36.8 s). Against the CI run of f51576d:
64 codes a period and 0 non-monotonic steps at every corner; INL 2.68 / 3.98 / 2.81 LSB against
2.76 / 4.04 / 2.71, 4.83 against 4.90 with doubled wires; DNL 0.96 / 1.03 / 0.94 against
0.89 / 0.96 / 0.81, 0.88 against 0.83 (the largest at code 240 in both: the step 239 -> 240, a
cp_dac segment change, settles slower than half a period); lsb_ps within 0.003 ps;
lock_offset_ps 7.55 / 8.10 / 16.21 against 7.47 / 8.06 / 15.16, 10.39 against 10.27; seams
0.14 / 0.11 / 0.02 LSB against 0.05 / 0.08 / 0.35, 0.12 against 0.07. Every zero lies within
0.69 / 0.74 ps of the CI run's at tt / ss and 0.93 ps with doubled wires after the common shift.
At ff the CI run's chunk of codes 64..127 had a slope 17 % above the other three (-8.30e-5
against -7.09e-5 to -7.64e-5 C/s, its seam at code 63 1.37 ps): its zeros lie 2.4 ps (mean)
from the one deck's, those of codes 128..191 (slope -7.64e-5) 1.1 ps, which is the ff
lock_offset_ps difference. With every wire doubled at tt / ff (rows the CI run does not have):
564.3 / 575.7 CPU s, INL 3.11 / 2.76 LSB, DNL 0.99 / 0.85, monotonic, 64 codes. Not known: the figures at CI's load. A time point cost 4.4-4.9 ms in
these runs and 5.67 ms in the CI run (load about 40), where the same 109,200 points would take
about 620 CPU s of code deck beside the ring part's 39-47.
