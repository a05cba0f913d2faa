* div2: divide-by-2 with quadrature outputs, static CMOS, no reset.
* Topology: two C2MOS latches in a loop, clocked by the complementary rail-to-rail ckp/ckn.
*   Each latch: a clocked inverter (input pair outside, clock pair inside the stack) onto the
*   storage node x, an inverter x -> y, and a clocked tri-state keeper y -> x that closes in the
*   opposite clock phase (so the latch is static and never fights its own input).
*   S (slave) is open while ckp is high: xs = not(xm). M (master) is open while ckn is high:
*   xm = not(ys) = xs. So xs toggles after every ckp rising edge and xm copies xs after the
*   next ckn rising edge: i (= xs) changes after ckp rises, q (= xm) after ckn rises, q lagging
*   i by half an input period = a quarter of the output period (I, Q, Ib, Qb in that order of
*   rising edges, the order quad_mux expects). Both true outputs come from storage nodes and
*   both complements from y nodes, so the i and q paths are alike.
*   Outputs: i = buf(xs), ib = buf(ys), q = buf(xm), qb = buf(ym), each a pre-driver
*   inverter n2/p3 and a driver inverter n6/p9.
* Ports: ckp ckn (in, rail-to-rail) i ib q qb (out, rail-to-rail) vdd vss
* Start-up: none needed. Each latch's x and y are held complementary by its own inverter, so
*   every power-up state is one of the four states of the 2-bit count and the loop divides from
*   the first clock edge. With both clocks parked at vdd/2 (ring not yet running) both latches
*   are half open and the loop free-runs near 4 GHz (harmless); it divides from the first edge
*   once the clocks toggle. Runs: decks div2_start_* below.
* Sizes (tables: design/tables/, all slvt):
*   P:N = 3:2 in the buffers, for mid-rail switching points (gmid_nmos_slvt_tt.csv and
*     gmid_pmos_slvt_tt.csv, row vgs=0.350 vds=0.350: 11.18 and 8.04 uA/fin).
*   Clocked inverters nfin=2 each (stack of two = about one fin of drive): the TG latch of
*     delay_latch_slvt_ss.csv row vdd=0.675 (nfin=1) gives 19.1 ps clk-to-q, 9.2 ps setup, so
*     one latch + one inverter fits a 125 ps half period at 4 GHz with about 5x to spare; the
*     measured top input frequency at ss is 20 GHz (below).
*   Keepers nfin=1: they only hold against leakage between edges (clocked, no contention).
*   y inverters n2/p2: load = the other latch's input pair (4 fins), a pre-driver (5 fins), the
*     keeper (2 fins) and cwire: about 0.7 fF.
*   Drivers n6/p9: load on i (first div2) = three demux12 clock pins (18 fins each, about 0.9 fF
*     at ~50 aF/fin, cgg_af of gmid_*_slvt_tt.csv rows vgs=0.350-0.700 vds=0.350) + div2 #2
*     ckp (6 fins, 0.3 fF) + logic clk_2g (1 fF) + cwire = about 4 fF; on q six demux12 clock pins
*     (phase A's four and the eye monitor's, and phase B's edge demux12) + cwire = about 5.6 fF,
*     the heaviest output; driver input 15 fins = 0.75 fF, fanout 5-7.5; pre-driver fanout 3.
* Measured (benches/blocks/clocking.py --corner tt|ss|ff; deck chain_s60: first div2 clocked by
*   two real clk_buf (60 % swing sines) with its lane loads: 8 demux12 clock pairs, div2 #2 and
*   the logic's clk_2g (1 fF + cwire) on i; second div2 with 2 fF per output; at vdd/2):
*   corner                               tt          ss          ff
*   first: ckp rise -> i edge            23.7        31.0        19.4   ps
*   first: ckn rise -> q edge            24.3        31.4        20.3   ps
*   first: i -> q rising (125 ideal)     125.9       125.3       126.2  ps
*   first: duty i / q                    49.4/49.2   49.1/48.9   49.6/49.4 %
*   first: i rise -> ib fall skew        3.2         3.5         3.1    ps
*   first: current (4 GHz in)            35.8        32.5        42.7   uA
*   second: ckp rise -> i / ckn -> q     22.7/21.2   29.8/28.3   18.7/17.3 ps
*   second: i -> q rising (250 ideal)    246.7       246.1       247.4  ps
*   second: current (2 GHz in)           15.0        15.5        16.2   uA
*   highest input frequency passing      28          20          >= 32  GHz
*     (decks div2_fmax_*: ideal clocks, edges min(10 ps, period/5), steps 4..32 GHz by 4,
*     first div2 with its lane loads; ss fails at 24 GHz)
*   start-up (decks div2_start_*: four forced states, supply ramp, ramp with clocks parked)
*     all 6 cases divide at every corner; correct from the first input period at tt and ss,
*     from the second at ff (supply ramp with parked clocks).
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); no size changed.
*   After them (benches/blocks/clocking.py --corner ss, build/dev/h1/after/clocking_ss): first
*   div2 divides to 2 GHz, ckp -> i 37.2 ps and ckn -> q 37.2 ps (were 31.0/31.4), i -> q
*   124.9 ps, duty 48.8/48.6 %, i/ib skew 4.0 ps, 36.6 uA; second divides to 1 GHz, ckp -> i /
*   ckn -> q 36.1/33.3 ps (were 29.8/28.3), i -> q 243.6 ps, duty 49.0/49.9 %, 17.7 uA.
*   Highest input frequency passing (decks div2_fmax_*): 16 GHz at ss (was 20), 4x the 4 GHz clock.
*   Start-up: all 6 cases divide from the first input period (div2_start_ok 6, worst 0 cycles).
.subckt div2 ckp ckn i ib q qb vdd vss
* slave S: transparent while ckp high; input xm; storage xs = not(xm); ys = not(xs)
Nsp1 sp1 xm vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsp2 xs ckn sp1 vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsn2 xs ckp sn1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsn1 sn1 xm vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsyp ys xs vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsyn ys xs vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nskp1 skp ys vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nskp2 xs ckp skp vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nskn2 xs ckn skn vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nskn1 skn ys vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* master M: transparent while ckn high; input ys; storage xm = not(ys) = xs; ym = not(xm)
Nmp1 mp1 ys vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmp2 xm ckp mp1 vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmn2 xm ckn mn1 vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmn1 mn1 ys vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmyp ym xm vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmyn ym xm vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmkp1 mkp ym vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmkp2 xm ckn mkp vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmkn2 xm ckp mkn vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmkn1 mkn ym vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* output buffers: i = buf(xs), ib = buf(ys), q = buf(xm), qb = buf(ym)
Nai_p ai xs vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nai_n ai xs vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Naib_p aib ys vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Naib_n aib ys vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Naq_p aq xm vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Naq_n aq xm vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Naqb_p aqb ym vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Naqb_n aqb ym vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ni_p i ai vdd vdd pmos_slvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07
Ni_n i ai vss vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nib_p ib aib vdd vdd pmos_slvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07
Nib_n ib aib vss vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nq_p q aq vdd vdd pmos_slvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07
Nq_n q aq vss vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nqb_p qb aqb vdd vdd pmos_slvt nfin=9 asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07
Nqb_n qb aqb vss vss nmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Cw_sp1 sp1 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_xs xs vss {cwire}
Cw_ys ys vss {cwire}
Cw_skp skp vss {cwire}
Cw_skn skn vss {cwire}
Cw_mp1 mp1 vss {cwire}
Cw_mn1 mn1 vss {cwire}
Cw_xm xm vss {cwire}
Cw_ym ym vss {cwire}
Cw_mkp mkp vss {cwire}
Cw_mkn mkn vss {cwire}
Cw_ai ai vss {cwire}
Cw_aib aib vss {cwire}
Cw_aq aq vss {cwire}
Cw_aqb aqb vss {cwire}
Cw_i i vss {cwire}
Cw_ib ib vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends div2
