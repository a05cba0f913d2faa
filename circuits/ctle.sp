* ctle: one source-degenerated CTLE stage of shortreach_pam4_rx (first cut).
* Topology: NMOS pair N1/N2 (nmos_slvt) on split tails N3/N4 (nmos_lvt, gates on nbias); RS
*   between the sources with CS across it puts the zero at 1/(2 pi RS CS); resistor loads RLP/RLN
*   to vdd, with COP/CON setting the output pole. N1 (gate inp) drains into outn and N2 (gate
*   inn) into outp, so outp - outn follows inp - inn.
*   Output common mode: with 0.665 V of supply and +-15 % resistors a fixed current in RL cannot
*   hold the CM in 0.45-0.55 V at every corner, and the pair needs more current than RL can carry
*   for PAM4 linearity. So PMOS bleed sources N5/N6 add current into outp/outn, set by a
*   common-mode loop: RSP/RSN sense the output CM at cmx; the amplifier N7/N8 (nmos_lvt pair,
*   tail N9 from nbias) with the PMOS mirror N10/N11 compares cmx with vref = 0.725 vdd (RRT/RRB)
*   and drives the bleed gates cmg (CCMP is the loop's dominant pole). CM high -> cmg up -> less
*   bleed -> CM down.
*   cal: N13 (pmos_slvt) shorts outp to outn when cal is high (calb from N14/N15). The two outputs
*   become one node, so the differential output is zero apart from the share Ron/(Ron + 2 RL) of
*   whatever differential current the pair still makes: with no input that is exactly zero (the
*   CTLE's own offset is shorted too, so the slicers' trim sees only their own offsets), and with
*   data present the residue is the data scaled by about 10 % (cal_residual_pct), which has zero
*   mean and so does not move the trim point. A PMOS, because the outputs sit near 0.5 V: an NMOS
*   switch would see only 0.15-0.2 V of gate drive.
* Ports: inp inn (in: the pads; common mode from rx_term, 0.67 vdd) outp outn (out, to 8 slicer
*   input pairs) cal (in, rail-to-rail, 1 = short) nbias (bias gate voltage, 5 uA a nmos_lvt
*   fin) vdd vss.
* Sizes (tables design/tables/gmid_<flavour>_<corner>.csv; figures from benches/blocks/ctle.py
*   at the corner named):
*   N3/N4 nmos_lvt nfin=280: 1.4 mA a side by the 5 uA a fin rule of nbias; at vds 0.2 V
*     gmid_nmos_lvt_ss.csv row vgs=0.350 vds=0.200 gives 4.64 uA a fin (1.30 mA) and
*     gm/gds 11.8; the tails sit at vds 0.16-0.23 V, where their finite output resistance
*     shunts part of the degeneration at DC (why RS is 420 and not less).
*   N1/N2 nmos_slvt nfin=250: about 5 uA a fin, low density for high gm/ID and a low VGS (headroom
*     for the tails): gmid_nmos_slvt_tt.csv row vgs=0.275 vds=0.350 (4.94 uA, gm/ID 14.2 /V),
*     gmid_nmos_slvt_ss.csv row vgs=0.300 vds=0.350 (5.81 uA, gm/ID 10.1 /V),
*     gmid_nmos_slvt_ff.csv row vgs=0.275 vds=0.350 (6.22 uA, gm/ID 14.8 /V): gm 13-20 mS a side.
*     slvt, because at 0.665 V the high side's source rises with its gate while its drain falls
*     (a +-300 mV input left it about 0.12 V of vds at ss in a DC sweep of an intermediate
*     sizing, a design-session run whose script was not kept); a higher Vt only moves that problem to the
*     tails.
*   RL 200: gm RL of about 3.1 at ss (gm 13.6 mS, RL 230) to 3.6 at ff (21.3 mS, 170 ohm; gm from
*     the op of a design-session run whose script was not kept): the high-frequency gain. The pair's
*     current times RL (0.26 V at tt) exceeds the 0.15-0.2 V of drop the output CM allows, so
*     the bleed carries the rest.
*   RS 420: 1 + gm RS/2 of about 4.3 (ss) to 4.8 (ff), less the tails' shunt, sets DC gain
*     -2.3 dB (dc_gain_db, tt/ss/ff) and makes the +-300 mV step linear enough
*     (compression_300mv_pct 3.0 tt, 6.8 ss, 4.1 ff; eye_ratio 0.95, 0.89, 0.94). RL 232 with
*     RS 364 gave 10.5 % at ss (docs/failures/ctle-peaking.md).
*   CS 340f, COP/CON 60f: zero near 1.1 GHz, output pole near 10 GHz with the slicers' load:
*     peaking_4ghz_db 7.2 tt, 6.6 ss, 6.3 ff; the 60 fF keeps the boost from running on to 10 GHz,
*     which over-equalised the channel (an intermediate sizing without it peaked at 9.5 GHz, with
*     post1 -37 mV at tt).
*   N5/N6 pmos_lvt nfin=180: at ss a side needs 0.46 mA of bleed at vsg 0.32 V, |vds| 0.18 V
*     (gmid_pmos_lvt_ss.csv row vgs=0.325 vds=0.200: 2.87 uA a fin); many fins keep the density
*     and so the knee voltage low; at ff the bleed falls to about 0.18 mA.
*   RSP/RSN 10k: CM sense; 2 x 10k across 2 x 200 ohm costs 2 % of differential gain.
*   RRT 27.5k / RRB 72.5k: vref = 0.725 vdd (0.482 / 0.508 / 0.533 V at ss / tt / ff); out_cm_v
*     0.488 ss, 0.512 tt, 0.539 ff. 7 uA.
*   N7/N8 nmos_lvt nfin=2, N9 nmos_lvt nfin=4 (20 uA by the nbias rule), N10/N11 pmos_lvt nfin=2:
*     about 5 uA a fin (gmid_nmos_lvt_tt.csv row vgs=0.350 vds=0.200: 5.39 uA; gmid_pmos_lvt_tt.csv
*     row vgs=0.375 vds=0.350: 5.52 uA); with the mirror balanced, cmg sits where a pmos_lvt
*     carries about 5 uA a fin, close to the bleed's need.
*   CCMP 100f to vdd: dominant pole of the CM loop; a 100 uA a side CM current step settles
*     without ringing (a design-session run at ss and ff whose script was not kept).
*   N13 pmos_slvt nfin=240: gmid_pmos_slvt_tt.csv row vgs=0.500 vds=0.100 gives gds 77.6 uS a
*     fin (56.1 uS at ss), Ron below 55 ohm tt / 75 ohm ss against 2 RL = 400 ohm:
*     cal_residual_pct 9.7 tt, 13.7 ss, 8.0 ff. N14/N15 nfin=2: a minimal inverter for calb.
*   Current: ctle_supply_ma 2.62 tt, 2.49 ss, 2.70 ff (budget 4 mA).
.subckt ctle inp inn outp outn cal nbias vdd vss
* signal path
N1 outn inp sp vss nmos_slvt nfin=250
N2 outp inn sn vss nmos_slvt nfin=250
RS sp sn {420*rscale}
CS sp sn {340f*cscale}
N3 sp nbias vss vss nmos_lvt nfin=280
N4 sn nbias vss vss nmos_lvt nfin=280
RLP vdd outp {200*rscale}
RLN vdd outn {200*rscale}
* bleed sources and common-mode feedback
N5 outp cmg vdd vdd pmos_lvt nfin=180
N6 outn cmg vdd vdd pmos_lvt nfin=180
RSP outp cmx {10k*rscale}
RSN outn cmx {10k*rscale}
RRT vdd vref {27.5k*rscale}
RRB vref vss {72.5k*rscale}
CREF vref vss {100f*cscale}
N7 ead cmx eat vss nmos_lvt nfin=2
N8 cmg vref eat vss nmos_lvt nfin=2
N9 eat nbias vss vss nmos_lvt nfin=4
N10 ead ead vdd vdd pmos_lvt nfin=2
N11 cmg ead vdd vdd pmos_lvt nfin=2
CCMP cmg vdd {100f*cscale}
* cal: PMOS switch shorting outp to outn
N13 outp calb outn vdd pmos_slvt nfin=240
N14 calb cal vdd vdd pmos_slvt nfin=2
N15 calb cal vss vss nmos_slvt nfin=2
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
COP outp vss {60f*cscale}
CON outn vss {60f*cscale}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_cmg cmg vss {cwire}
Cw_cmx cmx vss {cwire}
Cw_vref vref vss {cwire}
Cw_ead ead vss {cwire}
Cw_eat eat vss {cwire}
Cw_calb calb vss {cwire}
.ends ctle
