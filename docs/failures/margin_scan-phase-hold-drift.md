# margin_scan: the phase item's held CDR drifts with the integral's error

**Seen.** The logic bench's case margin_scan_tt (the logic's margin scan on the model's plant with
the measured tt blocks, -100 ppm; design run build/dev/ms/logic of 2026-12-19, commit 00c932b
plus the bench's new cases, and the same figures in the whole logic bench under `signoff sim`
of 18:21Z, a copy in build/dev/ms/signoff_logic_run) read the phase 6 codes up and 13 down where the model's
noise-free eye gives 9 / 8 at the scan's mean sampling phase and 8 / 7 at its worst: down is
outside the check's 3 codes, so the case fails. margin_scan_ff read 8 / 12 against 9 / 9 (down
just inside the 3 codes); margin_scan_ss read 8 / 8 against 8 / 8; the example case on the
hand-made blocks read 9 / 7 against 8 / 8. All 36 threshold results of the three corners are
within one code of the model's noise-free eye. A copy of the ff case that skipped the register
read of the thresholds before the scan, so that the scan started a few words later, read 7 / 13
(build/dev/ms/dbg/p_ff): the phase result moves with the moment the scan starts.

**Cause.** During the phase item rtl/margin_scan.sv holds the CDR's votes (cdr_hold) for the whole
item, the up steps and then the down steps (48 words a step; about 1000 words at tt), and the
CDR's integral alone keeps turning the phase with the frequency offset. The integral is a
bang-bang loop's: at any moment it sits a few of its steps (KiLsb 16) off the offset's rate
(839 LSB an update at -100 ppm, model figure 0.0512 codes a word). A probe of the same case
(build/dev/ms/dbg/tt: per word the scan's state, the plant's sampling phase against its eye
centre, integ_q) found integ_q held at 896 at tt (+57 LSB, 6.8 % fast: 0.0035 codes a word) and
the sampling phase 0.76 codes early at the start of the hold; by the last down step it had
drifted 3.5 codes early, as 1008 words x 0.0035 codes predicts. The up steps (first) meet the
drift's direction, the down steps (second) run against it and for longer. At ff integ_q was
880 (+41), at ss 848 (+9), on the example blocks 816 (-23): the sign and size of each corner's
lopsidedness follow.

**Fix.** Re-centre between phase steps:
after each step's dwell, go back to the trained phase with the votes free for RecentreWords = 32
words (a new state SRecentre; busy stays high), so that no hold lasts longer than one step's
settle and dwell (48 words, 0.17 codes of drift at tt's integral error) and the CDR pulls the
phase back each time. A copy with the change (build/dev/ms/fix/margin_scan.sv, the diff in
build/dev/ms/fix/margin_scan_recentre.diff; Verilator -Wall lint clean with the rest of rtl/,
no Yosys run) gave, in the same case on the same blocks (design runs build/dev/ms/fix/{tt,ss,ff,example}):
tt 10 / 8 (model 9 / 8), ss 8 / 8 (8 / 8), ff 9 / 9 (9 / 9), example 8 / 8 (8 / 8), every threshold
result unchanged, and all four cases pass. It lengthens the phase item by 32 words a step (about
600 words at tt). Freezing the integral to an average taken before the hold would shrink the
drift without removing it.

**After.** rtl/margin_scan.sv takes the change as tried on the copy (SRecentre, RecentreWords 32).
The logic bench's cases on the changed RTL: design run build/dev/lead/logic2; the figures in the
datasheet are those of the signoff run that it names.
