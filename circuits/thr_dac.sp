* thr_dac: current-steering threshold DAC, 8 bits offset binary (code 128 = zero threshold), about
*   2 mV a code referred to the slicer input, positive codes raising the threshold.
* Topology: nbias (5 uA/fin nmos_lvt diode of the bias block) is mirrored once (N_b1, 5 uA) and
*   turned by a pmos_lvt 1:1 mirror (N_b2/N_b3) into a cascoded 16-fin nmos_lvt diode N_b4/N_b5:
*   nb is then the gate of a 0.3125 uA/fin unit. Binary sources N_s0..N_s7 (2^k fins on nb), each
*   under a cascode N_c0..N_c7 (2^k fins, gate nbias), are steered by d_k: d_k = 1 sends 2^k units
*   to thn (N_n*), d_k = 0 to thp (N_p*; local inverters make d_kb). Loads R_p/R_n to vdd.
*   With I_u the unit: I(thn) = code * I_u, I(thp) = (255 - code) * I_u + I_u (the dedicated unit
*   N_x/N_xc, always on thp), so thp - thn = R * I_u * (2 * code - 256): exactly zero at code 128,
*   2 R I_u a code, -256 ... +254 codes of R I_u. Two fixed 72-unit sources (N_cm*/N_cc*) lower the
*   common mode to vdd - R * I_u * (128 + 72), about 0.5 V at tt, the CTLE's output common mode,
*   where the slicer's auxiliary pair has the same gain as its main pair.
* Ports: d0 ... d7 (in, rail-to-rail, d0 the LSB) thp thn (out, to one slicer's auxiliary pair)
*   nbias (in, bias) vdd vss.
* Sizes (design/tables/, rows by vgs/vds):
*   N_b1 nmos_lvt nfin=1 on nbias: 5 uA (design-conventions, 5 uA per fin).
*   N_b2/N_b3 pmos_lvt nfin=1: 5 uA at |vgs| about 0.36 V (gmid_pmos_lvt_tt.csv row vgs=0.350
*     vds=0.350: 4.1 uA/fin), leaving nb's drain room.
*   N_b4/N_b5, units nmos_lvt: 5 uA in 16 fins = 0.3125 uA/fin, vgs about 0.225 V
*     (gmid_nmos_lvt_tt.csv row vgs=0.225 vds=0.350: 0.38 uA/fin; row vgs=0.225 vds=0.100: 0.31).
*     The unit is that small so that 256 + 144 units stay within the 200 uA budget.
*   Cascodes on nbias (about 0.35 V: row vgs=0.350 vds=0.350 gives 5.8 uA/fin) hold the unit
*     drains near 0.35 - 0.225 = 0.12 V, over 4 kT/q, at every code: without them the 2^k units saw
*     different drain voltages and code 128 gave less than code 127
*     (docs/failures/thr_dac-major-carry.md).
*   R_p/R_n 3.2k: R * I_u = 1 mV -> 2 mV a code at the DAC output; the slicer's threshold gain
*     is about 1 at 0.50 V input common mode: 2.12 mV a code at the slicer input at tt, 2.03 at
*     ss, 2.14 at ff (benches/blocks/slicer.py --corner tt / ss / ff).
*   N_cm*/N_cc* 72 units a side: (128 + 72) * 1 mV = 200 mV below vdd -> 0.5 V common mode at tt.
*   Switches nmos_lvt max(1, 2^k/4) fins: they only carry the cascoded current to thp/thn.
*   C_p/C_n 100 fF: hold thp/thn against the slicer's kick-back (4 fins of cgd,
*     12 aF/fin at vgs=0.45 vds=0.35 from 'show' in a design-session run at tt whose script was
*     not kept; not in the tables); 3.2k x 100 fF = 0.32 ns settles a code change in about 2 ns, far below the
*     500 MHz logic's update interval.
* Current: 400 units + 10 uA of mirror: 142.5-142.6 uA at tt, 139.4-139.8 uA at ss, 150.3-150.5 uA
*   at ff over codes 0...255 (benches/blocks/slicer.py --corner tt / ss / ff);
*   output common mode 488 mV tt, 426 mV ss, 545 mV ff.
.subckt thr_dac d0 d1 d2 d3 d4 d5 d6 d7 thp thn nbias vdd vss
* bias: nbias (5 uA/fin) -> 5 uA -> PMOS mirror -> cascoded 16-fin NMOS diode at 0.3125 uA/fin
N_b1 pd nbias vss vss nmos_lvt nfin=1
N_b2 pd pd vdd vdd pmos_lvt nfin=1
N_b3 nb pd vdd vdd pmos_lvt nfin=1
N_b4 nb nbias yb vss nmos_lvt nfin=16
N_b5 yb nb vss vss nmos_lvt nfin=16
* loads and decoupling
R_p vdd thp {3.2k*rscale}
R_n vdd thn {3.2k*rscale}
C_p thp vss {100f*cscale}
C_n thn vss {100f*cscale}
* common-mode sources, 72 units a side (bottom at nb, cascode at nbias)
N_cmp yp nb vss vss nmos_lvt nfin=72
N_ccp thp nbias yp vss nmos_lvt nfin=72
N_cmn yn nb vss vss nmos_lvt nfin=72
N_ccn thn nbias yn vss nmos_lvt nfin=72
* dedicated unit, always on thp: code 128 gives zero
N_x yx nb vss vss nmos_lvt nfin=1
N_xc thp nbias yx vss nmos_lvt nfin=1
* bit 0: 1 units, d0=1 steers them to thn
N_s0 y0 nb vss vss nmos_lvt nfin=1
N_c0 s0 nbias y0 vss nmos_lvt nfin=1
N_n0 thn d0 s0 vss nmos_lvt nfin=1
N_p0 thp d0b s0 vss nmos_lvt nfin=1
N_ip0 d0b d0 vdd vdd pmos_lvt nfin=1
N_in0 d0b d0 vss vss nmos_lvt nfin=1
* bit 1: 2 units, d1=1 steers them to thn
N_s1 y1 nb vss vss nmos_lvt nfin=2
N_c1 s1 nbias y1 vss nmos_lvt nfin=2
N_n1 thn d1 s1 vss nmos_lvt nfin=1
N_p1 thp d1b s1 vss nmos_lvt nfin=1
N_ip1 d1b d1 vdd vdd pmos_lvt nfin=1
N_in1 d1b d1 vss vss nmos_lvt nfin=1
* bit 2: 4 units, d2=1 steers them to thn
N_s2 y2 nb vss vss nmos_lvt nfin=4
N_c2 s2 nbias y2 vss nmos_lvt nfin=4
N_n2 thn d2 s2 vss nmos_lvt nfin=1
N_p2 thp d2b s2 vss nmos_lvt nfin=1
N_ip2 d2b d2 vdd vdd pmos_lvt nfin=1
N_in2 d2b d2 vss vss nmos_lvt nfin=1
* bit 3: 8 units, d3=1 steers them to thn
N_s3 y3 nb vss vss nmos_lvt nfin=8
N_c3 s3 nbias y3 vss nmos_lvt nfin=8
N_n3 thn d3 s3 vss nmos_lvt nfin=2
N_p3 thp d3b s3 vss nmos_lvt nfin=2
N_ip3 d3b d3 vdd vdd pmos_lvt nfin=1
N_in3 d3b d3 vss vss nmos_lvt nfin=1
* bit 4: 16 units, d4=1 steers them to thn
N_s4 y4 nb vss vss nmos_lvt nfin=16
N_c4 s4 nbias y4 vss nmos_lvt nfin=16
N_n4 thn d4 s4 vss nmos_lvt nfin=4
N_p4 thp d4b s4 vss nmos_lvt nfin=4
N_ip4 d4b d4 vdd vdd pmos_lvt nfin=1
N_in4 d4b d4 vss vss nmos_lvt nfin=1
* bit 5: 32 units, d5=1 steers them to thn
N_s5 y5 nb vss vss nmos_lvt nfin=32
N_c5 s5 nbias y5 vss nmos_lvt nfin=32
N_n5 thn d5 s5 vss nmos_lvt nfin=8
N_p5 thp d5b s5 vss nmos_lvt nfin=8
N_ip5 d5b d5 vdd vdd pmos_lvt nfin=1
N_in5 d5b d5 vss vss nmos_lvt nfin=1
* bit 6: 64 units, d6=1 steers them to thn
N_s6 y6 nb vss vss nmos_lvt nfin=64
N_c6 s6 nbias y6 vss nmos_lvt nfin=64
N_n6 thn d6 s6 vss nmos_lvt nfin=16
N_p6 thp d6b s6 vss nmos_lvt nfin=16
N_ip6 d6b d6 vdd vdd pmos_lvt nfin=1
N_in6 d6b d6 vss vss nmos_lvt nfin=1
* bit 7: 128 units, d7=1 steers them to thn
N_s7 y7 nb vss vss nmos_lvt nfin=128
N_c7 s7 nbias y7 vss nmos_lvt nfin=128
N_n7 thn d7 s7 vss nmos_lvt nfin=32
N_p7 thp d7b s7 vss nmos_lvt nfin=32
N_ip7 d7b d7 vdd vdd pmos_lvt nfin=1
N_in7 d7b d7 vss vss nmos_lvt nfin=1
Cw_pd pd vss {cwire}
Cw_nb nb vss {cwire}
Cw_yb yb vss {cwire}
Cw_thp thp vss {cwire}
Cw_thn thn vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_yx yx vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_y6 y6 vss {cwire}
Cw_y7 y7 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_d0b d0b vss {cwire}
Cw_d1b d1b vss {cwire}
Cw_d2b d2b vss {cwire}
Cw_d3b d3b vss {cwire}
Cw_d4b d4b vss {cwire}
Cw_d5b d5b vss {cwire}
Cw_d6b d6b vss {cwire}
Cw_d7b d7b vss {cwire}
.ends thr_dac
