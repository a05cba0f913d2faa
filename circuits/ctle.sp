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
*   active stage: NMOS pair N1/N2 (nmos_lvt); each source has its own resistor tail RTP/RTN to
*     vss; resistor loads RLP/RLN to vdd set the output common mode (no bleed, no common-mode
*     loop, no bias chain: nbias is not used, only its wire load stays on the port). N1 (gate
*     gp) drains into outn and N2 into outp, so outp - outn follows inp - inn.
*   degeneration: the tails RT are the degeneration resistance of both modes; the degeneration
*     capacitance is PMOS varactors from each source to a boost bit: NCAP/NCAN to bst0 and
*     NCBP/NCBN to bst1 (twice the fins). A boost bit at 1 (vdd) inverts its varactors (vsg about
*     0.53 V: about 67 aF a fin at tt), at 0 it leaves them depleted (vsg about -0.17 V: about
*     23 aF a fin). The differential currents of the two sides cancel on a bst net, so a
*     bst pin carries only the common-mode displacement current.
*   output pole: NMOS varactors from each output to AC ground: NOFP/NOFN to vss (fixed),
*     NOAP/NOAN to bst0 and NOBP/NOBN to bst1. A bit at 0 inverts them (vgs about 0.52 V), at 1
*     it depletes them (vgs about -0.18 V). So a higher code has more degeneration capacitance (a
*     lower zero, more boost) and less output capacitance (a higher output pole), which keeps the
*     peak of every code near 5 GHz.
*   N14/N15: the inverter that makes calb.
* Ports: inp inn (in: the pads; common mode from rx_term, 0.67 vdd) outp outn (out, to 8 slicer
*   input pairs) cal (in, rail-to-rail, 1 = trim: input nulled) bst0 bst1 (in, rail-to-rail:
*   the boost code, LSB first, 0 = least boost; an addition to the blocks page's ports, see the
*   datasheet's port table) nbias (the blocks page's bias port: not used by this circuit, which
*   has resistor tails; it carries only its wire load) vdd vss.
* Junction areas (docs/design-conventions.md, "Junction areas"): asej = adej = nfin x 9.18e-16 m^2,
*   psej = pdej = nfin x 27 nm + 68 nm on every device.
* Offset (the reason for the topology). Under the specification's mismatch (delvtrand 10 mV sigma on
*   every device) only devices that carry DC current in the signal path can move outp - outn: here
*   N1 and N2 alone. The switches, the shunt and the varactors carry no DC current and calb's
*   inverter drives only gates; the tails and loads are resistors (no delvtrand); there is no
*   bleed, no common-mode loop and no bias chain (the first cut's 10 mV on one tail gave 39 mV at
*   the output, on one bleed 23 mV). So the output offset is the pair's delta-VTH, sqrt(2) x 10 mV
*   = 14.1 mV sigma, times the DC gain (0.77 at tt): about 11 mV sigma expected; the 30-seed
*   Monte-Carlo of benches/blocks/ctle.py (the seeds and draws of bench slicer_offset) gives
*   ctle_mm_offset_sigma_mv 9.0 / 8.5 / 9.3 and ctle_mm_offset_max_mv 19.0 / 17.9 / 19.5 at
*   tt / ss / ff (run folders build/dev/ctle_v5b_<corner>, 2026-12-20). The DC gain does not change
*   with the boost code (the code switches only capacitance), so neither does the offset.
* Headroom: vdd = (drop on RL) + vds of the pair + (source voltage VS). VS = (0.67 vdd) - VGS; the
*   pair's gm RS-type degeneration is gm RT = (gm/ID) VS, its high-frequency gain gm RL = (gm/ID) x
*   (drop on RL). nmos_lvt puts VS near 0.17 V (VGS 0.30 V) where nmos_slvt put it at 0.26 V (VGS
*   0.21 V at the same gm/ID): the first trial with nmos_slvt (400 fins) left the pair 38 / 65 / 27
*   mV out of saturation in the PRBS run (docs/failures/ctle-offset-dac-reach.md).
* Sizes (tables design/tables/gmid_<flavour>_<corner>.csv; operating figures from
*   benches/blocks/ctle.py, run folders build/dev/ctle_v5b_{tt,ss,ff} of 2026-12-20):
*   N1/N2 nmos_lvt nfin=200: 0.51 mA a side at tt, 2.5 uA a fin (gmid_nmos_lvt_tt.csv row vgs=0.300
*     vds=0.200: 2.44 uA, gm/ID 19.4 /V, gm/gds 29.3), gm about 9.8 mS; 0.41 mA at ss (row
*     vgs=0.300 vds=0.200 of gmid_nmos_lvt_ss.csv: 2.44 uA, 15.2 /V), 0.67 mA at ff (3.3 uA a
*     fin; gmid_nmos_lvt_ff.csv row vgs=0.300 vds=0.200: 3.00 uA, 20.5 /V). Moderate inversion:
*     a high gm/ID for gm RT and gm RL at a small VGS + vdssat.
*   RTP/RTN 338 ohm: VS / I = 0.171 V / 0.51 mA at tt (VS 0.160 V ss, 0.191 V ff); gm RT about 3.3,
*     so the stage's high-frequency gain over its DC gain is 1 + gm RT, about 4.3 (12.7 dB) at tt.
*     A resistor tail carries no mismatch; its current follows (0.67 vdd - VGS) / RT, and the
*     output common mode vdd - (RL / RT) VS does not depend on rscale.
*   RLP/RLN 350 ohm: drop 0.177 V at tt, out_cm_v 0.523 tt, 0.499 ss, 0.537 ff (slicers: 0.40-0.60);
*     gm RL about 3.4; 400 ohm (a trial) left the pair 3-21 mV short of saturation at ss
*     (tran_sat_margin_min_mv, build/dev/v2a_ss, v2b_ss with 370 ohm).
*   Degeneration varactors NCA*/NCB* pmos_slvt nfin=2500 / 5000 a side (a fixed part to vdd, a
*     trial with 600 fins, gave code 0 4.1 dB of peaking at ss, too much for a 2 dB channel:
*     build/dev/v3a_ss against v3b_ss, so there is none). Gate at the source node (0.17 V), drain
*     and source on the bit, body at vdd: at 1 the channel is inverted, vsg 0.53 V, 67 / 56 / 84
*     aF a fin at tt / ss / ff (C-V probe build/dev/proto/cv2; gmid_pmos_slvt_tt.csv row
*     vgs=0.525 vds=0.100: cgg 65.2 aF); at 0 it is depleted, 22.6 / 21.1 / 24.0 aF a fin (row
*     vgs=0.100 vds=0.100: 24.0 aF). Codes 0 ... 3 give about 170 / 280 / 390 / 500 fF a side at
*     tt: the zero 1 / (2 pi RT C) moves from about 2.8 to 0.9 GHz. 3000 / 6000 fins (the first
*     working cut, build/dev/ctle_v4_*) over-equalised the bench channel at code 2 (post1_mv -32.0
*     at tt, main_over_isi 4.18; in the whole lane at tt the eye at the CDR's phase was 66.9 mV
*     against 101-105 mV at the best phase, build/dev/lane_tt); 2500 / 5000 give post1_mv -20.6
*     and main_over_isi 5.19 at tt.
*   Output varactors NOF* nmos_lvt nfin=300 (to vss), NOA* 450 (bst0), NOB* 900 (bst1) a side:
*     gate at the output (0.52 V), inverted with its bit at 0 (64 / 54 / 80 aF a fin;
*     gmid_nmos_lvt_tt.csv row vgs=0.525 vds=0.100: cgg 61.7 aF), depleted with its bit at 1
*     (22.6 / 21.1 / 24.0 aF; row vgs=0.100 vds=0.100: 22.6 aF). With the pair's drain and the
*     slicers, about 110 fF a side at code 0 down to about 56 fF at code 3 at tt: the output pole
*     1 / (2 pi RL C) from about 4.1 to 8.1 GHz (200 fixed fins, the first working cut, put
*     code 3's peak at 5.94 GHz at ff with the lighter degeneration: build/dev/ctle_v5a_ff).
*     Why an output pole: without it the stage's gain rises to gm RL and stays there to beyond
*     16 GHz (the first trial, with no output capacitance, peaked at 16 GHz: build/dev/proto/a),
*     so the peak would not sit at the Nyquist frequency and the noise bandwidth would be about
*     three times the signal's.
*     Why varactors and not capacitors that follow cscale: the corner cards move the MOS gate
*     capacitance against the passives' spread (ss -17 %, ff +25 % at tt's 67 aF, where rscale
*     is +15 % / -15 %), so RT C and RL C stay within about 6 % of tt (0.955 ss, 1.06 ff), while
*     a capacitor with cscale would move them by 1.32 / 0.72 (the first cut's peak: 4.5 / 5.7 /
*     7.6 GHz at ss / tt / ff).
*     Why the output varactors follow the code the other way (less output capacitance at a
*     higher code): a small boost's peak lies near the output pole, a large boost's lower (near
*     the stage's own pole gm / C); with one fixed output pole the codes' peaks spread from 4.8
*     to 7.1 GHz at tt (trial build/dev/proto/d, an nmos_slvt pair), with the switched one
*     4.8-5.2 GHz.
*   NTP1/NTN1 nmos_slvt nfin=40, NTP2/NTN2 pmos_slvt nfin=40: they drive only the pair's gates
*     (about 8 fF with junctions and wire): with 0.4-1 kohm the pole is at 20-50 GHz, and no DC
*     flows (RGP/RGN 20k), so their Ron is harmless (the first cut's gates fed an RC network, so
*     their 80-110 ohm was in its signal path). NZ1/NZ2 8 fins each: only the gates' charge.
*   RGP/RGN 20k: the gates' DC at cmi; with 0.4-1 kohm of switch, a 2-5 % divider at DC (in
*     dc_gain_db). RCP/RCN 20k: cmi from the pads' average; 40 kohm across the pads (0.25 %).
*   N14/N15 slvt nfin=2: a minimal inverter for calb.
*   Current: ctle_supply_ma 1.01 tt, 0.83 ss, 1.33 ff (the first cut: 2.44 / 2.31 / 2.63).
* Figures at the default code 2 (tt / ss / ff, build/dev/ctle_v5b_*): dc_gain_db -2.32 / -2.83 /
*   -2.06; peaking_4ghz_db 7.01 / 6.31 / 7.50; peak_freq_ghz 5.05 / 4.61 / 5.42; comb_4ghz_rel_db
*   -1.07 / -1.77 / -0.59; post1_mv -20.6 / -12.8 / -24.9, main_over_isi 5.19 / 5.87 / 4.85;
*   sat_margin_min_mv (DC, up to +-250 mV at the pads) +53.5 / +34.7 / +48.1;
*   tran_sat_margin_min_mv (the PRBS run) +44.4 / +14.4 / +54.2 (N2); mm_cal_offset_ratio 1.000;
*   calp_pp_mv 0.0005 / 0.040 / 0.00003; compression_300mv_pct 3.1 / 4.2 / 3.0; front-end eyes
*   (256 PRBS7 symbols, the lane's training deck) eye_height_min_mv 108.5 / 108.2 / 103.1,
*   eye_width_min_ui 0.640 / 0.624 / 0.648.
* In the whole lane at code 2 (bench lane under signoff sim, --at cwire=1.5e-16, run folders
*   build/dev/lane5_tt, lane5_ss of 2026-12-20): 0 symbol errors of 130 at tt and ss;
*   eye_height_min_mv 90.9 / 104.8, eye_width_min_ui 0.504 / 0.464, sampling_margin_mv 32.9 / 36.0,
*   energy_pj_per_bit 0.0919 / 0.0708 (front end 0.0451 / 0.0350), eye_height_model_error_pct
*   3.3 / 3.0, sampling_margin_model_error_pct 1.4 / 3.0 at tt / ss. At ff (build/dev/lane5_ff):
*   eye_height_min_mv 77.8, eye_width_min_ui 0.496, energy 0.1235 pJ/bit, but the bench's lock rule
*   (c0 within 3.0 ps of the reference over the compared window) read -3.33 ps of drift and
*   counted all 130 symbols as errors; the decisions themselves hold 0 errors (read again from its
*   data.dat with lane.Lane.decisions); with the repair-3 CTLE the same rule read -2.31 ps there
*   (docs/failures/ctle-offset-dac-reach.md).
* Boost code (peak_freq_ghz_bst<N> GHz / peaking_4ghz_db_bst<N> dB / comb_4ghz_rel_db_bst<N> dB with
*   the bench channel, at tt | ss | ff; DC gain the same at every code):
*   code 0: 4.83 / 1.30 / -6.78 | 4.50 / 1.64 / -6.44 | 4.61 / 0.70 / -7.39
*   code 1: 5.17 / 4.66 / -3.42 | 4.72 / 4.38 / -3.70 | 5.42 / 4.74 / -3.35
*   code 2: 5.05 / 7.01 / -1.07 | 4.61 / 6.31 / -1.77 | 5.42 / 7.50 / -0.59
*   code 3: 5.17 / 8.69 / +0.61 | 4.72 / 7.71 / -0.37 | 5.54 / 9.43 / +1.34
*   So code 0 suits host channels of about 2-3 dB of loss at 4 GHz, code 1 about 5-6, code 2 the
*   bench channel (8.1 dB: chan_4ghz_db), code 3 about 9-10 dB. Code 0's peak is shallow (0.7 dB
*   at ff): its response is nearly flat to the output pole.
.subckt ctle inp inn outp outn cal bst0 bst1 nbias vdd vss
* cal: switches in series with the gates (on while cal is low), shunt across them (cal high)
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
N1 outn gp sp vss nmos_lvt nfin=180 asej=1.6524e-13 adej=1.6524e-13 psej=4.9280e-06 pdej=4.9280e-06
N2 outp gn sn vss nmos_lvt nfin=180 asej=1.6524e-13 adej=1.6524e-13 psej=4.9280e-06 pdej=4.9280e-06
RTP sp vss {338*rscale}
RTN sn vss {338*rscale}
RLP vdd outp {350*rscale}
RLN vdd outn {350*rscale}
* degeneration: PMOS varactors from each source to vdd (fixed) and to bst0 / bst1 (switched)
NCAP b0s sp b0s b0s pmos_slvt nfin=2500 asej=2.2950e-12 adej=2.2950e-12 psej=6.7568e-05 pdej=6.7568e-05
NCBP b1s sp b1s b1s pmos_slvt nfin=5000 asej=4.5900e-12 adej=4.5900e-12 psej=1.3507e-04 pdej=1.3507e-04
NCAN b0s sn b0s b0s pmos_slvt nfin=2500 asej=2.2950e-12 adej=2.2950e-12 psej=6.7568e-05 pdej=6.7568e-05
NCBN b1s sn b1s b1s pmos_slvt nfin=5000 asej=4.5900e-12 adej=4.5900e-12 psej=1.3507e-04 pdej=1.3507e-04
RB0S bst0 b0s {50k*rscale}
RB1S bst1 b1s {50k*rscale}
Cw_b0s b0s vss {cwire}
Cw_b1s b1s vss {cwire}
* n-well of the degeneration varactors to the substrate (estimate)
CWL0 b0s vss {10f*cscale}
CWL1 b1s vss {20f*cscale}
* output pole: NMOS varactors from each output to vss (fixed) and to bst0 / bst1 (switched)
NOFP vss outp vss vss nmos_lvt nfin=300 asej=2.7540e-13 adej=2.7540e-13 psej=8.1680e-06 pdej=8.1680e-06
NOAP b0o outp b0o vss nmos_lvt nfin=450 asej=4.1310e-13 adej=4.1310e-13 psej=1.2218e-05 pdej=1.2218e-05
NOBP b1o outp b1o vss nmos_lvt nfin=900 asej=8.2620e-13 adej=8.2620e-13 psej=2.4368e-05 pdej=2.4368e-05
NOFN vss outn vss vss nmos_lvt nfin=300 asej=2.7540e-13 adej=2.7540e-13 psej=8.1680e-06 pdej=8.1680e-06
NOAN b0o outn b0o vss nmos_lvt nfin=450 asej=4.1310e-13 adej=4.1310e-13 psej=1.2218e-05 pdej=1.2218e-05
NOBN b1o outn b1o vss nmos_lvt nfin=900 asej=8.2620e-13 adej=8.2620e-13 psej=2.4368e-05 pdej=2.4368e-05
RB0O bst0 b0o {20k*rscale}
RB1O bst1 b1o {20k*rscale}
CB0O b0o vss {1p*cscale}
CB1O b1o vss {1p*cscale}
Cw_b0o b0o vss {cwire}
Cw_b1o b1o vss {cwire}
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
