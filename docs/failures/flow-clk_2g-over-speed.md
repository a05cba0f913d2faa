# flow: clk_2g timed at 2 GHz while the training clocks the logic at up to 2.227 GHz

- Status on main: none of the tries below is merged yet. Main's RTL is the one before them and
  flow/constraint.sdc still times clk_2g at 500 ps (the flow rows met there in the clean-clone CI
  run of 2971c0b: setup slack 0.065 ns); the tries' RTL and SDC are on branch i22-logic (commits
  59c8d22, 749ebac, e202a74, d7275f9, then the sixth form's 474a198, ba79bb5, 6ae42b9), to be
  merged only once a whole flow run meets setup and hold at 440 ps. The sixth form's last version,
  6ae42b9, is the first to do so (below: +20.65 ps of setup, +24.1 ps of hold); the met item
  logic-clk_2g-acquisition's figures are at the end of this note.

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
- Sixth form: the word's counts out of the word clock (rtl/deser_1to4.sv's header, the word's
  crossing count). deser_1to4 counts the word's 16 pairs (early + 16 - late, and a crossing flag)
  beside the deserialiser, with the rule that cdr_vote applied; rx_logic takes the count into
  word_clk with the raw word (bal_q, cross_q beside raw_q); cdr_vote's vote is the compare of that
  register against nsum_q, then the selection, and cdr_vote keeps no register of the previous
  word's last symbol. Three versions:
  - First (474a198): each clk_2g cycle's four pairs summed and added to a partial count in clk_2g
    registers, the finished count loaded with the word. The pair flags, the four-pair sum and a
    5-bit add in one clk_2g cycle missed clk_2g by 334 ps at the floorplan's report (endpoint
    u_deser.cnt_sum_q; clk_2g's least period 774 ps with ideal clocks; signoff sim run
    build/dev/g_flow_6 of 2026-12-22, stopped after the floorplan, its folder reused by the next
    run). At the slow corner a full adder with its inverter takes 60-90 ps and a flop's clock to Q
    about 100 ps: a clk_2g cycle of 440 ps, less its 36.9 ps of uncertainty, holds two or three
    gates of arithmetic, not a count.
  - Second (ba79bb5): no sum within a clk_2g cycle. (1) The arriving cycle's pair flags from din_i,
    registered with din_q; (2) the cycle's two half-counts (two pairs each, 0..4) from the flags,
    shifted beside part_q and loaded with the word (hc_q); (3) their sum, eight operands, on the raw
    word's clk_2g -> word_clk path, under the two-period multicycle that the raw word already had
    (the constraints unchanged; their comment names the second path). The flow (signoff sim run
    build/dev/g_flow_6 of 2026-12-22 at ba79bb5, the whole flow): every flow row met, setup +0.22 ps
    at the slow corner (fast +141.1 ps), hold +23.1 ps at the fast corner (slow +52.9 ps), TNS 0,
    0 routing violations, flow_cpu_min 48.5. The slowest path, din[13] -> u_deser.pf_q[7]: the
    flags' gates sat behind the six hold buffers that din's 14 ps minimum delay puts on the input;
    word_clk's slowest +50.8 ps (train_seq's state into margin_scan's result), the count's sum
    into bal_q +438.8 ps (OpenSTA on that run's routed design at the slow corner). Its logic bench
    (signoff sim run build/dev/g_logic_6 of 2026-12-22 at c864006, the same RTL; folder reused)
    gave no result in cdr_track_p100 and cdr_track_m100: their bit-true check of model/cdr.py's
    CdrLogic read cdr_vote's last_d_q and last_e_q, which this form removes, so the bench gave no
    figures; the bench now takes that reference from the plant's log (tb/test_logic.py,
    cdr_logic_from_rtl, after checking that rx_logic's raw_q is the log's word).
  - Third (6ae42b9): no gate on din's path. The pair flags from din_q (against part_q's last
    symbol) registered, the half-counts a clk_2g cycle later, those of the word's cycles 0-2
    loaded with the word, and cycle 3, which reaches raw_q with no clk_2g cycle to spare, counted
    from raw_q itself on the way into word_clk with the sum.
  - Co-simulated (each version): the slice deser_1to4 -> rx_logic's word_clk registers -> cdr_vote
    of d7275f9 against the new one, side by side in Icarus, each with rx_logic's reset
    synchronisers (harness build/dev/g_cosim_6/cosim_tb.sv, with the third version's log there,
    cosim.log): the same din (four symbols a cycle, each edge late or early of its
    crossing; regimes of 2,500 words: 90 % late, 10 % late, balanced, 90 % of symbols repeating,
    random edges, random mixes), enable, hold, offset and bias (train_seq's word_clk registers,
    reset with the rest, en_i low for four word clocks after a reset), ten resets between edges;
    every register of the two slices (the deserialiser's word and clocks, raw_q, cdr_vote's loop,
    window, lock and candidate registers, phase_o, integ_o, locked_o) compared at every clk_2g
    cycle over 100,000 word clocks (400,010 clk_2g cycles): 0 mismatches; 17,751 votes (9,958 up,
    7,793 down), 6,039 word clocks at the integral's clamp, the lock set 13 times. The new count
    against the old one at every word clock: equal but in the first word after a reset (9 of the
    11 first words), whose first pair the old form counted against decisions reset to 0 and the
    new one against the cycle before; cdr_vote reads it only with en_i high, and train_seq holds
    en_i low from reset to the CDR step. With early and late swapped in the new rule the harness
    reports 70,298 mismatches in 20,000 word clocks. tests/test_model_cdr.py's bit-true test now
    runs deser_1to4 and cdr_vote joined as rx_logic joins them.
- After (signoff sim runs of 2026-12-22): the flow at 6ae42b9 (build/dev/g_v2_6/repo/build/dev/g_flow_6,
  in a clone of the branch at that commit, the whole flow, beside the second version's logic
  bench): every flow row met: clk_2g 0.44 ns, word_clk 1.76 ns, setup +20.65 ps at the slow corner
  (the port lol, the lost reference's word_clk register through the OR into ref_clk; fast +141.6
  ps), hold +24.1 ps at the fast corner (slow +55.2 ps), TNS 0 at both, derate 5 % at both, 0
  routing violations; clk_2g's slowest +70.0 ps (load_q into raw_q's load), word_clk's +64.0 ps
  (train_seq's thr_q); 11,998 cells, 1541.7 um2, 1.73 mW at the slow corner and 2.84 mW at the
  fast one, flow_cpu_min 42.9; the flow's own two-corner figures +20.65 ps setup and -1.87 ps
  hold (both corners in one session; the rows read each corner's own session).
  The logic bench at 250deae (that RTL, with the bench's reference taken from the plant's log;
  build/dev/g_logic_6, after the flow): 32 cases, 0 failures, max_clk_2g_ghz 2.2276 against the
  2.2727 timed (max_clk_2g_over_timed 0.9801), lint_warnings 0, synth_cells 9791; the tracking
  cases' bit-true check of CdrLogic 0 mismatches over 11,995 cycles each (cdr_track_p100,
  cdr_track_m100). Met: clk_2g's timed rate covers the training's fastest clk_2g with every flow
  row met at 440 ps.
- In CI (recorded 2026-12-23, when the met item logic-clk_2g-acquisition left `signoff/pending`):
  the clean-clone CI run of 55e96db from 2026-12-22T13:40Z times clk_2g at 440 ps (2.273 GHz),
  above the fastest clk_2g the training delivers (max_clk_2g_ghz 2.2276, max_clk_2g_over_timed
  0.9801), and meets every flow row there (setup +20.65 ps, hold +24.1 ps), with the word's
  crossing count made in clk_2g beside the deserialiser (the sixth form).
