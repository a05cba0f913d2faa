// cdr_vote: decimated bang-bang phase detector and the phase accumulator behind phase_code.
//
// Phase detector (Alexander): for each pair of neighbouring symbols n, n+1 whose middle-slicer
// decisions differ (a zero crossing: every level pair that crosses the middle threshold, -3 -> +1
// included), the edge slicer (at the middle threshold, sampled half a UI after symbol n) says where
// the crossing was: edge == data[n] -> the crossing came after the edge sample, the clock is early;
// edge == data[n+1] -> the clock is late. The pair across the word boundary uses the previous word's
// last symbol and edge. The word's calls are counted a clk_2g cycle at a time in deser_1to4 (the
// rule is applied there, deser_1to4.sv) and arrive with the word: bal_i = early + 16 - late over
// its 16 pairs, cross_i = a pair crossed; so in word_clk the vote is one compare of a register
// against nsum_q, then the selection. In word_clk, the count (one 32-bit popcount of {is_early,
// ~is_late}) before the compare was the slowest path with clk_2g timed at 440 ps
// (docs/failures/flow-clk_2g-over-speed.md). Only the middle and edge slicers are read: during the CDR step of training
// the outer thresholds sit at zero +- OuterGuessCodes (train_seq.sv), not at the eye centres, so a
// rule on the full levels (a -> -a only) could not be trusted there.
// Decimation: (early - late) is summed over DecimWords words (at most 8: specification), and only its
// sign (one vote of -1, 0, +1) reaches the loop filter, once every DecimWords words.
// Loop filter: integ_q += vote * KiLsb (clamped to +-IntegMaxLsb); acc_q += vote * KpLsb + integ_q
// (the new integ_q; units 2^-PhaseFracBits code).
// phase_code = acc_q's integer part + offs_i. The integral path learns the frequency offset between
// the reference (PLL) and the data: +-100 ppm is 16 UI * 1e-4 * 32 codes/UI = 0.05 codes a word,
// so phase_code rotates steadily. PhaseCodeDelays = 0: a larger code samples earlier (the
// rotator's measured lead of c0 before the reference grows with the code).
// Latency (with rx_logic's raw_q before and phase_q after this module): a vote's code is in force 11
// clk_2g cycles after the first cycle of the word that follows the vote's last word.
// Gains: model/cdr.py reads the parameter lines below as its CdrGains defaults (and fails when one is
// missing); rx_logic instantiates this module with these defaults. Chosen on the model with the
// MEASURED blocks records (build/dev/h6/blocks_{tt,ss,ff}_final3/blocks.json) at -100, 0, +100 ppm over
// two noise seeds (runs build/dev/h9/sweep*_*.jsonl). The earlier D 8 / Kp 2560 / Ki 64
// (chosen on tests/cases/blocks_example.json) peaked 1.13-1.14 dB at 0 ppm at tt and ss there: the
// measured PLL is slower (46-74 MHz against 97) and the front end quieter, so the loop's overshoot
// at each slew reversal, about SR * (latency + half a vote window + the PLL's lag), grew.
//   DecimWords 4: a vote every 64 symbols. At the same slew rate SR = Kp / D it halves the step of a
//     vote and the age of a vote's average (4 ns instead of 8 ns); the 11-cycle latency (5.5 ns) is
//     unchanged in time. 0 ppm peaking 1.14 -> at most 0.54 dB (D 8 at Kp 2304-3072 read 0.4-2.2 dB).
//   KpLsb 1280 = 0.3125 code a vote: the same slew as 0.625 code every 8 words, bandwidth 7.0-8.1 MHz
//     (1-10 MHz row). Kp 1344 / Ki 20 reaches 1.00-1.08 UIpp at 500 kHz but peaks 0.79 dB (ff, 0 ppm);
//     Kp 1408 / Ki 16 peaks 0.71 dB with 9.4 MHz at ss.
//   KiLsb 16 = 1/256 code a vote per vote (Kp / Ki = 80): the integral gain per unit time squared of
//     Ki 64 at D 8 (Ki / D^2 the same); peaking at most 0.54 dB (1 dB row); Ki 24 read 0.76 dB.
//   IntegMaxLsb 8192 = 2 codes a vote, 976 ppm of offset at D 4 (+-100 ppm needs 839).
// Vote bias: bias_i (two's complement, -32..+31) is the decimation window's sum's start
// value: sum = bias + (early - late) over the window, and the vote is the sign of that sum, as
// before, provided the window saw at least one crossing (early + late > 0 in one of its words); a
// window with no crossing votes 0 whatever the bias, so a dead input moves no phase. The loop then
// settles where the window's early - late sum has median -bias, off the crossings' median: a
// positive bias gives more late than early votes at the balance, the clock late of the crossings'
// median, so a later sample (a smaller phase_code); a negative one an earlier sample. bias_i is
// taken at the word clock that ends a window (and while en_i is low), so a window's bias is the
// one in force at its start. With bias_i = 0 every sum, vote and code is the one of the loop
// without it (the start value 0, and a window with no crossing had a sum of 0 and a vote of 0).
// The lock detect counts the biased votes: it says that the biased loop has balanced; a bias
// beyond what the crossings can balance leaves the votes one-sided, and the window's imbalance
// clears the lock (train_seq then moves the bias back, train_seq.sv).
// Lock detect: over windows of LockWindowUpdates updates, locked when |sum of votes| is at most
// LockMaxImbalance and at least half the updates saw a transition, for LockWindows windows in a row.
// Reset: kept on the loop's state (acc_q behind phase_o, the port phase_code through rx_logic;
// integ_q behind integ_o, read through the register port as FREQ and by train_seq) and the lock flag
// (locked_o, STATUS and train_seq). The first word's first pair after reset is counted against the
// cycle before it in deser_1to4 (it was against previous decisions reset to 0 here, as model/cdr.py's
// CdrLogic starts): a count read only with en_i high, which is low from reset (below). The decimation window's sum (and
// nsum_q, 16 less the sum), count
// and crossing flag and the lock window's counters have none: en_i low clears them at every word clock, and en_i
// is low from reset (train_seq's idle) until the CDR step, so they are loaded before any vote
// reads them, as CdrLogic's zeros. Gains, latency and every vote are unchanged. Nor have the vote's
// candidates (iup_q, idn_q, aup_q, adn_q, a0_q), loaded at every word clock from the loop's state.
`default_nettype none

module cdr_vote #(
  parameter int DecimWords        = 4,      // words a vote (3..8: the candidates' two stages)
  parameter int PhaseFracBits     = 12,     // fraction bits of the accumulator
  parameter int KpLsb             = 1280,   // proportional step: 0.3125 code a vote
  parameter int KiLsb             = 16,     // integral step: 1/256 code a vote per vote
  parameter int IntegMaxLsb       = 8192,   // integral clamp: 2 codes an update
  parameter bit PhaseCodeDelays   = 1'b0,   // 0: a larger phase_code samples earlier (the rotator's
                                            // lead grows with the code: model/cdr.py rotator_lead_s)
  parameter int LockWindowUpdates = 64,
  parameter int LockMaxImbalance  = 20,
  parameter int LockWindows       = 2
) (
  input  wire        clk_i,
  input  wire        rst_ni,
  input  wire [5:0]  bal_i,      // the word's early + 16 - late (deser_1to4, loaded with the word)
  input  wire        cross_i,    // a crossing in the word (likewise)
  input  wire        en_i,       // votes applied (training and mission)
  input  wire        hold_i,     // votes ignored, the integral (frequency) keeps rotating the phase
  input  wire [7:0]  offs_i,     // added to phase_code (two's complement), for the margin scan
  input  wire [5:0]  bias_i,     // vote bias, two's complement (train_seq): the window sum's start
  output logic [7:0] phase_o,
  output logic [15:0] integ_o,   // integral word (frequency), two's complement, LSB 2^-PhaseFracBits
  output logic       locked_o
);
  localparam int AccW   = 8 + PhaseFracBits;
  localparam int IntegW = 16;
  localparam int DecW   = $clog2(DecimWords + 1);
  localparam int LockW  = $clog2(LockWindowUpdates + 1) + 1;

  // the candidates' two stages need three word clocks between votes (below)
  if (DecimWords < 3 || DecimWords > 8) begin : g_decim_words_range
    $error("cdr_vote: DecimWords %0d outside 3..8", DecimWords);
  end

  logic [AccW-1:0]   acc_q, acc_d;
  logic signed [IntegW-1:0] integ_q, integ_d;
  logic signed [8:0] dsum_q, dsum_d;        // bias + early - late over the decimation window (|.| <= 96)
  // 16 - dsum_q, kept beside it (the vote's comparison, below): |dsum_q| <= 32 + 16 (DecimWords - 1)
  localparam int DsumMax = 32 + 16 * (DecimWords - 1);
  localparam int NsumW   = $clog2(DsumMax + 17) + 1;
  logic signed [NsumW-1:0] nsum_q, nsum_d;
  logic [DecW-1:0]   dcnt_q, dcnt_d;        // words in the current decimation window
  logic              dany_q, dany_d;        // a crossing seen in the current decimation window
  logic signed [8:0] bias_ext;              // bias_i, sign-extended: the window sum's start value
  logic signed [LockW:0] lsum_q, lsum_d;    // vote sum in the lock window
  logic [LockW-1:0]  lupd_q, lupd_d;        // updates in the lock window
  logic [LockW-1:0]  lact_q, lact_d;        // updates with a non-zero vote
  logic [3:0]        lgood_q, lgood_d;      // good windows in a row
  logic              locked_q, locked_d;

  logic [5:0] n_bal;                // early + 16 - late: the word's crossings called early, and its
                                    // pairs not called late (0..32), counted in deser_1to4
  assign n_bal = bal_i;

  logic signed [1:0] vote;
  logic signed [IntegW-1:0] integ_next;

  // The three possible loop-filter updates of a vote (+1, -1, 0), formed from the registers alone
  // in two registered stages: (1) the clamped integrals iup_q, idn_q from integ_q; (2) the
  // accumulator's candidates aup_q, adn_q, a0_q from acc_q and stage 1 (a0_q from integ_q itself).
  // acc_q and integ_q move only at a vote, every DecimWords (>= 3) words, so at a vote both stages
  // hold what they would give from the present registers: stage 2 was loaded at the last word clock
  // from acc_q, and stage 1 two word clocks ago from integ_q, neither of which has moved since the
  // vote before (at least three word clocks back). Every register takes the value it took with the
  // candidates formed in the vote's own word clock; only the paths are shorter: in one word clock
  // the integral's add, its clamp, the proportional step and the 20-bit add in series were the
  // slowest word_clk path (-199 ps after the floorplan's repair with clk_2g timed at 440 ps,
  // docs/failures/flow-clk_2g-over-speed.md).
  logic signed [IntegW-1:0] integ_up, integ_dn;
  logic signed [IntegW-1:0] iup_q, idn_q;       // stage 1: no reset (loaded at every word clock)
  logic [AccW-1:0] aup_q, adn_q, a0_q;          // stage 2: likewise
  always_comb begin
    logic signed [IntegW:0] iu, idn;
    iu  = {integ_q[IntegW-1], integ_q} + (IntegW+1)'(KiLsb);
    idn = {integ_q[IntegW-1], integ_q} - (IntegW+1)'(KiLsb);
    integ_up = (iu > (IntegW+1)'(IntegMaxLsb)) ? IntegW'(IntegMaxLsb) : iu[IntegW-1:0];
    integ_dn = (idn < -(IntegW+1)'(IntegMaxLsb)) ? -IntegW'(IntegMaxLsb) : idn[IntegW-1:0];
  end
  always_ff @(posedge clk_i) begin
    iup_q <= integ_up;
    idn_q <= integ_dn;
    aup_q <= acc_q + AccW'(KpLsb) + AccW'(iup_q);
    adn_q <= acc_q - AccW'(KpLsb) + AccW'(idn_q);
    a0_q  <= acc_q + AccW'(integ_q);
  end

  // the lock window's sums after a vote of +1, -1 or 0, and whether the window would pass
  logic signed [LockW:0] lsum_up, lsum_dn;
  logic [LockW-1:0] lact_inc;
  logic good_up, good_dn, good_0;
  function automatic logic window_good(input logic signed [LockW:0] sum, input logic [LockW-1:0] act);
    return (sum <= (LockW+1)'(LockMaxImbalance)) && (sum >= -(LockW+1)'(LockMaxImbalance))
        && (act >= LockW'(LockWindowUpdates / 2));
  endfunction
  always_comb begin
    lsum_up  = lsum_q + (LockW+1)'(1);
    lsum_dn  = lsum_q - (LockW+1)'(1);
    lact_inc = lact_q + 1'b1;
    good_up  = window_good(lsum_up, lact_inc);
    good_dn  = window_good(lsum_dn, lact_inc);
    good_0   = window_good(lsum_q, lact_q);
  end


  // The vote's sign without the window's sum: dsum_q + early - late > 0 is n_bal > 16 - dsum_q, so
  // nsum_q = 16 - dsum_q, a second register of the window's sum kept negated and offset (nsum_d =
  // nsum_q + 16 - n_bal each word, 16 - bias at a window's start), and the vote is one compare
  // after the count: n_bal > nsum_q, n_bal < nsum_q. Where two counts, then dsum_q + early - late
  // (three operands, 9 bits) and its sign were the slowest word_clk path with clk_2g timed at 440 ps
  // (docs/failures/flow-clk_2g-over-speed.md).
  assign bias_ext = {{3{bias_i[5]}}, bias_i};

  logic signed [NsumW:0] bal_w;
  logic sum_pos, sum_neg;
  always_comb begin
    bal_w   = $signed((NsumW+1)'(n_bal));
    sum_pos = bal_w > $signed({nsum_q[NsumW-1], nsum_q});
    sum_neg = bal_w < $signed({nsum_q[NsumW-1], nsum_q});
  end

  always_comb begin
    logic signed [8:0] dsum_w;
    logic signed [LockW:0] lsum_w;
    logic [LockW-1:0] lact_w;
    logic good_w;
    logic any_w;
    acc_d    = acc_q;
    integ_d  = integ_q;
    dsum_d   = dsum_q;
    nsum_d   = nsum_q;
    dcnt_d   = dcnt_q;
    dany_d   = dany_q;
    lsum_d   = lsum_q;
    lupd_d   = lupd_q;
    lact_d   = lact_q;
    lgood_d  = lgood_q;
    locked_d = locked_q;
    vote     = 2'sd0;
    integ_next = integ_q;
    lsum_w   = '0;
    lact_w   = '0;
    good_w   = 1'b0;
    dsum_w   = dsum_q + $signed({3'd0, n_bal}) - 9'sd16;
    any_w    = dany_q || cross_i;

    if (!en_i) begin
      // idle: the phase and the learnt frequency stay; lock detect restarts
      dsum_d   = bias_ext;
      nsum_d   = NsumW'(9'sd16 - bias_ext);
      dcnt_d   = '0;
      dany_d   = 1'b0;
      lsum_d   = '0;
      lupd_d   = '0;
      lact_d   = '0;
      lgood_d  = '0;
      locked_d = 1'b0;
    end else if (dcnt_q == DecW'(DecimWords - 1)) begin
      // end of a decimation window: one vote
      dcnt_d = '0;
      dsum_d = bias_ext;
      nsum_d = NsumW'(9'sd16 - bias_ext);
      dany_d = 1'b0;
      if (hold_i || !any_w) vote = 2'sd0;
      else if (sum_pos) vote = PhaseCodeDelays ? 2'sd1 : -2'sd1;   // dsum_w > 0, early: sample later
      else if (sum_neg) vote = PhaseCodeDelays ? -2'sd1 : 2'sd1;   // dsum_w < 0, late: sample earlier
      else                 vote = 2'sd0;
      // the vote selects one of three results formed beforehand from registers alone (stages 1, 2):
      // integ_next = clamp(integ_q + vote * KiLsb), acc_d = acc_q + vote * KpLsb + integ_next
      if (vote == 2'sd1) begin
        integ_next = iup_q;
        acc_d      = aup_q;
      end else if (vote == -2'sd1) begin
        integ_next = idn_q;
        acc_d      = adn_q;
      end else begin
        integ_next = integ_q;
        acc_d      = a0_q;
      end
      integ_d = integ_next;
      // lock detect (not while held: the margin scan moves the phase on purpose)
      if (!hold_i) begin
        // lsum_w = lsum_q + vote, lact_w = lact_q + (vote != 0) and the window's verdict, each
        // selected by the vote from the three formed beforehand (lock_*)
        if (vote == 2'sd1) begin
          lsum_w = lsum_up;  lact_w = lact_inc; good_w = good_up;
        end else if (vote == -2'sd1) begin
          lsum_w = lsum_dn;  lact_w = lact_inc; good_w = good_dn;
        end else begin
          lsum_w = lsum_q;   lact_w = lact_q;   good_w = good_0;
        end
        lsum_d = lsum_w;
        lact_d = lact_w;
        lupd_d = lupd_q + 1'b1;
        if (lupd_q == LockW'(LockWindowUpdates - 1)) begin
          lsum_d = '0;
          lupd_d = '0;
          lact_d = '0;
          if (good_w) begin
            if (lgood_q != 4'hF) lgood_d = lgood_q + 4'd1;
          end else begin
            lgood_d = '0;
          end
          locked_d = (lgood_d >= 4'(LockWindows));
        end
      end
    end else begin
      dcnt_d = dcnt_q + 1'b1;
      dsum_d = dsum_w;
      nsum_d = nsum_q + NsumW'(16) - $signed({1'b0, n_bal});
      dany_d = any_w;
    end
  end

  // the loop's state and the lock flag: reset
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q    <= '0;
      integ_q  <= '0;
      locked_q <= 1'b0;
    end else begin
      acc_q    <= acc_d;
      integ_q  <= integ_d;
      locked_q <= locked_d;
    end
  end

  // the decimation and lock windows' counters: no reset (en_i low clears them; see the header)
  always_ff @(posedge clk_i) begin
    dsum_q  <= dsum_d;
    nsum_q  <= nsum_d;
    dcnt_q  <= dcnt_d;
    dany_q  <= dany_d;
    lsum_q  <= lsum_d;
    lupd_q  <= lupd_d;
    lact_q  <= lact_d;
    lgood_q <= lgood_d;
  end

  assign phase_o  = acc_q[AccW-1 -: 8] + offs_i;
  assign integ_o  = integ_q;
  assign locked_o = locked_q;
endmodule

`default_nettype wire
