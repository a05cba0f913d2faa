# train_seq: the bias search moved the sample away from the peak-distortion eye's best instant

**Seen.** The logic bench's new case boost_ch2db (the whole training with the boost and
bias searches on tests/cases/blocks_tt_boosts_ch2db.json, the tt pulses of host channel ch2db at
boost codes 0..3, +100 ppm; design run build/dev/i15tr_dbg1 of 2026-12-22, commit 1321c2f's RTL)
chose code 0 (scores 31 / 15 / 6 / 0 steps) and locked after 40,460 word clocks with 0 PRBS
errors, but its bias search ended at +15 and moved the mean data sample 2.6 ps later: from 14.9 ps
to 17.6 ps late of the instant where the least peak-distortion eye of code 0 is largest
(model/pulse.py pda_scan; 140.8 mV there, 15 ps before the bang-bang lock point [L]). The case's
first check of "toward the centre" used that instant as the centre, and failed.

**Cause.** Two centres. The bias search follows the logic's own phase scan: margin_scan's phase
item, the checker on every data decision of both phases with the trained thresholds, over the
plant's PRBS7 stream (127 symbols). Its five scans read (up, down) = 10 / 12 at bias 0, 11 / 9
at +16, 10 / 11 at +8, 9 / 11 at +12, 10 / 11 at +14: by the stream's own patterns the lock point
sat about a code early of the scan's centre, and the search moved the sample later. The
peak-distortion eye is the worst case over every pattern of interferers, which PRBS7's 127
symbols do not hold; at code 0 on ch2db the two disagree by about 4 codes. A second limit shows
in the same run: the vote bias moves the loop along the crossings' spread only (the loop
balances where the window's early - late sum has median -bias), and on ch2db at code 0 the
crossings lie close together: +16 moved the sample by 3 ps (0.8 code).

**Fix.** No change to the design: the search is meant to centre the sample in the eye the logic
measures. The case's reference became the same measure taken without noise by the bench:
truth.margins_expect's phase pair at the chosen code (the plant's own pattern, the trained
thresholds), (up - down) / 2 codes off centre, at the mean sampling instant over the chosen
code's centring (before the bias search) and over the check after it; the peak-distortion best
instant is printed beside it (pda_eye_best_after_launch_ps).

**Figure after.** Logic bench `signoff sim ... logic` run build/dev/i15tr_logic of 2026-12-22
(commit 8e4dc62, with model/blocks.py's boost-code check patched locally, see the report):
boost_ch2db -0.5 code off the centre before the bias search, 0.0 after (bias +15); boost_bench
0.0 and 0.0 (bias +4); boost_ch10db -0.5 and -0.5 (bias 0: the first scan read up = down).
The sample stays 17.6 ps late of the peak-distortion best instant on ch2db at code 0.

**Since** (recorded 2026-12-23). On the model the sample is within 7 ps of the peak-distortion
eye's timing centre on every channel and corner, but 20-37 ps after its tallest point on ch4db at
code 1 and on the bench channel at ff, up to 30 mV lower there (bench model, signoff sim runs
build/dev/m15_model_{tt,ss,ff} of 2026-12-22). The transistor lane's instant is not the model's:
17.8 ps early of the lane's own eye's timing centre on ch2db at ff, 8.9 ps on ch10db at tt (design
runs build/dev/i15/lane_ch2db_ff, build/dev/m15_lane_tt), where the model puts it within 7 ps
(docs/failures/model-sampling-instant.md). Open in `signoff/pending` (bias-search-timing-centre).
