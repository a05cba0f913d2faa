* ring_osc: four-stage pseudo-differential current-starved ring oscillator from vdd, with
*   switched-capacitor bands; the 4 GHz clock of the phase-rotating PLL.
* Reference ring: "A Reference-Less Clock and Data Recovery Circuit Using Phase-Rotating
*   Phase-Locked Loop", section IV-D, Fig. 11 (four pseudo-differential current-starved cells);
*   here without the regulator: the ring runs from vdd, and the frequency is set by vctl.
* Topology:
*   Two single-ended rings A and B of four current-starved inverters each. Stage k (k = 1..4)
*   drives ring nodes a_k and b_k; stages 2-4 take a_(k-1) / b_(k-1), stage 1 takes b4 / a4
*   (the crossing that makes the differential loop odd). In each stage two cross-coupled
*   inverters (latch type) between a_k and b_k keep the rings complementary and kill the
*   common-mode (even) loop. The four inverters of a stage share a PMOS header (vp_k) and an
*   NMOS footer (vn_k): the starving devices.
*   Bias: Nctl (gate vctl) and Nfl (the floor, gate on the bias block's nbias) sink the control
*   current at vx; the NMOS cascode Ncas (gate nbias) passes it from the PMOS diode Npd (gate vp),
*   so that Nctl's and Nfl's drains sit at vx (0.08-0.14 V), not at vp, which moves with vdd.
*   Npm copies the current through the PMOS cascode Npc (gate vpc) into the NMOS diode Nnd (gate
*   vn); vpc is the PMOS diode Npdc, fed by Nxc (gate vn, a quarter of Nnd's current), so that
*   Npm's drain dpm sits about 0.2 V below vdd whatever vdd is. Headers mirror vp, footers mirror
*   vn, so rise and fall are starved alike and the frequency rises with vctl. nbias (the bias
*   block's mirror of the bench's 20 uA) does not follow vdd, so neither does the floor.
*   Why: with Nfl's gate on vdd (until 2026-12-21) the floor current rose with vdd and the ring
*   followed its supply at +3.6-4.5 GHz/V at the lock point (docs/failures/
*   ring_osc-supply-sensitivity.md, with each attempt on the way).
*   Bands: each of the 8 ring nodes carries 5 capacitors (2^i * 0.7 fF - 0.18 fF, i = 0..4),
*   each through an NMOS switch gated by b_i (rail-to-rail, 1 = on): a larger code is slower.
*   The 0.18 fF is what an on switch adds besides its capacitor, the same for every bit: its
*   plate net's wire (cwire, 0.15 fF at the corners) and its plate-side junction's device part
*   (0.03 fF; the fin part, 0.013 fF a fin, scales with the bit like the capacitor). So the
*   switched capacitance is binary in the code at the corners' wire load; with every wire load
*   doubled each on switch carries 0.15 fF more, and the worst step (code 15 to 16: four on
*   switches against one) still adds 0.7 - 3 x 0.15 = 0.25 fF, where the plain 2^i * 0.7 fF
*   capacitors left code 16 faster than code 15 at tt and ff (the header's earlier figures,
*   pending row ring-band-order-tt-doubled). A 1 Gohm
*   resistor from each capacitor plate to vss stands for its leakage and gives the plate net a
*   DC path (without it the operating point fails; docs/failures/ring_osc-op-convergence.md;
*   the switches' junctions give no usable DC path either: without the resistors the ff
*   operating point failed, docs/failures/ring_osc-plate-resistor-drop.md).
*   The non-tap nodes a2 a4 b2 b4 (nets ra2 ra4 rb2 rb4) each drive a dummy inverter of the
*   clk_buf input's size, so that all 8 nodes carry the same load when each tap drives one
*   clk_buf input.
* Ports: vctl (in, 0.15-0.55 V from the loop filter; frequency rises with it)
*   nbias (in, the bias block's NMOS bias: 5 uA a fin in nmos_lvt; gates only, no DC current)
*   b0..b4 (in, band code, b0 LSB, rail-to-rail; larger code = slower)
*   ck0 = stage 1 true (a1), ck90 = stage 3 true (a3), ck180 = stage 1 complement (b1),
*   ck270 = stage 3 complement (b3): rising edges T/4 apart in that order (ck90 lags ck0 by 90
*   degrees). Each tap is meant for one clk_buf input (about nfin=2 N + 2 P of gate). vdd vss.
* Start-up: the DC operating point is the symmetric point (all 8 nodes at one voltage,
*   0.31-0.34 V over all runs; the taps differ by about 1 nV, the solver's residue). It is
*   unstable: 96 x 3 runs of benches/blocks/ring_osc.py (tt/ss/ff) left it by themselves within
*   2 periods, but at ss with cwire = 0.3 fF one run (code 23, vctl 0.55 V) sat on it for 113 ns
*   and another took 18.7 periods (docs/failures/ring_osc-startup-from-op.md). A real ring is
*   started by its noise; the benches start it by an .ic of its taps with uic instead (ck0 at
*   the supply, ck180 at 0, ck90 and ck270 at half the supply, and each clock buffer's input
*   node at its tap's voltage: benches/blocks/common.py ring_start), so that no source drives a
*   node of the ring during a run; from the second period on its periods lie within 0.03 % of
*   the settled period at tt, ss and ff (build/dev/h1/start). The common-mode latched state
*   (a_k = b_k: stage 1 high, 2 low, 3 high, 4 low) is a DC state of the two even single-ended
*   loops; the cross-coupled inverters below make it unstable. Bench ring_start
*   (benches/ring_start.py) starts 24 dies (the nominal one and mm01 ... mm23, 10 mV sigma of
*   delvtrand on every device) by a power-up from 0 V at band 31 and at the lock band, and from
*   that latched state as a settled operating point (.nodeset, nothing held), and judges c0 and
*   c180 full swing, steady and complementary (figures below).
* Junction areas: every device carries asej adej psej pdej by the formula of
*   docs/design-conventions.md ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm): about
*   0.013 fF a fin plus 0.03 fF a device on each source and drain. They add about 0.9 fF to each
*   ring node (band-switch drains 0.55 fF, inverter drains 0.35 fF), which cost the old sizes
*   (starving 28 fins, main 6/6, unit 0.6 fF) the ss spare above 4 GHz (at most 9.4 %,
*   docs/failures/ring_osc-junction-band-coverage.md); the sizes below are the repair.
* Sizes (tables: design/tables/, columns vgs_v,vds_v; PMOS rows are |vgs|,|vds|):
*   Operating points below: op of the bias devices alone with the bias block's NREF at the
*     bench's 20 uA (build/dev/k21/biasop/{tt,ss,ff}, 2026-12-21), vctl 0.15 / 0.35 / 0.55 V at
*     tt: vx 0.131 / 0.100 / 0.083 V, vp 0.461 / 0.419 / 0.397 V, vn 0.212 / 0.241 / 0.257 V,
*     vpc 0.401 / 0.344 / 0.314 V, dpm 0.619 / 0.601 / 0.591 V; the control current (Npd's)
*     19.4 / 37.5 / 49.9 uA at tt, 20.5 / 35.0 / 45.5 at ss, 19.5 / 41.6 / 55.0 at ff (the bias
*     branches' supply current less the 20 uA, divided by 2.25: Npd, Npm, Nxc).
*   Nctl nmos_slvt nfin=3: 7.9 / 15.5 uA a fin at vgs 0.35 / 0.55 V and vds 0.1 V, its vds at vx
*     (gmid_nmos_slvt_tt.csv rows vgs=0.350, 0.550 at vds=0.100), gm/ID 6.5 /V at the lock (row
*     vgs=0.350 vds=0.100), 10.2 /V at vgs 0.30 V; nearly off at 0.15 V (row vgs=0.150: 0.2 uA a
*     fin at 25 C; more at ss's 105 C): the control current's rise with vctl. Kvco at the lock is
*     about f x gm(Nctl) / (the control current) less the stage's compression, so the share of
*     Nctl in the control current at the lock sets it: with 2 fins and a 6-fin floor it was 3.6
*     GHz/V at ss (+-25 mV about the lock, design probe build/dev/k21/O_ss) and bench model's
*     PLL step at ss ran out of periods; with 3 fins and a 5-fin floor 5.6 / 8.4 / 7.8 GHz/V at
*     ss / tt / ff (build/dev/k21/D_ss, D_tt, D_ff), the control current at vctl 0.35 V about
*     the same (35.0 against 33.2 uA at ss), so the lock stays in band 7 at ss and the supply
*     sensitivity does not grow (docs/failures/ring_osc-supply-sensitivity.md, "Kvco at the
*     lock", with the other sizes tried).
*   Nfl nmos_lvt nfin=6, gate nbias (0.339 / 0.350 / 0.324 V at tt / ss / ff): 4.5 uA a fin at
*     vgs 0.350 vds 0.100 (gmid_nmos_lvt_tt.csv), 27 uA (a 5-fin floor gave 19.4-20.5 uA at vctl
*     0.15 V at every corner, above), the floor that keeps the ring fast at vctl = 0.15 V: the
*     sixth fin gives back the codes above 4 GHz that the 7/7 cross-coupled inverters take (3
*     codes at tt with 5 fins, docs/failures/ring_osc-common-mode-latch.md), so that whole bands
*     lie above and below 4 GHz (a 4-fin floor beside a 4-fin Nctl left 3 codes above 4 GHz at
*     ss with every wire doubled, 9.4 %: build/dev/k21/E_ss_cw3). A mirror of the bias block's
*     NREF (nmos_lvt, 5 uA a fin) at a lower vds: it does not follow vdd, and it moves little
*     over the corners, where the old floor (rvt, gate vdd) ran 31 uA at tt.
*   Ncas nmos_slvt nfin=16, gate nbias: 2.2 uA a fin at vgs = nbias - vx = 0.235 V at the lock
*     (gmid_nmos_slvt_tt.csv rows vgs=0.225 / 0.250 vds=0.350: 1.7 / 2.7 uA a fin), so vx sits
*     near 0.1 V: Nctl and Nfl just above triode at 0.1 V (their rows vds=0.100), and Ncas
*     saturated with vds = vp - vx >= 0.3 V. With 32 fins (vx higher, more current) the ring
*     followed vdd at +1.56 GHz/V at ss (design probe build/dev/r21_probe/v7); with Nctl 3,
*     Nfl 5 and 32 fins the ss lock moved to band 8 at 0.372 V, +1.34 GHz/V, Kvco 4.6 GHz/V
*     (build/dev/k21/F_ss).
*   Npd/Npm pmos_slvt nfin=12, Nnd nmos_slvt nfin=12: at most 48/12 = 4 uA a fin, so the
*     diodes stay near |vgs| 0.25-0.30 V (gmid_pmos_slvt_tt.csv rows vgs=0.250-0.275 vds=0.350:
*     2.4-3.5 uA/fin). With 2-fin diodes (45 uA/fin) the mirror saturated and the band ratio
*     fell to 1.2 (docs/failures/ring_osc-tuning-range.md).
*   Npc pmos_slvt nfin=12 (Npm's cascode), Npdc pmos_rvt nfin=1 (its gate's diode), Nxc
*     nmos_slvt nfin=3 (a quarter of Nnd's current into Npdc): Npdc's |vgs| (about 0.49 V at
*     9.5 uA, gmid_pmos_rvt_tt.csv rows vgs=0.475-0.500 vds=0.350: 7.8-9.6 uA a fin) exceeds
*     Npc's (about 0.27 V) by about 0.2 V, which is Npm's vds (dpm 0.49 V at tt, vctl 0.306 V;
*     Npc keeps vds = dpm - vn >= 0.18 V at ss). The loop Nnd -> vn -> Nxc -> vpc -> Npc -> dpm ->
*     Npm -> Nnd has positive feedback once Npm leaves saturation; an slvt diode (|vgs| 0.31-0.35 V)
*     left Npm 0.094 V, and a die's draws (mm12, mm21) then took the footers to 10-20 % of their
*     current and stalled the ring; with the rvt diode Npm keeps 0.15 V on those dies (Mismatch,
*     below). Nxc adds a quarter to the bias branches' current.
*   Nh_k pmos_slvt nfin=40, Nf_k nmos_slvt nfin=40: mirror ratio 40/12 = 3.3, about 65-165 uA a
*     stage at tt (from the control currents above; 100-310 uA with the old floor). 40 fins
*     (was 28 before the junction areas) buys back the speed the junctions took at ss vctl
*     0.15 V; with 34 fins ss code 4 ran 3.998 GHz, with 56 fins the main inverters limited and
*     vctl lost its range (docs/failures/ring_osc-junction-band-coverage.md).
*   Main inverters Npa/Nna/Npb/Nnb slvt nfin=7/7: 7 x 41.5 uA = 290 uA of drive (row vgs=0.700
*     vds=0.350), about the top starving current, so the headers and footers (hence vctl) set the
*     speed over most of the range; the main inverters trim the very top at ff, which is where the
*     spare below 4 GHz is read. With 2/2 fins the inverters limited and vctl moved f by 3 %
*     only; 6/6 fins with 56-fin starving devices left a tt band of code 27 at 1.79 GHz.
*   Cross-coupled inverters slvt nfin=7/7, equal to the main inverters: they load the stage's
*     common mode (gm_x against the main gm_m: the common-mode gain a stage is about
*     gm_m / (go + gm_x), the differential one gm_m / (go - gm_x)) enough that the latched
*     state of the even single-ended loops does not hold; at 3/3 the nominal die stayed latched
*     from that state at tt, and at 5/5 mm09 at ff (docs/failures/ring_osc-common-mode-latch.md).
*     The main inverters still flip the stage at every corner (bench ring's 64 points a corner).
*   Band switches nmos_slvt nfin = 1 2 4 8 16 for the bits 0..4 (capacitors 0.52 1.22 2.62 5.42
*     11.02 fF: 2^i x 0.7 fF less the 0.18 fF of Bands above; on the switch, each bit switches
*     2^i x 0.7 fF at the corners' wire load): on resistance about
*     6 kohm a fin (gmid_nmos_slvt_tt.csv row vgs=0.700 vds=0.100, gds 159 uS), so every bit has
*     the same time constant, 4.2 ps, against a stage delay of T/8 = 31 ps at 4 GHz.
*     Unit 0.7 fF (was 0.6 before the junction areas): the capacitance ratio between codes 4 and
*     27 must exceed the ff/ss speed ratio times the band's own ratio; the junctions raised the
*     fixed node capacitance, so a larger unit keeps that ratio (with 0.6 fF and 36-fin starving
*     devices ff code 26 at 0.55 V ran 3.96 GHz, 1 % from the spare row).
*   Dummy loads slvt nfin=2/2: the clk_buf input stand-in.
* Mismatch (bench ring_start, 24 dies, 10 mV sigma of delvtrand on every device): every die runs
*   as a clock from every start (power-up at band 31, power-up at the lock band, the common-mode
*   latched operating point released) at tt, ss and ff: starts_all_oscillate 1, 0 of 72 cases
*   failed at each; the operating point lay near the latched state on 8 / 1 / 8 dies at tt / ss /
*   ff and each left it (signoff sim run build/dev/r41_ring_start_tt, design runs
*   r41_ring_start_ss, r41_ring_start_ff of 2026-12-24; 1410 / 1257 / 1521 CPU s on a loaded
*   machine). Margin: with mm21's ring draws scaled by 1.3 its power-up at the lock band stalls
*   (the footers' subthreshold mirror from Nnd; docs/failures/ring_osc-common-mode-latch.md).
* Figures with the sizes above: bench ring at tt under signoff sim (build/dev/r41_ring_tt of
*   2026-12-24): covers 1, spare_low 68.75 % (22), spare_high 12.5 % (4), 1.01-9.11 GHz, lock band
*   8 at 0.3512 V, -0.701 GHz/V, in order at both ends; with cwire 0.3 fF 68.75 / 12.5 %, lock
*   band 7 at 0.3416 V, -0.749 GHz/V. Design runs of the same circuit in a copy of the tree
*   (build/dev/h2_c2_ring_ss, h2_c2_ring_ff of 2026-12-24): ss spare_low 78.1 %, spare_high
*   12.5 %, band 5, +0.608 GHz/V; ff 56.3 / 15.6 %, band 11, -0.828 GHz/V; ss with cwire 0.3 fF
*   (design run build/dev/r41_ring_ss_cw3): 81.25 / 9.375 % (3 codes above 4 GHz, below the
*   stretch row's 10 %: signoff/pending), band 5, +1.20 GHz/V.
* Figures before the cross-coupled inverters at 7/7, Npdc rvt and Nfl 6 fins (Nctl 3, Nfl 5):
*   bench ring under signoff sim, runs
*   build/dev/k21_ring_tt, k21_ring_ss, k21_ring_ff of 2026-12-21 (each with its cwire 0.3 fF
*   row); supply sensitivity at the lock point (ring_osc.supply_sensitivity, vdd +-5 %):
*     tt: covers 1, spare_low 62.5 % (20), spare_high 15.6 % (5), 0.910-11.8 GHz, lock band 9 at
*         0.3390 V, -0.865 GHz/V
*     ss: covers 1, spare_low 71.9 % (23), spare_high 15.6 % (5), 0.811-9.85 GHz, lock band 7 at
*         0.3329 V, +0.481 GHz/V (3.969 / 3.997 / 4.001 GHz at vdd -5 % / vdd / +5 %)
*     ff: covers 1, spare_low 50 % (16), spare_high 15.6 % (5), 1.05-13.1 GHz, lock band 12 at
*         0.3572 V, -0.719 GHz/V
*     with cwire 0.3 fF: spare_low 62.5 / 75 / 53.1 %, spare_high 12.5 / 12.5 / 12.5 % at tt /
*         ss / ff, lock bands 9 / 7 / 11 at 0.3649 / 0.3941 / 0.3556 V, -0.632 / +1.212 /
*         -0.751 GHz/V; monotonic in the code at both ends of vctl at every corner and both wire
*         loads (monotonic_code = 1); measure_ring (the lane's and the model's ring record) at tt
*         and ff with cwire 0.3 fF runs to its end: lock band 9 at 0.366 V and 11 at 0.357 V
*         (design runs build/dev/k21/mring_tt_cw3, mring_ff_cw3).
*   Kvco at the lock (+-25 mV, design probes build/dev/k21/D_*): 8.4 / 5.6 / 7.8 GHz/V at tt /
*     ss / ff, 3.4 at ss with every wire doubled, where the lock falls high in band 7 (the slope
*     falls with vctl at ss: 7.4 GHz/V at 0.25-0.275 V, 3.1 at 0.40-0.425 V, build/dev/k21/
*     prof_D_ss). Bench model at tt / ss / ff (build/dev/k21_model_*): every row met, jtran
*     peaking 0.677 / 0.906 / 0.517 dB.
*   With the earlier sizes (Nctl 2, Nfl 6; runs build/dev/r21_{tt,ss,ff}): lock bands 9 / 7 / 11,
*     -0.860 / +0.478 / -0.799 GHz/V, spare_high 18.75 / 15.6 / 18.75 %, but Kvco at the ss lock
*     3.6 GHz/V, and bench model's pll_step at ss did not reach its overshoot within its 16
*     periods (docs/failures/ring_osc-supply-sensitivity.md).
*   The start-up figures above (operating point, periods after the .ic) are from runs before
*   this bias; the lane's runs of build/dev/r21_lane_tt start the ring the same way.
* Figures before (the floor's gate on vdd, no cascodes, capacitors 2^i x 0.7 fF), with the junction
*   areas and the sizes above otherwise: bench ring (benches/ring_bench.py, every
*   band code at vctl 0.15 and 0.55 V with the four clock buffers; design runs under
*   signoff sim, build/dev/h1/signoff_ring_{tt,ss,ff}[_cw3]):
*     tt: covers 1, spare_low 50 % (16 codes), spare_high 28.1 % (9), 1.35-14.2 GHz
*     ss: covers 1, spare_low 68.75 % (22), spare_high 15.6 % (5; tightest row: code 4 at
*         0.15 V runs 4.518 GHz, code 5 3.940 GHz), 0.876-10.8 GHz
*     ff: covers 1, spare_low 21.9 % (7; code 24 at 0.55 V 4.011 GHz, code 25 3.843), spare_high
*         43.75 % (14), 2.04-17.5 GHz
*     with cwire 0.3 fF: spare_low 53.1 / 71.9 / 28.1 %, spare_high 28.1 / 15.6 / 40.6 % at tt /
*         ss / ff; monotonic in code at ss only: at tt and ff code 16 runs faster than code 15
*         at 0.15 V (code 15 switches four plate nets in, each with its wire, code 16 one).
*     Earlier single points (ring_osc.py's own deck, build/dev/h1/probe, with the old kick
*     start) agreed with these within a code at every tight row.
* Figures before the junction areas (old sizes: starving 28, main 6/6, unit 0.6 fF; kept for
*   comparison; ss rerun in build/dev/h1/before/ring_ss gave the same ss row):
*   tt: covers_4ghz 1, spare_low 53.1 % (17 codes), spare_high 25.0 % (8 codes), code 11 at
*     4.0 GHz with vctl 0.345 V, Kvco 8.0 GHz/V, ring supply 0.35 mA at 4 GHz, f 1.18-17.1 GHz.
*   ss: covers 1, spare_low 68.8 % (22), spare_high 15.6 % (5), code 7 at vctl 0.347 V, Kvco
*     7.3 GHz/V, 0.26 mA; tightest row: code 4 at vctl 0.15 V runs 4.35 GHz, code 3 5.01 GHz.
*   ff: covers 1, spare_low 28.1 % (9), spare_high 37.5 % (12), code 17 at vctl 0.341 V, Kvco
*     7.3 GHz/V, 0.47 mA; tightest row: code 23 at vctl 0.55 V runs 3.84 GHz, code 28 3.25 GHz.
*   ss, cwire = 0.3 fF: spare_low 71.9 % (23), spare_high 15.6 % (5; code 4 at 0.15 V
*     4.11 GHz), Kvco 7.8 GHz/V; monotonic_code = 0 there (code 16 0.5 % faster than code 15 at
*     0.15 V, the lower plate nets carrying 4 cwire against the MSB's one); not rechecked.
.subckt ring_osc vctl b0 b1 b2 b3 b4 ck0 ck90 ck180 ck270 nbias vdd vss
* bias: vctl -> current -> pmos diode vp -> nmos diode vn
Nctl vx vctl vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nfl vx nbias vss vss nmos_lvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ncas vp nbias vx vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Npd vp vp vdd vdd pmos_slvt nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Npm dpm vp vdd vdd pmos_slvt nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Npc vn vpc dpm vdd pmos_slvt nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Npdc vpc vpc vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nxc vpc vn vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nnd vn vn vss vss nmos_slvt nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
* stage 1: inputs rb4 ra4, outputs ck0 ck180
Nh1 vp1 vp vdd vdd pmos_slvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
Nf1 vn1 vn vss vss nmos_slvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
Npa1 ck0 rb4 vp1 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nna1 ck0 rb4 vn1 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npb1 ck180 ra4 vp1 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnb1 ck180 ra4 vn1 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npxa1 ck0 ck180 vp1 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnxa1 ck0 ck180 vn1 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npxb1 ck180 ck0 vp1 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnxb1 ck180 ck0 vn1 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nswck0_0 ck0 b0 sck0_0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbck0_0 sck0_0 vss {0.52f*cscale}
Rlck0_0 sck0_0 vss {1g*rscale}
Nswck0_1 ck0 b1 sck0_1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbck0_1 sck0_1 vss {1.22f*cscale}
Rlck0_1 sck0_1 vss {1g*rscale}
Nswck0_2 ck0 b2 sck0_2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cbck0_2 sck0_2 vss {2.62f*cscale}
Rlck0_2 sck0_2 vss {1g*rscale}
Nswck0_3 ck0 b3 sck0_3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cbck0_3 sck0_3 vss {5.42f*cscale}
Rlck0_3 sck0_3 vss {1g*rscale}
Nswck0_4 ck0 b4 sck0_4 vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Cbck0_4 sck0_4 vss {11.02f*cscale}
Rlck0_4 sck0_4 vss {1g*rscale}
Nswck180_0 ck180 b0 sck180_0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbck180_0 sck180_0 vss {0.52f*cscale}
Rlck180_0 sck180_0 vss {1g*rscale}
Nswck180_1 ck180 b1 sck180_1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbck180_1 sck180_1 vss {1.22f*cscale}
Rlck180_1 sck180_1 vss {1g*rscale}
Nswck180_2 ck180 b2 sck180_2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cbck180_2 sck180_2 vss {2.62f*cscale}
Rlck180_2 sck180_2 vss {1g*rscale}
Nswck180_3 ck180 b3 sck180_3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cbck180_3 sck180_3 vss {5.42f*cscale}
Rlck180_3 sck180_3 vss {1g*rscale}
Nswck180_4 ck180 b4 sck180_4 vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Cbck180_4 sck180_4 vss {11.02f*cscale}
Rlck180_4 sck180_4 vss {1g*rscale}
* stage 2: inputs ck0 ck180, outputs ra2 rb2
Nh2 vp2 vp vdd vdd pmos_slvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
Nf2 vn2 vn vss vss nmos_slvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
Npa2 ra2 ck0 vp2 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nna2 ra2 ck0 vn2 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npb2 rb2 ck180 vp2 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnb2 rb2 ck180 vn2 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npxa2 ra2 rb2 vp2 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnxa2 ra2 rb2 vn2 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npxb2 rb2 ra2 vp2 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnxb2 rb2 ra2 vn2 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nswra2_0 ra2 b0 sra2_0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbra2_0 sra2_0 vss {0.52f*cscale}
Rlra2_0 sra2_0 vss {1g*rscale}
Nswra2_1 ra2 b1 sra2_1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbra2_1 sra2_1 vss {1.22f*cscale}
Rlra2_1 sra2_1 vss {1g*rscale}
Nswra2_2 ra2 b2 sra2_2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cbra2_2 sra2_2 vss {2.62f*cscale}
Rlra2_2 sra2_2 vss {1g*rscale}
Nswra2_3 ra2 b3 sra2_3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cbra2_3 sra2_3 vss {5.42f*cscale}
Rlra2_3 sra2_3 vss {1g*rscale}
Nswra2_4 ra2 b4 sra2_4 vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Cbra2_4 sra2_4 vss {11.02f*cscale}
Rlra2_4 sra2_4 vss {1g*rscale}
Nswrb2_0 rb2 b0 srb2_0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbrb2_0 srb2_0 vss {0.52f*cscale}
Rlrb2_0 srb2_0 vss {1g*rscale}
Nswrb2_1 rb2 b1 srb2_1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbrb2_1 srb2_1 vss {1.22f*cscale}
Rlrb2_1 srb2_1 vss {1g*rscale}
Nswrb2_2 rb2 b2 srb2_2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cbrb2_2 srb2_2 vss {2.62f*cscale}
Rlrb2_2 srb2_2 vss {1g*rscale}
Nswrb2_3 rb2 b3 srb2_3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cbrb2_3 srb2_3 vss {5.42f*cscale}
Rlrb2_3 srb2_3 vss {1g*rscale}
Nswrb2_4 rb2 b4 srb2_4 vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Cbrb2_4 srb2_4 vss {11.02f*cscale}
Rlrb2_4 srb2_4 vss {1g*rscale}
Nplra2 dra2 ra2 vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnlra2 dra2 ra2 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nplrb2 drb2 rb2 vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnlrb2 drb2 rb2 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* stage 3: inputs ra2 rb2, outputs ck90 ck270
Nh3 vp3 vp vdd vdd pmos_slvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
Nf3 vn3 vn vss vss nmos_slvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
Npa3 ck90 ra2 vp3 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nna3 ck90 ra2 vn3 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npb3 ck270 rb2 vp3 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnb3 ck270 rb2 vn3 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npxa3 ck90 ck270 vp3 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnxa3 ck90 ck270 vn3 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npxb3 ck270 ck90 vp3 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnxb3 ck270 ck90 vn3 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nswck90_0 ck90 b0 sck90_0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbck90_0 sck90_0 vss {0.52f*cscale}
Rlck90_0 sck90_0 vss {1g*rscale}
Nswck90_1 ck90 b1 sck90_1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbck90_1 sck90_1 vss {1.22f*cscale}
Rlck90_1 sck90_1 vss {1g*rscale}
Nswck90_2 ck90 b2 sck90_2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cbck90_2 sck90_2 vss {2.62f*cscale}
Rlck90_2 sck90_2 vss {1g*rscale}
Nswck90_3 ck90 b3 sck90_3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cbck90_3 sck90_3 vss {5.42f*cscale}
Rlck90_3 sck90_3 vss {1g*rscale}
Nswck90_4 ck90 b4 sck90_4 vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Cbck90_4 sck90_4 vss {11.02f*cscale}
Rlck90_4 sck90_4 vss {1g*rscale}
Nswck270_0 ck270 b0 sck270_0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbck270_0 sck270_0 vss {0.52f*cscale}
Rlck270_0 sck270_0 vss {1g*rscale}
Nswck270_1 ck270 b1 sck270_1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbck270_1 sck270_1 vss {1.22f*cscale}
Rlck270_1 sck270_1 vss {1g*rscale}
Nswck270_2 ck270 b2 sck270_2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cbck270_2 sck270_2 vss {2.62f*cscale}
Rlck270_2 sck270_2 vss {1g*rscale}
Nswck270_3 ck270 b3 sck270_3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cbck270_3 sck270_3 vss {5.42f*cscale}
Rlck270_3 sck270_3 vss {1g*rscale}
Nswck270_4 ck270 b4 sck270_4 vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Cbck270_4 sck270_4 vss {11.02f*cscale}
Rlck270_4 sck270_4 vss {1g*rscale}
* stage 4: inputs ck90 ck270, outputs ra4 rb4
Nh4 vp4 vp vdd vdd pmos_slvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
Nf4 vn4 vn vss vss nmos_slvt nfin=40 asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
Npa4 ra4 ck90 vp4 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nna4 ra4 ck90 vn4 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npb4 rb4 ck270 vp4 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnb4 rb4 ck270 vn4 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npxa4 ra4 rb4 vp4 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnxa4 ra4 rb4 vn4 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Npxb4 rb4 ra4 vp4 vdd pmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nnxb4 rb4 ra4 vn4 vss nmos_slvt nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
Nswra4_0 ra4 b0 sra4_0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbra4_0 sra4_0 vss {0.52f*cscale}
Rlra4_0 sra4_0 vss {1g*rscale}
Nswra4_1 ra4 b1 sra4_1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbra4_1 sra4_1 vss {1.22f*cscale}
Rlra4_1 sra4_1 vss {1g*rscale}
Nswra4_2 ra4 b2 sra4_2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cbra4_2 sra4_2 vss {2.62f*cscale}
Rlra4_2 sra4_2 vss {1g*rscale}
Nswra4_3 ra4 b3 sra4_3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cbra4_3 sra4_3 vss {5.42f*cscale}
Rlra4_3 sra4_3 vss {1g*rscale}
Nswra4_4 ra4 b4 sra4_4 vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Cbra4_4 sra4_4 vss {11.02f*cscale}
Rlra4_4 sra4_4 vss {1g*rscale}
Nswrb4_0 rb4 b0 srb4_0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbrb4_0 srb4_0 vss {0.52f*cscale}
Rlrb4_0 srb4_0 vss {1g*rscale}
Nswrb4_1 rb4 b1 srb4_1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbrb4_1 srb4_1 vss {1.22f*cscale}
Rlrb4_1 srb4_1 vss {1g*rscale}
Nswrb4_2 rb4 b2 srb4_2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cbrb4_2 srb4_2 vss {2.62f*cscale}
Rlrb4_2 srb4_2 vss {1g*rscale}
Nswrb4_3 rb4 b3 srb4_3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cbrb4_3 srb4_3 vss {5.42f*cscale}
Rlrb4_3 srb4_3 vss {1g*rscale}
Nswrb4_4 rb4 b4 srb4_4 vss nmos_slvt nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07
Cbrb4_4 srb4_4 vss {11.02f*cscale}
Rlrb4_4 srb4_4 vss {1g*rscale}
Nplra4 dra4 ra4 vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnlra4 dra4 ra4 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nplrb4 drb4 rb4 vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnlrb4 drb4 rb4 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cw_vx vx vss {cwire}
Cw_dpm dpm vss {cwire}
Cw_vpc vpc vss {cwire}
Cw_vp vp vss {cwire}
Cw_vn vn vss {cwire}
Cw_vp1 vp1 vss {cwire}
Cw_vn1 vn1 vss {cwire}
Cw_ck0 ck0 vss {cwire}
Cw_ck180 ck180 vss {cwire}
Cw_sck0_0 sck0_0 vss {cwire}
Cw_sck0_1 sck0_1 vss {cwire}
Cw_sck0_2 sck0_2 vss {cwire}
Cw_sck0_3 sck0_3 vss {cwire}
Cw_sck0_4 sck0_4 vss {cwire}
Cw_sck180_0 sck180_0 vss {cwire}
Cw_sck180_1 sck180_1 vss {cwire}
Cw_sck180_2 sck180_2 vss {cwire}
Cw_sck180_3 sck180_3 vss {cwire}
Cw_sck180_4 sck180_4 vss {cwire}
Cw_vp2 vp2 vss {cwire}
Cw_vn2 vn2 vss {cwire}
Cw_ra2 ra2 vss {cwire}
Cw_rb2 rb2 vss {cwire}
Cw_sra2_0 sra2_0 vss {cwire}
Cw_sra2_1 sra2_1 vss {cwire}
Cw_sra2_2 sra2_2 vss {cwire}
Cw_sra2_3 sra2_3 vss {cwire}
Cw_sra2_4 sra2_4 vss {cwire}
Cw_srb2_0 srb2_0 vss {cwire}
Cw_srb2_1 srb2_1 vss {cwire}
Cw_srb2_2 srb2_2 vss {cwire}
Cw_srb2_3 srb2_3 vss {cwire}
Cw_srb2_4 srb2_4 vss {cwire}
Cw_dra2 dra2 vss {cwire}
Cw_drb2 drb2 vss {cwire}
Cw_vp3 vp3 vss {cwire}
Cw_vn3 vn3 vss {cwire}
Cw_ck90 ck90 vss {cwire}
Cw_ck270 ck270 vss {cwire}
Cw_sck90_0 sck90_0 vss {cwire}
Cw_sck90_1 sck90_1 vss {cwire}
Cw_sck90_2 sck90_2 vss {cwire}
Cw_sck90_3 sck90_3 vss {cwire}
Cw_sck90_4 sck90_4 vss {cwire}
Cw_sck270_0 sck270_0 vss {cwire}
Cw_sck270_1 sck270_1 vss {cwire}
Cw_sck270_2 sck270_2 vss {cwire}
Cw_sck270_3 sck270_3 vss {cwire}
Cw_sck270_4 sck270_4 vss {cwire}
Cw_vp4 vp4 vss {cwire}
Cw_vn4 vn4 vss {cwire}
Cw_ra4 ra4 vss {cwire}
Cw_rb4 rb4 vss {cwire}
Cw_sra4_0 sra4_0 vss {cwire}
Cw_sra4_1 sra4_1 vss {cwire}
Cw_sra4_2 sra4_2 vss {cwire}
Cw_sra4_3 sra4_3 vss {cwire}
Cw_sra4_4 sra4_4 vss {cwire}
Cw_srb4_0 srb4_0 vss {cwire}
Cw_srb4_1 srb4_1 vss {cwire}
Cw_srb4_2 srb4_2 vss {cwire}
Cw_srb4_3 srb4_3 vss {cwire}
Cw_srb4_4 srb4_4 vss {cwire}
Cw_dra4 dra4 vss {cwire}
Cw_drb4 drb4 vss {cwire}
.ends ring_osc
