* cp_dac: 6-bit segmented current DAC that weights the two XOR phase detectors of the
*   phase-rotating PLL ("A Reference-Less Clock and Data Recovery Circuit Using Phase-Rotating
*   Phase-Locked Loop", section IV-A, Fig. 8: the DAC sets the XOR tail currents).
* Function: code w = d5..d0 = 0..63, I = 20 uA (tt, nominal): ib sinks w I / 64, ia sinks
*   (64 - w) I / 64, ia + ib = I for every code. Both ports are current SINKS (xor_cp feeds them
*   from vctl or its dummy node through its XOR switches).
* Topology: inherently monotonic segmentation (current-division DAC): four equal segment sources
*   NS0..NS3 (5 uA each) and a 4-bit resistive divider that splits one segment's current.
*   With m = d5 d4 (0..3) and f = d3..d0 (0..15): segments j < m sink from ib, segments j > m
*   from ia, and segment m (the active one) sinks through the divider node sub, whose legs share
*   its current in the ratio of their conductances: legs of 1, 2, 4, 8 units (R_F0..R_F3 = 256k,
*   128k, 64k, 32k) steered to ib (bit 1, NFkb) or ia (bit 0, NFka), and one unit (R_FX, NFX
*   always on) to ia for good. So ib = (16 m + f) I / 64 and ia = I - ib.
*   Why monotonic whatever the transistors' offsets: a segment only moves from "above" (ia) to
*   active to "below" (ib) as the code rises, so a segment's error can only change the size of a
*   step, never its sign; inside a segment the split is set by ideal resistors (the switches are
*   sized so that their drops are equal fractions of the legs' voltage, and their offsets move
*   only those few-mV drops). Segment selection is a tree of nmos_slvt switches on d5 / d4 and
*   their complements (NTja..NTjd), so no thermometer decoder is needed.
*   Why not thermometer units with binary LSBs: with 10 mV of threshold sigma on each device, a
*   unit of weight w errs by w * gm/ID * 10 mV; at 0.3125 uA a fin (gm/ID 28 /V) even w = 1 errs
*   by 28 %, so a carry between a segment and the binary bits below it is not monotonic unless
*   the units are nearly all unary (63 of them). The first cut (7 segments of 8 units in weak
*   inversion, 93 devices with its decoder) made 456 non-monotonic steps over 30 seeds, the worst
*   -5.6 LSB (docs/failures/cp_dac-mismatch-carry.md).
* Ports: d0 d1 d2 d3 d4 d5 (in, rail-to-rail, LSB first) ia ib (out: current sinks, keep them
*   above about 0.2 V; vctl 0.32-0.35 V at lock puts them near 0.3 V) nbias (in: gate of an
*   nmos_lvt diode at 5 uA a fin) vdd vss.
* Sizes (design/tables/gmid_*_tt.csv):
*   NS0..NS3 nmos_lvt nfin=1 on nbias: 5 uA each by the conventions (nbias is a 5 uA/fin
*     nmos_lvt diode; gmid_nmos_lvt_tt.csv row vgs=0.350 vds=0.350: 5.8 uA a fin, gm/ID 12.9 /V,
*     row vgs=0.350 vds=0.200: 5.4 uA, so the drain may fall to 0.2 V for -7 %); 4 x 5 uA =
*     20 uA, the current the loop filter was sized for. No local mirror (the first cut spent
*     10 uA on one).
*   Divider: unit 256k, so the 16 units in parallel are 16k and the active segment's 5 uA drops
*     u = 80 mV across them; sub sits near 0.3 - 0.08 = 0.22 V with ia, ib at 0.3 V.
*   Divider switches nmos_slvt, fins in proportion to the leg current (1, 2, 4, 8; NFX 1):
*     0.31 uA a fin at vgs about 0.4 V (gate vdd, source near 0.3 V) drops 3 mV (gmid_nmos_slvt_tt.csv
*     row vgs=0.400 vds=0.100: 10.3 uA a fin at 0.1 V, so about 10 k a fin): 4 % of u in every
*     leg, which keeps the ratio; 10 mV of offset moves a switch's resistance by 10 mV /
*     (0.4 - 0.23 V) = 6 %, i.e. 0.2 % of its leg (0.02 LSB on the 8-unit leg).
*   Tree switches nmos_slvt nfin=2: 5 uA at vgs about 0.45 V (gate vdd, source near 0.2-0.3 V)
*     and vds 0.01 V: gmid_nmos_slvt_tt.csv row vgs=0.450 vds=0.100 (12.3 uA a fin at 0.1 V):
*     about 20 mV for two in series, so an active segment's drain stays near 0.2 V at ia = 0.3 V.
*   Inverters (d4, d5, d0..d3 complements): nfin=1 slvt; the code is quasi-static (it changes at
*     the word clock at most), so their speed does not matter.
* Measured, ia and ib held at 0.30 V (benches/blocks/dac.py --corner tt / ss / ff, run folders
*   build/dev/h2/dac/<corner>): ia + ib 19.27 / 18.99 / 19.46 uA for every code (17.9 / 17.2 / 18.2
*   uA at 0.20 V, 20.3 / 20.0 / 20.6 uA at 0.45 V); weight ib / (ia + ib) INL 0.43 / 0.64 / 0.34 LSB,
*   DNL 0.85 / 1.29 / 0.69 LSB (at the segment steps: the active segment's drain sits about 0.08 V
*   lower, so it gives some 4.5 % less than a direct one), monotonic; 30 seeds of 10 mV on each of
*   the 41 transistors at each corner: no non-monotonic step, least step 0.71 / 0.76 / 0.67 LSB,
*   worst INL 3.5 / 3.0 / 4.0 LSB. Supply from vdd: leakage of the inverters only (< 0.1 uA).
*   With quad_mux and xor_cp (benches/blocks/rotator.py --part transfer --step 8, vctl 0.35 V,
*   build/dev/h2/after/rotator_<corner>): tt / ss / ff: 64 codes a period, monotonic, INL 1.69 /
*   3.05 / 1.63 LSB, DNL 0.32 / 0.46 / 0.40 LSB, PD gain 68.3 / 63.5 / 71.1 uA a period (17 / 16 /
*   18 uA of ia + ib: ia and ib sit lower there than in the DAC check, and the segment sources
*   lose current below 0.3 V), offset 12.3 / 15.1 / 18.0 ps, cp_dac + xor_cp 58.7 / 57.2 / 62.7 uA.
*   The INL is larger than
*   the DAC's own: xor_cp's switches drop more for the larger of ia and ib, so the divider's two
*   sides sit tens of mV apart against its 80 mV and the split inside the active segment bends
*   (+-2.4 LSB at f = 8 for m = 0 and m = 3).
.subckt cp_dac d0 d1 d2 d3 d4 d5 ia ib nbias vdd vss
* complements of the select and fine bits
NI0p d0b d0 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI0n d0b d0 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI1p d1b d1 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI1n d1b d1 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI2p d2b d2 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI2n d2b d2 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI3p d3b d3 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI3n d3b d3 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI4p d4b d4 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI4n d4b d4 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI5p d5b d5 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NI5n d5b d5 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* segment sources, 5 uA each (nbias: 5 uA/fin)
NS0 x0 nbias vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NS1 x1 nbias vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NS2 x2 nbias vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NS3 x3 nbias vss vss nmos_lvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* segment trees: segment j goes to ib below m, to sub at m, to ia above m (m = 2 d5 + d4)
NT0a ib d5 x0 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT0b z0 d5b x0 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT0c ib d4 z0 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT0d sub d4b z0 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT1a ib d5 x1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT1b z1 d5b x1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT1c sub d4 z1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT1d ia d4b z1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT2a ia d5b x2 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT2b z2 d5 x2 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT2c ib d4 z2 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT2d sub d4b z2 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT3a ia d5b x3 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT3b z3 d5 x3 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT3c sub d4 z3 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NT3d ia d4b z3 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* divider of the active segment: legs of 1, 2, 4, 8 units to ib (bit 1) or ia (bit 0), one unit to ia
NF0b ib d0 s0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NF0a ia d0b s0 vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
R_F0 s0 sub {256k*rscale}
NF1b ib d1 s1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NF1a ia d1b s1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
R_F1 s1 sub {128k*rscale}
NF2b ib d2 s2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF2a ia d2b s2 vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
R_F2 s2 sub {64k*rscale}
NF3b ib d3 s3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NF3a ia d3b s3 vss nmos_slvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
R_F3 s3 sub {32k*rscale}
NFX ia vdd sx vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
R_FX sx sub {256k*rscale}
* wire loads: every internal net and the outputs
Cw_d0b d0b vss {cwire}
Cw_d1b d1b vss {cwire}
Cw_d2b d2b vss {cwire}
Cw_d3b d3b vss {cwire}
Cw_d4b d4b vss {cwire}
Cw_d5b d5b vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_z0 z0 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_sub sub vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_sx sx vss {cwire}
Cw_ia ia vss {cwire}
Cw_ib ib vss {cwire}
.ends cp_dac
