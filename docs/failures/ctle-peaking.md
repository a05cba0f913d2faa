# ctle: too little peaking and too much compression at ss, then too much peaking

**Seen.** The first cut (pair N1/N2 nmos_slvt nfin=125, tails nfin=250, RL 232, RS 364,
CS 500f, bleed nfin=90, no output capacitor, rx_term common mode 0.667 vdd) in
`benches/blocks/ctle.py --corner ss`: `peaking_4ghz_db = 4.73` (target 6-8),
`compression_300mv_pct = 10.96`, `eye_ratio = 0.833`; at tt `peaking_4ghz_db = 6.33`,
`compression_300mv_pct = 6.20`. (With CS 330f, before that, tt peaking was 5.20 dB.)

**Cause.** At ss the input common mode (0.443 V) sat only about 0.09-0.14 V above the tails'
drains once the pair's VGS was taken off: the tails ran at the edge of saturation (an op in an
intermediate dev run showed nmos_lvt gds 2.5 mS a side, a 400 ohm shunt across the 210 ohm of
half-RS), which took most of the DC degeneration away, and gm/ID falls at 105 C. On a +-300 mV
input the high side's source follows its gate up while its drain falls, so the pair itself left
saturation (DC sweep, `build/dev/frontend/x/dcs.py`: about 0.12 V of vds at ss).

**Fix.** A pair at half the density (nmos_slvt nfin=250, about 5 uA a fin: higher gm/ID, lower
VGS), tails nfin=280 (1.4 mA a side), more degeneration (RS 420) and a lower load (RL 200), with
a bleed of nfin=180 to keep the CM loop's PMOS at low density. That overshot: with RL 232, RS
364, CS 500f and no output capacitor, tt gave `peaking_4ghz_db = 8.71`, a peak at 9.5 GHz and a
pulse `post1_mv = -37.4` (over-equalised). Final: CS 340f and 60 fF on each output (pole near
10 GHz), rx_term common mode 0.67 vdd.

**After** (`benches/blocks/ctle.py`, tt / ss / ff): `peaking_4ghz_db` 7.22 / 6.58 / 6.33,
`dc_gain_db` -2.28 / -2.29 / -2.34, `compression_300mv_pct` 3.00 / 6.82 / 4.08, `eye_ratio`
0.954 / 0.894 / 0.939, `main_over_isi` 5.56 / 6.16 / 5.94, `ctle_supply_ma` 2.62 / 2.49 / 2.70.
