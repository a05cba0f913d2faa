# Mismatched lanes trained on the nominal lane's model: the die's clocking moved the sampling phase

Bench lane's first cut of the lane on mismatched dies (benches/mismatch_lane.py
at commit 4842711 with the margin fix of the commit after it) trained each die on the model of the
nominal lane's blocks, with only the slicers' offsets of the die's trim ([O]).

**Seen** (signoff sim run build/dev/lane_ss_seeds of 2026-12-20, bench lane at ss with the three
seeds): the die's PLL locked its sampling instants far from where the nominal model put them,
sampling_offset_ps +34.6 / +25.0 / -27.0 for mm15 / mm24 / mm01 (the nominal lane: -4 to +4 ps).
mm15 made 20 symbol errors in 130 (its eyes at the lane's instants -19 to -25 mV; the best-phase
eyes 104-116 mV open), mm24 none but a sampling margin of -7.4 mV, mm01 none (33.7 mV).

**Cause.** Every device of the die's clocking carries its own 10 mV: the ring, the clock buffers,
the dividers, the quadrant multiplexer, cp_dac and xor_cp move the phase at which the PLL locks
against the reference, and with it the sampling instants, by some 25-35 ps. The training chooses
the rotator code on the model; a model of the nominal blocks knows none of that, so its code
centres the nominal die's eye, not this one's. (On the chip the logic trains on the die itself,
and its bang-bang CDR finds the die's own phase; the bench's training runs on a model, so the
model has to be the die's.)

**Fix.** Each seed's process measures the blocks on the die (benches/blocks/measure_all.py with
every lane instance that its decks place taken from the die's lane file: the front end, ring,
rotator, loop filter and PLL of the die) and trains on the model built from them, the slicers
still at [O]. Seed mm15 at ss (design run build/dev/seedtest2 of 2026-12-21): phase code 6 (7 on
the nominal model), 0 symbol errors of 130, sampling_offset_ps -11.8, eye heights from 100.0 mV,
widths from 0.52 UI, sampling margin 47.0 mV, 10 codes spare beyond the outer thresholds, the model
within 6.6 / 9.1 % of the transistors (eye height / sampling margin), 1351 CPU s for the seed.
