* demux12: 1:2 demultiplexer of one slicer's decisions, 4 GHz to 2 GHz, static CMOS.
* Topology: three C2MOS master-slave flip-flops (demux12_ff, below).
*   FFa catches d on the rising edge of ck2b (the earlier decision) -> ya; inverter -> ma.
*   FF0 retimes ma on the rising edge of ck2; FF1 catches d on the rising edge of ck2 (the later
*   decision). q0 = not(y0), q1 = not(y1): both change after ck2 rises, by the same slave and
*   output inverter, and hold for one 2 GHz period (the design conventions' demux12 behaviour).
*   FF0's data (ma) changes just after ck2b rises, 250 ps before the ck2 edge that takes it, so
*   the retiming stage has about half a 2 GHz period of setup and of hold.
* Ports: d (in, slicer decision, rail-to-rail, changes once each 250 ps) ck2 ck2b (in,
*   complementary 2 GHz, rail-to-rail) q0 q1 (out) vdd vss
* Loads it presents: d about 0.4 fF (two input pairs, 8 fins at ~48 aF, cgg_af of
*   gmid_nmos_slvt_tt.csv / gmid_pmos_slvt_tt.csv row vgs=0.350 vds=0.350); ck2 and ck2b 18 fins
*   each (six latches x 3 fins), about 0.9 fF.
* Sizes (tables: design/tables/, all slvt):
*   Clocked inverters nfin=2 (two in a stack, about one fin of drive): delay_latch_slvt_ss.csv
*     row vdd=0.675 (TG latch, nfin=1): 19.1 ps clk-to-q and 9.2 ps setup, small against the
*     100-130 ps from a d change to the clock edge that the lane arranges.
*   Keepers and the master's inverter nfin=1: they only hold the node between edges.
*   Slave inverter n2/p2: drives the keeper and the output inverter.
*   Output inverters n2/p3 (P:N 3:2 for a mid-rail switching point, gmid rows as above) into the
*     logic input, 1 fF + cwire: fanout about 5 (delay_inv_slvt_tt.csv row vdd=0.700: 6.9 ps FO4).
*   ma inverter n1/p1: one flip-flop input (4 fins) and cwire.
* Measured (benches/blocks/clocking.py --only demux, decks demux_prbs and demux_sweep_*; ideal
*   2 GHz clocks with 10 ps edges, d with 15 ps edges; setup = data ahead of the clock edge at which
*   clk-to-q has grown 10 %, hold = the least time d must stay after the edge for the old value
*   still to be caught; negative = may change before the edge). With the junction areas: tt and ff
*   runs of 2026-12-20 (--corner tt / ff --only demux, build/dev/clocking_tt_demux / _ff_demux), ss
*   from the run when the areas came in (--corner ss, build/dev/h1/after/clocking_ss; demux12
*   unchanged since):
*   corner                               tt      ss      ff
*   PRBS7 errors (126 bits, 115 ps lead) 0       0       0
*   ck2 rise -> q0/q1                    21.8    29.8    17.0  ps
*   setup / hold at ck2 (d -> q1)        23/-14  31/-18  17/-12 ps
*   setup / hold at ck2b (d -> ma -> q0) 21/-14  29/-18  17/-12 ps
*   current (PRBS7, 4 GHz data)          8.5     8.5     9.4   uA
*   (Before the junction areas, tt / ss / ff: 17.6 / 23.8 / 14.0 ps, setup at ck2 17 / 23 / 15 ps,
*   6.0 / 6.0 / 6.6 uA.)
*   With d changing 100-130 ps before each edge and 120-150 ps after it, the margins are at
*   least 100 - 31 = 69 ps of setup (ss) and 120 + 12 = 132 ps of hold (ff), in 1 ps steps. The
*   slicer's t_cq grew by 6.5 ps at ss (39.2 against 32.7 ps, its buffered pull-ups),
*   which moves d's changes that much later against these edges: about 62 ps of setup left at ss.
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); no size changed. The figures above are with them.
.subckt demux12 d ck2 ck2b q0 q1 vdd vss
* FFa: caught on ck2b rising -> intermediate ma (= d at ck2b rise)
Xa d ck2b ck2 ya vdd vss demux12_ff
* FF0: retimes the intermediate on ck2 rising
X0 ma ck2 ck2b y0 vdd vss demux12_ff
* FF1: catches d on ck2 rising
X1 d ck2 ck2b y1 vdd vss demux12_ff
* ya = not(d caught); ma = caught value
Nma_p ma ya vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nma_n ma ya vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nq0_p q0 y0 vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nq0_n q0 y0 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq1_p q1 y1 vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nq1_n q1 y1 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cw_ya ya vss {cwire}
Cw_ma ma vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
.ends demux12

* demux12_ff (helper of demux12 only): C2MOS master-slave flip-flop; ports dd cr crb yb vdd vss;
*   catches dd on the rising edge of cr (crb its complement); yb = not(the caught value).
*   Master open while cr low: x1 = not(dd); slave open while cr high: x2 = not(x1); yb = not(x2).
*   Each latch: clocked inverter (nfin=2) onto its storage node, an inverter, and a clocked
*   tri-state keeper (nfin=1) closing in the other clock phase.
.subckt demux12_ff dd cr crb yb vdd vss
* master: clocked inverter, transparent while cr low
Nm_p1 mp dd vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm_p2 x1 cr mp vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm_n2 x1 crb mn vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm_n1 mn dd vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm_yp y1 x1 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm_yn y1 x1 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm_kp1 mkp y1 vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm_kp2 x1 crb mkp vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm_kn2 x1 cr mkn vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm_kn1 mkn y1 vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* slave: clocked inverter from x1, transparent while cr high; x2 = d, yb = not(x2)
Ns_p1 sp x1 vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns_p2 x2 crb sp vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns_n2 x2 cr sn vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns_n1 sn x1 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns_yp yb x2 vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns_yn yb x2 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns_kp1 skp yb vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns_kp2 x2 cr skp vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns_kn2 x2 crb skn vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns_kn1 skn yb vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_mkp mkp vss {cwire}
Cw_mkn mkn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_skp skp vss {cwire}
Cw_skn skn vss {cwire}
.ends demux12_ff
