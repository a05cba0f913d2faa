# slicer_offset: after-trim offsets from stand-alone units overstated the lane's

**Seen.** The first cut of the slicer_offset bench measured every offset, before and after the
trim, on units: the seed's eight slicer + DAC pairs, each driven by its own DC sources through
500 ohm a side at the CTLE's output common mode, the CTLE's data-mode output offset taken from an
operating point and subtracted. At tt (30 seeds, signoff run, copied to
`build/dev/h3/runs/tt_units_after`) it printed after_trim_max_mv = 11.69 (limit 12), worst seed
24, slicer 3. The trim decks themselves (the lane's front end, the CTLE in cal mode, the four
clock phases) decide 1 at the zero code and 0 one code above, so the offset after a previous 0
must lie within one code (about 2.1 mV) below the cal-minus-data difference of the CTLE (under
0.001 mV). The units put it up to 6.75 mV outside that interval, and worst where the CTLE offset
was largest (seed 24: +97 mV, zero code 179; seeds 8, 15, 27: -116, -90, -100 mV, 3.65 mV
outside), and mostly on slicers 3 and 7, the single slicers of the c90 and c270 phases.

**Cause.** The units lack the lane's conditions at the sampling instant: the CTLE's own output
impedance and, through it, the kick-back of the phases that fired 62.5-187.5 ps earlier, mostly
common mode. The slicer's threshold gain moves with the input common mode (about 2.8 / 2.1 /
1.7 mV a code at 0.40 / 0.50 / 0.60 V, the slicer's own header), so a common-mode difference
moves the threshold in proportion to the DAC's differential output, which is large exactly where
the CTLE offset is large (51 codes, about 100 mV, for seed 24's slicer 3).

**Fix.** After-trim offsets come from lane decks: the trim deck in data mode (cal = 0, zero
differential at the pads), the slicers at the RTL's zero codes, and each slicer's inputs behind a
pair of series DC sources that add a differential v to the CTLE's output; the v at which a
slicer toggles is its offset, bisected for the eight slicers of a seed in one deck. A check deck
of seed 24 (`build/dev/h3/scratch/lane_mm24`) put every slicer back into the trim's interval
(-2.25 ... +0.25 mV after a 0, at 0.5 mV resolution; the units had said up to +6.75 mV). The
bench now prints trim_lane_disagreement_mv, how far any after-trim offset lies outside that
interval.

**After.** tt, 30 seeds (signoff run, copied to `build/dev/h3/runs/tt`): after_trim_max_mv
6.16, trim_lane_disagreement_mv 0.11, offsets after a 0 within -2.16 ... +0.03 mV. The before-trim
offsets still come from units (code 128: the DAC adds nothing there, but a slicer's own threshold
moves with the common mode too, so the reported before figure may be a few mV off).
