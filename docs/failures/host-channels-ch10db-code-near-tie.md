# Host channels: bench model and bench lane train ch10db at tt to different boost codes

**Seen.** In the clean-clone CI run of 093711e from 2026-12-22T20:44Z (as in every run since the
boost search), bench model's training on host channel ch10db at tt chose boost code 3 (scores 0 / 9
/ 22 / 24 steps for codes 0..3, vote bias -1, least margin over the hold 48.96 mV), and bench
lane's handover training on the same channel and corner chose code 2 (scores 0 / 10 / 24 / 23, vote
bias +8), and its transistor lane ran at code 2. The two trainings differ in one input only: bench
model's plant has the seeded slicer offsets of the model cases (tb/truth.py seeded_offsets_v, 10 mV
sigma, up to 16.6 mV, folded into the codes by the trim), bench lane's has none
(benches/lane_training.py HANDOVER_OFFSETS_V, the nominal lane has no mismatch). Their blocks records
hold the same front end, ring, rotator, slicer law and loop filter (compared key by key; bench
model's adds the records that the plant does not read), and both plants take the same noise seed.

**Cause: a near-tie, decided by a step.** A code's score is the least of margin_scan's six
threshold results (steps of one DAC code, 2.15 mV at tt), and train_seq keeps the code with the
strictly larger score. On ch10db at tt codes 2 and 3 score within two steps of each other, and
which wins follows the scan's noise and the trim's residuals (within half a DAC step). Eighteen
trainings on that CI run's ch10db records (design runs build/dev/d_exp of 2026-12-23, tb/train.py
at +100 ppm from band 31, the plant's noise seeds model_default and ch10_s1 .. ch10_s8; 34-45 CPU s
each):

| plant offsets | code 3's score less code 2's over the nine seeds | code chosen |
|---|---|---|
| seeded (bench model's) | +2, +1, +1, +1, +1, +1, +1, 0, -1 | 3 in 7, 2 in 2 |
| none (bench lane's) | -1, +1, 0, 0, 0, 0, 0, +1, 0 | 2 in 7, 3 in 2 |

(the default seed first: it reproduces both benches' scores exactly). With no offsets the
handover training also picks code 3 (seeds ch10_s1, ch10_s7), and with the seeded ones code 2
(ch10_s7, ch10_s8): the offsets tilt the odds by about one step, they do not decide the code. The
model itself sees little between the two codes: the plant's least margin over 2000 word clocks held
is 48.96 mV at code 3 and 46.75 mV at code 2 (boost fixed, no bias search) with the seeded offsets,
49.22 mV at code 2 (searched, bias +8) and 48.13 mV at code 2 (fixed) without; the peak-distortion
inner eye at the plant's lock point is 84.5 mV at code 3 and 77.4 mV at code 2.
 Bench lane's own run at tt with every wire
doubled (its blocks measured with those wires; signoff sim run build/dev/d_lane_tt of 2026-12-23)
shows the same tie from the other side: its handover training on ch10db, no offsets, scored 0 / 9 /
23 / 24 and chose code 3, and that transistor lane carried 130 symbols with 0 errors at a sampling
margin of 45.06 mV, against 42.72 mV at code 2 with the corner's own wires in the same run.

**Not removed here.** Training bench model's host channels without offsets would judge the
family's margin row on a die without mismatch (a weaker row), and training bench lane's handover
with them would put thresholds on the transistor lane that correct offsets its slicers do not have
(the model's least sampling margin fell from about 38-41 mV to 27-29 mV that way before the
handover's offsets were zero, as benches/lane_training.py train_handover records). The
difference goes with the boost search's tie rule: a rule that keeps the lower code unless a higher
one leads by more than the scan's noise reaches would choose code 2 in all eighteen trainings if its
margin is three steps or more (code 3 led by at most two); a margin of two steps would still give
code 3 at the default seed with the seeded offsets. That rule is the logic's (train_seq), not the
model's.
