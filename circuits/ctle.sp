* ctle: one source-degenerated CTLE stage of shortreach_pam4_rx with a two-bit boost code (issue 13
*   redesign: offset inside the threshold DACs' reach, 1 mA, peak held at 4-6 GHz at every corner;
*   docs/failures/ctle-offset-dac-reach.md).
* Topology, from the pads:
*   cal: transmission gates NTP1/NTP2 (inp -> gp) and NTN1/NTN2 (inn -> gn) in series with the
*     pair's gates, on while cal is low; they drive only the gates' capacitance (no DC current:
*     RGP/RGN are 20 kohm), so their Ron (about 0.4-1 kohm) sets a pole near 30-80 GHz and does
*     not reach the signal's band. With cal high they open and the shunt gate NZ1/NZ2 joins gp and
*     gn: both gates sit at cmi (the pads' average through RCP/RCN), no differential input, so the
*     output is the CTLE's own offset and the start-up trim covers CTLE and slicers together
*     (mm_cal_offset_ratio 1). No DC current flows in any switch, so their mismatch adds no offset.
*   active stage: NMOS pair N1/N2 (nmos_slvt); each source has its own resistor tail RTP/RTN to
*     vss; resistor loads RLP/RLN to vdd set the output common mode (no bleed, no common-mode
*     loop, no bias chain: nbias is not used, only its wire load stays on the port). N1 (gate
*     gp) drains into outn and N2 into outp, so outp - outn follows inp - inn.
*   degeneration: the tails RT are the degeneration resistance of both modes; the degeneration
*     capacitance is PMOS varactors from each source to an AC ground: NCFP/NCFN to vdd (fixed),
*     NCAP/NCAN to bst0 and NCBP/NCBN to bst1. A boost bit at 1 (vdd) inverts its varactors
*     (vsg about 0.43 V: about 60 aF a fin), at 0 it leaves them depleted (vsg about -0.26 V:
*     about 22 aF a fin). The differential currents of the two sides cancel on a bst net, so a
*     bst pin carries only the common-mode displacement current.
*   output pole: NMOS varactors from each output to AC ground: NOFP/NOFN to vss (fixed),
*     NOAP/NOAN to bst0 and NOBP/NOBN to bst1. A bit at 0 inverts them (vgs about 0.5 V), at 1
*     it depletes them (vgs about -0.2 V). So a higher code has more degeneration capacitance (a
*     lower zero, more boost) and less output capacitance (a higher output pole), which keeps the
*     peak of every code near 5 GHz.
*   N14/N15: the inverter that makes calb.
* Sizes: first working cut (figures in the header to follow from the runs).
.subckt ctle inp inn outp outn cal bst0 bst1 nbias vdd vss
* cal: switches in series with the gates (on while cal is low), the shunt across the gates (on while cal is high)
NTP1 inp calb gp vss nmos_slvt nfin=40 asej=3.6720e-14 adej=3.6720e-14 psej=1.1480e-06 pdej=1.1480e-06
NTP2 inp cal gp vdd pmos_slvt nfin=40 asej=3.6720e-14 adej=3.6720e-14 psej=1.1480e-06 pdej=1.1480e-06
NTN1 inn calb gn vss nmos_slvt nfin=40 asej=3.6720e-14 adej=3.6720e-14 psej=1.1480e-06 pdej=1.1480e-06
NTN2 inn cal gn vdd pmos_slvt nfin=40 asej=3.6720e-14 adej=3.6720e-14 psej=1.1480e-06 pdej=1.1480e-06
NZ1 gp cal gn vss nmos_slvt nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=2.8400e-07 pdej=2.8400e-07
NZ2 gp calb gn vdd pmos_slvt nfin=8 asej=7.3440e-15 adej=7.3440e-15 psej=2.8400e-07 pdej=2.8400e-07
* the gates' common mode: the pads' average
RGP gp cmi {20k*rscale}
RGN gn cmi {20k*rscale}
RCP inp cmi {20k*rscale}
RCN inn cmi {20k*rscale}
* input pair on resistor tails, resistor loads
N1 outn gp sp vss nmos_lvt nfin=200 asej=1.8360e-13 adej=1.8360e-13 psej=5.4680e-06 pdej=5.4680e-06
N2 outp gn sn vss nmos_lvt nfin=200 asej=1.8360e-13 adej=1.8360e-13 psej=5.4680e-06 pdej=5.4680e-06
RTP sp vss {338*rscale}
RTN sn vss {338*rscale}
RLP vdd outp {350*rscale}
RLN vdd outn {350*rscale}
* degeneration: PMOS varactors from each source to vdd (fixed) and to bst0 / bst1 (switched)
NCAP bst0 sp bst0 vdd pmos_slvt nfin=3000 asej=2.7540e-12 adej=2.7540e-12 psej=8.1068e-05 pdej=8.1068e-05
NCBP bst1 sp bst1 vdd pmos_slvt nfin=6000 asej=5.5080e-12 adej=5.5080e-12 psej=1.6207e-04 pdej=1.6207e-04
NCAN bst0 sn bst0 vdd pmos_slvt nfin=3000 asej=2.7540e-12 adej=2.7540e-12 psej=8.1068e-05 pdej=8.1068e-05
NCBN bst1 sn bst1 vdd pmos_slvt nfin=6000 asej=5.5080e-12 adej=5.5080e-12 psej=1.6207e-04 pdej=1.6207e-04
* output pole: NMOS varactors from each output to vss (fixed) and to bst0 / bst1 (switched)
NOFP vss outp vss vss nmos_lvt nfin=200 asej=1.8360e-13 adej=1.8360e-13 psej=5.4680e-06 pdej=5.4680e-06
NOAP bst0 outp bst0 vss nmos_lvt nfin=450 asej=4.1310e-13 adej=4.1310e-13 psej=1.2218e-05 pdej=1.2218e-05
NOBP bst1 outp bst1 vss nmos_lvt nfin=900 asej=8.2620e-13 adej=8.2620e-13 psej=2.4368e-05 pdej=2.4368e-05
NOFN vss outn vss vss nmos_lvt nfin=200 asej=1.8360e-13 adej=1.8360e-13 psej=5.4680e-06 pdej=5.4680e-06
NOAN bst0 outn bst0 vss nmos_lvt nfin=450 asej=4.1310e-13 adej=4.1310e-13 psej=1.2218e-05 pdej=1.2218e-05
NOBN bst1 outn bst1 vss nmos_lvt nfin=900 asej=8.2620e-13 adej=8.2620e-13 psej=2.4368e-05 pdej=2.4368e-05
* calb
N14 calb cal vdd vdd pmos_slvt nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=1.2200e-07 pdej=1.2200e-07
N15 calb cal vss vss nmos_slvt nfin=2 asej=1.8360e-15 adej=1.8360e-15 psej=1.2200e-07 pdej=1.2200e-07
* wire loads: every net of the cell (nbias is not used inside: only its wire load)
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_cmi cmi vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_calb calb vss {cwire}
Cw_nbias nbias vss {cwire}
.ends ctle
