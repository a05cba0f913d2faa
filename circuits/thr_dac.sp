* thr_dac: threshold DAC of one slicer, 8 bits offset binary (code 128 = zero threshold), about
*   2 mV a code at the slicer input, positive codes raising the threshold (thp - thn).
* Topology: two voltage-mode R-2R ladders, one a side, each bit's ladder leg steered between the
*   rails. Bit k drives inverter Nnk/Npk (output bk = not dk, the leg of the thn ladder) and
*   inverter Nnkb/Npkb (output tk = dk, the leg of the thp ladder); each leg is 2R, the ladder
*   nodes lp0..lp6 / ln0..ln6 are joined by R, and the MSB node is the output itself. The thp
*   ladder ends in 2R to vss, the thn ladder in 2R to vdd, so (Thevenin, R out)
*     v_lad(thp) = vdd * code / 256,  v_lad(thn) = vdd * (256 - code) / 256,
*   and their difference vdd * (2 code - 256) / 256 is zero at code 128. R_pU/R_nU to vdd and
*   R_pD/R_nD to vss attenuate it by a = G_lad / G_total and set the common mode:
*     thp - thn = a * vdd * (2 code - 256) / 256,  (thp + thn) / 2 = (a / 2 + G_up / G_total) vdd.
*   The weights come from the resistor ratios alone (the passives are ideal and scale together with
*   rscale), so the transfer is linear and monotonic by construction; a transistor's threshold
*   offset only moves its driver's on resistance (below 2 % of a 120 k leg), never a weight by
*   itself. Why not transistor current units: with 10 mV of threshold sigma on each device, one
*   unit source of weight w has a current error of w * gm/ID * 10 mV; a monotonic carry needs it
*   below about 1/4 LSB (4 sigma over 30 seeds), so even heavily degenerated units (gm/ID 3 /V)
*   allow w <= 8: 31 thermometer segments and a 5-to-31 decoder, some 250 devices a DAC (the
*   first cut, 59 devices in weak inversion, made a 97 mV step at 127 -> 128 with +10 mV on the
*   MSB; docs/failures/thr_dac-mismatch-carry.md).
* Ports: d0 ... d7 (in, rail-to-rail, d0 the LSB; each drives only two gates) thp thn (out, to
*   one slicer's auxiliary pair: gates only, no DC load) nbias (in, not used: kept for the port
*   order of the blocks page; the ladders need no bias) vdd vss.
* Sizes:
*   R = 60k (legs 2R = 120k), made 60.9k / 121.8k with the drivers' r (below): the ladder's
*     Thevenin resistance is the series resistor, 60.9k, and the output resistance
*     R_T = 1 / G_total = 1 / (1/60.9k + 1/42.5k + 1/360k) = 23.4 k a side, so C_p/C_n (100 fF,
*     against the slicer's kick-back) settle a code step with tau = 2.3 ns; supply 9.3 - 29.2 uA
*     over the codes at tt (benches/blocks/dac.py), against 143 uA for the first cut.
*   R_pU/R_nU 42.5k, R_pD/R_nD 360k: a = (1/60.9k) / (1/60.9k + 1/42.5k + 1/360k) = 0.3843, so
*     2 a vdd / 256 = 2.102 mV a code at 0.70 V (1.997 / 2.207 mV at ss / ff, vdd 0.665 / 0.735 V:
*     the step follows vdd, not rscale); common mode (a / 2 + G_up / G_total) vdd =
*     (0.1922 + 0.5507) vdd = 0.520 V at tt, 0.494 / 0.546 V at ss / ff, the CTLE's output common
*     mode (0.523 / 0.499 / 0.537 V, circuits/ctle.sp), where the slicer's threshold gain is about 1.
*     The step is sized for the DAC's reach at ss, where vdd is lowest: a slicer's outer threshold
*     sits 69-70 codes from its zero code there and the slicers' and DACs' own offset reaches
*     92 mV over the 30 seeds, and both must fit in the 128 codes a side with 8 to spare
*     (bench slicer_offset's outer_codes_spare_min; docs/failures/ctle-offset-dac-reach.md,
*     attempt 2). The first sizing, R_pU/R_nU 41k and R_pD/R_nD 210k (a = 0.3603, 1.970 mV a code,
*     common mode 0.501 V), was set for the CTLE before its redesign, whose output sat at 0.50 V; with
*     the redesigned CTLE at 0.523 V it gave 1.94 / 1.81 mV a code at the slicer input at tt / ss and
*     left 6 codes spare at ss. (With 60k, as this header first worked it, the 41k / 210k pair
*     gave a = 0.3638; the measured steps fit 60.9k.)
*   Drivers: nmos_slvt nfin=3 and pmos_slvt nfin=4 in every inverter. In triode at vgs = 0.70 V,
*     vds = 0.10 V a fin carries 18.4 uA (gmid_nmos_slvt_tt.csv row vgs=0.700 vds=0.100) and
*     14.0 uA (gmid_pmos_slvt_tt.csv, same row): 55 / 56 uA, so the pull-down and pull-up
*     resistances are equal, r = 1.8 k; a leg carries at most 6 uA, so the driver drops at most
*     11 mV. A leg is then 2R + r: the series resistors are R + r/2 = 60.9k and the end
*     resistors 2R + r = 121.8k, which keeps the ladder binary. With 10 mV on a driver, r moves
*     by 10 mV / (0.70 - 0.23 V) = 2 % (vth 0.23 V, same rows), 36 ohm on a 121.8 k leg: 0.03 %
*     of a weight, 0.04 LSB on the MSB.
*   C_p/C_n 100 fF: the slicer's auxiliary gate (4 fins) kicks 0.7 V through about 0.05 fF of
*     gate-drain capacitance (cgg 57 aF a fin, gmid_nmos_slvt_tt.csv row vgs=0.500 vds=0.500,
*     a quarter of it to the drain): 0.35 mV on 100 fF, decaying with tau = R_T C = 2.3 ns.
* Measured (benches/blocks/dac.py --corner tt / ss / ff --part thr, design runs
*   build/dev/dac_mm_<corner> of 2026-12-20 in the worktree of this change, on this netlist):
*   thp - thn 2.103 / 1.995 / 2.208 mV a code at the DAC output, code 128 +0.10 / -0.14 / +0.18 mV,
*   range -269 ... +267 mV at tt, INL 0.05 / 0.07 / 0.08 LSB, DNL 0.09 / 0.14 / 0.16 LSB, monotonic;
*   common mode 520 / 494 / 546 mV for every code; supply 9.3-29.2 / 8.4-24.8 / 11.4-36.0 uA over
*   the codes. 30 seeds of 10 mV on each of the 32 transistors: no non-monotonic step at tt, ss
*   or ff, least step 0.997 / 0.848 / 0.995 LSB, 127 -> 128 step 1.08-1.11 / 0.85-0.88 /
*   1.15-1.17 LSB, worst DNL 0.11 / 0.15 / 0.17 LSB, code 128 within 0.13 / 0.20 / 0.20 mV.
*   At the slicer input (benches/blocks/slicer.py --no-mismatch, design runs build/dev/slicer_tt,
*   _ss, _ff of 2026-12-20 with this netlist): 2.28 / 1.96 / 2.57 mV a code at 0.50 V input common
*   mode (3.13 / 1.77 at 0.40 / 0.60 V at tt), code 128 +0.12 / -0.12 / +0.22 mV, range -294 ...
*   +291 / -256 ... +254 / -337 ... +335 mV; at the CTLE's own common mode (bench slicer_offset's
*   dac_step_mv) 2.00 / 2.30 mV at ss / ff.
.subckt thr_dac d0 d1 d2 d3 d4 d5 d6 d7 thp thn nbias vdd vss
* bit drivers: bk = not dk drives the thn ladder, tk = dk the thp ladder
Nn0 b0 d0 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np0 b0 d0 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn0b t0 b0 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np0b t0 b0 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn1 b1 d1 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np1 b1 d1 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn1b t1 b1 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np1b t1 b1 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn2 b2 d2 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np2 b2 d2 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn2b t2 b2 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np2b t2 b2 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn3 b3 d3 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np3 b3 d3 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn3b t3 b3 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np3b t3 b3 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn4 b4 d4 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np4 b4 d4 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn4b t4 b4 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np4b t4 b4 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn5 b5 d5 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np5 b5 d5 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn5b t5 b5 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np5b t5 b5 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn6 b6 d6 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np6 b6 d6 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn6b t6 b6 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np6b t6 b6 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn7 b7 d7 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np7 b7 d7 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn7b t7 b7 vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np7b t7 b7 vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* thp ladder: legs from tk, end 2R + r to vss
R_pL0 lp0 t0 {120k*rscale}
R_pL1 lp1 t1 {120k*rscale}
R_pL2 lp2 t2 {120k*rscale}
R_pL3 lp3 t3 {120k*rscale}
R_pL4 lp4 t4 {120k*rscale}
R_pL5 lp5 t5 {120k*rscale}
R_pL6 lp6 t6 {120k*rscale}
R_pL7 thp t7 {120k*rscale}
R_pS0 lp0 lp1 {60.9k*rscale}
R_pS1 lp1 lp2 {60.9k*rscale}
R_pS2 lp2 lp3 {60.9k*rscale}
R_pS3 lp3 lp4 {60.9k*rscale}
R_pS4 lp4 lp5 {60.9k*rscale}
R_pS5 lp5 lp6 {60.9k*rscale}
R_pS6 lp6 thp {60.9k*rscale}
R_pT lp0 vss {121.8k*rscale}
* attenuation and common mode, kick-back capacitor
R_pU thp vdd {42.5k*rscale}
R_pD thp vss {360k*rscale}
C_p thp vss {100f*cscale}
* thn ladder: legs from bk, end 2R + r to vdd (code 128 gives zero)
R_nL0 ln0 b0 {120k*rscale}
R_nL1 ln1 b1 {120k*rscale}
R_nL2 ln2 b2 {120k*rscale}
R_nL3 ln3 b3 {120k*rscale}
R_nL4 ln4 b4 {120k*rscale}
R_nL5 ln5 b5 {120k*rscale}
R_nL6 ln6 b6 {120k*rscale}
R_nL7 thn b7 {120k*rscale}
R_nS0 ln0 ln1 {60.9k*rscale}
R_nS1 ln1 ln2 {60.9k*rscale}
R_nS2 ln2 ln3 {60.9k*rscale}
R_nS3 ln3 ln4 {60.9k*rscale}
R_nS4 ln4 ln5 {60.9k*rscale}
R_nS5 ln5 ln6 {60.9k*rscale}
R_nS6 ln6 thn {60.9k*rscale}
R_nT ln0 vdd {121.8k*rscale}
* attenuation and common mode, kick-back capacitor
R_nU thn vdd {42.5k*rscale}
R_nD thn vss {360k*rscale}
C_n thn vss {100f*cscale}
* wire loads: every internal net and the two outputs
Cw_b0 b0 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_lp0 lp0 vss {cwire}
Cw_lp1 lp1 vss {cwire}
Cw_lp2 lp2 vss {cwire}
Cw_lp3 lp3 vss {cwire}
Cw_lp4 lp4 vss {cwire}
Cw_lp5 lp5 vss {cwire}
Cw_lp6 lp6 vss {cwire}
Cw_ln0 ln0 vss {cwire}
Cw_ln1 ln1 vss {cwire}
Cw_ln2 ln2 vss {cwire}
Cw_ln3 ln3 vss {cwire}
Cw_ln4 ln4 vss {cwire}
Cw_ln5 ln5 vss {cwire}
Cw_ln6 ln6 vss {cwire}
Cw_thp thp vss {cwire}
Cw_thn thn vss {cwire}
.ends thr_dac
