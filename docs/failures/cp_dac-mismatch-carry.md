# cp_dac: segment carries not monotonic with 10 mV of threshold mismatch

**Seen.** First cut of `circuits/cp_dac.sp` (7 thermometer segments of 8 units, binary 4/2/1,
one fixed unit, all nmos_lvt at 0.3125 uA a fin, a local 16:1 mirror, 93 transistors with the
static decoder): units in weak inversion (gm/ID 28 /V, design/tables/gmid_nmos_lvt_tt.csv row
vgs=0.250 vds=0.200), so each device of weight w errs by about 0.28 w LSB with 10 mV of
threshold offset; at a segment step (8 units against 4 + 2 + 1) the error has a sigma of
0.28 x sqrt(64 + 16 + 4 + 1) = 2.6 LSB against a 1 LSB step: not monotonic for most seeds.
Measured with the new check on the old file (`benches/blocks/dac.py --corner tt --part cp
--cp-view <old cp_dac.sp>`, build/dev/h2/dac/orig_tt, not committed; ia, ib at 0.30 V; the
decoder's helper cells carry no offset): nominal INL 0.03 LSB, DNL 0.05 LSB, ia + ib 21.9 uA,
10.3 uA more from vdd for the local mirror; over 30 seeds 456 non-monotonic steps (weight, ib and
ia counted together), the worst step -5.6 LSB, worst DNL 7.4 LSB, worst INL 6.3 LSB.

**Cause.** As for thr_dac (docs/failures/thr_dac-mismatch-carry.md): a binary or segmented
current DAC built of single devices carries each device's whole error into the carry step.
Only a unary (fully thermometer) array is monotonic whatever the offsets, at 63 units and a
6-to-63 decoder.

**Fix.** An inherently monotonic current-division DAC: four equal 5 uA segment sources, of which
those below the two MSBs' value sink from ib, those above from ia, and the active one through a
4-bit resistive divider (legs of 1, 2, 4, 8 units and a fixed unit, 256k / 128k / 64k / 32k and
256k) steered between ia and ib. A segment only moves from ia to the divider to ib as the code
rises, so its offset changes the size of a step, never its sign; inside a segment the split is set
by ideal resistors. Segment selection is a tree of switches on d5/d4 and their complements (no
thermometer decoder). The segment sources sit directly on nbias (1 fin = 5 uA), so the local
mirror and its 10 uA are gone. 41 transistors.

**After.** `benches/blocks/dac.py --corner tt` (build/dev/h2/dac/tt, not committed), ia and ib
held at 0.30 V: ia + ib 19.27 uA for every code, weight INL 0.43 LSB, DNL 0.85 LSB (at the segment
steps: the active segment's drain sits 0.08 V lower and gives 4.5 % less), monotonic; over 30
seeds: no non-monotonic step, smallest step 0.71 LSB, worst DNL 1.41 LSB, worst INL 3.5 LSB.
`benches/blocks/rotator.py --step 8 --part transfer` at tt / ss (build/dev/h2/after/rotator_tt,
_ss): 64 codes a period, monotonic, INL 1.69 / 3.05 LSB (limit 8 at ss), DNL 0.32 / 0.46 LSB,
cp_dac + xor_cp 58.7 / 57.2 uA. Before (tt, build/dev/h2/before/rotator_tt, the old cp_dac with
today's quad_mux and xor_cp): INL 0.20 LSB, PD gain about 81 uA a period, 71.5 uA. The INL grew: xor_cp's switches drop more for the larger of ia and ib, so the
divider's two sides sit tens of mV apart against its 80 mV, bending the split inside a segment
(largest at f = 8, +-2.4 LSB at m = 0 and m = 3).
