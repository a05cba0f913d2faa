* quad_mux: picks the adjacent pair of 1 GHz phases of quadrant s1 s0 for the phase-rotating
*   PLL's two XOR phase detectors ("A Reference-Less Clock and Data Recovery Circuit Using
*   Phase-Rotating Phase-Locked Loop", section IV-A, Fig. 6: quadrant multiplexer, 2 MSBs).
* Function: s1 s0 = 00 -> (pa,pb) = (I,Q); 01 -> (Q,Ib); 10 -> (Ib,Qb); 11 -> (Qb,I).
*   Q lags I by a quarter period (div2 convention), so pb always lags pa by a quarter period.
* Topology: per output a two-level transmission-gate tree (level 1 by s0, level 2 by s1) fed
*   with the COMPLEMENTS of the wanted phases, then one output inverter, so each path is
*   TG - TG - inverter. The pa and pb trees are the same cell (qm_mux4) and every input phase
*   drives exactly two level-1 TGs (one in each tree), so both paths have equal delay and equal
*   load; path delay skew between pa and pb would show up in the rotator as a gain error and a
*   step at each quadrant boundary.
*   pa tree inputs (00,01,10,11) = (ib, qb, i, q) -> pa = not = (i, q, ib, qb).
*   pb tree inputs (00,01,10,11) = (qb, i, q, ib) -> pb = not = (q, ib, qb, i).
* Ports: i ib q qb (in, rail-to-rail 1 GHz) s0 s1 (in, rail-to-rail, quasi-static) pa pb (out,
*   rail-to-rail) vdd vss.
* Sizes (tables: design/tables/gmid_nmos_slvt_tt.csv, gmid_pmos_slvt_tt.csv):
*   TGs nmos_slvt nfin=2 + pmos_slvt nfin=2: at mid-rail (vgs=0.35, vds=0.1) rows give 7.9
*     uA (nmos) and 5.0 uA (pmos) a fin: 0.1 V / (2 x 7.9 + 2 x 5.0 uA) = about 3.9 kohm a TG
*     of 2+2 fins; two in series (7.8 kohm) with ~1.5 fF of inverter gate and wire is a ~12 ps
*     RC, below the div2 edges.
*   Output inverter pmos_slvt nfin=3 / nmos_slvt nfin=2: the pmos/nmos current ratio at
*     vgs=0.70 vds=0.35 (33.7 / 41.5 uA a fin) makes 3:2 roughly balanced rise and fall;
*     it drives the xor_cp inputs (about 4 gates of 1-2 fins).
*   Select inverters nfin=1: static.
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); no size changed.
*   Measured with them (benches/blocks/rotator.py --part transfer --step 8 --jobs 1, with the
*   committed cp_dac, loop-free, vctl held at 0.35 V; runs of 2026-12-20 --corner tt / ff,
*   build/dev/rotator_tt / _ff): 64 codes a period at both, monotonic, INL 1.69 / 1.63 LSB,
*   DNL 0.32 / 0.40 LSB, zero-current phase 12.3 / 18.0 ps later than the lock law (the quad_mux
*   delay and the XOR edges, the same for every code), PD gain 68.3 / 71.1 uA a period,
*   cp_dac + xor_cp 58.7 / 62.7 uA (tt / ff). ss not rerun with this cp_dac: the run when the
*   areas came in (--corner ss --step 8, build/dev/h1/after/rotator_ss) had a cp_dac then being
*   redesigned (INL 3.05 LSB, DNL 0.46, offset 15.1 ps, gain 63.5 uA a period, 57.2 uA), and its
*   rerun with the cp_dac committed then (build/dev/h1/after/rotator_ss_headcpdac: INL 0.75,
*   DNL 0.11, offset 10.2 ps, gain 73.3, 69.8 uA) had the older cp_dac. The INL above is the
*   cp_dac's and these blocks' together; which part is whose was not separated.
.subckt qm_tg a y en enb vdd vss
Nn a en y vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np a enb y vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
.ends qm_tg
.subckt qm_mux4 x00 x01 x10 x11 y s0 s0b s1 s1b vdd vss
* level 1 (s0): l0 = s0 ? x01 : x00 ; l1 = s0 ? x11 : x10
X00 x00 l0 s0b s0 vdd vss qm_tg
X01 x01 l0 s0 s0b vdd vss qm_tg
X10 x10 l1 s0b s0 vdd vss qm_tg
X11 x11 l1 s0 s0b vdd vss qm_tg
* level 2 (s1): m = s1 ? l1 : l0
XL0 l0 m s1b s1 vdd vss qm_tg
XL1 l1 m s1 s1b vdd vss qm_tg
* output inverter
Np y m vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn y m vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cw_l0 l0 vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_m m vss {cwire}
.ends qm_mux4

.subckt quad_mux i ib q qb s0 s1 pa pb vdd vss
Ns0p s0b s0 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns0n s0b s0 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns1p s1b s1 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns1n s1b s1 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
XA ib qb i q pa s0 s0b s1 s1b vdd vss qm_mux4
XB qb i q ib pb s0 s0b s1 s1b vdd vss qm_mux4
Cw_s0b s0b vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
.ends quad_mux
