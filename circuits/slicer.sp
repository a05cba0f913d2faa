* slicer: StrongARM comparator with an auxiliary threshold pair, and a set-reset latch that holds
*   the decision for a whole clock cycle.
* Topology: clocked tail N0; main pair N1 (inp) / N2 (inn) and auxiliary pair N3 (thp) / N4 (thn)
*   share the tail and the integration nodes da/db, cross-wired (thp with inn on db, thn with inp on
*   da), so the decision is q = 1 when (inp - inn) > g * (thp - thn), g ~ 1 (equal pairs; g moves
*   with the input common mode, see the bench). Cross-coupled N5-N8 regenerate on oa/ob; N9-N12
*   reset oa, ob, da, db to vdd while clk is low. Inverters N13-N16 (sa = not oa, sb = not ob) give
*   oa/ob a load that does not depend on the held state, and N25-N28 buffer them again (ra = not sa,
*   rb = not sb); q is pulled up by ra low (N17) and down by sb high (N18), qb likewise (N19 from rb,
*   N20 from sa); weak rvt keepers N21-N24 hold q/qb through the reset phase. No device whose gate is
*   oa, ob, da or db has a source or drain on q/qb, so the slicer has no memory of its last decision
*   (docs/failures/slicer-memory-pullups.md: N17/N19 gated by oa/ob gave 3-8 mV).
* Ports: inp inn (in, common mode 0.40-0.60 V) thp thn (in, from thr_dac) clk (in, rail-to-rail,
*   evaluates on the rising edge) q qb (out, rail-to-rail; q = 1 when inp wins) vdd vss.
* Behaviour (benches/blocks/slicer.py --no-mismatch at tt / ss / ff, design runs
*   build/dev/slicer_<corner> of 2026-12-20 in the worktree of thr_dac's step sized for ss, on this
*   netlist with its junction areas and that thr_dac, common mode 0.743 vdd; the mismatch
*   sensitivities below are from the run before it, build/dev/slicer_tt with the first thr_dac):
*   corner                                         tt            ss            ff
*   t_cq at +-5 mV, 0.40 / 0.50 / 0.60 V cm         29.9/29.1/29.1 40.2/39.3/39.4 24.1/23.3/23.2 ps
*   t_cq at +-20 mV, 0.50 V                         26.1          35.0          20.9  ps
*   threshold a code at 0.50 V                      2.28          1.96          2.57  mV
*   threshold a code at 0.40 / 0.60 V               3.13/1.77     2.67/1.57     3.64/2.01 mV
*   threshold at code 128, 0.50 V                   +0.12         -0.12         +0.22 mV
*   threshold at codes 0 / 255                      -294/+291     -256/+254     -337/+335 mV
*   memory T1 - T0 (hyst_*, 5 cases, 0.05 mV steps) <= 0.05       <= 0.05       <= 0.20 mV
*   follow errors / glitches (54 cycles)            0 / 0         0 / 0         0 / 0
*   least input resolved in half a cycle            20            50            20    uV
*   kick-back (500 ohm a side) diff / cm            0.64/6.1      0.34/4.7      1.06/7.6 mV
*   supply at 4 GHz (clock driver not included)     22.7          21.5          26.4  uA
*   input C clk low / decided                       0.09/0.26     0.08/0.22     0.09/0.32 fF
*   clk input C (clk low)                           1.20          1.21          1.37  fF
*   q/qb change t_cq after clk rises and hold until the next rising edge plus t_cq. The memory is
*   the threshold after a 1 minus after a 0 (the input twice 150 mV to one side, then the trial).
*   least_resolved is limited by the bisection's 0.05 mV centre at ss (the ladder's next step is 50
*   uV), not by regeneration. Mismatch sensitivity (tt): 10 mV on N1-N4 moves the threshold by
*   10.0-10.4 mV, N5/N6 11.8, N7/N8 3.6-3.7, N9-N12 2.1-2.7, N13-N16 0.07-0.59 mV; root sum of
*   squares 27.3 mV, the DAC's smaller side covers 9.5 of it.
*   The buffering costs one inverter on q's rising edge: t_cq at ss was 32.7 ps (+-5 mV) with N17/N19
*   on oa/ob (build/dev/h1/after/slicer_ss, with the junction areas), 39.2 ps now.
* Sizes (design/tables/, rows by vgs/vds):
*   N1-N4 nmos_slvt nfin=4: input capacitance small for 8 slicers on the CTLE: cgg 57 aF/fin
*     (gmid_nmos_slvt_tt.csv row vgs=0.500 vds=0.500) -> 0.23 fF of gate per input; 27 uA/fin
*     there (20.7 uA/fin at ss, gmid_nmos_slvt_ss.csv same row). The aux pair equals the
*     main pair so that g = 1 at equal common modes (by symmetry, linear even at large signal).
*   N0 nmos_slvt nfin=32: 18.4 uA/fin at vgs=0.70 vds=0.10 (gmid_nmos_slvt_tt.csv) -> 590 uA,
*     above what the 16 input fins draw at vgs=0.50 (16 x 27 uA, row vgs=0.500 vds=0.500), so the
*     tail node stays low and the pairs' gm ratio depends little on the common mode. With nfin=8
*     the threshold gain moved 3.2x over 0.40-0.60 V (docs/failures/slicer-threshold-gain-cm.md).
*   N5/N6 nmos_slvt, N7/N8 pmos_slvt nfin=4: regeneration; tau_regen 2.1 ps at 0.70 V and 3.0 ps
*     at 0.65 V (delay_latch_slvt_tt.csv / _ss.csv rows vdd=0.700 / 0.650, nfin=2 pair there), so
*     5 mV resolves to rail in ~ln(0.7/0.005) = 5 tau, ~15 ps at ss, well inside half a 4 GHz cycle.
*   N9-N12 pmos_slvt nfin=2: reset within the 125 ps low phase: 34 uA/fin at vsg=0.70 vsd=0.35
*     (gmid_pmos_slvt_tt.csv), 24 uA/fin at ss (gmid_pmos_slvt_ss.csv): 48 uA charges 1 fF by
*     0.7 V in 15 ps.
*   N13-N16 inverters nfin=2: one inverter delay (FO4 6.9 ps, delay_inv_slvt_tt.csv row vdd=0.700;
*     9.0 ps at ss, delay_inv_slvt_ss.csv row vdd=0.650); they isolate oa/ob from the latch state:
*     the first cut drove a NAND
*     latch directly and its state-dependent load gave more than 20 mV of hysteresis
*     (docs/failures/slicer-nand-latch-hysteresis.md).
*   N25-N28 inverters nfin=2: the size of N13-N16; they load sa/sb with one inverter each (so sa and
*     sb, which drive N20/N18 with drains on the held qb/q, are two inverters away from oa/ob), and
*     turn sa/sb back into the low-active ra/rb that the PMOS pull-ups need.
*   N17-N20 nfin=3: drive q/qb (1 fF bench load for demux12 plus cwire) and overpower the keepers.
*   N21-N24 rvt nfin=1: keepers, 31 / 25 uA per fin (n / p) at vgs=0.70 vds=0.35
*     (gmid_nmos_rvt_tt.csv, gmid_pmos_rvt_tt.csv) against 3 x 42 / 3 x 34 uA for the slvt drivers
*     N17-N20 (gmid_nmos_slvt_tt.csv, gmid_pmos_slvt_tt.csv, same rows): the drivers win by 4x.
* Mismatch: the bench moves each matched device by delvtrand=+10 mV (a positive delvtrand makes
*   the device stronger: +4.7 % drain current on an nmos_slvt at vgs=0.45 and +5 % on a pmos_slvt,
*   a design run at tt whose script was not kept), so +10 mV on N1 (inp) moves the threshold by
*   -10.0 mV (build/dev/slicer_tt; -10.5 mV before the junction areas).
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); the tail, integration and regeneration nodes gain
*   junction capacitance (tail 0.43 fF from N0's 32 fins); no size changed.
*   The figures above are with them (the junction areas came before the buffering N25-N28, which
*   carry them too).
.subckt slicer inp inn thp thn clk q qb vdd vss
* tail, clocked
N0 tail clk vss vss nmos_slvt nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=9.32e-07 pdej=9.32e-07
* main input pair: inp discharges da, inn discharges db
N1 da inp tail vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N2 db inn tail vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* auxiliary threshold pair, cross-wired: thp acts with inn, thn with inp
N3 db thp tail vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N4 da thn tail vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* regenerative latch
N5 oa ob da vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N6 ob oa db vss nmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N7 oa ob vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N8 ob oa vdd vdd pmos_slvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* reset (clk low): outputs and integration nodes to vdd
N9  oa clk vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N10 ob clk vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N11 da clk vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N12 db clk vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* set-reset latch: inverters give sa = not oa, sb = not ob (equal, state-independent load on oa/ob),
* and ra = not sa, rb = not sb (N25-N28, buffered copies of oa/ob); q is pulled up by ra low and down
* by sb high, qb up by rb low and down by sa high; weak keepers hold. No gate on oa/ob/da/db has a
* drain or source on the held q/qb (docs/failures/slicer-memory-pullups.md).
N13 sa oa vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N14 sa oa vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N15 sb ob vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N16 sb ob vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N25 ra sa vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N26 ra sa vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N27 rb sb vdd vdd pmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N28 rb sb vss vss nmos_slvt nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N17 q ra vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
N18 q sb vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
N19 qb rb vdd vdd pmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
N20 qb sa vss vss nmos_slvt nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
N21 q qb vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N22 q qb vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N23 qb q vdd vdd pmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N24 qb q vss vss nmos_rvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw_tail tail vss {cwire}
Cw_da da vss {cwire}
Cw_db db vss {cwire}
Cw_oa oa vss {cwire}
Cw_ob ob vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_ra ra vss {cwire}
Cw_rb rb vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends slicer
