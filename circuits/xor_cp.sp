* xor_cp: XOR phase detectors with embedded charge pump, pumps and balancing amplifier of the
*   phase-rotating PLL ("A Reference-Less Clock and Data Recovery Circuit Using Phase-Rotating
*   Phase-Locked Loop", section IV-A, Figs. 7 and 8).
* Function: XOR(pa,ref) steers the DAC tail current Ia (port ia) out of vctl, XNOR(pa,ref)
*   steers it out of the dummy node nd; XOR(pb,ref) / XNOR(pb,ref) do the same with Ib (port ib).
*   Two equal pmos pumps NPV (into vctl) and NPN (into nd) share one gate g. The balancing
*   amplifier holds nd at vctl by setting g; nd's average sink is I - S (S below), so in steady
*   state each pump carries I - S, and the average current into vctl is (I - S) - S = I - 2 S.
*   The pumps are the paper's two fixed current sources, but their current is set by the
*   balancing loop instead of a bias line (xor_cp has no bias port); at lock they carry I/2
*   each, so the lock law is the paper's with a fixed pump of I/2.
* Duty-cycle algebra (Fig. 7). x = phase of ref minus phase of pa, in periods (x > 0: ref
*   lags pa). pb lags pa by 1/4 period. XOR duty of two 50 % square waves d(x) = 2|x| folded
*   into a triangle of period 1 (0 at x = 0, 1 at x = 1/2). I = ia + ib = 20 uA,
*   a = w/64, Ia = I (1-a), Ib = I a. S = Ia d(x) + Ib d(x + 1/4) is the average current sunk
*   from vctl by the XOR switches; average into vctl = I - 2 S.
*   - 0 <= x <= 1/4 : S = I (2x + a/2)          -> zero at x = 1/4 - a/4, slope dI/dx = -4I
*   - 1/2 <= x <= 3/4: S = I (2 - a/2 - 2x)     -> zero at x = 3/4 - a/4, slope dI/dx = +4I
*   - the other two quarter-period regions have no zero for 0 <= a < 1 (worked by hand).
*   Stability: a positive average current raises vctl, the VCO speeds up (frequency rises with
*   vctl), pa advances and x falls; so the zero is stable where dI/dx > 0, i.e. at
*   x = 3/4 - a/4. Lock law: phase(pa) - phase(ref) = 1/4 + w/256 periods (pa leads ref),
*   and with pa = I, Q, Ib, Qb for quadrants 0..3 (each lagging I by 1/4 more):
*   phase(I) - phase(ref) = 1/4 + code/256 periods, code = phase[7:0] = 64 q + w.
*   Rising code moves I (and every clock derived from the ring) EARLIER by 1/256 of the 1 GHz
*   period, 3.9 ps a code; 64 codes a 4 GHz period. Small pump or duty errors common to both
*   detectors only add a constant offset (the weights sum to 1). PD gain 4I per period in the
*   loop band = 4 * 20u / (2 pi) = 12.7 uA/rad (the balancing loop's unity gain ~200 MHz is
*   far above the PLL's ~30 MHz; above it the pump is constant and the gain is 2I per period).
* Topology: input inverter pairs give a = buf(pa) and an = not(pa) (likewise pb, ref); xcp_xor is
*   a static complementary XOR of (a, an, b, bn) (XNOR = the same cell with b and bn swapped).
*   Switches NSA1/NSA2, NSB1/NSB2 (nmos_slvt): drains vctl / nd, sources the DAC ports.
*   Balancing amplifier: an nmos_slvt pair NA3/NA4 (tail RTN) and a pmos_slvt pair NA1/NA2 (tail
*   RTP) with their outputs summed as current into node g, which is the pmos_lvt diode NPD
*   (so g is low impedance and the only slow node of the balancing loop is nd with CN); the
*   complementary input pairs cover vctl 0.15-0.55 V (nmos pair above ~0.3 V, pmos pair below
*   ~0.45 V). NA5/NA6 fold the pmos pair's current. Sense: nd up -> less sink at g -> NPD, NPN
*   carry less -> nd down.
* Ports: pa pb ref (in, rail-to-rail 1 GHz) ia ib (the DAC's sink currents: connect to
*   cp_dac ia ib) vctl (out: charge-pump current into the loop filter) vdd vss.
* Sizes (tables: design/tables/gmid_*_tt.csv):
*   Pumps NPV/NPN pmos_lvt nfin=4 at I/2 = 10 uA, 2.5 uA a fin: gmid_pmos_lvt_tt.csv row
*     vgs=0.300 vds=0.350 (1.96 uA a fin, gm/gds 31) to row vgs=0.350 (4.1 uA): vsg ~0.32 V,
*     saturated down to vds ~0.15 V (vctl 0.55 V). The loop forces nd = vctl, so the two see
*     the same vds and match.
*   NPD pmos_lvt nfin=1: k = 4 (pump:diode) -> 2.5 uA into g at lock.
*   Pairs nfin=2 each, tails RTN = RTP = 56k: at vctl 0.35 V each tail carries ~3 uA
*     (nmos_slvt row vgs=0.175.. 0.200 vds=0.200: ~0.6-1.1 uA a fin, gm/ID ~30 /V), summing to
*     ~3 uA at g, close to the 2.5 uA the pump needs, so nd - vctl stays within tens of mV.
*     Balancing-loop unity gain ~ k * Gm / CN = 4 * ~45 uS / 0.1 pF -> ~280 MHz (estimate).
*   CN 100f: nd's 2 GHz ripple (I/2 for a quarter period: 10u * 125p / 100f) ~ 12 mV.
*   Switches nmos_slvt nfin=4: carry up to I = 20 uA; gmid_nmos_slvt_tt.csv row vgs=0.300
*     vds=0.350: 6.8 uA a fin, so even at vctl 0.55 V (ss vdd 0.665 V) the tail stays above
*     0.3 V and the DAC units stay saturated; at vctl 0.15 V the switch is in triode with vgs
*     0.5 V and drops some tens of mV.
*   XOR cells nfin=2 (all devices) and input inverters pmos 3 / nmos 2 slvt (33.7 / 41.5 uA a
*     fin at vgs=0.70 vds=0.35, ratio 1.2): edges ~10 ps, much shorter than the narrowest
*     useful XOR pulse, and pa, pb see identical paths.
* Measured before the junction areas and with the first cp_dac (benches/blocks/rotator.py --part
*   transfer, vctl held at 0.35 V, with quad_mux and cp_dac; the figures with them are under
*   "Junction areas" below): PD gain 81.1 / 88.9 uA a period at tt / ff (step 8; 4 I = 80 uA
*   expected); zero-current phase 4.5 / 6.4 ps later than the law above (tt / ff: the quad_mux
*   delay and the XOR
*   edges, the same for every code); INL 0.16 / 0.28 LSB over every 8th code; supply current of
*   cp_dac + xor_cp 68.5 / 73.9 uA (by design ~36 uA static: pumps 20, DAC bias 10, amplifier
*   ~6; the rest is the switching logic), budget 300 uA.
*   ss, all 256 codes: PD gain 73.6 uA a period, offset 5.8 ps, INL 0.59 LSB, DNL 0.36 LSB,
*   monotonic, 64 codes a 4 GHz period, cp_dac + xor_cp 66.9 uA.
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
.subckt xcp_xor a an b bn y vdd vss
* pull-up: (a=0,b=1) or (a=1,b=0); pull-down: (a=b=1) or (a=b=0)
Np1 u1 a vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np2 y bn u1 vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np3 u2 an vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np4 y b u2 vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn1 y a w1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn2 w1 b vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn3 y an w2 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn4 w2 bn vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_w2 w2 vss {cwire}
.ends xcp_xor
.subckt xcp_inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn y a vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
.ends xcp_inv

.subckt xor_cp pa pb ref ia ib vctl vdd vss
* ---- input buffers: true = two inverters, complement = one
Xpa1 pa pan vdd vss xcp_inv
Xpa2 pan pat vdd vss xcp_inv
Xpb1 pb pbn vdd vss xcp_inv
Xpb2 pbn pbt vdd vss xcp_inv
Xrf1 ref rfn vdd vss xcp_inv
Xrf2 rfn rft vdd vss xcp_inv
* ---- phase detectors
XXA pat pan rft rfn xa vdd vss xcp_xor
XXAN pat pan rfn rft xan vdd vss xcp_xor
XXB pbt pbn rft rfn xb vdd vss xcp_xor
XXBN pbt pbn rfn rft xbn vdd vss xcp_xor
* ---- embedded charge pump: XOR sinks the tail from vctl, XNOR from the dummy node nd
NSA1 vctl xa ia vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NSA2 nd xan ia vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NSB1 vctl xb ib vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NSB2 nd xbn ib vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* ---- pumps (equal), gate g from the balancing amplifier
NPV vctl g vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NPN nd g vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NPD g g vdd vdd pmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
CN nd vss {100f*cscale}
* ---- balancing amplifier: holds nd at vctl
NA3 vdd nd sn vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NA4 g vctl sn vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
RTN sn vss {56k*rscale}
NA1 vss vctl sp vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NA2 dn nd sp vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
RTP vdd sp {56k*rscale}
NA5 dn dn vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NA6 g dn vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* ---- wire loads
Cw_pan pan vss {cwire}
Cw_pat pat vss {cwire}
Cw_pbn pbn vss {cwire}
Cw_pbt pbt vss {cwire}
Cw_rfn rfn vss {cwire}
Cw_rft rft vss {cwire}
Cw_xa xa vss {cwire}
Cw_xan xan vss {cwire}
Cw_xb xb vss {cwire}
Cw_xbn xbn vss {cwire}
Cw_nd nd vss {cwire}
Cw_g g vss {cwire}
Cw_sn sn vss {cwire}
Cw_sp sp vss {cwire}
Cw_dn dn vss {cwire}
Cw_vctl vctl vss {cwire}
.ends xor_cp
