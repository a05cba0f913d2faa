# cdr_vote and prbs7_check: counts written as chains of increments

- Seen: after the centring's path was split (train_seq-centring-path.md), the same static timing
  of the synthesised rx_logic at the slow library corner (design run build/flow of 2026-12-19)
  read the word clock's worst paths in u_cdr (acc_q[19]: 4076 ps against 2000 ps) and u_check
  (err_cnt: -2352 ps of slack).
- Cause: both count the ones of a word with a loop of conditional increments (`if (...) n = n +
  1` for each of 16 symbol pairs in cdr_vote, each of 32 bits in prbs7_check). Synthesis keeps
  the loop's order: a 16-deep (32-deep) chain of small adders and multiplexers. In cdr_vote the
  vote's sign then went through the integral's add and clamp, the proportional step and the
  20-bit accumulator's add in series; the lock detector's window sums and comparisons after
  the vote added another 425 ps beyond the word clock once the rest was mended.
- Fix: the early and late flags (cdr_vote) and the mismatch flags (prbs7_check) are formed as
  bit vectors and counted by a balanced tree of pairwise sums (rtl/popcount32.sv, depth 5; a
  function of a package shared by both modules hung Icarus at time 0, its automatic variables
  apparently shared between the two modules' processes, so it is a module). In cdr_vote the
  three possible results of a vote (+1, -1, 0) of the integral, the accumulator and the lock
  window's verdict are formed from registers beforehand and the vote selects one. Every
  register takes the same value in every word clock as before: the loop's latency in word
  clocks, its gains and the model's reading of them (model/cdr.py) are unchanged. After the
  clock tree the PRBS checker's saturating total still missed by 26 ps at the slow corner (the
  flow's repair could not close it): the total now adds the last word's registered count
  (errw_q), one word clock later, and a registered clear drops the word that came with the clear,
  as before; err_word_o (what the margin scan reads) is unchanged.
- After: the synthesised netlist's worst word_clk path is -14 ps before any sizing (u_check's
  saturating counter), and the flow's floorplan repair ends at +17 ps (design run build/flow);
  the logic bench's cases pass on the changed RTL (design runs build/dev/lead/logic2, and
  build/dev/lead/logic3 with the checker's total one word later).
