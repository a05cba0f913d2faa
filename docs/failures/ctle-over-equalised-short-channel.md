# The CTLE at one boost code: a short host channel over-equalised

## Seen
The project's lane bench at commit 8b4f863, run on host channels
other than the bench channel with its model and logic training on each, made 15 / 18 / 0 symbol
errors at tt / ss / ff on a 3.6 dB channel and 28 / 23 / 7 on a 1.7 dB one (0 on a 10 dB one).
The eyes at the lane's sampling instants were closed (-33 to +18 mV) while the middle eye at its
best phase was 94-122 mV high but narrow; the CDR locked 12-29 ps late of the pulse peak; the
training still ended DONE and locked.

Measured again on this project's own family of host channels (benches/parts/channel_family.py: the
bench channel's section at 10, 20, 30 and 49 sections), the front end in transistors at tt at each
boost code (design run build/dev/i15/fe_tt of 2026-12-22, build/dev/i15/explore_fe.py and
analyse.py on main at 1c2f5f5: the transient's own inner eye over symbols 20-149 of 160, and the
instant where a bang-bang detector on the middle slicer and an edge slicer half a UI later
balances):

| channel (loss at 4 GHz by the fit's loss a section) | inner eye at the bang-bang lock, codes 0 / 1 / 2 / 3 (mV) |
|---|---|
| ch2db (2.0 dB) | 137 / 76 / 17 / -34 |
| ch4db (4.1 dB) | 95 / 107 / 57 / 17 |
| ch6db (6.1 dB) | 51 / 116 / 87 / 58 |
| bench (8.1 dB) | 14 / 84 / 108 / 89 |
| ch10db (9.9 dB) | -16 / 47 / 105 / 109 |

At code 2, the one code every bench tied before the training chose the code, the 2 dB channel's eye is 17 mV at the
lock (63 mV at its best phase, 41 ps earlier), and its pulse fit's residual, the CTLE's
compression of the larger signal, 14.5 mV rms (2.5 mV at code 0).

## Cause
The CTLE's peaking suits one loss: code 2 flattens the 8 dB bench channel. On a short channel it
over-equalises: the pulse's post-cursor swings negative and its pre-cursor grows, the crossings
move, and the bang-bang lock lands off the eye; the larger signal also drives the CTLE into
compression. Nothing in the training looked at the equalisation, so it ended DONE on an eye that
its own check barely passed.

## Fix
The training chooses the boost code from its own margin scan on the slicers' decisions
(rtl/train_seq.sv), and moves the CDR's lock point toward the eye's centre in phase from the scan's
phase item (a vote bias in rtl/cdr_vote.sv); the model carries each code's pulse and the CTLE's
compression (model/pulse.py [S]).

## Figure after
Bench model on main with that training (signoff sim runs build/dev/m15_model_tt, m15_model_ss,
m15_model_ff of 2026-12-22): the training chose code 0 on ch2db, 1 on ch4db and ch6db, 2 on the
bench channel and 3 / 3 / 2 on ch10db at tt / ss / ff, the codes with the largest transistor eye in
the front end's design runs (build/dev/i15fe/design_{tt,ss,ff} in branch i15-fe's worktree); the
plant's least sampling margin over 2000 word clocks held after the lock was 67.9 / 63.9 / 62.7 mV on
ch2db and at least 43.8 mV on every channel at every corner, 0 errors. The whole transistor lane on
ch2db at ff, the corner of its least predicted margin (design run build/dev/i15/lane_ch2db_ff of
2026-12-22: bench lane's channel job alone, build/dev/i15/channel_lane.py): code 0, 0 symbol errors
in 130, eyes 117.9 / 123.2 / 118.1 mV, least width 0.688 UI, sampling margin 54.9 mV, the model
within 0.9 % (eye) and 1.9 % (margin) of it; on ch10db at tt (signoff sim run build/dev/m15_lane_tt):
code 2, 0 symbol errors in 130, least eye 92.1 mV, margin 42.7 mV. The clean-clone CI run of 2971c0b
from 2026-12-22T02:15Z printed the same figures digit for digit (datasheet, Results).
