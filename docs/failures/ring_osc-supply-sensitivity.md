# ring_osc: the ring follows its supply

> Status: applied on main by the merge a001070 of branch i21-ring (2026-12-21). The branch's first
> design stopped at bench model's PLL step at ss; that is repaired under "Kvco at the lock" below.

## Seen
The ring's frequency at the lock point rose with vdd by 3.87 / 4.53 / 3.60 GHz/V at tt / ss / ff
(measure_ring's df_dvdd, vdd +-5 %, in the measured blocks of tests/cases/blocks_*_measured.json;
design probe build/dev/r21_probe/tt0, ss0, ff0 of 2026-12-21, +-20 mV at the lock bands 13 / 8 /
19: 3.86 / 4.53 / 3.60 GHz/V). The budget's supply noise into phase was its largest random timing
term (pending stretch-ber_timing_spare). The aim is at most 1.5 GHz/V at every corner.
With every wire load doubled (cwire 0.3 fF) band 16 ran faster than band 15 at tt and ff (pending
row ring-band-order-tt-doubled).

## Cause
- The floor device Nfl (nmos_rvt, gate on vdd) carried about half the control current at the lock
  point, and its current rose with its gate (vdd) and with its drain (vp, which moves with vdd).
  With Nfl's gate on an ideal fixed source at the corner's vdd (a diagnosis on a copy, never a
  design: build/dev/r21_probe/ring_fixfl*.sp) the figure fell to 1.41 / 1.99 / 0.87 GHz/V.
- What is left comes from drains that move with vdd: Nctl's and Nfl's (on vp) and Npm's (vds =
  vdd - vn), and from the ring's own stages. With the headers' |vgs| and the footers' vn both held
  by ideal sources (diagnosis, build/dev/r21_probe/v4_ss) the ring alone gave +1.10 GHz/V at ss.
- Band order: an on band switch adds its plate net's wire and the fixed part of its plate-side
  junction besides its capacitor, the same for every bit; code 15 has four switches on, code 16
  one, so with 0.3 fF wires code 15 carried 3 x 0.3 fF more than its binary share against the
  0.7 fF unit.

## Attempts (design probes on copies; benches/blocks/ring_osc.py ring_segments at the band
nearest 4 GHz at vdd/2, vctl at 4 GHz, vdd +-20 mV, 2.2-period segments; 2026-12-21)
1. A beta-multiplier reference inside the ring (nmos_lvt 2 and 8 fins, 7.5 kohm, pmos_lvt 2-fin
   mirror, a 1 Mohm start-up resistor) for Nfl's gate (build/dev/r21_probe/v1, refdc_tt): the
   floor's current was 29.5 / 30.5 / 31.5 uA at 0.68 / 0.70 / 0.72 V (48 uA/V, 1.6 a volt of
   its current: the PMOS mirror's drains apart, the error amplified by the loop), and the ring gave
   2.56 GHz/V at tt, 4.07 at ss. At 0.665 V two diodes in series leave no room for cascodes.
   Dropped.
2. Nfl (nmos_lvt, 6 fins) on the bias block's nbias, nothing else changed (build/dev/r21_probe/v2,
   v2b): 0.69 GHz/V at tt (band 12), 1.92 at ss (band 8): ss over.
3. Plus an NMOS cascode under vp with an ideal 0.5 V gate (diagnosis, v3): 0.83 at tt, 1.59 at ss.
   A PMOS cascode on Npm alone (v6): 1.43 at tt, 1.96 at ss: no help alone.
4. Floor on nbias, NMOS cascode Ncas with its gate on nbias, PMOS cascode on Npm, with the larger
   Ncas of 32 fins, Nctl 3 and Nfl 8 fins (v7, more current): 0.94 at tt, 1.56 at ss: over at ss.
   The figure grows with the starving current at the lock (a less starved ring follows the main
   inverters' drive, which follows vdd).
5. The same with Ncas 16, Nctl 2 and Nfl 6 fins (v5, then circuits/ring_osc.sp as real_1,
   real_2): -0.90 at tt, +1.02 at ss, -0.58 at ff. Kept; the band capacitors then changed (Fix).

## Fix
circuits/ring_osc.sp (its header gives the sizes and table rows): Nfl is an nmos_lvt mirror of the
bias block's NREF (gate nbias, a new port); Nctl and Nfl sink at vx under the NMOS cascode Ncas
(gate nbias); Npm feeds Nnd through the PMOS cascode Npc, whose gate vpc is the diode Npdc fed by
Nxc (a quarter of Nnd's current). Each band capacitor is 2^i x 0.7 fF less 0.18 fF (the plate
net's 0.15 fF wire and the junction's 0.03 fF), so the switched capacitance is binary at the
corners' wire load and the worst step keeps 0.25 fF with doubled wires.
The benches that place the ring (ring_osc.ring_segments, bench ring, the ring_osc block bench) now
place the bias block with the bench's 20 uA beside it; bench ring prints
supply_sensitivity_ghz_per_v at its lock point (ring_osc.supply_sensitivity: vdd and vdd +-5 %,
12-period segments read as the mean of their last 6 periods; single last periods of 2.2-period
segments scattered by +-0.3 GHz/V between steps of 5, 10 and 20 mV, build/dev/r21_probe/real2_*;
the mean moved by at most 0.03 GHz/V between +-2.5 and +-5 % and 12 and 24 periods at ss and tt,
build/dev/r21_probe/sens_ss, sens_tt). measure_ring's df_dvdd_hz_per_v, which the budget's supply
noise into phase reads, comes from the same function.

## Figure after
Bench ring under signoff sim (runs build/dev/r21_tt, r21_ss, r21_ff of 2026-12-21, each with its
cwire 0.3 fF row; the same figures from commit debdecf's bench in build/dev/r21_{tt,ss,ff}_final), supply_sensitivity_ghz_per_v at the lock point:

| corner | lock band / vctl | GHz/V | cwire 0.3 fF: band / vctl, GHz/V | spare low / high | cwire 0.3 fF |
|---|---|---|---|---|---|
| tt | 9 / 0.3717 V | -0.860 | 8 / 0.3428 V, -0.914 | 65.6 / 18.75 % | 65.6 / 15.6 % |
| ss | 7 / 0.3563 V | +0.478 | 6 / 0.3152 V, +0.255 | 75.0 / 15.6 % | 75.0 / 15.6 % |
| ff | 11 / 0.3674 V | -0.799 | 10 / 0.3547 V, -0.822 | 56.25 / 18.75 % | 59.4 / 15.6 % |

covers_4ghz 1 and monotonic_code 1 in all six. Left open: the figure depends on the starving
current at the lock; at the top of the control range it is larger (3.02 GHz/V at ss, band 1 at
vctl 0.55 V, on the patched copy below), so a lock far up the range would follow the supply more.
The planted fault tests/faults/clk_buf_coupling_cap_to_vss.patch on a copy of commit debdecf
(build/dev/r21_fault_copy, benches/ring_bench.py --dev, nominal cwire;
build/dev/r21_fault_ss, _tt, _ff): spare_high_pct 0 / 0 / 0 % at ss / tt / ff (limit 10 %),
covers_4ghz 0 / 1 / 1; at ss no band reaches 4 GHz and the bench reads the supply sensitivity at
vctl 0.55 V (lock_found 0) and prints its band rows.

With this ring (commit debdecf's circuits): bench lane at tt under signoff sim (build/dev/r21_lane_tt,
2026-12-21, its tt row alone; the doubled-wire run that signoff started beside it was stopped):
0 symbol errors in 130, every lane row met, eye height 92.75 mV, sampling margin 44.66 mV,
energy_per_bit 0.0859 pJ/bit (clocking 0.0248; 0.0914 and 0.0297 in the CI run of 0b11a81), lock
band 9. Its measured ring record gives df_dvdd_hz_per_v -0.850 GHz/V and df_dtemp_hz_per_c
+2.37 MHz/C (-4.02 in tests/cases/blocks_tt_measured.json); the budget (model/budget.py) on that
record: sigma_t 0.69 ps rms (1.96 on the old record), supply noise into phase 0.0038 UI rms,
timing margin at 1e-12 0.125 UI (0.0525 on the old record; limit 0.1). Bench rotator at ss
(benches/rotator_bench.py --dev --jobs 1, build/dev/r21_rot_ss): 64 codes a period, 0
non-monotonic steps, INL 3.97 LSB, DNL 0.99 LSB, lock band 7 at 0.3563 V.

Bench model at tt under signoff sim (build/dev/r21_model_tt, 2026-12-21): every model row met,
jtran_bandwidth 7.44 MHz, jtran_peaking 0.47 dB, lock_time 13646 word clocks, drift_errors 0,
ber1e12_voltage_margin 17.06 mV, ber1e12_timing_margin 0.125 UI (stretch row, limit 0.1; 0.0525
in the CI run of 11c9d46), jtol_500khz 1.08 UIpp.

Left open by this fix: the ring's Kvco at the lock point fell (design probes build/dev/r21_probe/real2_*,
the lock band over vctl in 50 mV steps: about 5.1 / 3.2 / 5.7 GHz/V at tt / ss / ff, where the old
ring had 7.3-8.0), because the floor now carries a larger share of the control current at the
lock. circuits/loop_filter.sp was worked for 3-15 GHz/V. Bench model at ss (signoff sim,
build/dev/r21_model_ss, 2026-12-21) then failed in measure_pll_step: "the error's tail [] ps
(from period 15) is no decay of one sign over 3 points or more: run more periods", i.e. the
slower closed loop has not reached its overshoot's extreme within STEP_PERIODS = 16 reference
periods; no model row was measured at ss. A larger Nctl share (Kvco up) had raised the supply
sensitivity in attempt 4, so the two were designed together: "Kvco at the lock" below.

## Kvco at the lock (second part, on main 9bd9ae1's tree)

### Seen
Bench model at ss failed in measure_pll_step (build/dev/r21_model_ss, above). With the sizes of
"Fix" (Nctl nmos_slvt 2 fins, Nfl nmos_lvt 6 fins) the ring's slope at the ss lock (band 7,
vctl 0.3563 V) was 3.63 GHz/V (+-25 mV, 12-period segments read as the mean of their last 6:
design probe build/dev/k21/O_ss of 2026-12-21), where the ring of main (the floor on vdd) had
about 4.9 GHz/V at its ss lock (band 8 at 0.364 V, the 50 mV table of
tests/cases/blocks_ss_measured.json) and bench model's PLL step passed.

### Cause
Kvco at the lock is about f x gm(Nctl) / (the control current), less the ring's own compression.
The floor Nfl carried about two thirds of the control current at the lock, so Nctl's share, and
with it Kvco, was small. Besides, at ss every variant's slope falls with vctl: band 7 at ss over
vctl 0.25-0.50 V in 25 mV steps (build/dev/k21/prof_{O,D,E,F,G,H}_ss) falls from 4.7 to 1.7 GHz/V
(sizes of "Fix"), 7.4 to 1.9 (D below), 10.2 to 1.9 (E), and a cascode Ncas of 32 fins (F, G, H)
adds current but does not flatten it (F: 8.0 to 2.2): the ring's frequency, not the control
current, saturates at ss's 0.665 V and 105 C. So the slope at a lock depends on where in its band
the lock falls (within about half a band of vctl 0.35 V).

### Attempts (design probes on copies, build/dev/k21/*, 2026-12-21; Kvco +-25 mV about the lock
band's lock vctl of bench ring's lock_point, supply sensitivity by ring_osc.supply_sensitivity)
1. A: Nctl nmos_lvt 3 fins (gm/ID 11.5 against 6.5 /V at vgs 0.35 V, vds 0.1 V in the tables),
   Nfl 6: ss 5.50 GHz/V, band 7 at 0.365 V, +0.468 GHz/V; but f at vctl 0.15 V fell 7 %
   (slvt's subthreshold current at ss's 105 C was part of the floor). Not followed up: B is the
   same family.
2. B: Nctl nmos_lvt 4 fins, Nfl 5: Kvco 7.31 / 13.87 / 15.89 GHz/V at ss / tt / ff
   (B_ss, B_tt, B_ff), 14.42 at ff with doubled wires: over the 3-15 GHz/V that
   circuits/loop_filter.sp was worked for at ff, and tt's supply sensitivity -1.115 GHz/V.
   Dropped: the lvt device's gm rises much more at tt and ff (cold) than at ss.
3. E: Nctl nmos_slvt 4, Nfl 4: ss 7.50 GHz/V at 0.321 V, +0.477 GHz/V, but with every wire
   doubled 3 codes above 4 GHz at ss (9.4 %, limit 10: E_ss_cw3) and Kvco 4.81 there (band 7 at
   0.365 V, +1.21 GHz/V). Dropped (spare_high).
4. F: Nctl slvt 3, Nfl 5, Ncas 32: ss locked in band 8 at 0.372 V, Kvco 4.56, +1.34 GHz/V
   (F_ss); tt 9.42, -0.68 (F_tt). Dropped: more current at the lock, a higher band.
5. D: Nctl nmos_slvt 3, Nfl 5, Ncas 16 (the control current at vctl 0.35 V 35.0 uA at ss
   against 33.2 before, build/dev/k21/biasop): Kvco 5.58 / 8.42 / 7.75 GHz/V at ss / tt / ff
   (D_ss band 7 at 0.333 V, D_tt band 9 at 0.339 V, D_ff band 12 at 0.357 V), supply
   sensitivity +0.481 / -0.865 / -0.719 GHz/V; ss with every wire doubled: band 7 at 0.394 V,
   Kvco 3.37, +1.21 GHz/V, 4 codes above 4 GHz (D_ss_cw3). Kept (circuits/ring_osc.sp).

### Fix
circuits/ring_osc.sp: Nctl nmos_slvt 3 fins (was 2), Nfl nmos_lvt 5 fins (was 6); the header
gives the operating points and table rows. benches/blocks/drift.py: the drift tour's ring decks
(which place the bias block beside the ring through ring_osc.ring_segments) read each 12-period
segment as the mean of its last 6 periods, as the record's lock frequency is read, so that the
bias nodes, which start at the run's own point, have settled.

### Figure after
Bench ring under signoff sim (runs build/dev/k21_ring_tt, k21_ring_ss, k21_ring_ff of 2026-12-21,
each with its cwire 0.3 fF row): every ring row met at both wire loads, monotonic_code 1 and
covers_4ghz 1 in all six.

| corner | lock band / vctl | GHz/V | cwire 0.3 fF: band / vctl, GHz/V | spare low / high | cwire 0.3 fF |
|---|---|---|---|---|---|
| tt | 9 / 0.3390 V | -0.865 | 9 / 0.3649 V, -0.632 | 62.5 / 15.6 % | 62.5 / 12.5 % |
| ss | 7 / 0.3329 V | +0.481 | 7 / 0.3941 V, +1.212 | 71.9 / 15.6 % | 75.0 / 12.5 % |
| ff | 12 / 0.3572 V | -0.719 | 11 / 0.3556 V, -0.751 | 50.0 / 15.6 % | 53.1 / 12.5 % |

Bench model under signoff sim (build/dev/k21_model_ss, k21_model_tt, k21_model_ff of 2026-12-21),
every model row met:

| corner | jtran bandwidth / peaking | lock_time | ber voltage / timing spare | jtol 500 kHz | drift_errors, least drift margin |
|---|---|---|---|---|---|
| ss | 7.71 MHz / 0.906 dB (limit 1; 0.918 in the CI run of f51576d) | 13364 | 32.29 mV / 0.1177 UI | 1.070 UIpp | 0, 45.92 mV |
| tt | 7.31 MHz / 0.677 dB | 13242 | 29.00 mV / 0.1412 UI | 1.078 UIpp | 0, 37.82 mV |
| ff | 7.15 MHz / 0.517 dB | 13577 | 27.13 mV / 0.1461 UI | 1.078 UIpp | 0, 32.91 mV |

At ss the PLL step (16 periods) reached its overshoot's extreme, -9.05 ps, at period 7 and
decayed to -5.57 ps at period 15 (step 35.8 ps, settle_s 32.2 ns extrapolated, tail tau 10.6
ns); the measured ring record there: df_dvdd_hz_per_v +0.50 GHz/V, df_dtemp_hz_per_c
+1.99 MHz/C, lock band 7 at 0.3335 V.

Bench rotator at ss under signoff sim (build/dev/k21_rot_ss, 2026-12-21): 64 codes a period, 0
non-monotonic steps, INL 3.73 LSB (limit 8), DNL 1.15 LSB, lock band 7 at 0.3329 V; with every
wire doubled INL 5.33 LSB (limit 8), DNL 0.88 LSB, lock band 7 at 0.3941 V.

Bench lane at ss under signoff sim (build/dev/k21_lane_ss, 2026-12-21, with its doubled-wire
row): every lane row met; 0 symbol errors in 130 at both wire loads; eye height 116.9 mV (96.69
with every wire doubled, limit 40), sampling margin 54.22 mV (44.29), model agreement 4.65 /
10.66 % (4.91 / 5.52 %), acquisition 26 (22) reference periods, lock band 7 (6), energy 0.0688 pJ/bit
(clocking 0.0207), lane_cpu_s 1352 (1156) beside 3-5 other processes.

Bench lane at ff (signoff sim run build/dev/k21_lane_ff, 2026-12-21): the seed lane of die mm10
stopped before its transient lane in lane.clock_start: "i1 has 0 rising edges" in its probe's
last reference period (build/dev/k21_lane_ff/spec/lane/ff/mm10/die/lane_probe.dat). Cause: the
die's ring at the training's band 16 and vctl 0.377 V ran I at a period of 1.008 ns; I rose at
484 ps, just before the window of one period at the end of the 1.5-period probe (from 500 ps),
and would next have crossed after the probe's end. Every device of the die's ring and bias block
carries its mismatch (the die's ring record puts its lock in band 15, the nominal ring's in band
12 at 0.359 V). Fix (benches/blocks/pll_step.py
PROBE_WINDOW_PERIODS, read by benches/lane.py too): the last edge is read over the probe's last
1.25 periods; when the last period holds an edge it is the last edge either way, so no probe
that found one changes. Figure after: die mm10's seed job alone with the fix (benches/mismatch_lane.py --seed-job on
that run's job, build/dev/k21_mm10_ff of 2026-12-21, not under signoff sim): 0 symbol errors in
130, sampling margin 39.72 mV, eye height 90.34 mV, band 16. A whole signoff sim run of bench lane
at ff after the fix (build/dev/k21_lane_ff2) ran its doubled-wire row first and was stopped for
time before its ff row: its nominal lane at ff with every wire doubled made 0 errors in 130, band
12 (lane.log), and its noisy lane failed in benches/ngspice_shared.py ("the transient ended at
2.427e-08 s, before 2.427e-08 s"), which is not this ring's.
The other lanes of that run, read from their processes' own records since the bench stopped
before printing (2026-12-21): the nominal lane at ff 0 symbol errors in 130 (lane.log: band 12,
acquired after 32 reference periods); die mm07 0 in 130, sampling margin 40.00 mV, eye height
91.06 mV, band 14 (mm07/seed.json); die mm01 0 in 130, 50.75 mV, 107.76 mV, band 9 (mm01/seed.json);
the noisy lane 0 in 130, sampling margin 38.15 mV, eye height 89.78 mV, the quiet lane's lock rule
held over its compared window (locked_by_lane_rule 1), 2.44 mV rms at the lane's vdd and 38.9 mV
rms of common mode at the transmitter (noisy/noisy.json).

Bench lane at tt under signoff sim (build/dev/k21_lane_tt2, 2026-12-21; its tt row; the
doubled-wire row that signoff started after it was stopped for time): 0 symbol errors in 130, eye
height 113.45 mV, sampling margin 54.07 mV, model agreement 4.15 / 6.09 %, acquisition 26 reference
periods, band 9, energy 0.0849 pJ/bit (clocking 0.0248), lane_cpu_s 1066, start_codes_from_logic 1.

The planted fault tests/faults/clk_buf_coupling_cap_to_vss.patch on a copy of commit f4db241
(build/dev/k21_fault_copy, benches/ring_bench.py --dev, nominal cwire; build/dev/k21_fault_tt,
_ss, _ff of 2026-12-21): spare_high_pct 0 / 0 / 0 % at tt / ss / ff (limit 10 %), covers_4ghz
1 / 0 / 1; caught at every corner.
