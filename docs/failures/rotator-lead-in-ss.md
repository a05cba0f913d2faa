# rotator: a 4-period lead-in left the first code's slope unsettled at ss

**Seen.** The first signoff run of bench rotator at ss (a copy in build/dev/h2/signoff_runs/ss)
printed 66 codes a period, 2 non-monotonic steps, INL 6.74 LSB and DNL 2.87 LSB; one chunk's
charge-against-delay slope came out at 0.36 of the others' and its first 16 codes up to 28 ps
late (chunk seams of 1.1 LSB). The same 4-period lead-in in measure_rotator (the model's
rotator record) gave icp_a_per_s 51.4e3 A/s at ss where a settled run gives 67.2e3, and
ref_after_c0_s up to 3.7 ps late (build/dev/h2/diag/mr_ss); at tt and ff the change was 3 % and
0.3 % (mr_tt, mr_ff).

**Cause.** From the operating point the net current into vctl settles within 1 % only after
about 10 reference periods at ss (code 255 held at one delay for 40 periods,
build/dev/h2/diag/ss_c255); the first code's two slope points fell inside that transient, and
the slope scales every later one-point zero.

**Fix.** 12 periods of lead-in, and the first code's later point held for 3 segments with its
charge read in the last (ROT_LEAD_PERIODS, ROT_SLOPE_HOLD in benches/blocks/rotator.py, shared
by the bench and measure_rotator); each chunk's first code is measured twice and the seam is
printed (seam_max_lsb).

**After.** ss: 64 codes a period, 0 non-monotonic steps, INL 4.02 LSB (endpoint line), DNL 0.91
LSB, seams 0.03 LSB (signoff run of 2026-12-19T15:31Z at 726cc48); the model bench at ss now
measures icp_a_per_s 31 % higher than before.
