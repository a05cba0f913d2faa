# rx_lane: phase A's edge samples reached the logic a ring period early (din7, din15)

**Seen.** On the schematic the edge demultiplexer of phase A (Xdm3, the c90 slicer's demux12) put
into din7 the edge sample between the previous cycle's u = 3 and this cycle's u = 0, and into
din15 the one between u = 1 and u = 2, where the logic's convention (din[4u + s], the edge sample
half a UI after data sample u) puts the edges after u = 1 and u = 3. Bench din_order (new) on the
circuit as it stood: din7 at slot 15 and din15 at slot 11 of the half-UI slots before the c0 edge
that makes the clk_2g edge, against the convention's 11 and 7; every other bit at its place,
din_bits_misplaced = 2 at tt (signoff sim run build/dev/din_order_before_tt of 2026-12-24, 12
clk_2g edges, each bit 100 % in agreement with its slot). On the whole transistor lane at tt the
link watch's slip rule on the lane's own din words (bench lane's new din_slips_per_window, the
worst of the four word alignments) counted 438.9 slips a 256-word window on the nominal lane
(12 in 7 words) and 548.6 on the ch10db lane (15 in 7 words) against the watch's SlipMaxCount of
32, with 0 symbol errors and the lane figures of the clean-clone CI run of d50fc4a to the digit
(sampling margin 56.4 and 49.7 mV: design run build/dev/lane_before_tt of 2026-12-24 in a copy of
the tree with the old wiring, bench lane at tt with its channel lane). With these din words the
shipped logic locks, then its link watch trips after DONE (the slips of every window are the
edge samples of phase A against the wrong pair of symbols), the sequencer leaves DONE, and off
frequency the CDR no longer follows.

**Cause.** Xdm3 was clocked by clk_2g / i2b, whose edges follow c0 (div2 #1). The c90 decision made
after u = 1 changes some 100 ps after c0 of u = 1 and is caught by the i2-family edge that follows
c0 of u = 3, in the place of the earlier sample of the pair (q0, din7); the edge after u = 3 is
caught by the next one, in q1 (din15) one cycle late. The demultiplexer table chose the clocks for
half a 4 GHz period of setup after each decision change and did not follow which sample then lands
in which bit. No bench looked: bench lane compares only the data demultiplexers' outputs, each
placed by its own slicer clock edge, and the logic bench's plant (model/plant.py) builds din from
the convention.

**Fix.** Xdm3 on q2 / q2b, as phase A's data demultiplexers: the edge after A's data sample is
caught by the same q2 edge as that sample, so din7 and din15 hold the edges after u = 1 and u = 3.
The decision changes 62.5 ps - t_cq + the divider's delay before that edge (some 75 ps; demux12's
setup at ck2 is 31 ps at ss) and the next change follows some 170 ps after it. q2 / q2b now carry
six demux12 clock pairs and clk_2g / i2b three: the clock runs' stand-in loads
(benches/blocks/pll_step.py, rotator.py) and the div2 block check's demux12 loads (clocking.py) are
now counted from rx_lane's instance lines (benches/blocks/common.py clock_pin_counts), where they
were written by hand. Two rows stay: din_order_misplaced (bench din_order, every corner) and
lane_din_slips (bench lane's din_slips_per_window, every corner).

**After.** Bench din_order at tt: din_bits_misplaced = 0, din7 at 11 and din15 at 7 (signoff sim
run build/dev/din_order_after_tt of 2026-12-24). Bench lane at tt (signoff sim run
build/dev/lane_after_tt of 2026-12-24): din_slips_per_window 0 on the nominal lane, its doubled-wire
lane and the ch10db lane, every lane row met; the moved clock loads moved the trainings' phase
codes (nominal 18, was 13): sampling margin 53.2 mV (56.4 in the clean-clone CI run of d50fc4a),
the ch10db lane 39.9 mV (49.7), its sampling instant 5 ps earlier against the model's. Bench
rotator at tt (build/dev/rotator_after_tt): 64 codes, monotonic, INL 2.49, DNL 1.10 LSB; bench
model at tt (build/dev/model_after_tt): every row as before (lock 41,836 word clocks, family
margin 47.3 mV, no link alarm).
