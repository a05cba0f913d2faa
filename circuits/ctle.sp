* ctle: one source-degenerated CTLE stage of shortreach_pam4_rx with a two-bit boost code (a
*   redesign: offset inside the threshold DACs' reach, 1 mA, peak held at 4-6 GHz at every corner;
*   docs/failures/ctle-offset-dac-reach.md; since the previous circuit, a2cd2dc's: boost
*   capacitance that carries no common mode, filtered boost pins, saturation over the whole box;
*     docs/failures/ctle-common-mode-gain.md).
* Topology, from the pads:
*   cal: transmission gates NTP1/NTP2 (inp -> gp) and NTN1/NTN2 (inn -> gn) in series with the
*     pair's gates, on while cal is low; they carry no DC current (RGP/RGN are 20 kohm; the
*     feedforward below is AC-coupled): only the gates' capacitance and the feedforward's current
*     flow through their Ron (about 0.1-0.25 kohm at 160 fins). With cal high they open and the
*     shunt gate NZ1/NZ2 joins gp and gn: both gates sit at cmi (the pads' average through
*     RCP/RCN), no differential input, so the
*     output is the CTLE's own offset and the start-up trim covers CTLE and slicers together
*     (mm_cal_offset_ratio 1). No DC current flows in any switch, so their mismatch adds no offset.
*   active stage: NMOS pair N1/N2 (nmos_lvt); each source has its own resistor tail RTP/RTN to
*     vss; resistor loads RLP/RLN to vdd set the output common mode (no bleed, no common-mode
*     loop, no bias chain: nbias is not used, only its wire load stays on the port). N1 (gate
*     gp) drains into outn and N2 into outp, so outp - outn follows inp - inn.
*   degeneration: the tails RT are the degeneration resistance of both modes; the degeneration
*     capacitance is PMOS varactors whose gates are the sources and whose channel and body are one
*     node a bit, shared by the two sides: NCAP/NCAN on b0s, NCBP/NCBN on b1s (twice the fins).
*     b0s / b1s are fed from bst0 / bst1 through RB0S / RB1S (50 kohm). For the differential mode
*     b0s and b1s are virtual grounds, so each source sees its varactors as before; for the common
*     mode they float (50 kohm and the n-well's estimated 10 / 20 fF, CWL0 / CWL1), so the
*     varactors carry almost no common-mode current: the common mode sees RT alone, not RT || C,
*     and gets no boost (the previous circuit: with the bodies at vdd and the channels on the bst pins the
*     common mode had the whole boost, cm_gain_4ghz_db +4.8 at tt, build/dev/c21_before_tt). The
*     body is on the channel node, not at vdd, because a depleted varactor's capacitance (its bit
*     at 0) ends on its body: with the bodies at vdd and the channels on b0s / b1s the common mode
*     still reached an AC ground through it (cm_gain_4ghz_db -0.72 at tt, build/dev/p21/a2_tt).
*     A bit at 1 (vdd) inverts its varactors (vsg about 0.53 V: about 67 aF a fin at tt), at 0 it
*     leaves them depleted (vsg about -0.17 V: about 23 aF a fin). The move of the bodies alone
*     leaves the small-signal differential response of every code as it was (peaking_4ghz_db_bst<N>
*     within 0.001 dB at tt, build/dev/p21/d1_tt against base_tt, both with 200 fins).
*   common-mode feedforward: RFP + CFP from gp to outp and RFN + CFN from gn to outn (1.1 kohm +
*     2 pF, a corner near 70 MHz). The gate's common mode moves against the outputs' common mode
*     (the stage inverts it), so its current there opposes the pair's; the gate's differential
*     signal moves nearly with the output it feeds (outp - outn follows gp - gn, about 0.76 at DC,
*     1.7 at 4 GHz at code 2), so it injects little there. cm_rejection_4ghz_db 15.2 / 14.9 / 15.5
*     at tt / ss / ff against 8.3 / 7.5 / 8.8 without it (build/dev/c21_ctle_<corner>,
*     build/dev/p21/c2_tt, c2_ss, v350_180_ff). It starts behind the cal gates: with cal high
*     they open and gp = gn, so the pads still do not reach the outputs (calp_pp_mv 0.002 at tt;
*     from the pads themselves it was 108 mV, build/dev/p21/k12_full_tt).
*   boost filters and feedforward: RB0S/RB1S, RB0O/RB1O, CB0O/CB1O, CWL0/CWL1, RFP/RFN and
*     CFP/CFN carry no DC current, so the DC operating point, the offset and the cal are the
*     stage's own.
*   output pole: NMOS varactors from each output to AC ground: NOFP/NOFN to vss (fixed),
*     NOAP/NOAN to b0o and NOBP/NOBN to b1o, fed from bst0 / bst1 through RB0O / RB1O (20 kohm)
*     and held at AC ground by CB0O / CB1O (1 pF to vss): an AC ground for both modes (the output
*     pole stays that of both), and a filter that keeps what drives the bst pins off the outputs.
*     A bit at 0 inverts them (vgs about 0.52 V), at 1 it depletes them (vgs about -0.18 V). So a
*     higher code has more degeneration capacitance (a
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
*   = 14.1 mV sigma, times the DC gain (0.76 at tt): about 11 mV sigma expected; the 30-seed
*   Monte-Carlo of benches/blocks/ctle.py (the seeds and draws of bench slicer_offset) gives
*   ctle_mm_offset_sigma_mv 8.90 / 8.39 / 9.16 and ctle_mm_offset_max_mv 18.73 / 17.66 / 19.29 at
*   tt / ss / ff (run folders build/dev/c21_ctle_<corner>, 2026-12-21; the previous circuit's 200-fin pair:
*   9.02 / 8.52 / 9.27 and 18.98 / 17.94 / 19.52, build/dev/c21_before_<corner>). The DC gain does
*   not change with the boost code (the code switches only capacitance), so neither does the
*   offset. The changes since the previous circuit added no transistor line, so bench slicer_offset draws the same numbers for
*   the slicers and DACs after the CTLE's.
* Headroom: vdd = (drop on RL) + vds of the pair + (source voltage VS). With resistor tails the
*   pair's vds is vdd - (1 + RL/RT) VS, so a VGS that falls by dV (hot, fast) takes about 2 dV
*   off it: over the box (0.665-0.735 V, 0-105 C; the block check's box figures) the least margin
*   is at 0.735 V, 105 C at every corner, and with the previous circuit's 200 fins it was -1.3 mV at ff there
*   (1.47 mA; build/dev/c21_before_ff). 180 fins raise VGS (less current a fin), take VS down and
*   gave +18.1 / +35.4 / +7.0 mV at tt / ss / ff there without the feedforward and with the cal
*   gates at 40 fins (box_sat_margin_min_mv, build/dev/p21/c2_tt, c2_ss, v350_180_ff), +16.8 /
*   +34.0 / +5.8 in this circuit (build/dev/c21_ctle_<corner>); 240 fins gave -14.7 mV, RL 340 ohm
*     with 200 fins +5.9 mV with an
*   output common mode 5.6 mV higher (build/dev/p21/c1p240_ff, v340_200_ff). VS = (0.67 vdd) -
*     VGS; the
*   pair's gm RS-type degeneration is gm RT = (gm/ID) VS, its high-frequency gain gm RL = (gm/ID) x
*   (drop on RL). nmos_lvt puts VS near 0.17 V (VGS 0.30 V) where nmos_slvt put it at 0.26 V (VGS
*   0.21 V at the same gm/ID): the first trial with nmos_slvt (400 fins) left the pair 38 / 65 / 27
*   mV out of saturation in the PRBS run (docs/failures/ctle-offset-dac-reach.md).
* Sizes (tables design/tables/gmid_<flavour>_<corner>.csv; operating figures from
*   benches/blocks/ctle.py, run folders build/dev/c21_ctle_{tt,ss,ff} of 2026-12-21):
*   N1/N2 nmos_lvt nfin=180: 0.49 mA a side at tt, 2.7 uA a fin (gmid_nmos_lvt_tt.csv rows
*     vgs=0.300 / 0.325 vds=0.200: 2.44 / 3.78 uA, gm/ID 19.4 / 15.7 /V, gm/gds 29.3 / 22.6), gm
*     about 9.2 mS; 0.40 mA at ss (row vgs=0.300 vds=0.200 of gmid_nmos_lvt_ss.csv: 2.44 uA, 15.2
*     /V), 0.65 mA at ff (3.6 uA a fin; gmid_nmos_lvt_ff.csv row vgs=0.300 vds=0.200: 3.00 uA,
*     20.5 /V). Moderate inversion: a high gm/ID for gm RT and gm RL at a small VGS + vdssat.
*     180 and not the previous circuit's 200 fins: saturation over the whole box (Headroom, above).
*   RTP/RTN 338 ohm: VS / I = 0.167 V / 0.49 mA at tt (VS 0.156 V ss, 0.187 V ff); gm RT about 3.1,
*     so the stage's high-frequency gain over its DC gain is 1 + gm RT, about 4.1 (12.3 dB) at tt.
*     A resistor tail carries no mismatch; its current follows (0.67 vdd - VGS) / RT, and the
*     output common mode vdd - (RL / RT) VS does not depend on rscale.
*   RLP/RLN 350 ohm: drop 0.173 V at tt, out_cm_v 0.527 tt, 0.504 ss, 0.541 ff (200 fins: 0.523 /
*     0.499 / 0.537; over the box 0.494-0.557 V; slicers: 0.40-0.60); gm RL about 3.2; 400 ohm (a
*     trial) left the pair 3-21 mV short of saturation at ss
*     (tran_sat_margin_min_mv, build/dev/v2a_ss, v2b_ss with 370 ohm).
*   Degeneration varactors NCA*/NCB* pmos_slvt nfin=2660 / 5820 a side (the previous circuit: 2500 / 5000;
*     resized with the output varactors by a coordinate search on the four codes' peaks and
*     peaking at 4 GHz against the previous circuit's, build/dev/p21/opt2_q160.log, once the feedforward
*     was in). There is no fixed degeneration varactor: a fixed part to vdd, tried with 600
*     fins, gave code 0 4.1 dB of peaking at ss, too much for a 2 dB channel (build/dev/v3a_ss
*     against v3b_ss). Gate at the source node (0.17 V), drain,
*     source and body on the bit's filter node (b0s / b1s, at the bit's level): at 1 the channel
*     is inverted, vsg 0.53 V, 67 / 56 / 84
*     aF a fin at tt / ss / ff (C-V probe build/dev/proto/cv2; gmid_pmos_slvt_tt.csv row
*     vgs=0.525 vds=0.100: cgg 65.2 aF); at 0 it is depleted, 22.6 / 21.1 / 24.0 aF a fin (row
*     vgs=0.100 vds=0.100: 24.0 aF). NMOS varactors the other way round (gate on b0s, channel on
*     the source; a trial) put their channels and junctions on the sources and gave
*     the common mode more, not less (cm_gain_4ghz_db +1.39 at tt, build/dev/p21/f1_tt).
*     The previous circuit's 2500 / 5000 fins gave codes 0 ... 3 about 170 / 280 / 390 / 500 fF a side at
*     tt: the zero 1 / (2 pi RT C) from about 2.8 to 0.9 GHz. 3000 / 6000 fins (the first
*     working cut, build/dev/ctle_v4_*) over-equalised the bench channel at code 2 (post1_mv -32.0
*     at tt, main_over_isi 4.18; in the whole lane at tt the eye at the CDR's phase was 66.9 mV
*     against 101-105 mV at the best phase, build/dev/lane_tt); 2500 / 5000 gave post1_mv -20.6
*     and main_over_isi 5.19 at tt, and this circuit post1_mv -15.1, main_over_isi 6.78.
*   RB0S/RB1S 50k: with the varactors' 0.35-0.69 pF on b0s / b1s, a pole near 5-9 MHz, so a bst
*     pin reaches the source nodes at -62 dB at 4 GHz and at most -61 dB up to 8 GHz
*     (bst0_to_src_4ghz_db, bst1_to_src_4ghz_db at tt; -20.7 / -5.4 dB with the varactors on the
*     pins, build/dev/c21_before_tt). A filter node is a common-mode path to AC ground only
*     through 50k, against the varactors' 120-240 ohm at 4 GHz.
*   CWL0/CWL1 10f / 20f: an estimate of the n-well under each filter node's varactors (5000 /
*     10000 fins, about 36 / 72 um^2 with its enclosure, at about 0.3 fF/um^2 of well-to-substrate
*     junction; the ASAP7 cards give no well junction): a few per cent of the varactors' 0.35-0.69
*     pF, in series with them for the common mode.
*   RB0O/RB1O 20k, CB0O/CB1O 1p (cscale): the output varactors' bits, filtered: a pole near
*     8 MHz; 1 pF against the output varactors' 29-58 fF a side keeps b0o / b1o an AC ground
*     (a bst pin to the output common mode at most -51 dB up to 8 GHz at tt, +4.3 dB before).
*   RFP/RFN 1.1k, CFP/CFN 2p (rscale, cscale): 1.2 kohm from the pads (a trial) gave 14.0 dB
*     at tt and, 1.5 kohm, 12.8 dB (build/dev/p21/k12_tt, k15_tt); 1.1 kohm behind the gates'
*     0.1-0.25 kohm is about that. 2 pF against 1.1 kohm keeps the branch resistive from about
*     70 MHz up, well below the data's content; below that corner the common mode keeps the DC
*     gain (cm_gain_max_db is the DC figure).
*   Output varactors NOF* nmos_lvt nfin=280 (to vss), NOA* 510 (bst0), NOB* 1000 (bst1) a side
*     (the previous circuit: 300 / 450 / 900; the same search):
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
*   NTP1/NTN1 nmos_slvt nfin=160, NTP2/NTN2 pmos_slvt nfin=160 (the previous circuit: 40): with 40 fins
*     (0.4-1 kohm) they drove only the pair's gates (about 8 fF); now the feedforward's current
*     flows through them too, and with 40 fins it gave 16.3 dB of rejection but a codes' table
*     further from the previous circuit's (the search's error 1.11 against 0.48, build/dev/p21/opt2_q40.log).
*     No DC flows in them (RGP/RGN 20k, CFP/CFN), so their Ron and its mismatch move no offset
*     (the first cut's gates fed an RC network, so their 80-110 ohm was in its signal path).
*     NZ1/NZ2 8 fins each: only the gates' charge.
*   RGP/RGN 20k: the gates' DC at cmi; with 0.1-0.25 kohm of switch, a divider of about 1 % at DC
*     (in dc_gain_db). RCP/RCN 20k: cmi from the pads' average. In data mode each pad sees RCP (RCN) and, through
*     its closed series gate, RGP (RGN) to cmi: 10 kohm a pad, about 20 kohm across the pads
*     (0.5 % of the 100 ohm termination).
*   N14/N15 slvt nfin=2: a minimal inverter for calb (it drives the cal gates' 320 fins only when
*     cal changes, at the training's pace).
*   Current: ctle_supply_ma 0.99 tt, 0.80 ss, 1.30 ff (build/dev/c21_ctle_<corner>; the previous
*     circuit's 200-fin pair 1.01 / 0.83 / 1.33; the first cut: 2.44 / 2.31 / 2.63); at most 1.18 / 0.98 /
*     1.43 mA over the box (box_ctle_supply_ma_max).
* Figures at the default code 2 (tt / ss / ff, benches/blocks/ctle.py, run folders
*   build/dev/c21_ctle_<corner> of 2026-12-21; the previous circuit in brackets, the same bench on
*   it: build/dev/c21_before_<corner>): dc_gain_db -2.38 / -2.89 / -2.12 (-2.32 / -2.83 / -2.06);
*   peaking_4ghz_db 6.93 / 6.24 / 7.42 (7.01 / 6.31 / 7.50); peak_freq_ghz 5.05 / 4.61 / 5.29
*   (5.05 / 4.61 / 5.42); comb_4ghz_rel_db -1.15 / -1.83 / -0.66 (-1.07 / -1.77 / -0.59); post1_mv
*   -15.1 / -6.7 / -20.0, main_over_isi 6.78 / 8.14 / 6.30 (5.19 / 5.87 / 4.85); sat_margin_min_mv
*   (DC, up to +-250 mV at the pads) +59.8 / +41.6 / +54.3; tran_sat_margin_min_mv (the PRBS
*   run) +46.4 / +16.5 / +56.7 (+44.4 / +14.4 / +54.2); box_sat_margin_min_mv +16.8 / +34.0 / +5.8
*   (+9.5 / +26.4 / -1.3), each at 0.735 V, 105 C; mm_cal_offset_ratio 1.000; calp_pp_mv 0.002 /
*   0.16 / 0.0001; compression_300mv_pct 2.0 / 2.8 / 1.8; front-end eyes (256 PRBS7 symbols, the
*   lane's training deck from its operating point) eye_height_min_mv 118.7 / 118.3 / 114.1 (108.5 /
*   108.2 / 103.1), eye_width_min_ui 0.640 / 0.616 / 0.656 (0.640 / 0.624 / 0.648).
* Common mode and supply (the same runs; at 4 GHz unless named): cm_gain_4ghz_db -10.63 / -11.53 /
*   -10.16 (+4.80 / +3.62 / +5.51); cm_gain_dc_db -2.36 / -2.87 / -2.11, which is also the largest
*   up to 8 GHz (cm_gain_max_db; before +5.04 / +3.73 / +5.86); cm_rejection_4ghz_db (differential
*   gain less common-mode gain) 15.18 / 14.89 / 15.46 (-0.10 / -0.14 / -0.07); psr_cm_max_db
*   -0.14 / -0.15 / -0.15 (+6.76 / +5.90 / +7.39): the output common mode follows vdd through the
*   loads, 1:1 at DC; psr_dm_mm_max_db (with 10 mV on the pair device at outn) -59.8 / -58.2 /
*   -59.3 (-30.7 / -31.8 / -30.6); cm_to_dm_mm_max_db -42.0 / -41.8 / -43.5 (-29.6 / -30.5 /
*   -29.8); the bst pins to the source nodes at most -60.6 / -59.6 / -61.1 dB (bst1 before: -2.8 /
*   -2.7 / -2.9), to the output common mode at most -51.2 / -52.0 / -50.6 dB (+4.3 / +2.9 / +5.2).
* In the whole lane at code 2 with the previous circuit (bench lane under signoff sim, --at
*   cwire=1.5e-16, run folders build/dev/lane5_tt, lane5_ss of 2026-12-20): 0 symbol errors of 130
*   at tt and ss; eye_height_min_mv 90.9 / 104.8, eye_width_min_ui 0.504 / 0.464,
*   sampling_margin_mv 32.9 / 36.0, energy_pj_per_bit 0.0919 / 0.0708 (front end 0.0451 /
*   0.0350), eye_height_model_error_pct 3.3 / 3.0, sampling_margin_model_error_pct 1.4 / 3.0 at
*   tt / ss. This circuit at ss (build/dev/c21_lane_ss of 2026-12-21): 0 symbol errors of 130,
*   eye_height_min_mv 110.2, eye_width_min_ui 0.528, sampling_margin_mv 53.7, model errors 5.9 /
*   5.7 %, the three dies 0 errors (docs/failures/ctle-common-mode-gain.md).
* Boost code (peak_freq_ghz_bst<N> GHz / peaking_4ghz_db_bst<N> dB / comb_4ghz_rel_db_bst<N> dB with
*   the bench channel, at tt | ss | ff, build/dev/c21_ctle_<corner>; DC gain the same at every
*     code):
*   code 0: 4.72 / 1.76 / -6.32 | 4.40 / 2.11 / -5.96 | 4.50 / 1.20 / -6.88
*   code 1: 5.17 / 4.67 / -3.41 | 4.61 / 4.43 / -3.64 | 5.42 / 4.72 / -3.37
*   code 2: 5.05 / 6.93 / -1.15 | 4.61 / 6.24 / -1.83 | 5.29 / 7.42 / -0.66
*   code 3: 5.17 / 8.34 / +0.26 | 4.72 / 7.40 / -0.67 | 5.67 / 9.05 / +0.96
*   (the previous circuit: code 0 0.5 dB less peaking, code 3 0.3-0.4 dB more, codes 1 and 2
*   within 0.1 dB and 0.13 GHz: the feedforward narrows the codes' range.)
*   So code 0 suits host channels of about 2-3 dB of loss at 4 GHz, code 1 about 5-6, code 2 the
*   bench channel (8.1 dB: chan_4ghz_db), code 3 about 9-10 dB. Code 0's peak is shallow (0.7 dB
*   at ff): its response is nearly flat to the output pole.
.subckt ctle inp inn outp outn cal bst0 bst1 nbias vdd vss
* cal: switches in series with the gates (on while cal is low), shunt across them (cal high)
NTP1 inp calb gp vss nmos_slvt nfin=160 asej=1.4688e-13 adej=1.4688e-13 psej=4.3880e-06 pdej=4.3880e-06
NTP2 inp cal gp vdd pmos_slvt nfin=160 asej=1.4688e-13 adej=1.4688e-13 psej=4.3880e-06 pdej=4.3880e-06
NTN1 inn calb gn vss nmos_slvt nfin=160 asej=1.4688e-13 adej=1.4688e-13 psej=4.3880e-06 pdej=4.3880e-06
NTN2 inn cal gn vdd pmos_slvt nfin=160 asej=1.4688e-13 adej=1.4688e-13 psej=4.3880e-06 pdej=4.3880e-06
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
* degeneration: PMOS varactors from each source to b0s / b1s (switched), floating for the common
*     mode
NCAP b0s sp b0s b0s pmos_slvt nfin=2660 asej=2.4419e-12 adej=2.4419e-12 psej=7.1888e-05 pdej=7.1888e-05
NCBP b1s sp b1s b1s pmos_slvt nfin=5820 asej=5.3428e-12 adej=5.3428e-12 psej=1.5721e-04 pdej=1.5721e-04
NCAN b0s sn b0s b0s pmos_slvt nfin=2660 asej=2.4419e-12 adej=2.4419e-12 psej=7.1888e-05 pdej=7.1888e-05
NCBN b1s sn b1s b1s pmos_slvt nfin=5820 asej=5.3428e-12 adej=5.3428e-12 psej=1.5721e-04 pdej=1.5721e-04
* the degeneration varactors' bits through 50k (their nodes float for the common mode)
RB0S bst0 b0s {50k*rscale}
RB1S bst1 b1s {50k*rscale}
Cw_b0s b0s vss {cwire}
Cw_b1s b1s vss {cwire}
* n-well of the degeneration varactors to the substrate (estimate)
CWL0 b0s vss {10f*cscale}
CWL1 b1s vss {20f*cscale}
* output pole: NMOS varactors from each output to vss (fixed) and to b0o / b1o (switched)
NOFP vss outp vss vss nmos_lvt nfin=280 asej=2.5704e-13 adej=2.5704e-13 psej=7.6280e-06 pdej=7.6280e-06
NOAP b0o outp b0o vss nmos_lvt nfin=510 asej=4.6818e-13 adej=4.6818e-13 psej=1.3838e-05 pdej=1.3838e-05
NOBP b1o outp b1o vss nmos_lvt nfin=1000 asej=9.1800e-13 adej=9.1800e-13 psej=2.7068e-05 pdej=2.7068e-05
NOFN vss outn vss vss nmos_lvt nfin=280 asej=2.5704e-13 adej=2.5704e-13 psej=7.6280e-06 pdej=7.6280e-06
NOAN b0o outn b0o vss nmos_lvt nfin=510 asej=4.6818e-13 adej=4.6818e-13 psej=1.3838e-05 pdej=1.3838e-05
NOBN b1o outn b1o vss nmos_lvt nfin=1000 asej=9.1800e-13 adej=9.1800e-13 psej=2.7068e-05 pdej=2.7068e-05
* the output varactors' bits through an RC filter (an AC ground)
RB0O bst0 b0o {20k*rscale}
RB1O bst1 b1o {20k*rscale}
CB0O b0o vss {1p*cscale}
CB1O b1o vss {1p*cscale}
Cw_b0o b0o vss {cwire}
Cw_b1o b1o vss {cwire}
* common-mode feedforward: each gate (after the cal gates) to the output that follows it, through
*     RC (no DC)
RFP gp xfp {1.1k*rscale}
CFP xfp outp {2p*cscale}
RFN gn xfn {1.1k*rscale}
CFN xfn outn {2p*cscale}
Cw_xfp xfp vss {cwire}
Cw_xfn xfn vss {cwire}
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
