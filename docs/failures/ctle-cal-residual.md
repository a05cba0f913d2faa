# ctle: cal switch too weak to zero the output

**Seen.** First cut: a transmission gate of nmos_slvt nfin=40 and pmos_slvt nfin=40 between outp
and outn. `benches/blocks/ctle.py --corner tt`: `cal_residual_pct = 33.7` (81 mV left of a
241 mV output at +300 mV input with cal high).

**Cause.** The outputs sit near 0.5 V, so the NMOS half has only 0.15-0.2 V of gate drive and
barely conducts; 40 PMOS fins are about 240 ohm against 2 RL = 464 ohm.

**Fix.** A PMOS-only switch, pmos_slvt nfin=240 (gmid_pmos_slvt_tt.csv row vgs=0.500 vds=0.100:
gds 77.6 uS a fin, Ron under 55 ohm). The residue with data present is the data scaled down,
with zero mean, so it does not move an offset trim; with no input the output is exactly zero.

**After** (tt / ss / ff): `cal_residual_pct` 9.66 / 13.69 / 7.95, `cal_cm_v` 0.514 / 0.495 /
0.540 (the CM holds while shorted).
