# flow: clk_2g timed at 2 GHz while the training clocks the logic at up to 2.227 GHz

- Status on main: none of the tries below is merged. Main's RTL is the one before them and
  flow/constraint.sdc still times clk_2g at 500 ps (the flow rows met there in the clean-clone CI
  run of 2971c0b: setup slack 0.065 ns); the tries' RTL and SDC are on branch i22-logic (commits
  59c8d22, 749ebac, e202a74, d7275f9), to be merged only once a whole flow run meets setup and hold
  at 440 ps. The pending row logic-clk_2g-acquisition holds the best figure (-13.8 ps).

- Seen: the logic bench's case max_clk_2g (signoff sim run build/dev/logic_2 of 2026-12-20 at
  ab1f68d) read the fastest clk_2g from reset to DONE as 2.227 GHz (449 ps; example blocks,
  -100 ppm; 2.145 GHz on the ff blocks), for a moment during the offset trim while the model's PLL
  pulls in after lf_hold's release. The flow timed clk_2g at 500 ps: for that moment no timed path
  covered the logic.
- Choice: time the flow at the fastest clk_2g the training delivers, rather than hold the logic
  out of use during the pull-in (rtl/README.md, "clk_2g's timed rate", gives the reasons):
  flow/constraint.sdc's clk_2g_period 440 ps (2.273 GHz, 2 % above 2.227 GHz), word_clk with it at
  1760 ps; the ports' external budgets kept in ps at their nominal-period values (150 ps for din,
  400 ps for the register port, the word and the plant controls).
- First try, the RTL unchanged (signoff sim run build/dev/g_flow_1 of 2026-12-22, stopped after the
  clock tree): two paths missed. clk_2g: deser_1to4's decode of its counter into the per-cycle
  load enables of part_q and raw_q, 3 ps of slack with ideal clocks and no wires after the
  floorplan's repair (clk_2g's least period 437 ps). word_clk: cdr_vote's loop-filter update (the
  integral's add and clamp, the proportional step and the 20-bit add in series), -199 ps after the
  floorplan's repair and -82 ps after the clock tree's (58 endpoints, all u_cdr.acc_q).
- Fix (RTL; every register takes the value it took before, cycle for cycle: the old and new
  deser_1to4 and cdr_vote co-simulated side by side in Icarus over 100,000 word clocks of random
  words, enables and holds, the integral at its clamp in part of them, 0 mismatches):
  deser_1to4's part_q is a shift register with no enable, and raw_q's load is a flop (the
  counter's decode one cycle ahead); cdr_vote forms the three candidates of a vote in two
  registered stages (the integrals, then the accumulator's sums), valid because acc_q and
  integ_q move only at a vote, every DecimWords = 4 words (the parameter now 3..8, checked at
  elaboration).
- Second try, with that fix (signoff sim run build/dev/g_flow_2 of 2026-12-22, stopped after the
  clock tree): clk_2g's least period with ideal clocks 343 ps; word_clk missed by 52 ps after the
  floorplan's repair (train_seq's thr_q, the shared centring unit) and by 26.9 ps after the clock
  tree's (u_cdr.acc_q and integ_o, 32 endpoints): the vote's own path, the word's early and late
  counts (two 16-bit popcounts), the window's three-operand 9-bit sum dsum_q + early - late and its
  sign, then the vote's selection of the loop's next state.
- Third try: the vote's sign without the sum. dsum_q + x > 0 for the word's x = early - late
  (-16..16) is x > -dsum_q; with -dsum_q clamped to -17..17 (nsum_q, registered from dsum_d a word
  clock ahead) the comparison gives the same answer for every x, so the vote read early > late +
  nsum_q (a 7-bit add and compare). Co-simulated against the original: 0 mismatches. The flow
  (signoff sim run build/dev/g_flow_3 of 2026-12-22, stopped after global routing): +11.9 ps after
  the clock tree's repair, -21.3 ps after global routing's (14 endpoints, u_cdr.nsum_q): the clamp
  sat behind the window's three-operand sum, on the path into nsum_q.
- Fourth try, rethought rather than tuned (each try had removed the slowest path that the one
  before had shown, all in cdr_vote's one-word vote, and the third miss was that try's own clamp):
  the vote's arithmetic cut to one add after the counts on every path. nsum_q, the window's sum
  kept negated in a register of its own (nsum_q - early + late each word, -bias at a window's
  start, no clamp: |dsum_q| <= 32 + 16 (DecimWords - 1) sets its width), the vote early > late +
  nsum_q. Co-simulated: 0 mismatches. The flow (signoff sim run build/dev/g_flow_4 of 2026-12-22,
  stopped after global routing): +0.96 ps after the clock tree's repair, -48.1 ps after global
  routing's (48 endpoints, u_cdr.lgood_q and the loop's state: everything the vote selects).
- Fifth form: one count and one compare. n_bal = the ones of {is_early, ~is_late} = early + 16 -
  late (one 32-bit popcount in place of two 16-bit ones and their difference), nsum_q = 16 -
  dsum_q, and the vote is n_bal > nsum_q, n_bal < nsum_q: no add between the count and the
  compare. Co-simulated against the original cdr_vote as above: 0 mismatches. Were it to miss,
  the next form moves the word's counts out of the word clock altogether (counted a clk_2g cycle
  at a time beside the deserialiser and loaded with the raw word), not one more rearrangement of
  the same sum.
- After (signoff sim runs of 2026-12-22 at d7275f9): the logic bench build/dev/g_logic_4, 32
  cases, 0 failures, every figure but the CPU times and synth_cells as in build/dev/g_logic_1
  (59c8d22, the first fix), max_clk_2g_ghz 2.2276 against the 2.2727 timed (max_clk_2g_over_timed
  0.9801); the flow build/dev/g_flow_5: +0.77 ps after the clock tree's repair (the port lol),
  -13.8 ps after global routing's (24 endpoints, u_cdr.lgood_q: the vote still the slowest word_clk
  path), its detailed routing and one-corner reports not finished when this was written. Not met
  yet: the next form is the one named above.
