# Mismatched lanes: the die's model counted the CTLE's offset twice

Bench lane's lanes on mismatched dies (benches/mismatch_lane.py at
commit a2cd2dc) trained each die on the model of its own measured blocks, its plant's slicers at
the offsets of the die's trim ([O]).

**Seen** (a design review of commit 5b65615): the die's pulse fit, its front end in
data mode, carried a DC term dc_v of -16.9 / +13.2 / -7.6 mV for mm15 / mm24 / mm01 at ss (refitted
from the data of the clean-clone CI run of 0b11a81 from 2026-12-21T06:22Z), and the plant's slicers
got o_k = thr_offset_v + (Z_k - 128 + 1/2) thr_v_per_code from the trim's zero codes Z_k. The
training then set the thresholds about dc_v off the eye's centre, and the printed margins, taken
against thr(code_k) - o_k, took it off again: 0 symbol errors in 130 at each die, sampling margins
48.4 / 50.9 / 44.3 mV (that CI run), which could read up to about 17 mV too well on one side.

**Cause.** The trim runs with the CTLE's input nulled (cal = 1: bench slicer_offset's trim decks),
so on the transistors a zero code holds the CTLE's cal-mode output offset v_cal beside the slicer's
own offset s_k: o_k = v_cal + s_k within half a code. The die's pulse fit holds the CTLE's data-mode
offset as its DC term (dc_v, about v_cal: -8.5 / -8.9 mV data / cal mode for mm01 at ff in the
screen's operating points, design run build/dev/d6_screen of 2026-12-21). The plant adds the two,
so in data mode its slicers saw dc_v + v_cal + s_k: the CTLE's offset twice. The lane's margins were
taken against thr(code_k) - o_k on the transistors' v(sp) - v(sn), which carries the CTLE's offset
itself: there it was taken off a second time.

**Fix** (benches/mismatch_lane.py, step 3). The slicers hold v_cal, the pulse only what data mode
adds to it: the plant's slicers at o_k ([O]), the training's blocks (blocks_training.json) with the
pulse's DC term dc_v - v_cal ([C]), v_cal read from the trim's own decks (v(sp) - v(sn) at t = 0 of
each trim trial, their median: trim_cal_offset_mv). The plant's calibration mode nulls the front
end's output (model/plant.py: with cal_en, v = 0), so the model's trim can find the transistors'
zero codes only if the slicers hold the trim's whole condition; in data mode the model's slicers
see (dc_v - v_cal) + v_cal + s_k = dc_v + s_k, once. The lane's margins are taken against the
slicers' own offsets, thr(code_k) - (o_k - v_cal) ([S]), and bench lane's comparison of model and
transistors reads the die's blocks as measured. tests/test_mismatch_lane.py
test_the_die_model_counts_the_ctle_offset_once checks the three sums against a die's law.

**Figure after** (signoff sim run build/dev/d6_ff of 2026-12-21 at commit b8d22f4 on branch
i21-dies, bench lane at ff with the three dies of the die screen, load average 20-27 on the machine): 0 symbol errors in 130 at each die and at the nominal lane; the training's pulse DC term
dc_v - v_cal = -9.78 + 10.18 = +0.41 mV (mm07), -8.52 + 8.88 = +0.36 mV (mm01), +0.03 + 0.12 =
+0.15 mV (mm10), where the old model had -9.8 / -8.5 / 0.0 mV on top of the slicers' [O]; sampling
margins 40.19 / 32.27 / 42.03 mV (mm07 / mm01 / mm10; the nominal lane 40.62), the model at the
lane's own instants 40.27 / 35.07 / 42.32 mV (0.2 / 8.7 / 0.7 % off), zero_code_disagreements 0,
outer codes spare 56 / 32 / 55, start_codes_from_logic 1 at each die and the nominal lane.
The three figures the screen predicted (33.0 / 33.3 / 33.4 mV) were within 1 mV at mm01 and 7-9 mV
low at mm07 and mm10, whose lanes sampled 15.3 and 20.9 ps ahead of the pulse's cursor
(sampling_offset_ps; mm01 3.4 ps, the nominal lane 14.7 ps): where the transistor lane's PLL puts
its instants against the model's lock point sets the margin more than the die's front end or its
phase-B clock, and neither the screen nor the die's model predicts it.
