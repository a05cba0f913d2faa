# drift: the pump's tail current read away from the lock's operating point

**Seen.** The drift record's first deck cp_op (benches/blocks/drift.py, Icp at the box's corners
as the record's Icp times the ratio of the pump's tail current ia + ib) held ref, pa and pb low,
so both of cp_dac's tails were sunk from xor_cp's dummy node nd. The balancing amplifier then left
nd 45-95 mV below the held vctl: at tt nd 0.3177 V against vctl 0.3737 V at tt's own point, 0.2874
against 0.3318 V at 0.735 V 0 C, 0.3955 against 0.4739 V at 0.665 V 105 C; at ss 0.1846 against
0.2406 V at 0.735 V 0 C (signoff sim runs build/dev/d21_tt and d21_ss of 2026-12-21, the
record's detail drift.*.pump_nd_v). ia + ib was then read with cp_dac's sources some 50-90 mV
lower than at lock, where they lose current (circuits/cp_dac.sp's header: 17.9 uA at 0.20 V
against 19.27 at 0.30 V at tt), and the ratio at ss's cold fast corner read 0.913 of the record's.

**Cause.** With both tails on nd the pumps must carry the whole I = ia + ib, twice their current
at lock (I/2 each, circuits/xor_cp.sp's header); the amplifier's output range does not reach it,
so it does not hold nd at vctl.

**Fix.** pa high, pb and ref low: XOR(pa, ref) sinks ia from vctl, XNOR(pb, ref) sinks ib from nd;
at code 32 (ia = ib) each pump carries I/2, as at lock. The deck now fails when nd lies more than
35 mV below vctl (the pumps short of the tails' current, the old deck's failure: 45-95 mV below).
Above vctl nd carries the amplifier's own offset, which grows hot: a guard of 20 mV either side,
then 35 mV, stopped the bench at ff's own point (nd 0.3606 against vctl 0.3396 V, 21 mV above;
signoff sim run build/dev/d21_ff of 2026-12-21, stopped) and at tt's 0.735 V 105 C corner (nd
0.4387 against 0.4093 V, 29 mV above; signoff sim run build/dev/d21_tt2 of 2026-12-21, stopped).
Design runs of the deck alone (build/dev/d21_cpop_tt, d21_cpop_ss of 2026-12-21):
nd 0.3806 V against vctl 0.3737 V at tt's own point, 0.4786 against 0.4739 V at 0.665 V 105 C,
0.3433 against 0.3318 V at 0.735 V 0 C; at ss 0.3667 against 0.3630 V at its own point and
0.2479 against 0.2406 V at 0.735 V 0 C.

**Figure after.** ia + ib 19.71 / 20.17 / 19.45 uA at tt's own point / 0.665 V 105 C / 0.735 V
0 C (ratios 1.023 and 0.987, against 1.029 and 0.986 with the old deck); at ss 19.29 / 18.16 uA at
its own point / 0.735 V 0 C (ratio 0.941 against 0.913). The bench model runs with the new deck:
see model-drift-only-ring, Figure after.
