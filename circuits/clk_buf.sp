* clk_buf: restores one ring-oscillator phase (4 GHz, 60-100 % of vdd peak to peak near vdd/2,
*   slow edges) to a rail-to-rail, NON-inverting clock, and drives the slicers' clock inputs
*   (and, on ck0/ck180, one div2 clock input).
* Topology: coupling capacitor Cac from the tap to x; inverter I1 (Nn1/Np1) self-biased by Rfb
*   from its output n1 back to x, so x sits at I1's own switching point whatever the tap's common
*   mode (the AC-coupled output buffer of the ring DCO in "A Reference-Less Clock and Data
*   Recovery Circuit Using Phase-Rotating Phase-Locked Loop", section IV-D, Fig. 11); then the
*   inverters I2, I3, I4 tapered towards the load. Four inversions: out is in phase with in.
*   No DC path to the tap: the ring sees Cac in series with node x only.
* Ports: in (ring tap) out (rail-to-rail clock) vdd vss
* Sizes (tables: design/tables/, all slvt; "row a/b" = row vgs=a vds=b):
*   P:N = 3:2 in every inverter. gmid_nmos_slvt_tt.csv row 0.350/0.350: 11.18 uA/fin;
*     gmid_pmos_slvt_tt.csv row 0.350/0.350: 8.04 uA/fin -> N/P current ratio 1.39 at mid-rail
*     (ss rows 0.350/0.350: 8.96/6.94 = 1.29); 3:2 puts every switching point near vdd/2. This
*     matters for I1: no DC current flows in Rfb, so the mean of n1 equals the bias of x, and
*     n1's duty cycle is (switching point)/vdd. It also keeps I2-I4 switching at mid-swing.
*   I1 n2/p3: gain A = (2 gm_n + 3 gm_p)/(2 gds_n + 3 gds_p) = (2*92.8 + 3*71.2)/(2*3.91 +
*     3*5.03) = 17 at the rows above; input 5 fins x 48 aF (cgg_af, same rows) = 0.24 fF.
*   Cac 10 fF: against x's 0.24 fF of gate and 0.15 fF of wire, 96 % of the tap's swing reaches x.
*   Rfb 200k: seen from x it is Rfb/(1+A) = 11k, so the coupling's high-pass corner is
*     1/(2 pi 11k 10.4 fF) = 1.4 GHz and 4 GHz passes at 0.95; the rail-to-rail n1 through Rfb
*     ripples x by (vdd/2)/Rfb * 125 ps / 10.4 fF = 20 mV against >= 420 mVpp of input.
*   I2 n2/p3: the same as I1, so that I1 drives about one fanout and keeps sharp edges.
*   I3 n4/p6, I4 n12/p18: taper of about 3 and 6 to the ck0 load of about 7 fF (three slicer
*     inputs of 2 fF + cwire, and div2's ckp: six fins, about 0.3 fF). delay_inv_slvt_tt.csv row
*     vdd=0.700: 6.9 ps FO4 (ss row 0.675: 8.8 ps; ff row 0.725: 5.9 ps) -> about 25 ps for four
*     stages at tt.
* Measured (benches/blocks/clocking.py, decks chain_s60, chain_s100, clkbuf_cin; 4 GHz sine input;
*   "ck0 load" = three slicer inputs (2 fF + cwire) + div2 #1, "ck90 load" = one slicer input;
*   delay from the input's mid-level crossing to out at vdd/2, rise / fall). With the junction
*   areas: tt and ff runs of 2026-12-20 (--corner tt / ff, build/dev/clocking_tt / _ff); ss from
*   the run when the areas came in (--corner ss,
*   build/dev/h1/after/clocking_ss; clk_buf unchanged since), "-" where that run gave no figure:
*   corner                              tt          ss          ff
*   delay, 60 % swing, ck0 load         26.9/26.9   36.5/35.6   20.6/20.7  ps
*   delay, 60 % swing, ck90 load        24.0/23.9   31.7/31.4   18.7/18.5  ps
*   delay, 100 % swing, ck0 load        25.1/25.1   34.1/33.1   19.4/19.5  ps
*   delay, 100 % swing, ck90 load       21.9/22.4   28.4/29.7   17.4/17.4  ps
*   duty, 60 % swing, ck0 / ck90        50.0/50.0   49.7/49.9   50.0/49.9  %
*   duty, 100 % swing, ck0 / ck90       50.0/50.2   49.6/50.5   50.1/50.0  %
*   current, 60 % swing, ck0 / ck90     42.9/29.8   42.0/28.1   47.9/36.0  uA
*   current, 100 % swing, ck0 / ck90    40.1/26.9   -           43.6/31.7  uA
*   ck0 -> ck90 rising, 60 % swing      59.6        57.7        60.6       ps (ideal 62.5)
*   ck0 -> ck90 rising, 100 % swing     59.2        -           60.5       ps
*   input at 4 GHz: C / G               0.25/49.9   0.16/35.6   0.55/61.9  fF / uS
*   (Before the junction areas, tt / ss / ff: delay 60 % ck0 load 23.9 / 32.4 / 18.3 ps, ck0 -> ck90
*   59.6 / 57.7 / 60.6 ps: the areas slowed both loads alike.)
*   A 35 mV offset of the input's centre (deck chain_s60_off) changes no figure: Cac is ideal.
* ck90/ck270 dummy load: not fitted. The ck0/ck90 delay difference (1.9-4.8 ps) comes from the
*   unequal loads, and a dummy load on ck90/ck270 equal to two slicer clock inputs and a div2 clock
*   pin (about 2 x 1.2 + 0.3 fF, benches/blocks/slicer.py clk_cap_ff) would remove it. What it
*   does now: the edge slicers (c90, c270) sample 2.9 / 4.8 / 1.9 ps (tt / ss / ff) early of the
*   middle between the data slicers' instants, 2.3 / 3.8 / 1.5 % of the 125 ps unit interval; once
*   the CDR has put the edge samples on the crossings, the data samples sit that far after the
*   middle of their unit interval. The transistor lane decks carry it (their clock loads are the
*   real slicers); the model's plant puts the edge sample exactly half a unit interval after the
*   data sample, so the comparison of model and transistors carries it as a phase difference of
*   the same size. The fit would cost about 2 x 2.7 fF x 0.7 V x 4 GHz = 15 uA in two clock
*   buffers, and to measure it the stand-in clock loads of benches/blocks/clocking.py (c90: one
*   slicer input) and of the lane bench's clock decks (benches/lane.py, Cl_c90 / Cl_c270) would
*   need the dummy too; that was not done in the slicer's rework of 2026-12-20, while another
*   change was editing rx_lane.sp. Left for a later change together with those benches.
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); no size changed. The figures above are with them.
.subckt clk_buf in out vdd vss
Cac in x {10f*cscale}
Rfb n1 x {200k*rscale}
Np1 n1 x vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn1 n1 x vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np2 n2 n1 vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn2 n2 n1 vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np3 n3 n2 vdd vdd pmos_slvt nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nn3 n3 n2 vss vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Np4 out n3 vdd vdd pmos_slvt nfin=18 asej=1.6524e-14 adej=1.6524e-14 psej=5.54e-07 pdej=5.54e-07
Nn4 out n3 vss vss nmos_slvt nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Cw_x x vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_out out vss {cwire}
.ends clk_buf
