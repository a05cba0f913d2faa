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
* Measured (benches/blocks/clocking.py --corner tt|ss|ff, decks chain_s60, chain_s100, clkbuf_cin;
*   4 GHz sine input; "ck0 load" = three slicer inputs (2 fF + cwire) + div2 #1, "ck90 load" = one
*   slicer input; delay from the input's mid-level crossing to out at vdd/2, rise / fall):
*   corner                              tt          ss          ff
*   delay, 60 % swing, ck0 load         23.9/23.9   32.4/31.5   18.3/18.4  ps
*   delay, 60 % swing, ck90 load        21.0/20.8   27.6/27.2   16.5/16.1  ps
*   delay, 100 % swing, ck0 load        22.4/22.3   30.3/29.4   17.3/17.5  ps
*   delay, 100 % swing, ck90 load       19.1/19.6   24.7/25.9   15.4/15.3  ps
*   duty, 60 % swing, ck0 / ck90        50.0/49.9   49.6/49.9   50.0/49.9  %
*   duty, 100 % swing, ck0 / ck90       50.0/50.2   49.6/50.5   50.1/50.0  %
*   current, 60 % swing, ck0 / ck90     40.5/27.5   39.6/25.8   45.4/33.6  uA
*   current, 100 % swing, ck0 / ck90    37.6/24.6   37.0/23.1   41.0/29.2  uA
*   ck0 -> ck90 rising (ideal 62.5)     59.6        57.7        60.6       ps
*   input at 4 GHz: C / G               0.34/50.8   0.25/36.7   0.65/62.5  fF / uS
*   A 35 mV offset of the input's centre (deck chain_s60_off) changes no figure: Cac is ideal.
*   The ck0/ck90 delay difference (3-5 ps) comes from the unequal loads; a dummy load on
*   ck90/ck270 equal to two slicer inputs and a div2 clock pin would remove it.
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); no size changed.
*   After them (benches/blocks/clocking.py --corner ss, build/dev/h1/after/clocking_ss): delay
*   60 % swing ck0 load 36.5/35.6 ps (was 32.4/31.5), ck90 load 31.7/31.4 (was 27.6/27.2);
*   100 % swing 34.1/33.1 and 28.4/29.7 ps; duty 49.65/49.88 % (60 %), 49.62/50.54 % (100 %);
*   42.0/28.1 uA (60 %); ck0 -> ck90 57.7 ps; input 0.16 fF / 35.6 uS. tt and ff not rerun.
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
