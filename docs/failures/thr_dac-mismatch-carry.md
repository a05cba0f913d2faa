# thr_dac: weak-inversion units, not monotonic with 10 mV of threshold mismatch

**Seen.** Review of the cascoded first cut (`circuits/thr_dac.sp` before the repairs of the lane's review: 8-bit binary
current steering, nmos_lvt units at 0.3125 uA a fin, 3.2 k loads, 59 transistors): the units run
in weak inversion (gm/ID 32 /V, design/tables/gmid_nmos_lvt_tt.csv row vgs=0.225 vds=0.350),
so 10 mV of threshold offset on one unit moves its current by about 30 %; +10 mV on the MSB
unit alone made the 127 -> 128 step 97 mV in a review trial (about 48 LSB), and code 128 is
where the offset trim lands. The block also drew 143 uA (45 uA of it in two common-mode
sources only), a quarter of the lane's supply, and its 59 devices were 40 % of the lane's.
The new check was not run on the old file with seeds (59 devices x 256 codes x 30 seeds was
too dear for this change); its nominal figures are in the old header (2.12 mV a code at tt).

**Cause.** A single device carries each binary weight, and the specification's mismatch is
10 mV on each device whatever its size, so bit k errs by 2^k x gm/ID x 10 mV. A carry stays
monotonic (4 sigma over 30 seeds) only while that is below about 1/4 LSB. Larger units or
strong inversion do not reach that: at gm/ID 5 /V (strong inversion) the top binary weight may
be 4, at gm/ID 3 /V (heavy resistor degeneration, all the headroom under 0.7 V) 8, so the DAC
needs 31 thermometer segments and a 5-to-31 decoder: about 250 transistors a DAC, more than
four times the first cut, in a lane whose transient cost follows its device count.

**Fix.** The weights now come from resistors, which the specification makes ideal (only the
common +-15 % spread): two R-2R ladders (thp and thn), each leg driven between the rails by an
inverter on its bit; 2R to vss ends the thp ladder and 2R to vdd the thn ladder, so code 128 is
zero; resistors to vdd and vss at each output attenuate the ladder (a = 0.364, 1.99 mV a code
at tt) and set the common mode (0.500 V at tt). A transistor's offset only changes its
inverter's 1.8 k on-resistance by 2 %, 0.03 % of a 121.8 k leg. 32 transistors, no bias current,
no common-mode sources. See the header of circuits/thr_dac.sp for every size.

**After.** `benches/blocks/dac.py --corner tt` (run folder build/dev/h2/dac/tt, not
committed): 1.971 mV a code at the DAC output, +0.09 mV at code 128, INL 0.046 LSB, DNL
0.092 LSB, monotonic; over 30 seeds of 10 mV on each of the 32 transistors: no non-monotonic
step, smallest step 0.997 LSB, 127 -> 128 step 1.076 ... 1.106 LSB, worst DNL 0.106 LSB, worst
|thp - thn| at code 128 0.12 mV. Supply 11.0 ... 30.8 uA over the codes (143 uA before).
At ss (build/dev/h2/dac/ss_mm): 1.870 mV a code, 30 seeds without a non-monotonic step, least
step 0.844 LSB (at 127 -> 128). At the slicer input (`benches/blocks/slicer.py --no-mismatch`,
build/dev/h2/after/slicer_tt, _ss): 2.03 / 1.76 mV a code at tt / ss, code 128 +0.07 / -0.12 mV.
