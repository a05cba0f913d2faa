# slicer: NAND set-reset latch on the StrongARM outputs gave hysteresis

**Seen.** First cut of `circuits/slicer.sp`: the StrongARM outputs oa/ob drove a NAND SR latch
directly. Scratch run `build/dev/slicer/scratch/t1.py` (tt, 4 GHz, code 128, alternating input
through 500 ohm): at +-20 mV q stayed at 1 for every cycle, oa fell every cycle even at -20 mV;
at code 129 with +-5 mV q stayed at 0. The decision followed the held state, not the input.

**Cause.** The NAND's input capacitance depends on the other input: with q = 1 the NMOS under the
ob-driven device is on (its source grounded, full gate capacitance on ob), with q = 0 the oa side
sees that. The less loaded output falls first, so the latch's state favours itself: hysteresis
of more than 20 mV.

**Fix.** Inverters on oa and ob (sa = not oa, sb = not ob; each sees one inverter, reset high every
cycle, so the load does not depend on the held decision); q pulled up by oa (PMOS) and down by sb
(NMOS), qb likewise, with weak rvt keepers to hold through the reset phase.

**After.** Same scratch run: q follows +-20 mV and +-5 mV every cycle, t_cq 18.5-19.2 ps
(+-20 mV) and 21.1-21.9 ps (+-5 mV) at tt; at ss 28 ps (+-5 mV). The bench figures are in
`benches/blocks/slicer.py` runs (tcq_*, follow_errors_20mv = 0).
