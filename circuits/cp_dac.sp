* cp_dac: 6-bit segmented current-steering DAC that weights the two XOR phase detectors of the
*   phase-rotating PLL ("A Reference-Less Clock and Data Recovery Circuit Using Phase-Rotating
*   Phase-Locked Loop", section IV-A, Fig. 8: the DAC sets the XOR tail currents).
* Function: with code w = d5..d0 = 0..63 and the unit Iu = 0.3125 uA (tt, nominal):
*   ia sinks (64 - w) * Iu, ib sinks w * Iu; ia + ib = 64 * Iu = 20 uA for every code.
*   (63 steering units plus one unit wired to ia for good, so that the weights are (64-w)/64 and
*   w/64 and the sum never changes.)  Both ports are current SINKS: xor_cp feeds them from vctl
*   or from its dummy node through its XOR switches.
* Topology:
*   Local bias: NB1 (nmos_lvt nfin=1, gate nbias) copies 5 uA into the pmos_lvt diode NB2;
*   NB3 (pmos_lvt nfin=1, gate bp) copies it into the nmos_lvt diode NB4 of 16 fins, whose gate
*   vbu is the unit bias (5 uA / 16 = 0.3125 uA a fin). CVB filters vbu against the steering kicks.
*   Units (all nmos_lvt, gate vbu, 1 fin = 1 unit): NT1..NT7 thermometer segments of 8 fins for
*   d5 d4 d3 (3 MSBs), NL2 4 fins (d2), NL1 2 fins (d1), NL0 1 fin (d0), NFIX 1 fin (always ia).
*   Each unit drain steers to ib (gate = its bit) or to ia (gate = the bit's complement) through
*   an nmos_slvt switch pair; the switches are in deep triode at these currents (< 3 uA).
*   Decoder (static CMOS, local helper cells cpd_inv, cpd_nand2, cpd_nor2):
*     t1 = d5|d4|d3, t2 = d5|d4, t3 = d5|(d4&d3), t4 = d5, t5 = d5&(d4|d3), t6 = d5&d4,
*     t7 = d5&d4&d3 (thermometer: t_k = 1 when the MSB value >= k).
* Ports: d0 d1 d2 d3 d4 d5 (in, rail-to-rail, LSB first) ia ib (out: current sinks, keep them
*   above about 0.1 V) nbias (in: gate of an nmos_lvt diode at 5 uA a fin) vdd vss.
* Sizes (tables: design/tables/gmid_*_tt.csv):
*   NB1 nfin=1: 5 uA a fin by the conventions (nbias); gmid_nmos_lvt_tt.csv row vgs=0.350
*     vds=0.350 gives 5.8 uA a fin, i.e. nbias sits near 0.34 V.
*   NB2/NB3 pmos_lvt nfin=1 at 5 uA: gmid_pmos_lvt_tt.csv row vgs=0.350 vds=0.350 (4.1 uA a
*     fin, gm/gds 23) -> bp near 0.36 V below vdd; NB3's vds differs from NB2's by ~0.1 V,
*     a ~5 % error of the absolute current only (the DAC ratio does not depend on it).
*   NB4 nfin=16: 16:1 down to 0.3125 uA a fin, so that 64 units make 20 uA (the loop filter's
*     capacitors scale with this current, see loop_filter.sp). gmid_nmos_lvt_tt.csv row
*     vgs=0.250 vds=0.200: 0.75 uA a fin, gm/ID 28 /V, gm/gds 42 -> vbu near 0.23 V, weak
*     inversion; units saturate above vds ~0.1 V (ia/ib sit near vctl, 0.15-0.55 V).
*   Units 1 fin each: the ratio (64-w):w comes from equal devices at equal drain voltages;
*     gm/gds 42 (same row) means a 20 mV difference between ia and ib changes a unit's current
*     by about 20m * 28 / 42 = 1.3 % (well under 1 LSB of INL).
*   Steering switches nmos_slvt nfin=1: gate at vdd, source below 0.55 V; the 8-unit segment
*     carries 2.5 uA (gmid_nmos_slvt_tt.csv row vgs=0.300 vds=0.100: 5.2 uA a fin at only
*     0.1 V of drop), so the drop across an on switch is a few mV.
*   CVB 200f: the 16-fin diode at 5 uA has gm ~ 30 /V * 5 uA = 150 uS (gm/ID ~30 in weak
*     inversion, same table), so the vbu pole is ~120 MHz: a code step settles in a few ns
*     and the 2 GHz kicks of the XOR steering are filtered.
*   Decoder gates: minimum static CMOS (nfin=1, slvt); the code is quasi-static (changes at
*     the word clock at most), so their speed does not matter.
* Measured with quad_mux and xor_cp (benches/blocks/rotator.py --part transfer, vctl 0.35 V):
*   ss, all 256 codes: INL 0.59 LSB, DNL 0.36 LSB (worst at the binary-to-segment steps
*   7->8, 71->72, 135->136, 199->200), no non-monotonic step; tt / ff every 8th code: INL
*   0.16 / 0.28 LSB. The sum ia + ib is not measured on its own (the PD gain, 4 (ia + ib) a
*   period, came out 81 / 74 / 89 uA at tt / ss / ff, i.e. ia + ib ~ 20 / 18 / 22 uA).
.subckt cpd_inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=1
Nn y a vss vss nmos_slvt nfin=1
.ends cpd_inv
.subckt cpd_nand2 a b y vdd vss
Np1 y a vdd vdd pmos_slvt nfin=1
Np2 y b vdd vdd pmos_slvt nfin=1
Nn1 y a x vss nmos_slvt nfin=1
Nn2 x b vss vss nmos_slvt nfin=1
Cw_x x vss {cwire}
.ends cpd_nand2
.subckt cpd_nor2 a b y vdd vss
Np1 x a vdd vdd pmos_slvt nfin=1
Np2 y b x vdd pmos_slvt nfin=1
Nn1 y a vss vss nmos_slvt nfin=1
Nn2 y b vss vss nmos_slvt nfin=1
Cw_x x vss {cwire}
.ends cpd_nor2

.subckt cp_dac d0 d1 d2 d3 d4 d5 ia ib nbias vdd vss
* ---- local bias: 5 uA from nbias, 16:1 down to the unit
NB1 bp nbias vss vss nmos_lvt nfin=1
NB2 bp bp vdd vdd pmos_lvt nfin=1
NB3 vbu bp vdd vdd pmos_lvt nfin=1
NB4 vbu vbu vss vss nmos_lvt nfin=16
CVB vbu vss {200f*cscale}
* ---- decoder
Xi0 d0 d0b vdd vss cpd_inv
Xi1 d1 d1b vdd vss cpd_inv
Xi2 d2 d2b vdd vss cpd_inv
Xo43 d4 d3 o43b vdd vss cpd_nor2
Xo43i o43b o43 vdd vss cpd_inv
Xa43 d4 d3 a43b vdd vss cpd_nand2
Xa43i a43b a43 vdd vss cpd_inv
Xt1 d5 o43 t1b vdd vss cpd_nor2
Xt1i t1b t1 vdd vss cpd_inv
Xt2 d5 d4 t2b vdd vss cpd_nor2
Xt2i t2b t2 vdd vss cpd_inv
Xt3 d5 a43 t3b vdd vss cpd_nor2
Xt3i t3b t3 vdd vss cpd_inv
Xt4 d5 t4b vdd vss cpd_inv
Xt4i t4b t4 vdd vss cpd_inv
Xt5 d5 o43 t5b vdd vss cpd_nand2
Xt5i t5b t5 vdd vss cpd_inv
Xt6 d5 d4 t6b vdd vss cpd_nand2
Xt6i t6b t6 vdd vss cpd_inv
Xt7 d5 a43 t7b vdd vss cpd_nand2
Xt7i t7b t7 vdd vss cpd_inv
* ---- units (gate vbu) and their steering switches: to ib when the bit is 1, else to ia
NFIX ia vbu vss vss nmos_lvt nfin=1
NL0 u0 vbu vss vss nmos_lvt nfin=1
NS0b ib d0 u0 vss nmos_slvt nfin=1
NS0a ia d0b u0 vss nmos_slvt nfin=1
NL1 u1 vbu vss vss nmos_lvt nfin=2
NS1b ib d1 u1 vss nmos_slvt nfin=1
NS1a ia d1b u1 vss nmos_slvt nfin=1
NL2 u2 vbu vss vss nmos_lvt nfin=4
NS2b ib d2 u2 vss nmos_slvt nfin=1
NS2a ia d2b u2 vss nmos_slvt nfin=1
NT1 m1 vbu vss vss nmos_lvt nfin=8
NM1b ib t1 m1 vss nmos_slvt nfin=1
NM1a ia t1b m1 vss nmos_slvt nfin=1
NT2 m2 vbu vss vss nmos_lvt nfin=8
NM2b ib t2 m2 vss nmos_slvt nfin=1
NM2a ia t2b m2 vss nmos_slvt nfin=1
NT3 m3 vbu vss vss nmos_lvt nfin=8
NM3b ib t3 m3 vss nmos_slvt nfin=1
NM3a ia t3b m3 vss nmos_slvt nfin=1
NT4 m4 vbu vss vss nmos_lvt nfin=8
NM4b ib t4 m4 vss nmos_slvt nfin=1
NM4a ia t4b m4 vss nmos_slvt nfin=1
NT5 m5 vbu vss vss nmos_lvt nfin=8
NM5b ib t5 m5 vss nmos_slvt nfin=1
NM5a ia t5b m5 vss nmos_slvt nfin=1
NT6 m6 vbu vss vss nmos_lvt nfin=8
NM6b ib t6 m6 vss nmos_slvt nfin=1
NM6a ia t6b m6 vss nmos_slvt nfin=1
NT7 m7 vbu vss vss nmos_lvt nfin=8
NM7b ib t7 m7 vss nmos_slvt nfin=1
NM7a ia t7b m7 vss nmos_slvt nfin=1
* ---- wire loads: every internal net and the outputs
Cw_bp bp vss {cwire}
Cw_vbu vbu vss {cwire}
Cw_ia ia vss {cwire}
Cw_ib ib vss {cwire}
Cw_d0b d0b vss {cwire}
Cw_d1b d1b vss {cwire}
Cw_d2b d2b vss {cwire}
Cw_o43b o43b vss {cwire}
Cw_o43 o43 vss {cwire}
Cw_a43b a43b vss {cwire}
Cw_a43 a43 vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2b t2b vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3b t3b vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4b t4b vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5b t5b vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6b t6b vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7b t7b vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_u0 u0 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_m5 m5 vss {cwire}
Cw_m6 m6 vss {cwire}
Cw_m7 m7 vss {cwire}
.ends cp_dac
