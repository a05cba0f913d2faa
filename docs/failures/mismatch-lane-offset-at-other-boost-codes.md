# Mismatched lanes: the CTLE's offset twice at the other boost codes

**Seen** (a design review of commit 806bed2, read line by line). A mismatched die's training
(bench lane's dies, benches/mismatch_lane.py step 3) reads its blocks with the pulse's DC term less
the CTLE's cal-mode offset v_cal ([C]: the plant's slicers hold v_cal, so that the model's trim finds
the transistors' zero codes; failure note "Mismatched lanes: the die's model counted the CTLE's
offset twice"). seed_lanes.training_blocks took v_cal off front_end.dc_v alone, the record's own code
2; the record holds a pulse at each of the four boost codes (front_end.boosts), each with its own
data-mode DC term, and the training's boost search plays each code's table in the plant
(model/pulse.py boost_record, model/plant.py Boost). In the clean-clone CI run of 093711e from
2026-12-22T20:44Z, bench lane at ff: the dies' blocks_training.json kept dc_v_b at codes 0 / 1 / 3 of
-9.885 / -9.835 / -9.654 mV (mm07, v_cal -10.063 mV), -8.616 / -8.574 / -8.431 mV (mm01, v_cal
-8.771 mV) and -0.077 / -0.089 / -0.136 mV (mm10, v_cal -0.117 mV), where code 2's was +0.31 / +0.26
/ +0.003 mV: at codes 0, 1 and 3 the model's slicers saw dc_v_b + v_cal + s_k, about 20 mV of offset
on mm07 and 17 mV on mm01 where the die has 10 and 9. The test of [C]
(tests/test_mismatch_lane.py) had a record without boosts.

**Cause.** [C] was written when the record held one pulse; the boost codes' records came later
(the front end at every code) and training_blocks was not widened with them.

**Fix.** training_blocks takes v_cal off every code's DC term, the top level's and each
front_end.boosts entry's, and refuses a record with a drift record (its nodes' DC terms are at
other supplies and temperatures, where v_cal is not measured) and a non-finite v_cal.
test_the_die_model_counts_the_ctle_offset_once_at_every_boost_code checks, on the tt records that
hold boosts (tests/cases/blocks_tt_boosts_{bench,ch2db,ch10db}.json) with mm07's v_cal and offsets,
that each code's pulse plus its slicer's offset is the die's dc_v_b + s_k within half a DAC step
and that the plant's table of each code is the die's waveform less v_cal at every point; it failed
on the old training_blocks at codes 0, 1 and 3.

**Figure after** (design runs build/dev/d_exp of 2026-12-23: the three dies' trainings on the
model, tb/train.py at +100 ppm from band 31 with each die's trim offsets [O], on that CI run's die
records; the old blocks_training.json reproduces that run's scores and codes exactly):

| die (ff) | boost scores 0..3, old -> new | code | vote bias, old -> new | thresholds that moved |
|---|---|---|---|---|
| mm07 | 0 / 17 / 19 / 13 -> 0 / 16 / 19 / 13 | 2 -> 2 | 0 -> +8 | none |
| mm01 | 0 / 16 / 19 / 13 -> 0 / 16 / 20 / 14 | 2 -> 2 | +3 -> +2 | B middle, B high, B edge by one code |
| mm10 | 0 / 16 / 18 / 13 -> 0 / 16 / 19 / 13 | 2 -> 2 | 0 -> +2 | A low, A middle, A edge, B low, B middle, B edge by one code |

Every die still trains to code 2, whose pulse [C] already corrected, so the codes 0, 1 and 3 of
these dies were not chosen through the offset; the scores of codes 1 and 3 moved by at most one step
and the trainings' paths (bias, phase code, lock time) moved with the scan's noise.

The die mm07 run again whole at ff with the fix (its seed job, benches/mismatch_lane.py
--seed-job, outside signoff on circuits/ at commit 3b131b5: design run build/dev/d_die_mm07_ff of
2026-12-23, alone on two cores beside other work; its trim, zero codes and pulse fit equal that CI
run's): the training as in the table (bias +8, phase code 247, 32,877 word clocks), then the
transistor lane: 0 symbol errors in 130, sampling margin 42.56 mV (48.58 in that CI run), least
eye 91.2 mV (101.5), least width 0.560 UI (0.552), sampling_offset_ps -2.55 ps (-17.10), the model
at the lane's instants 43.73 mV (2.7 % off; 3.7 % before), start_codes_from_logic 1,
zero_code_disagreements 0, ctle_sat_margin_min_mv +34.21 mV, seed_cpu_s 920.7. The margin's fall
is the bias search's end, +8 where it was 0: the lane samples 14.5 ps later of the cursor, as the
model's own instant does (model_sampling_offset_ps -2.28 ps); the codes' scores and the chosen code
are those of the old training. mm01 and mm10 the same way, both at once (design runs
build/dev/d_die_mm01_ff, d_die_mm10_ff of 2026-12-23): 0 symbol errors in 130 each, sampling
margins 48.30 / 41.57 mV (45.85 / 44.96 in that CI run), least eyes 98.9 / 92.8 mV (96.4 / 94.3),
least widths 0.536 / 0.560 UI (0.544 / 0.568), sampling_offset_ps -14.74 / -5.24 ps (-11.27 /
-6.79), the model 3.3 / 1.8 % off the margin, start_codes_from_logic 1, zero_code_disagreements 0,
seed_cpu_s 1452.1 / 1465.5. Over the three dies the aggregates of bench lane would read
dies_symbol_errors_max 0, dies_sampling_margin_min_mv 41.57 (mm10), dies_symbols_checked_min 130
(44.96 mV from that CI run's figures).
