* ctle: one source-degenerated CTLE stage of shortreach_pam4_rx (repair 3: cal at the input,
*   peaking re-centred, bias re-centred for saturation; docs/failures/ctle-saturation-cal.md).
* Topology, from the pads:
*   cal switches: transmission gates NTP1/NTP2 (inp -> xp) and NTN1/NTN2 (inn -> xn), on while
*     cal is low. With cal high they open, and the pair's gates gp/gn stay tied to cmi through
*     R2P/R2N: both gates at the pads' own common mode, no differential input, so the output is
*     the CTLE's own offset (zero without mismatch) and the start-up trim covers CTLE and slicers
*     together. A live input leaves only what the open gates' capacitance couples into R2
*     (cal_residual_pct, calp_pp_mv). cmi is the pads' average through RCP/RCN, so it holds
*     rx_term's common mode whether the gates are open or not; no DC current flows into the pads.
*   passive equaliser: R1||C1 in series (xp -> gp), R2 from the gate to cmi: the gates see
*     R2/(R1 + R2 + Ron) = 0.57 of the pad signal at DC and C1/(C1 + Cgate) of it at high
*     frequency. That halves the DC swing the pair sees, so its sources follow the long runs by
*     less and the tails, the pair and the bleed stay in saturation with the largest input at ss.
*   active stage: NMOS pair N1/N2 (nmos_slvt) on split tails N3/N4 (nmos_lvt, gate tb); RS between
*     the sources with CS across it (zero 1/(2 pi RS CS)); resistor loads RLP/RLN to vdd, with
*     COP/CON setting the output pole. N1 (gate gp) drains into outn and N2 into outp, so
*     outp - outn follows inp - inn.
*   tail bias: the conventions' nbias gives 5 uA a fin; the tails run at 2.5 uA a fin (a lower
*     vdssat): NB1 (nmos_lvt, 4 fins at nbias, 20 uA) -> NB2/NB3 (pmos_lvt 1:1 mirror) -> NB4
*     (nmos_lvt diode, 8 fins, 2.5 uA a fin) -> tb.
*   output common mode: PMOS bleed sources N5/N6 add current into outp/outn, set by a common-mode
*     loop: RSP/RSN sense the output CM at cmx; amplifier N7/N8 (nmos_lvt pair, tail N9 at tb) with
*     the PMOS mirror N10/N11 compares cmx with vref = 0.668 vdd (RRT/RRB) and drives the bleed
*     gates cmg (CCMP is the loop's dominant pole). CM high -> cmg up -> less bleed -> CM down.
*   N14/N15: the inverter that makes calb.
* Ports: inp inn (in: the pads; common mode from rx_term, 0.67 vdd) outp outn (out, to 8 slicer
*   input pairs) cal (in, rail-to-rail, 1 = trim: input nulled) nbias (bias gate voltage, 5 uA a
*   nmos_lvt fin) vdd vss.
* Junction areas (docs/design-conventions.md, "Junction areas"): asej = adej = nfin x 9.18e-16 m^2,
*   psej = pdej = nfin x 27 nm + 68 nm on every device.
* Sizes (tables design/tables/gmid_<flavour>_<corner>.csv; figures from benches/blocks/ctle.py,
*   run folders build/dev/h3/after_{tt,ss,ff}; "sat" = |vds| - the model's vdssat, the least over
*   DC pad levels up to +-250 mV, the largest the channel delivers (eye_pad_max_mv 245-262 mV)):
*   NTP1/NTN1 nmos_slvt nfin=200, NTP2/NTN2 pmos_slvt nfin=200: gmid_pmos_slvt_tt.csv row
*     vgs=0.450 vds=0.100 gives gds 62.7 uS a fin (46.9 uS at ss, row vgs=0.450 vds=0.100 of
*     gmid_pmos_slvt_ss.csv), about 80-110 ohm for the PMOS half; the NMOS half helps at the low
*     side (gmid_nmos_slvt_tt.csv row vgs=0.300 vds=0.100: 22.5 uS a fin). 60 fins each (first
*     trial) left 180 ohm in series with R1 and cost 1.2 dB of DC gain; 200 fins add about
*     10 fF to each pad against its 150 fF.
*   R1 500, R2 750, C1 150f: DC share about 0.57 with the switches' Ron; zero 1/(2 pi R1 C1) =
*     2.1 GHz, pole 1/(2 pi (R1||R2)(C1 + Cgate)) about 3.2 GHz at tt; 2 (R1 + R2) = 2.5 kohm
*     across the pads' 100 ohm (2 % of the pad signal). Zeros at 1.2-1.3 GHz (a trial) raised the
*     combined response 1.1 dB at 2 GHz and over-equalised (post1 -37 mV, front-end eye 75 mV, tt).
*   RCP/RCN 20k: cmi from the pads' average; 40 kohm across the pads (0.25 %).
*   N1/N2 nmos_slvt nfin=280: about 4.3 uA a fin (1.2 mA a side); gmid_nmos_slvt_ss.csv row
*     vgs=0.275 vds=0.200 (4.10 uA, gm/ID 11.7 /V), gmid_nmos_slvt_tt.csv row vgs=0.275 vds=0.200
*     (4.60 uA, 14.2 /V), gmid_nmos_slvt_ff.csv row vgs=0.250 vds=0.200 (3.83 uA, 18.4 /V):
*     gm 14-20 mS a side. 360 fins left the pair's high side 6 mV of sat at ss; 280 fins raise
*     its VGS, so the sources sit lower and the pair gets the headroom the tails could spare.
*   N3/N4 nmos_lvt nfin=480: 1.2 mA a side at 2.5 uA a fin (gmid_nmos_lvt_ss.csv row vgs=0.300
*     vds=0.200: 2.44 uA, gm/gds 20.6): at 5 uA a fin the model's vdssat was 0.147 V at ss
*     (a one-device probe, build/dev/h3/probe/vd_SS.sp), at 2.5 uA 0.118 V.
*   RS 270, CS 380f: 1 + gm RS/2 of about 3 (active peaking), zero about 1.5 GHz with the source
*     nodes' junctions; the active stage's DC gain gm RL / (1 + gm RS/2) about 1.4.
*   RL 280, COP/CON 65f: gm RL about 4 at tt, the high-frequency gain; output pole about 5 GHz
*     with the bleed's and pair's drains and the slicers (8 x 1.5 fF + wire).
*   NB1 nmos_lvt nfin=4 (20 uA at nbias, the 5 uA a fin rule), NB2/NB3 pmos_lvt nfin=4 (5 uA a
*     fin: gmid_pmos_lvt_tt.csv row vgs=0.350 vds=0.200, 3.68 uA), NB4 nmos_lvt nfin=8 (2.5 uA a
*     fin: gmid_nmos_lvt_tt.csv row vgs=0.300 vds=0.200, 2.44 uA). 40 uA in all.
*   N5/N6 pmos_lvt nfin=800: the bleed, 0.55 mA at ss down to about 0.15 mA at ff, so 0.2-0.7 uA
*     a fin (gmid_pmos_lvt_ss.csv row vgs=0.225 vds=0.200: 0.75 uA, gm/ID 17.7 /V): in weak
*     inversion its vdssat is near its floor (about 0.1 V at 105 C), which the high output needs
*     (vdd - outp is about 0.11 V at the largest DC level at ss). Its drains are part of the
*     output capacitance.
*   RSP/RSN 10k: CM sense; 2 x 10k across 2 x 280 ohm costs 3 % of differential gain.
*   RRT 33.2k / RRB 66.8k: vref = 0.668 vdd (0.444 / 0.468 / 0.491 V at ss / tt / ff); the loop's
*     offset puts out_cm_v 4-8 mV above it: 0.452 ss, 0.472 tt, 0.496 ff (0.665 vdd gave 0.4496
*     at ss, under the 0.45 V floor). CREF 20f: 0.45 ns with 22 kohm, so vref is up within the
*     lane's 4 ns of settling after a uic start (with 100 fF the front-end eyes were 96.9 / 67.7 mV
*     at tt / ss, with 20 fF 101 / 90.3 mV; scratch variants build/dev/h3/gen/v6, v7).
*   N7/N8 nmos_lvt nfin=16, N9 nmos_lvt nfin=32 at tb (80 uA, 2.5 uA a fin: gmid_nmos_lvt_ss.csv
*     row vgs=0.300 vds=0.200), N10/N11 pmos_lvt nfin=16 (2.5 uA a fin: gmid_pmos_lvt_ss.csv row
*     vgs=0.300 vds=0.200, 2.20 uA): four times the first cut's current, so the loop slews the
*     bleed's 70 fF of gate quickly (with 20 uA the CM took 10-16 ns to settle after a uic start
*     and the front-end eyes were 87.6 / 52.7 mV at tt / ss, variant v5; with 80 uA 96.9 / 67.7);
*     low density for low vdssat (N11 at 5 uA a fin had -14 mV of sat at ss).
*   CCMP 50f to vdd: the loop's dominant pole with the bleed gates; in the front-end run the
*     output CM is within 2 mV of its final value 3.5 ns after the uic start at all three corners
*     (0.5 ns means of build/dev/h3/after_*/front_end.dat; ringing faster than that not checked).
*   N14/N15 slvt nfin=2: a minimal inverter for calb.
*   Current: ctle_supply_ma 2.44 tt, 2.31 ss, 2.63 ff (the first cut: 2.62, 2.49, 2.70).
* Figures (tt / ss / ff, build/dev/h3/after_*): dc_gain_db -2.19 / -2.63 / -2.01; peaking_4ghz_db
*   6.92 / 7.09 / 5.69; peak_freq_ghz 5.67 / 4.50 / 7.56; comb_4ghz_rel_db (channel + ctle at 4 GHz
*   against DC) -1.17 / -0.99 / -2.40; sat_margin_min_mv (DC, up to +-250 mV at the pads)
*   +14.0 / +6.0 / +12.4, tran_sat_margin_min_mv (the PRBS run) -0.4 / -35.5 / +14.2;
*   mm_cal_offset_ratio 1.000 at all three; calp_pp_mv (cal high, transmitter sending)
*   0.006 / 0.45 / 0.0005; front-end eyes (256 PRBS7 symbols, the lane's training deck)
*   eye_height_min_mv 107.0 / 98.7 / 85.0, eye_width_min_ui 0.680 / 0.608 / 0.704.
.subckt ctle inp inn outp outn cal nbias vdd vss
* cal switches (on while cal is low)
NTP1 inp calb xp vss nmos_slvt nfin=200 asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
NTP2 inp cal xp vdd pmos_slvt nfin=200 asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
NTN1 inn calb xn vss nmos_slvt nfin=200 asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
NTN2 inn cal xn vdd pmos_slvt nfin=200 asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
* passive equaliser and the gates' common mode
R1P xp gp {500*rscale}
C1P xp gp {150f*cscale}
R2P gp cmi {750*rscale}
R1N xn gn {500*rscale}
C1N xn gn {150f*cscale}
R2N gn cmi {750*rscale}
RCP inp cmi {20k*rscale}
RCN inn cmi {20k*rscale}
* active stage
N1 outn gp sp vss nmos_slvt nfin=280 asej=2.570e-13 adej=2.570e-13 psej=7.628e-06 pdej=7.628e-06
N2 outp gn sn vss nmos_slvt nfin=280 asej=2.570e-13 adej=2.570e-13 psej=7.628e-06 pdej=7.628e-06
RS sp sn {270*rscale}
CS sp sn {380f*cscale}
N3 sp tb vss vss nmos_lvt nfin=480 asej=4.406e-13 adej=4.406e-13 psej=1.303e-05 pdej=1.303e-05
N4 sn tb vss vss nmos_lvt nfin=480 asej=4.406e-13 adej=4.406e-13 psej=1.303e-05 pdej=1.303e-05
RLP vdd outp {280*rscale}
RLN vdd outn {280*rscale}
COP outp vss {65f*cscale}
CON outn vss {65f*cscale}
* tail bias at 2.5 uA a fin
NB1 pb nbias vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.760e-07 pdej=1.760e-07
NB2 pb pb vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.760e-07 pdej=1.760e-07
NB3 tb pb vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.760e-07 pdej=1.760e-07
NB4 tb tb vss vss nmos_lvt nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.840e-07 pdej=2.840e-07
* bleed sources and common-mode feedback
N5 outp cmg vdd vdd pmos_lvt nfin=800 asej=7.344e-13 adej=7.344e-13 psej=2.167e-05 pdej=2.167e-05
N6 outn cmg vdd vdd pmos_lvt nfin=800 asej=7.344e-13 adej=7.344e-13 psej=2.167e-05 pdej=2.167e-05
RSP outp cmx {10k*rscale}
RSN outn cmx {10k*rscale}
RRT vdd vref {33.2k*rscale}
RRB vref vss {66.8k*rscale}
CREF vref vss {20f*cscale}
N7 ead cmx eat vss nmos_lvt nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5.000e-07 pdej=5.000e-07
N8 cmg vref eat vss nmos_lvt nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5.000e-07 pdej=5.000e-07
N9 eat tb vss vss nmos_lvt nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.320e-07 pdej=9.320e-07
N10 ead ead vdd vdd pmos_lvt nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5.000e-07 pdej=5.000e-07
N11 cmg ead vdd vdd pmos_lvt nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5.000e-07 pdej=5.000e-07
CCMP cmg vdd {50f*cscale}
* calb
N14 calb cal vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.220e-07 pdej=1.220e-07
N15 calb cal vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.220e-07 pdej=1.220e-07
* wire loads: every internal net and the outputs
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_cmi cmi vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_tb tb vss {cwire}
Cw_pb pb vss {cwire}
Cw_cmg cmg vss {cwire}
Cw_cmx cmx vss {cwire}
Cw_vref vref vss {cwire}
Cw_ead ead vss {cwire}
Cw_eat eat vss {cwire}
Cw_calb calb vss {cwire}
.ends ctle
