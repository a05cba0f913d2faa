# train_seq: the centring's last word ran the slicers' word through the counters into the centres

- Seen: the first synthesis of rx_logic in the stock OpenROAD flow (flow/, slow library corner,
  design run build/flow of 2026-12-19, static timing on the synthesised netlist before any
  repair): the worst setup path of word_clk ran from raw_q (the slicers' word) to
  u_train.thr_q[57] in 4239 ps against a 2000 ps word clock (slack -2277 ps).
- Cause: in the state SCentreCount, the last word of a trial code was counted, compared
  (keep the trial bit or not), and, after the second pass, turned into the outer centres, the
  signal's offset and the middle and edge correction, all in the same word clock: the count
  (a popcount and an accumulator), the keep comparison, the two 8-bit means or the 2 r - d
  extrapolation with its saturation, then the correction's sums and its saturation, one adder
  after another. The logic bench (Icarus, zero delay) cannot see a path's length.
- Fix: three states, each starting from registers: SCentreDecide (the trial bit kept or not, from
  the registered counts), SCentreCalc (the outer centres from the registered results of both
  passes) and SCentreMid (the middle and edge correction from the registered outer centres).
  Training takes three more word clocks a trial code at most; the results are the same codes.
  The register map's train_state gains the codes 9, 10 and 11 (all three read as centring).
- After: the path is gone from the synthesised netlist's worst list (design run build/flow, the
  same static timing); the logic bench's cases pass on the changed RTL (design run
  build/dev/lead/logic2); the flow's figures are those of the signoff run that the datasheet
  names.

For a smaller logic: the centres and the middle-and-edge correction are formed one slicer
a word clock by one shared unit from registers (eight word clocks, two before), and the keep test
of each trial code is a score per slicer (4 x above - qualified / q) fed from the word's
registered counts, the same decision as comparing the two counts. The same codes on every case
compared (design runs build/dev/base_cases against build/dev/after2_cases of 2026-12-20 in the
worktree of the reset change); the logic bench passes (build/dev/logic_2 there); train_seq alone 2,411
generic cells against 3,908.
