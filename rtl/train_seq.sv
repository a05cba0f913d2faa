// train_seq: the start-up sequencer, each step with a time-out in reference time and a failed state.
//
// Time-outs count tick_i (ref_monitor.sv: one word clock every 256 reference cycles, 256 ns at 1 GHz),
// never word clocks, so that a slow oscillator times out in the reference's time. A stopped
// oscillator stops this sequencer too: that is ref_monitor's watchdog and the port lol. A stopped
// reference stops the ticks: ref_lost_i (no tick for 4096 word clocks) fails every step but idle.
//
//   SBand     lf_hold high (loop filter at its preset), band_search from the slowest band
//   STrim     lf_hold released (the PLL settles meanwhile), cal_en high: offset_trim of the 8 slicers
//   SPllWait  the rest of PllSettleTicks since the band was chosen
//   SCdr      cdr_vote enabled (middle and edge slicers at their zeros) until it reports lock; at
//             the lock, band_search's frequency check starts (it runs through the centring)
//   SCentre*  centring of the outer thresholds by a blind level estimate (CDR still running):
//             Settle, Count (words counted), Decide (the trial bit kept or not, one word clock),
//             Calc (the outer centres from both passes, one outer slicer a word clock: four word
//             clocks), Mid (the middle and edge correction from those centres, one slicer a word
//             clock: four word clocks). Calc and Mid share one arithmetic unit (the centring unit below),
//             stepped over the slicers by cidx_q. Decide, Calc and Mid each start from registers,
//             so that no path runs from the slicers' word through the counters into the centres
//             within one 2 ns word clock (the flow's slow corner: 4.2 ns in one path before the
//             split, docs/failures/train_seq-centring-path.md)
//   SCheck    the checks a beat cannot pass: PrbsSettleWords, then the PRBS checker cleared and run
//             on the live decisions for PrbsCheckWords words (more than PrbsMaxErrors errors fail);
//             the CDR's integral must not touch its clamp (CdrIntegMaxLsb, cdr_vote's IntegMaxLsb)
//             from the lock to the check's end: a loop at its clamp follows no further offset
//   SFreq     the frequency check's count (the oscillator against the reference) must be in and
//             within band_search's window; then done, or failed with every check's bit
//   SDone     thresholds trained; locked_o = SDone and the CDR's lock. The reference's watch keeps
//             counting the oscillator (ref_monitor.sv): its loss of lock (lost_i) fails the step
//             with bit 11, a lost reference with bit 10 (loss_o, one word clock, counts either in
//             rx_regs' LOSS); with relock_i (CFG[9]) a loss of lock by the watch starts a new
//             training at once, as start_i would (a lost reference does not: it would fail again at
//             once; the integrator starts one when the reference is back)
//   SFailed   a step failed or timed out: fail_o says which (held until the next start)
//   SSearch   a boost code or a vote bias just set: a count of words for the CTLE and the
//             CDR to settle, then (the chosen code, the last bias) the CDR's lock, time-out
//             CdrTimeoutTicks, fail bit 4
//   SScan     margin_scan runs in one of its modes (the checker on the live decisions),
//             then the score (the least of its six results, one a word clock) or the bias step
//
// Boost and sampling point (skipped, with bst_o at boost_fix_code_i and the bias 0, when
// boost_fix_i (CFG[12]) is set at the start: the training is then the one without these searches,
// cycle for cycle, at that code). From the start bst_o is BoostCodeDefault (2) and the bias 0; after the
// first centring:
//   1. for each code c = 2, 0, 1, 3 (the default first, see the tie rule below): bst_o = c; every slicer back at its zero, the outer ones at
//      zero +- OuterGuessCodes (as after SPllWait); BoostSettleWords (256) words: the CTLE settles in
//      nanoseconds, and the CDR's lock point moves between codes (model/pulse.py lock_time_s on
//      the tt pulses of tests/cases/blocks_tt_boosts_*.json: 6.8 ps from code 0 to 3 on ch2db,
//      13.8 on the bench channel, 15.9 on ch10db, at most 4.1 codes) at the loop's slew of KpLsb,
//      0.3125 code a vote of 4 words (0.078 code a word: 53 words), five times over; the centring (the steps above, no wait for the lock); then
//      margin_scan in mode 1 (phase A's low, middle and high thresholds, up and down, the PRBS
//      checker on the live decisions as in SCheck): score = the least of the six results (steps).
//      A centring that finds no eye scores 0 and fails nothing. The code kept is the default
//      (BoostCodeDefault, 2) unless another wins by the tie rule below (all scores 0: code 2).
//      The scores are scores_o.
//   2. the chosen code: bst_o = best, the thresholds as in 1, BoostSettleWords, then the CDR's lock
//      (a wandering loop at a closed code may have lost it), the centring, where no eye fails (bit
//      5). The clamp flag (bit 8) restarts here: it judges the chosen code's loop, a closed eye's
//      wander during the search judges nothing.
//   3. the bias search: margin_scan in mode 2 (the phase item: up steps u, earlier; down steps d,
//      later) at the present bias; u = d: done; else the bias moves by the step (16, then 8, 4, 2,
//      1), down when u > d (the sample late of the eye's centre: a smaller bias samples earlier,
//      cdr_vote.sv), up when u < d; BiasSettleWords (768: three lock windows of 64 votes, 256 words
//      each, so that the lock flag comes from two windows after the move), then, the CDR locked,
//      the next scan; not locked (the bias beyond what the crossings balance), the step counts as
//      too far and the bias moves back by the next step without a scan. After the step of 1 (at
//      most five scans; the bias within -31..+31) or at u = d the bias is kept (bias_o, held after
//      DONE until the next start).
//   4. the last centring at the final bias: the thresholds as in 1, BiasSettleWords, the CDR's
//      lock, the centring (no eye: bit 5); then SCheck, SFreq and SDone as above.
// The search's steps are counts of words (the scans are bounded by margin_scan's MaxSteps), so they
// have no time-out of their own but the lock waits; a stopped reference still fails them (bit 10).
//
// Centring (never reads the sent symbols, only the slicers' own decisions): for the high slicer of a
// phase, among the samples its middle slicer calls positive (+1 and +3, equally likely in PRBS7), the
// fraction it calls "above" is 0.75 with its threshold at the +1 level's median and 0.25 at the +3
// level's median. Successive approximation (8 bits, from the MSB) finds, for q = 3/4 and then 1/4,
// the largest code whose fraction is still at least q; the centre is the mean of the two codes.
// The low slicer is the mirror among the samples called negative (0.75 at the -3 median, 0.25 at the
// -1 median). The four outer slicers (A low, A high, B low, B high) are searched at once.
// The test "fraction above a / p at least q" is kept as a score per slicer, 4 a - p / q summed over
// the code's words (4 a - 3 p for q = 3/4, 4 a - p for q = 1/4): the bit is kept when the score is
// at least 0 and a qualified sample was seen, the same decision as comparing the two counts. Each
// word's counts are registered first and added a word clock later (the last word's in Decide), so
// that the path from the slicers' word ends at a register after the per-word counts.
// Where an outer level's median lies beyond the DAC's reach (seen on the model's example blocks:
// the +3 level at 264 mV against a DAC span of +-262 mV), the search ends at the DAC's end; that
// centre then comes from the inner medians and equal level spacing (see the centring code).
// Then (CentreMid) the middle and edge slicers of each phase move by the mean of the two outer
// centres' distances from their zeros (the signal's own offset, in codes); edges sit at the middle
// threshold's zero-referred position.
// The centres and the correction are formed one slicer a word clock by one shared unit; before the centring
// was serialised both phases were formed at once (about 1,700 of the module's 3,908 generic cells, a Yosys generic
// map of the module alone). Every step reads only registers that the steps do not write (t75_q,
// sres_q, zero_i; Mid reads the outer centres, written by Calc), so the order of the steps changes no
// result: the codes are those of the parallel form, formed in eight word clocks instead of two.
//
// After DONE (the link watch) and the boost search's tie rule:
//   - locked_o is SDone alone: every loss takes the sequencer out of DONE, so lol (ref_monitor: high
//     while locked is low) is latched until a training ends DONE again. It followed cdr_vote's lock
//     flag before, which an in-specification step of the transmitter (+100 to -100 ppm) drops for
//     some 768 word clocks while the integral slews (the logic bench's case watch_freq_step on the
//     RTL of 806bed2, run build/dev/old_watch of 2026-12-23): lol rose and fell with no fail bit and no
//     LOSS count. The CDR's lock after DONE is judged by link_watch (link_trip_i), which waits
//     LockLossWords for the flag to come back.
//   - a loss in DONE: the reference's watch (lost_i, fail bit 11) or link_watch's alarm on the live
//     data (link_trip_i; ALARM in rx_regs says which, no fail bit here) or a lost reference (bit 10):
//     FAILED, loss_o (LOSS counts it). With relock_i the new training starts after RelockWaitTicks
//     (4 ticks, 1.02 us: some 512 word clocks) in FAILED, so that the fail bits (FAIL2[3]) can be read
//     before the training clears them (the restart was in the same word clock before).
//   - the frequency check is counted again at the last centring's lock (tph 4: the chosen boost code
//     at the final bias), its count read in SFreq; with the boost fixed (no search) the first lock
//     is the last and the check is the one it was.
//   - the tie rule: the default code BoostCodeDefault is measured first and kept; a later code
//     (0, 1, 3 in that order) replaces the code kept so far only when its score is larger by more
//     than BoostWinSteps, so a code other than the one the front end is sized for is chosen only
//     when it wins by more than the scan's noise can reach; measuring the default first keeps one
//     comparison a code on the path from margin_scan's score (docs/failures/
//     boost-tie-lowest-code-ff.md: why the tie falls to the default, and the flow's timing). A result is the first step whose dwell (16 words: 128 samples of phase A, every
//     symbol of the PRBS7 period once) sees an error; with the pattern's worst sample once a dwell,
//     P(error in the dwell) = Q(d / sigma) at a distance d of that sample from the threshold, so
//     between 1 % and 99 % d spans 2 x 2.33 sigma. With the family's largest front-end noise over
//     its smallest DAC step (tests/cases/blocks_ss_measured.json: 0.744 mV over 2.014 mV a code)
//     that is 1.72 codes: a result takes one of 3 neighbouring steps (98 % of the time), the least
//     of six likewise, so two equal eyes' scores differ by 2 steps at most: BoostWinSteps = 2 ("more
//     than 2"). Before, a strict > let a one-step noise win (four equal eyes: code 3 with one noise
//     seed). The slicers' own input-referred noise (4.79 mV at tt, benches/blocks/slicer_noise.py)
//     is not in the model's plant; with it the same rule gives 12 steps.
// Reset: the asynchronous reset is kept on the state, the fail bits (fail_o, read through the
// register port), the loss pulse (loss_o), the thresholds (thr_o: the DACs' codes through rx_logic, 128 from reset), the
// centring's results (sres_q and t75_q: levels_o, read through the register port) and the control
// pulses and levels to the other modules (the band search's and trim's starts, the frequency check's
// start, the checker's live select). The rest has none, being loaded before it is read, and read only
// in the states that follow the load: the time-out and PLL counters (start_i and each step's entry,
// SBand), the trial codes, the pass, the bit and the word counter (the CDR's lock, each trial code),
// the scores and their flags (cleared in every SCentreSettle), the word's registered counts and
// their flag (loaded at every word clock, the flag from the state), the step index (each of Calc and
// Mid's entries) and the clamp flag (the CDR's lock). Of the searches, bst_o, bias_o, scores_o (ports and
// registers read through the port) and the scan's start pulse keep the reset; the search's state
// (the override flag, the step, the code under measure, the best code and score, the bias step,
// the score's index and minimum, the scan's flags, the scan mode) has none: start_i and the steps'
// entries load it before it is read. Only start_i leaves SIdle.
`default_nettype none

module train_seq #(
  parameter int BandTimeoutTicks        = 256,  // 65.5 us: the whole search (32 windows of 1.06 us)
  parameter int TrimTimeoutTicks        = 32,   // 8.2 us
  parameter int PllSettleTicks          = 8,    // 2.05 us from the band's choice to the CDR
  parameter int CdrTimeoutTicks         = 128,  // 32.8 us
  parameter int CentreTimeoutTicks      = 64,   // 16.4 us from the CDR's lock to the centres
  parameter int FreqTimeoutTicks        = 64,   // 16.4 us for the frequency check's count, from SFreq
  parameter int PrbsSettleWords         = 8,    // after the centres, before the check's clear
  parameter int PrbsCheckWords          = 1024, // 32,768 bits, 129 PRBS7 periods
  parameter int PrbsMaxErrors           = 0,
  parameter int CdrIntegMaxLsb          = 8192, // cdr_vote's IntegMaxLsb (rx_logic passes its value)
  parameter int CentreSettleWords       = 4,
  parameter int CentreWords             = 64,   // 512 samples a slicer a code, about 256 qualified
  parameter int OuterGuessCodes         = 48,   // outer thresholds before centring: zero +- this
  parameter int MinLevelSepCodes        = 4,    // the two medians of a centring this far apart at least
  parameter int SatGuardCodes           = 1,    // an outer median within this of the DAC's end is unreachable
  parameter bit CentreMid               = 1'b1,
  // the boost search and the bias search (see "Boost and sampling point" above)
  parameter int BoostCodeDefault        = 2,    // bst_o from reset and at each start without CFG's override
  parameter int BoostSettleWords        = 256,  // after a boost code is set: the CDR's move to its lock point
  parameter int BiasSettleWords         = 768,  // after a bias step: three lock windows of 256 words
  parameter int BiasFirstStep           = 16,   // the bias search's first step (then 8, 4, 2, 1: +-31 at most)
  // after DONE and the boost search's tie rule (see "After DONE" above)
  parameter int BoostWinSteps           = 2,    // a higher boost code wins only by more than this
  parameter int RelockWaitTicks         = 4     // a loss with relock: FAILED this long, then the training
) (
  input  wire        clk_i,
  input  wire        rst_ni,
  input  wire        start_i,         // one-word pulse from rx_regs
  input  wire [63:0] raw_i,
  // ref_monitor
  input  wire        tick_i,          // one word clock every 256 reference cycles
  input  wire        ref_lost_i,
  input  wire        lost_i,          // the watch's loss of lock after DONE (synchronised)
  input  wire        link_trip_i,     // link_watch: an alarm on the live data after DONE
  input  wire        relock_i,        // CFG[9]: a loss of lock by the watch starts a new training
  input  wire        boost_fix_i,     // CFG[12]: the boost code fixed at boost_fix_code_i, no searches
  input  wire [1:0]  boost_fix_code_i,// CFG[11:10]
  // band_search
  output logic       band_start_o,
  input  wire        band_done_i,
  input  wire        band_no_rate_i,
  output logic       check_start_o,   // the frequency check, at the CDR's lock
  input  wire        check_done_i,
  input  wire        check_ok_i,
  // offset_trim
  output logic       trim_start_o,
  input  wire        trim_done_i,
  input  wire [7:0]  trim_fail_i,
  input  wire [63:0] trim_thr_i,      // trial codes while trimming
  input  wire [63:0] zero_i,          // trimmed zero codes
  // cdr_vote
  output logic       cdr_en_o,
  input  wire        cdr_locked_i,
  input  wire [15:0] cdr_integ_i,     // the CDR's integral word (two's complement)
  // prbs7_check
  output logic       prbs_clear_o,    // one-word pulse: the check's clear
  output logic       prbs_live_o,     // the checker reads the live decisions (loopback overridden)
  input  wire [15:0] prbs_err_i,      // its saturating count
  // margin_scan, for the boost's eye measure and the bias search
  output logic       scan_start_o,    // one-word pulse
  output logic [1:0] scan_mode_o,     // 1 phase A's thresholds, 2 the phase (margin_scan.sv)
  input  wire        scan_done_i,
  input  wire [47:0] scan_thr_i,      // {down, up} steps of items 0..2 (A low, A middle, A high)
  input  wire [15:0] scan_phase_i,    // {down, up} steps of the phase item
  // the CTLE's boost and the CDR's vote bias
  output logic [1:0] bst_o,           // to rx_logic's port bst_code (ctle bst0 bst1)
  output logic [5:0] bias_o,          // to cdr_vote, two's complement
  output logic [31:0] scores_o,       // the eye measure of boost codes 0..3 (byte k: code k)
  // plant controls
  output logic       lf_hold_o,
  output logic       cal_en_o,
  output logic [63:0] thr_o,
  // status
  output logic [3:0] state_o,
  output logic [12:0] fail_o,         // [0] band search failed (no code reaches the rate, or the
                                      // step's time-out), [1] band step time-out alone, [2] trim failure
                                      // (a slicer never toggles), [3] trim time-out, [4] CDR lock
                                      // time-out, [5] centring failure (no eye), [6] centring time-out,
                                      // [7] frequency check (outside the window, or no count in time),
                                      // [8] the CDR's integral at its clamp, [9] PRBS errors in the
                                      // check, [10] reference lost, [11] loss of lock after DONE (the
                                      // watch's count outside its window, or the oscillator stopped),
                                      // [12] the link watch's alarm after DONE (link_watch.sv: ALARM
                                      // names which)
  output logic       loss_o,          // one word clock: DONE left for a loss (bit 10 or 11)
  output logic       done_o,
  output logic       locked_o,
  output logic [63:0] levels_o     // centring: t75 (bytes 0..3) and t25 (bytes 4..7) of A lo, A hi, B lo, B hi
);
  typedef enum logic [3:0] {
    SIdle = 4'd0, SBand = 4'd1, STrim = 4'd2, SPllWait = 4'd3, SCdr = 4'd4,
    SCentreSettle = 4'd5, SCentreCount = 4'd6, SDone = 4'd7, SFailed = 4'd8,
    SCentreDecide = 4'd9, SCentreCalc = 4'd10, SCentreMid = 4'd11, SCheck = 4'd12, SFreq = 4'd13,
    SSearch = 4'd14, SScan = 4'd15
  } state_e;
  state_e state_q, state_d;

  localparam int ScW  = $clog2(3 * CentreWords * 8 + 1) + 1;    // a score: |4 a - p / q| <= 3 x samples
  localparam int TmoW = 9;                                      // ticks, saturating at 511
  localparam int WcW  = $clog2(PrbsSettleWords + PrbsCheckWords + BiasSettleWords + 4);
  localparam logic [15:0] IntegMax = 16'(CdrIntegMaxLsb);

  logic [TmoW-1:0] tmo_q, tmo_d;   // ticks in the current step
  logic [3:0]  pll_q, pll_d;       // ticks since the band was chosen (saturating)
  logic [12:0] fail_q, fail_d;
  logic [63:0] thr_q, thr_d;       // thresholds outside the trim
  logic [31:0] sres_q, sres_d;     // centring: codes kept (4 outer slicers)
  logic [31:0] strial_q, strial_d; // centring: codes at the DACs
  logic [31:0] t75_q, t75_d;       // result of the first pass
  logic        pass_q, pass_d;     // 0: q = 3/4, 1: q = 1/4
  logic [2:0]  bit_q, bit_d;
  logic [WcW-1:0] wcnt_q, wcnt_d;  // words: centring (a trial code), then the PRBS check
  logic        clamp_q, clamp_d;   // the CDR's integral touched its clamp since the lock
  logic        check_q, check_d;   // the frequency check's start pulse
  logic        live_q;             // in SCheck: the checker reads the live decisions (a flop, so that
                                   // the checker's input select adds no decode to its word's path)
  logic [4*8-1:0]  cw_q;           // the last word's counts: {above, qualified}, 4 bits each, a slicer
  logic            cw_in_q;        // ... and that word was counted (SCentreCount)
  logic [4*ScW-1:0] score_q, score_d; // 4 x above - qualified / q, summed over the counted words
  logic [3:0]      any_q, any_d;   // a qualified sample was counted
  logic [1:0]  cidx_q, cidx_d;     // Calc: outer slicer j (0 A lo, 1 A hi, 2 B lo, 3 B hi);
                                   // Mid: slicer 4*ph + m of cidx = 2*ph + (m == 3)
  logic        start_band_q, start_band_d;
  logic        start_trim_q, start_trim_d;
  logic        loss_q, loss_d;     // DONE left for a loss of lock or a lost reference
  logic        relock_go;          // a relock's wait ended: a new training
  logic        relock_q, relock_d; // a loss with relock_i: the new training waits RelockWaitTicks
  // the boost search and the bias search
  logic [1:0]  bst_q, bst_d;       // the boost code at the CTLE
  logic signed [5:0] bias_q, bias_d;  // the CDR's vote bias
  logic [31:0] scores_q, scores_d; // the eye measure of each code
  logic        scan_go_q, scan_go_d;   // margin_scan's start pulse
  logic [1:0]  scan_mode_q, scan_mode_d;
  logic        fix_q, fix_d;       // CFG[12] at the start: the boost fixed, no search
  logic [2:0]  tph_q, tph_d;       // what the centring is for: 0 the first, 1 a code of the search,
                                   // 2 the chosen code, 3 a bias step (no centring), 4 the last
  logic [1:0]  code_q, code_d;     // the code under measure
  logic [1:0]  best_q, best_d;     // the code kept so far ...
  logic [7:0]  bestsc_q, bestsc_d; // ... and its score
  // the boost search's order (see "After DONE" above: the tie rule): the default code first, then
  // the others from code 0 up, so that one comparison a code keeps the default on a tie
  localparam logic [1:0] BoostFirst = 2'(BoostCodeDefault);
  localparam logic [1:0] BoostLast  = (BoostCodeDefault == 3) ? 2'd2 : 2'd3;
  function automatic logic [1:0] boost_next(input logic [1:0] c);
    logic [1:0] n;
    if (c == BoostFirst) n = (BoostFirst == 2'd0) ? 2'd1 : 2'd0;
    else                 n = c + 2'd1;
    if (c != BoostFirst && n == BoostFirst) n = n + 2'd1;
    return n;
  endfunction
  logic [4:0]  bstep_q, bstep_d;   // the bias search's next step
  logic [2:0]  sidx_q, sidx_d;     // SScan: the result byte in the score's minimum
  logic [7:0]  smin_q, smin_d;     // ... the minimum so far
  logic        sarm_q, sarm_d;     // SScan: the scan seen busy (its done flag now means this scan)
  logic        neye_q, neye_d;     // SCentreCalc in the search: a slicer found no eye

  // slicer index of outer slicer j (0 A low, 1 A high, 2 B low, 3 B high): k = 2*j. Phase A samples
  // the odd unit intervals of din, phase B the even ones (offset_trim.sv, model/plant.py)
  logic [4*4-1:0] pos_word, abv_word;
  always_comb begin
    pos_word = '0;
    abv_word = '0;
    for (int j = 0; j < 4; j++) begin
      for (int c = 0; c < 4; c++) begin
        for (int ui = 0; ui < 2; ui++) begin
          logic mid, dec, qual;
          mid  = raw_i[16*c + 4*(2*ui + 1 - j/2) + 1];
          dec  = raw_i[16*c + 4*(2*ui + 1 - j/2) + ((j%2 == 1) ? 2 : 0)];
          qual = (j%2 == 1) ? mid : ~mid;
          pos_word[4*j +: 4] = pos_word[4*j +: 4] + {3'd0, qual};
          abv_word[4*j +: 4] = abv_word[4*j +: 4] + {3'd0, qual & dec};
        end
      end
    end
  end

  // the word's counts, registered (cw_q): the score's sum starts from registers, a word clock after
  // the word; a counted word's score and its qualified flag (0 for a word that was not counted)
  logic [4*8-1:0]   cw_d;
  logic [4*ScW-1:0] score_word;
  logic [3:0]       any_word;
  always_comb begin
    logic [3:0] a_w, p_w;
    for (int j = 0; j < 4; j++) begin
      cw_d[8*j +: 8] = {abv_word[4*j +: 4], pos_word[4*j +: 4]};
      a_w = cw_q[8*j + 4 +: 4];
      p_w = cw_q[8*j +: 4];
      // q = 3/4: 4 a - 3 p; q = 1/4: 4 a - p
      score_word[ScW*j +: ScW] = cw_in_q ? (ScW'({a_w, 2'b00}) - (pass_q ? ScW'(p_w) : ScW'(p_w) + ScW'({p_w, 1'b0})))
                                         : '0;
      any_word[j] = cw_in_q && (p_w != 4'd0);
    end
  end

  logic unused_sum0;   // see the centring unit: bit 0 of the rounded sum is not needed

  function automatic logic [7:0] sat8(input logic signed [10:0] v);
    if (v < 0)        return 8'd0;
    else if (v > 255) return 8'd255;
    else              return v[7:0];
  endfunction

  // the codes by slicer (k = 4 * phase + s) and by outer slicer (j = 2 * phase + (s == 2))
  logic [7:0] zero_k [8];
  logic [7:0] thr_k [8];
  logic [7:0] t75_j [4];
  logic [7:0] sres_j [4];
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      zero_k[k] = zero_i[8*k +: 8];
      thr_k[k]  = thr_q[8*k +: 8];
    end
    for (int j = 0; j < 4; j++) begin
      t75_j[j]  = t75_q[8*j +: 8];
      sres_j[j] = sres_q[8*j +: 8];
    end
  end

  // ---------------------------------------------------------------- the shared centring unit
  // One slicer a word clock, phase ph = cidx_q[1], from registers alone.
  // SCentreCalc, outer slicer j = cidx_q (cidx_q[0]: the high slicer 4 ph + 2, else the low slicer
  // 4 ph): t75 and sres of j are its lower and upper medians (low slicer: the -3 and -1 medians; high
  // slicer: +1 and +3), so their mean is the centre, rounded up. An outer median beyond the DAC's
  // reach (the search ends within SatGuardCodes of code 0 or 255: low slicer t75, high slicer sres)
  // is replaced by equal level spacing from the inner medians: with r = inner median - zero (codes)
  // and d = (r_lo + r_hi) / 2 the signal's own offset, the outer level is 3 r - 2 d, so the centre is
  // zero + 2 r - d. Medians fewer than MinLevelSepCodes apart: no eye.
  // SCentreMid, slicer 4 ph + 1 (middle) or 4 ph + 3 (edge, cidx_q[0]): zero + corr, with corr the
  // mean of the two outer centres' distances from their zeros (d with the centres, now registered in
  // thr_q, in place of the inner medians).
  logic [2:0] cu_k;       // the slicer the step writes
  logic [7:0] cu_code;    // its code
  logic       cu_no_eye;  // SCentreCalc: the slicer's two medians fewer than MinLevelSepCodes apart
  always_comb begin
    logic       ph, hi, sat_outer;
    logic [7:0] lower, upper, inner, z_lo, z_hi, z_j, in_lo, in_hi;
    logic [8:0] sum;      // lower + upper + 1; its bit 0 is dropped by the halving
    logic [8:0] in_sum, z_sum;
    logic signed [10:0] h, base;
    ph     = cidx_q[1];
    hi     = cidx_q[0];
    lower  = t75_j[cidx_q];
    upper  = sres_j[cidx_q];
    z_lo   = zero_k[{ph, 2'd0}];
    z_hi   = zero_k[{ph, 2'd2}];
    if (state_q == SCentreMid) begin
      in_lo = thr_k[{ph, 2'd0}];         // the outer centres
      in_hi = thr_k[{ph, 2'd2}];
    end else begin
      in_lo = sres_j[{ph, 1'b0}];        // the inner medians: -1 (low slicer), +1 (high slicer)
      in_hi = t75_j[{ph, 1'b1}];
    end
    // h = ((in_lo - z_lo) + (in_hi - z_hi)) / 2, rounded down (d in Calc, corr in Mid), as a
    // difference of two sums: two adders deep, not three
    in_sum = {1'b0, in_lo} + {1'b0, in_hi};
    z_sum  = {1'b0, z_lo} + {1'b0, z_hi};
    h      = ($signed({2'd0, in_sum}) - $signed({2'd0, z_sum})) >>> 1;
    inner     = hi ? lower : upper;
    z_j       = hi ? z_hi : z_lo;
    sat_outer = hi ? (upper >= 8'(255 - SatGuardCodes)) : (lower <= 8'(SatGuardCodes));
    sum       = {1'b0, lower} + {1'b0, upper} + 9'd1;
    if (state_q == SCentreMid) begin
      base      = $signed({3'd0, zero_k[{ph, hi, 1'b1}]});
      cu_k      = {ph, hi, 1'b1};
      cu_code   = sat8(base + h);
      cu_no_eye = 1'b0;
    end else begin
      base      = ($signed({3'd0, inner}) <<< 1) - $signed({3'd0, z_j});   // zero + 2 r, r = inner - zero
      cu_k      = {ph, hi, 1'b0};
      cu_code   = sat_outer ? sat8(base - h) : sum[8:1];
      cu_no_eye = {1'b0, upper} < {1'b0, lower} + 9'(MinLevelSepCodes);
    end
    unused_sum0 = sum[0];   // the remainder of the halving (the mean rounds up)
  end

  // the thresholds as after SPllWait: every slicer at its zero, the outer ones at zero +- the guess
  logic [63:0] thr_start;
  always_comb begin
    thr_start = zero_i;
    for (int ph = 0; ph < 2; ph++) begin
      thr_start[8*(4*ph+0) +: 8] = sat8($signed({3'd0, zero_i[8*(4*ph+0) +: 8]}) - 11'(OuterGuessCodes));
      thr_start[8*(4*ph+2) +: 8] = sat8($signed({3'd0, zero_i[8*(4*ph+2) +: 8]}) + 11'(OuterGuessCodes));
    end
  end

  logic       code_end;     // a code of the search measured (or its centring found no eye) ...
  logic [7:0] code_score;   // ... with this score
  logic       bias_end;     // a bias step decided (a phase scan, or the lock lost) ...
  logic       bias_down;    // ... toward a smaller bias (an earlier sample)
  always_comb begin
    logic keep;
    logic signed [ScW-1:0] sc;
    logic any;
    logic [7:0] b, m, u, dn;
    logic settled;
    logic signed [5:0] step;
    state_d      = state_q;
    tmo_d        = (tick_i && (tmo_q != '1)) ? tmo_q + 1'b1 : tmo_q;
    pll_d        = (tick_i && (pll_q != '1)) ? pll_q + 1'b1 : pll_q;
    fail_d       = fail_q;
    clamp_d      = clamp_q;
    check_d      = 1'b0;
    thr_d        = thr_q;
    sres_d       = sres_q;
    strial_d     = strial_q;
    t75_d        = t75_q;
    pass_d       = pass_q;
    bit_d        = bit_q;
    wcnt_d       = wcnt_q;
    score_d      = score_q;
    any_d        = any_q;
    start_band_d = 1'b0;
    start_trim_d = 1'b0;
    loss_d       = 1'b0;
    relock_go    = 1'b0;
    relock_d     = relock_q;
    cidx_d       = cidx_q;
    bst_d        = bst_q;
    bias_d       = bias_q;
    scores_d     = scores_q;
    scan_go_d    = 1'b0;
    scan_mode_d  = scan_mode_q;
    fix_d        = fix_q;
    tph_d        = tph_q;
    code_d       = code_q;
    best_d       = best_q;
    bestsc_d     = bestsc_q;
    bstep_d      = bstep_q;
    sidx_d       = sidx_q;
    smin_d       = smin_q;
    sarm_d       = sarm_q;
    neye_d       = neye_q;
    code_end     = 1'b0;
    code_score   = '0;
    bias_end     = 1'b0;
    bias_down    = 1'b0;
    keep   = 1'b0;
    sc     = '0;
    any    = 1'b0;
    b      = '0;
    m      = '0;
    u      = scan_phase_i[7:0];
    dn     = scan_phase_i[15:8];
    settled = 1'b0;
    step   = '0;

    unique case (state_q)
      SIdle: ;
      SFailed: begin
        // a loss with relock: the fail bits stay readable for RelockWaitTicks, then a new training
        if (relock_q && (tmo_q >= TmoW'(RelockWaitTicks))) relock_go = 1'b1;
      end
      SDone: begin
        // the reference's watch after DONE: its loss of lock (a lost reference: below); the link
        // watch's alarms on the live data (link_watch.sv, ALARM): a loss too, fail bit 12 (ALARM
        // holds which)
        if (lost_i || link_trip_i) begin
          if (lost_i) fail_d[11] = 1'b1;
          if (link_trip_i) fail_d[12] = 1'b1;
          loss_d     = 1'b1;
          state_d    = SFailed;
          relock_d   = relock_i && !ref_lost_i;
          tmo_d      = '0;
        end
      end
      SBand: begin
        pll_d = '0;
        if (band_no_rate_i && !start_band_q) begin
          fail_d[0] = 1'b1;
          state_d   = SFailed;
        end else if (band_done_i && !start_band_q) begin
          start_trim_d = 1'b1;
          tmo_d        = '0;
          state_d      = STrim;
        end else if (tmo_q >= TmoW'(BandTimeoutTicks)) begin
          fail_d[1:0] = 2'b11;
          state_d     = SFailed;
        end
      end
      STrim: begin
        if (trim_done_i && !start_trim_q) begin
          thr_d = zero_i;
          if (trim_fail_i != 8'd0) begin
            fail_d[2] = 1'b1;
            state_d   = SFailed;
          end else begin
            tmo_d   = '0;
            state_d = SPllWait;
          end
        end else if (tmo_q >= TmoW'(TrimTimeoutTicks)) begin
          fail_d[3] = 1'b1;
          state_d   = SFailed;
        end
      end
      SPllWait: begin
        // outer thresholds at a guess (they do not take part in the CDR's votes)
        for (int ph = 0; ph < 2; ph++) begin
          thr_d[8*(4*ph+0) +: 8] = sat8($signed({3'd0, zero_i[8*(4*ph+0) +: 8]}) - 11'(OuterGuessCodes));
          thr_d[8*(4*ph+2) +: 8] = sat8($signed({3'd0, zero_i[8*(4*ph+2) +: 8]}) + 11'(OuterGuessCodes));
        end
        if (pll_q >= 4'(PllSettleTicks)) begin
          tmo_d   = '0;
          state_d = SCdr;
        end
      end
      SCdr: begin
        if (cdr_locked_i) begin
          tmo_d    = '0;
          check_d  = 1'b1;
          clamp_d  = 1'b0;
          pass_d   = 1'b0;
          bit_d    = 3'd7;
          wcnt_d   = '0;
          sres_d   = '0;
          strial_d = {4{8'h80}};
          state_d  = SCentreSettle;
        end else if (tmo_q >= TmoW'(CdrTimeoutTicks)) begin
          fail_d[4] = 1'b1;
          state_d   = SFailed;
        end
      end
      SCentreSettle: begin
        wcnt_d = wcnt_q + 1'b1;
        score_d = '0;
        any_d   = '0;
        if (wcnt_q == WcW'(CentreSettleWords - 1)) begin
          wcnt_d  = '0;
          state_d = SCentreCount;
        end
        if (tmo_q >= TmoW'(CentreTimeoutTicks)) begin
          fail_d[6] = 1'b1;
          state_d   = SFailed;
        end
      end
      SCentreCount: begin
        wcnt_d = wcnt_q + 1'b1;
        for (int j = 0; j < 4; j++) begin
          score_d[ScW*j +: ScW] = score_q[ScW*j +: ScW] + score_word[ScW*j +: ScW];
          any_d[j]              = any_q[j] | any_word[j];
        end
        if (wcnt_q == WcW'(CentreWords - 1)) begin
          wcnt_d  = '0;
          state_d = SCentreDecide;
        end
        if (tmo_q >= TmoW'(CentreTimeoutTicks)) begin
          fail_d[6] = 1'b1;
          state_d   = SFailed;
        end
      end
      SCentreDecide: begin
        // the counts of the trial code, registered: keep its bit or not, then the next bit or pass
        for (int j = 0; j < 4; j++) begin
          // the code's last word, then: fraction above among the qualified samples still at least
          // q (4 a - p / q >= 0, p > 0) -> keep the trial bit
          sc   = $signed(score_q[ScW*j +: ScW]) + $signed(score_word[ScW*j +: ScW]);
          any  = any_q[j] | any_word[j];
          keep = (sc >= 0) && any;
          if (keep) sres_d[8*j +: 8] = strial_q[8*j +: 8];
        end
        if (bit_q != 3'd0) begin
          bit_d = bit_q - 3'd1;
          for (int j = 0; j < 4; j++) strial_d[8*j +: 8] = sres_d[8*j +: 8] | (8'd1 << (bit_q - 3'd1));
          state_d = SCentreSettle;
        end else if (!pass_q) begin
          t75_d    = sres_d;
          pass_d   = 1'b1;
          bit_d    = 3'd7;
          sres_d   = '0;
          strial_d = {4{8'h80}};
          state_d  = SCentreSettle;
        end else begin
          cidx_d  = '0;
          state_d = SCentreCalc;
        end
      end
      SCentreCalc: begin
        // both passes done: one outer centre a word clock (the shared unit), then the eye check
        for (int k = 0; k < 8; k++) if (cu_k == 3'(k)) thr_d[8*k +: 8] = cu_code;
        // in the boost search a code without an eye scores 0 and fails nothing
        if (tph_q == 3'd1) begin
          neye_d = cu_no_eye | ((cidx_q != 2'd0) & neye_q);
        end else if (cu_no_eye) begin
          fail_d[5] = 1'b1;
        end
        cidx_d = cidx_q + 2'd1;
        if (cidx_q == 2'd3) begin
          if (tph_q == 3'd1) begin
            if (neye_d) code_end = 1'b1;   // score 0
            else        state_d  = SCentreMid;
          end else if (fail_d[5]) begin
            state_d = SFailed;
          end else begin
            state_d = SCentreMid;
          end
        end
      end
      SCentreMid: begin
        // the middle and edge correction from the outer centres, now registered in thr_q: one slicer
        // a word clock (the shared unit)
        if (CentreMid) for (int k = 0; k < 8; k++) if (cu_k == 3'(k)) thr_d[8*k +: 8] = cu_code;
        cidx_d = cidx_q + 2'd1;
        if (cidx_q == 2'd3) begin
          wcnt_d  = '0;
          if (tph_q == 3'd1 || tph_q == 3'd2) begin
            // the eye measure of the code (phase A's thresholds), or the bias search's first scan
            scan_go_d   = 1'b1;
            scan_mode_d = (tph_q == 3'd1) ? 2'd1 : 2'd2;
            sarm_d      = 1'b0;
            sidx_d      = '0;
            smin_d      = 8'hFF;
            state_d     = SScan;
          end else if (tph_q == 3'd0 && !fix_q) begin
            // the boost search, from the default code
            code_d   = BoostFirst;
            bst_d    = BoostFirst;
            best_d   = BoostFirst;
            bestsc_d = '0;
            scores_d = '0;
            tph_d    = 3'd1;
            thr_d    = thr_start;
            tmo_d    = '0;
            state_d  = SSearch;
          end else begin
            state_d = SCheck;
          end
        end
      end
      SSearch: begin
        // a boost code or a bias set: settle, then (the chosen code, the last step) the CDR's lock
        settled = (tph_q >= 3'd3) ? (wcnt_q >= WcW'(BiasSettleWords - 1)) : (wcnt_q >= WcW'(BoostSettleWords - 1));
        if (!settled) wcnt_d = wcnt_q + 1'b1;
        if (settled) begin
          if (tph_q == 3'd3) begin
            if (cdr_locked_i) begin
              scan_go_d   = 1'b1;
              scan_mode_d = 2'd2;
              sarm_d      = 1'b0;
              state_d     = SScan;
            end else begin
              // the biased loop did not balance: the step went too far, back toward 0
              bias_end  = 1'b1;
              bias_down = (bias_q > 0);
            end
          end else if ((tph_q == 3'd1) || cdr_locked_i) begin
            // the last centring's lock (tph 4): the frequency check counted again, at the chosen
            // boost code and bias, its count read in SFreq (the first lock's count is replaced)
            if (tph_q == 3'd4) check_d = 1'b1;
            tmo_d    = '0;
            pass_d   = 1'b0;
            bit_d    = 3'd7;
            wcnt_d   = '0;
            sres_d   = '0;
            strial_d = {4{8'h80}};
            state_d  = SCentreSettle;
          end else if (tmo_q >= TmoW'(CdrTimeoutTicks)) begin
            fail_d[4] = 1'b1;
            state_d   = SFailed;
          end
        end
      end
      SScan: begin
        // margin_scan runs (the checker on the live decisions); its done flag counts once it was busy
        if (!scan_done_i) sarm_d = 1'b1;
        if (sarm_q && scan_done_i) begin
          if (tph_q == 3'd1) begin
            // score = the least of the six results, one a word clock
            b      = scan_thr_i[8*sidx_q +: 8];
            m      = (b < smin_q) ? b : smin_q;
            smin_d = m;
            sidx_d = sidx_q + 3'd1;
            if (sidx_q == 3'd5) begin
              code_end   = 1'b1;
              code_score = m;
            end
          end else begin
            // the phase scan: up steps u (earlier), down steps d (later); u > d: the sample is
            // late of the eye's centre, so a smaller bias (an earlier sample)
            if (u == dn) begin
              tph_d   = 3'd4;
              thr_d   = thr_start;
              wcnt_d  = '0;
              tmo_d   = '0;
              state_d = SSearch;
            end else begin
              bias_end  = 1'b1;
              bias_down = (u > dn);
            end
          end
        end
      end
      SCheck: begin
        // settle, the clear (prbs_clear_o at wcnt = PrbsSettleWords), PrbsCheckWords words, then the
        // count: the checker's total lags its input by two word clocks
        wcnt_d = wcnt_q + 1'b1;
        if (wcnt_q == WcW'(PrbsSettleWords + PrbsCheckWords + 3)) begin
          if (prbs_err_i > 16'(PrbsMaxErrors)) fail_d[9] = 1'b1;
          fail_d[8] = clamp_q;
          tmo_d     = '0;
          state_d   = SFreq;
        end
      end
      SFreq: begin
        if (check_done_i) begin
          if (!check_ok_i) fail_d[7] = 1'b1;
          if (fail_d[9:7] != 3'd0) state_d = SFailed;
          else                     state_d = SDone;
        end else if (tmo_q >= TmoW'(FreqTimeoutTicks)) begin
          fail_d[7] = 1'b1;
          state_d   = SFailed;
        end
      end
      default: state_d = SIdle;
    endcase

    // a code of the boost search measured: keep its score, then the next code, or the kept one
    if (code_end) begin
      scores_d[8*code_q +: 8] = code_score;
      // the default code (measured first) is kept; a later code replaces the kept one only when it
      // scores more than BoostWinSteps above it (see "After DONE" above: the scan's noise)
      if (code_q == BoostFirst || {1'b0, code_score} > {1'b0, bestsc_q} + 9'(BoostWinSteps)) begin
        best_d   = code_q;
        bestsc_d = code_score;
      end
      thr_d  = thr_start;
      wcnt_d = '0;
      tmo_d  = '0;
      state_d = SSearch;
      if (code_q != BoostLast) begin
        code_d = boost_next(code_q);
        bst_d  = boost_next(code_q);
      end else begin
        bst_d   = best_d;
        tph_d   = 3'd2;
        clamp_d = 1'b0;     // the clamp check runs on the chosen code (a closed eye may wander)
      end
    end
    // a bias step decided: the next step, or after the last one the last centring
    if (bias_end) begin
      step    = 6'($signed({1'b0, bstep_q}));
      bias_d  = bias_down ? bias_q - step : bias_q + step;
      bstep_d = bstep_q >> 1;
      tph_d   = (bstep_q == 5'd1) ? 3'd4 : 3'd3;
      if (bstep_q == 5'd1) thr_d = thr_start;
      wcnt_d  = '0;
      tmo_d   = '0;
      state_d = SSearch;
    end

    // from the CDR's lock to the check's end: the integral at either clamp
    if ((state_q != SIdle) && (state_q != SBand) && (state_q != STrim) && (state_q != SPllWait)
        && (state_q != SCdr) && ((cdr_integ_i == IntegMax) || (cdr_integ_i == -IntegMax)))
      clamp_d = 1'b1;

    // a stopped reference: no tick comes, so no time-out could end a step
    if (ref_lost_i && (state_q != SIdle) && (state_q != SFailed)) begin
      fail_d[10] = 1'b1;
      state_d    = SFailed;
      if (state_q == SDone) loss_d = 1'b1;
      relock_d   = 1'b0;
    end

    if (start_i || relock_go) begin
      state_d      = SBand;
      relock_d     = 1'b0;
      start_band_d = 1'b1;
      tmo_d        = '0;
      fail_d       = '0;
      thr_d        = {8{8'h80}};
      fix_d        = boost_fix_i;
      bst_d        = boost_fix_i ? boost_fix_code_i : 2'(BoostCodeDefault);
      bias_d       = '0;
      bstep_d      = 5'(BiasFirstStep);
      tph_d        = 3'd0;
    end
  end

  // state, fail bits, thresholds, the centring's results and the control pulses: reset
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= SIdle;
      fail_q       <= '0;
      thr_q        <= {8{8'h80}};
      sres_q       <= '0;
      t75_q        <= '0;
      check_q      <= 1'b0;
      live_q       <= 1'b0;
      start_band_q <= 1'b0;
      start_trim_q <= 1'b0;
      loss_q       <= 1'b0;
      relock_q     <= 1'b0;
      bst_q        <= 2'(BoostCodeDefault);
      bias_q       <= '0;
      scores_q     <= '0;
      scan_go_q    <= 1'b0;
    end else begin
      state_q      <= state_d;
      fail_q       <= fail_d;
      thr_q        <= thr_d;
      sres_q       <= sres_d;
      t75_q        <= t75_d;
      check_q      <= check_d;
      live_q       <= (state_d == SCheck) || (state_d == SScan);
      start_band_q <= start_band_d;
      start_trim_q <= start_trim_d;
      loss_q       <= loss_d;
      relock_q     <= relock_d;
      bst_q        <= bst_d;
      bias_q       <= bias_d;
      scores_q     <= scores_d;
      scan_go_q    <= scan_go_d;
    end
  end

  // counters, trial codes, counts and flags: no reset (loaded before they are read; see the header)
  always_ff @(posedge clk_i) begin
    tmo_q    <= tmo_d;
    pll_q    <= pll_d;
    strial_q <= strial_d;
    pass_q   <= pass_d;
    bit_q    <= bit_d;
    wcnt_q   <= wcnt_d;
    clamp_q  <= clamp_d;
    cw_q     <= cw_d;
    cw_in_q  <= (state_q == SCentreCount);
    score_q  <= score_d;
    any_q    <= any_d;
    cidx_q   <= cidx_d;
    scan_mode_q <= scan_mode_d;
    fix_q    <= fix_d;
    tph_q    <= tph_d;
    code_q   <= code_d;
    best_q   <= best_d;
    bestsc_q <= bestsc_d;
    bstep_q  <= bstep_d;
    sidx_q   <= sidx_d;
    smin_q   <= smin_d;
    sarm_q   <= sarm_d;
    neye_q   <= neye_d;
  end

  // thresholds to the DACs: the trim's trial codes while trimming; the centring's trial codes on the
  // outer slicers while centring; otherwise the held set
  always_comb begin
    thr_o = thr_q;
    if (state_q == STrim) begin
      thr_o = trim_thr_i;
    end else if ((state_q == SCentreSettle) || (state_q == SCentreCount) || (state_q == SCentreDecide)) begin
      for (int j = 0; j < 4; j++) thr_o[8*(2*j) +: 8] = strial_q[8*j +: 8];
    end
  end

  assign band_start_o  = start_band_q;
  assign trim_start_o  = start_trim_q;
  assign check_start_o = check_q;
  assign prbs_clear_o  = (state_q == SCheck) && (wcnt_q == WcW'(PrbsSettleWords));
  assign prbs_live_o   = live_q;
  assign cdr_en_o     = (state_q == SCdr) || (state_q == SCentreSettle) || (state_q == SCentreCount)
                     || (state_q == SCentreDecide) || (state_q == SCentreCalc) || (state_q == SCentreMid)
                     || (state_q == SCheck) || (state_q == SFreq) || (state_q == SDone)
                     || (state_q == SSearch) || (state_q == SScan);
  assign lf_hold_o    = (state_q == SBand);
  assign cal_en_o     = (state_q == STrim);
  assign state_o      = state_q;
  assign fail_o       = fail_q;
  assign done_o       = (state_q == SDone);
  assign loss_o       = loss_q;
  assign locked_o     = (state_q == SDone);   // a loss takes the sequencer out of DONE (latched)
  assign levels_o  = {sres_q, t75_q};
  assign bst_o        = bst_q;
  assign bias_o       = bias_q;
  assign scores_o     = scores_q;
  assign scan_start_o = scan_go_q;
  assign scan_mode_o  = scan_mode_q;
endmodule

`default_nettype wire
