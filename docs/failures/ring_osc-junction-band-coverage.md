# ring_osc: junction areas took the band spare at ss below 10 %

Seen: with the junction areas of docs/design-conventions.md ("Junction areas") on every device
and the old sizes (starving devices 28 fins, main inverters 6/6, band unit 0.6 fF), the ss ring at
vctl 0.15 V ran code 3 at 3.874 GHz and code 4 at 3.475 GHz (before the areas: 5.012 and
4.351 GHz, build/dev/h1/before/ring_ss, benches/blocks/ring_osc.py --corner ss), and 3.631 GHz
for code 3 with cwire 0.3 fF. Code 3 below 4 GHz leaves at most codes 0-2 wholly above 4 GHz:
spare_high at most 9.4 % (3 of 32), below the specification's 10 %. ff had room to spare: code 22
at vctl 0.55 V 3.674 GHz. Runs: build/dev/h1/probe/j0 (build/dev/h1/ring_probe.py, which runs
single points through ring_osc.py's own deck() and analyse()); figures are single points, not the
bench's full sweep.

Cause: each ring node gained about 0.9 fF of junction (the five band-switch drains, 31 fins and
5 devices, about 0.55 fF; the inverter drains about 0.35 fF) against about 2.7 fF of fixed node
capacitance without them: 20-23 % slower at the fast codes, less at the slow ones. The old sizes
had centred the bands between the ss and ff spare rows with only 5 codes at ss.

Tried (single points, build/dev/h1/probe/<name>, netlists build/dev/h1/cand/<name>.sp):
- F: starving devices 56 fins, unit 1.0 fF: ss code 4 at 0.15 V 4.76 GHz, but tt code 27 at
  0.55 V only 1.79 GHz and ff code 26 at 0.55 V 2.79 GHz: the 6-fin main inverters, not the
  starving devices, set the current at the top of vctl (as in docs/failures/ring_osc-tuning-range.md
  step 1), so vctl lost its range. Dropped.
- I1: starving 34 fins: ss code 4 3.998 GHz (4 codes, 12.5 %): too little.
- I2: starving 36, main 7/7: ss code 4 4.408 GHz, ff code 26 3.959 GHz (ff margin 1 %).
- I3: starving 40, main 8/8, cross-coupled 4/4, unit 0.75 fF: ss 4.304, ff code 26 3.760 GHz.
- I4: starving 38, main 7/7, unit 0.7 fF: ss 4.389, ff code 26 3.660, code 27 3.515 GHz.
- I5: starving 40, main 7/7, unit 0.7 fF: ss with cwire 0.3 fF code 4 4.367 GHz (code 5 3.774),
  ff code 25 3.859 and code 26 3.729 GHz at 0.55 V, tt code 12 3.095 / 5.024 GHz at 0.15 / 0.55 V
  (band ratio 1.62, as before the areas).
Fix: I5, now circuits/ring_osc.sp: 43 % more starving current (40/28 fins, same 12-fin diodes),
one more fin in each main inverter so that they still out-drive the starving devices, and a
0.7 fF band unit so that the wider code range keeps both ends. Figure after: see the header of
circuits/ring_osc.sp (benches/blocks/ring_osc.py runs in build/dev/h1/after/).
