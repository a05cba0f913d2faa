* rx_lane: the shortreach_pam4_rx receive slice, wiring its leaf blocks (not a leaf; benches
* include it, it is never listed as a cell).
*
* Signal path: pads -> rx_term (50 ohm per side, 150 fF pad) -> ctle -> eight slicers, each with
* its thr_dac, -> eight demux12 -> din[15:0] at 2 GHz; beside them the eye monitor, a ninth slicer
* (Xmsl) with its own thr_dac (Xmdac, code tm_0..tm_7) and demux12 (Xmdmx) -> dm0 dm1 at 2 GHz.
* Clocking (phase-rotating PLL): ring_osc (4 GHz) -> four clk_buf -> c0 c90 c180 c270;
* c0/c180 -> div2 #1 (2 GHz: i2 i2b q2 q2b, where i2 is the port clk_2g) -> div2 #2 (1 GHz
* I/Q) -> quad_mux (quadrant p7 p6) -> xor_cp against ref, weighted by cp_dac (p5..p0) -> vctl on the
* loop_filter -> ring_osc.
*
* Slicer k (the thr_code order of the blocks page): k = 0 A-low, 1 A-middle, 2 A-high, 3 A-edge,
* 4 B-low, 5 B-middle, 6 B-high, 7 B-edge. Phase A data samples on c0, phase B on c180, the edge
* slicers on c90 (A) and c270 (B). Threshold code of slicer k: tk_0 (LSB) .. tk_7.
* The eye monitor samples with phase A's data slicers (c0, the same sp/sn) at its own threshold
* (code tm_0 (LSB) .. tm_7, its DAC on nbias like the others): the logic compares its decisions
* with those of one of phase A's data slicers (0 A-low, 1 A-middle, 2 A-high), one inner eye
* each. Its blocks stand last, after the clocking, so that a mismatched die's draws of every other
* instance (benches/mismatch.py, one stream in this file's order) stay as they were.
*
* Demux clocks: each slicer's decisions are caught by the div2 #1 edges that put them in the din
* bits of the logic's convention (din[4u+s], u = unit interval in time order within a 2 GHz period,
* s = 0 low, 1 middle, 2 high, 3 the edge sample half a UI after data sample u; bench din_order
* places every bit). A slicer's decision changes t_cq after its clock rises; q2 edges follow c180,
* i2 edges follow c0 (div2 #1, about 40 ps):
*   data A (c0):   ck2 = q2, ck2b = q2b; the eye monitor (c0) the same
*   edge A (c90):  ck2 = q2, ck2b = q2b (the edge after A's data sample, caught by the same q2 edge
*                  as that sample: its decision changes 62.5 ps - t_cq + the divider's delay before
*                  the edge, some 75 ps, against demux12's 31 ps of setup at ss)
*   data B (c180): ck2 = i2, ck2b = i2b
*   edge B (c270): ck2 = q2, ck2b = q2b
* u = 0 is B q0, u = 1 is A q0, u = 2 is B q1, u = 3 is A q1, and each phase's edge demux12 gives
* the edges after its own data samples in the same places (din3 / din11 after u = 0 / 2, din7 /
* din15 after u = 1 / 3); the B-phase data outputs change after i2 rises and the others after q2
* rises, so the logic reads each group in the half period where it is steady. The monitor's dm0
* is phase A's u = 1 decision and dm1 its u = 3 decision (as din5 and din13 of A-middle).
*
* Ports: vdd vss, padp padn (in, from the AC coupling) ref (1 GHz reference) ibias (20 uA in)
*   b0..b4 (band) p0..p7 (rotator code: p7 p6 quadrant, p5..p0 DAC) tk_0..tk_7 (thresholds)
*   cal hold (controls) bst0 bst1 (the CTLE's boost code, LSB first: the logic's bst_code, which the
*   training chooses; bench lane ties the trained code) tm_0..tm_7 (the eye monitor's threshold
*   code, LSB first: the logic's mon_code) din0..din15 dm0 dm1 (the monitor's decisions) clk_2g (out)
* vdd and vss come first: ngspice 45 replaces a subcircuit port named like a global parameter
* (vdd) with that parameter when the port stands past the 100th place, and this top has 114
* ports (docs/failures/rx_lane-supply-port-place.md).
.subckt rx_lane vdd vss padp padn ref ibias b0 b1 b2 b3 b4 p0 p1 p2 p3 p4 p5 p6 p7
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t0_7 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6 t5_7
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6 t6_7 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 t7_6 t7_7
+ cal hold bst0 bst1 tm_0 tm_1 tm_2 tm_3 tm_4 tm_5 tm_6 tm_7
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dm0 dm1
+ clk_2g

* bias and front end
Xbias   ibias nbias pbias vdd vss bias
Xterm   padp padn vdd vss rx_term
Xctle   padp padn sp sn cal bst0 bst1 nbias vdd vss ctle

* threshold DACs and slicers (k = 0..7)
Xdac0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t0_7 th0p th0n nbias vdd vss thr_dac
Xdac1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 th1p th1n nbias vdd vss thr_dac
Xdac2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 th2p th2n nbias vdd vss thr_dac
Xdac3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 th3p th3n nbias vdd vss thr_dac
Xdac4 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 th4p th4n nbias vdd vss thr_dac
Xdac5 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6 t5_7 th5p th5n nbias vdd vss thr_dac
Xdac6 t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6 t6_7 th6p th6n nbias vdd vss thr_dac
Xdac7 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 t7_6 t7_7 th7p th7n nbias vdd vss thr_dac
Xsl0 sp sn th0p th0n c0   s0q s0qb vdd vss slicer
Xsl1 sp sn th1p th1n c0   s1q s1qb vdd vss slicer
Xsl2 sp sn th2p th2n c0   s2q s2qb vdd vss slicer
Xsl3 sp sn th3p th3n c90  s3q s3qb vdd vss slicer
Xsl4 sp sn th4p th4n c180 s4q s4qb vdd vss slicer
Xsl5 sp sn th5p th5n c180 s5q s5qb vdd vss slicer
Xsl6 sp sn th6p th6n c180 s6q s6qb vdd vss slicer
Xsl7 sp sn th7p th7n c270 s7q s7qb vdd vss slicer

* demultiplexers: dm k -> din (see the table in the header)
Xdm0 s0q q2 q2b din4  din12 vdd vss demux12
Xdm1 s1q q2 q2b din5  din13 vdd vss demux12
Xdm2 s2q q2 q2b din6  din14 vdd vss demux12
Xdm3 s3q q2 q2b din7  din15 vdd vss demux12
Xdm4 s4q clk_2g i2b din0  din8  vdd vss demux12
Xdm5 s5q clk_2g i2b din1  din9  vdd vss demux12
Xdm6 s6q clk_2g i2b din2  din10 vdd vss demux12
Xdm7 s7q q2 q2b din3  din11 vdd vss demux12

* clocking: ring, buffers, dividers, rotator, phase detector and charge pump, loop filter
Xring  vctl b0 b1 b2 b3 b4 r0 r90 r180 r270 nbias vdd vss ring_osc
Xcb0   r0   c0   vdd vss clk_buf
Xcb90  r90  c90  vdd vss clk_buf
Xcb180 r180 c180 vdd vss clk_buf
Xcb270 r270 c270 vdd vss clk_buf
Xdiv1  c0 c180 clk_2g i2b q2 q2b vdd vss div2
Xdiv2  clk_2g i2b i1 i1b q1 q1b vdd vss div2
Xqmux  i1 i1b q1 q1b p6 p7 pa pb vdd vss quad_mux
Xcpdac p0 p1 p2 p3 p4 p5 ia ib nbias vdd vss cp_dac
Xxorcp pa pb ref ia ib vctl vdd vss xor_cp
Xlf    vctl hold vdd vss loop_filter

* the eye monitor: a ninth slicer on phase A's data clock with its own threshold DAC and demux12,
* clocked like phase A's data demultiplexers (its nets' wire loads are its blocks' own, as for
* every net of this file: thr_dac's thp/thn, slicer's q/qb, demux12's q0/q1)
Xmdac  tm_0 tm_1 tm_2 tm_3 tm_4 tm_5 tm_6 tm_7 thmp thmn nbias vdd vss thr_dac
Xmsl   sp sn thmp thmn c0 smq smqb vdd vss slicer
Xmdmx  smq q2 q2b dm0 dm1 vdd vss demux12
.ends rx_lane
