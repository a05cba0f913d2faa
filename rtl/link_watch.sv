// link_watch: the link watched on its live data after DONE, with no known pattern (the decisions
// are never compared with the sent symbols). Six alarms ([0] .. [4] and [7]), each a sticky bit of
// ALARM (rx_regs), each one word clock of trip_o that takes train_seq out of DONE (lol then rises
// and stays high until a training ends DONE again; LOSS counts it; fail bit 12 is set):
//
//   [0] lock: the CDR's lock flag (cdr_vote) low for LockLossWords word clocks in a row. A step of
//       the transmitter within the specification (+100 to -100 ppm of the reference) drops the flag
//       while the integral slews: 1678 LSB at KiLsb = 16 a vote is 105 one-sided votes (420 word
//       clocks), the flag back after two good windows of 64 votes (512 word clocks) beyond the
//       window holding the slew's end: at most 256 + 420 + 256 + 512 = 1444 word clocks. The
//       logic bench's case watch_freq_step saw 768 (the RTL of 806bed2). LockLossWords = 4096 is
//       2.8 times that bound, and 16 lock windows.
//   [1] beat: the CDR's integral (its learnt frequency, cdr_vote integ_o) at or beyond
//       IntegBeatLsb in magnitude. A transmitter within +-100 ppm of the reference needs 839 LSB
//       (0.0512 code a word: 100 ppm of a 2 ns word is 0.2 ps against a 3.906 ps code; 4 words a
//       vote, 2^12 LSB a code; cdr_vote.sv's own figure); the clamp is 8192 (976 ppm).
//       IntegBeatLsb = 1678 (200 ppm) is twice the need: an offset that the CDR follows beyond
//       200 ppm passes it, so a step to +-275 ppm (which made PRBS errors while the integral slewed,
//       with no alarm at the former 4096, 488 ppm) is flagged as the integral slews. The healthy
//       links' largest |integral| since DONE is 880-928 (INTEGPK: the family's host channels at
//       tt, ss and ff, the logic bench's healthy records) and 880 over a step from +100 to -100
//       ppm (case watch_freq_step). A beat far beyond the reach need not pass it soon: at +1500 ppm
//       the slipping loop's votes lean to the offset's side so little that the integral rose by
//       some 270 LSB a thousand word clocks (1104 after 4096 word clocks, the logic bench's case
//       watch_beat on the RTL of 806bed2, run build/dev/old_watch of 2026-12-23); the slip alarm
//       below flags that beat.
//   [2] slip: pairs of neighbouring symbols whose middle decisions agree (no crossing) while the
//       edge sample between them disagrees with both, more than SlipMaxCount (32) in a window of
//       WindowWords words (15 pairs a word: 3840). Locked on an open eye the edge sample between
//       two symbols on one side of the middle threshold stays on that side; a beat sweeps the
//       sampling instant through the UI (at +1500 ppm once every 42 words) and the data samples
//       then sit near the crossings. Seen: 0 a window on every healthy link of the logic bench
//       (the host channels' records at tt, the measured records at tt, ss and ff: the figure
//       link_watch_quiet of each case, signoff sim run build/dev/w_logic of 2026-12-23), 94 in
//       the first window after a step to +1500 ppm (case watch_beat, that run) and 100 at most
//       over 4,160 word clocks with a bound of 120 (design run build/dev/w_new3 of 2026-12-23).
//   [3] density: each data slicer k's ones over a window of WindowWords words (8 samples a word a
//       slicer: N = 8 WindowWords = 2048) outside N p_k +- N / 8, p_k the probability that random
//       PAM4 (each level 1/4, independent) lies above the threshold at its eye's centre: 3/4 (low),
//       1/2 (middle), 1/4 (high). A threshold moved by one level moves p by 1/4, twice the bound.
//       False alarm: the count is binomial (N, p) for an open eye (every decision right); N / 8 =
//       256 is 13.1 standard deviations at p = 1/4 or 3/4 (sqrt(N p (1 - p)) = 19.6) and 11.3 at
//       1/2 (22.6): a probability below 1e-28 a window a slicer (Gaussian tail).
//   [4] bubble: in each phase, a higher slicer at 1 where the lower one is 0 (pairs low / middle,
//       middle / high) more than N / 16 = 128 times in a window. Thresholds at least one level
//       apart give a bubble only where one of the two slicers decides wrongly; at a symbol error
//       ratio of 1e-3 the mean is 2 a window (Poisson: P(> 128) below 1e-100).
//   plus three the other watches raise, kept here beside them: [5] the reference's watch (the
//   oscillator's count, ref_monitor: train_seq fail bit 11), [6] the reference lost in DONE (bit 10),
//   [7] eye: the eye monitor's drop (eye_monitor.sv [R]: an eye's reading against its own
//   reference, the first reading since the training or the monitor's enable).
// Each alarm of this module that takes train_seq out of DONE ([0] .. [4], [7]) sets its fail bit 12
// (FAIL2[4]), so FAIL2 says the link watch tripped and ALARM says which.
// THRW names the slicer: [k] slicer k's density out of bounds (k = 4 phase + s: 0..2 phase A low,
// middle, high, 4..6 phase B), [8 + k] the bubble of the pair (k, k + 1) (k = 0, 1, 4, 5).
// Latency: a threshold fault lands in a window, the next whole window sees it: at most
// 2 WindowWords + 3 word clocks (the word's counts registered, the window judged at its last word,
// the trip registered); the slip alarm likewise for a beat that slips in every window; the lock
// alarm LockLossWords + 2; the beat alarm two word clocks after the integral passes IntegBeatLsb
// (after a step of the transmitter to +275 / -275 ppm, 434 / 426 word clocks: the logic bench's
// cases watch_step_p275 and _m275, signoff sim run build/dev/logic/so_final3 of 2026-12-23); the
// eye alarm two word clocks after the eye monitor's reading that
// drops (a reading holds no word from before a fault at most two whole scans after it: 2 x 1476
// word clocks at EYECFG's reset settings).
// SLIPPK holds the largest window's slips since DONE was last entered.
// Every alarm of this module runs while quiet_i (DONE and no margin scan: the scan moves the
// thresholds, the middle ones among them, which the CDR's votes read, and holds the votes on
// purpose); a window restarts SettleWords after quiet_i rises, the lock-loss count at 0. INTEGPK holds the
// largest |integral| seen in DONE since it was last entered (held after DONE is left).
// Reset: kept on the alarms, THRW and INTEGPK (read through the register port: 0 from reset), the
// trip pulse and the window's run flag; the counters (the window's words and sums, the lock-loss
// count) have none: quiet_i low clears them at every word clock, and it is low from reset.
`default_nettype none

module link_watch #(
  parameter int WindowWords   = 256,   // the threshold watch's window (8 samples a slicer a word)
  parameter int SettleWords   = 16,    // after quiet_i rises, before the first window
  parameter int LockLossWords = 4096,  // the CDR's lock flag low this long: a loss of lock
  parameter int IntegBeatLsb  = 1678,  // |integral| at or beyond this: a beat (200 ppm)
  parameter int SlipMaxCount  = 32     // a window's slips (pairs of 15 WindowWords) beyond this: a slip
) (
  input  wire         clk_i,
  input  wire         rst_ni,
  input  wire         done_i,         // training done (train_seq SDone)
  input  wire         quiet_i,        // done and no margin scan: the windows run
  input  wire  [63:0] raw_i,          // the word (raw[16 c + 4 u + s]; phase A u = 1, 3, B u = 0, 2)
  input  wire         cdr_locked_i,
  input  wire  [15:0] integ_i,        // cdr_vote's integral, two's complement
  input  wire         watch_lost_i,   // the reference's watch: a loss of lock (ref_monitor lost_o)
  input  wire         ref_lost_i,     // the reference lost
  input  wire         eye_drop_i,     // the eye monitor: an eye's reading below 13/16 of its reference
  input  wire  [7:0]  clear_i,        // one word clock: ALARM's bits written with 1 (cleared)
  output logic        trip_o,         // one word clock: an alarm of this module in DONE
  output logic [7:0]  alarm_o,        // ALARM
  output logic [15:0] thrw_o,         // THRW
  output logic [15:0] integ_pk_o,     // INTEGPK
  output logic [15:0] slip_pk_o       // SLIPPK
);
  localparam int N        = 8 * WindowWords;
  localparam int CntW     = $clog2(N + 1);
  localparam int WinW     = $clog2(WindowWords + SettleWords + 1);
  localparam int LockW    = $clog2(LockLossWords + 1);
  localparam int Tol      = N / 8;
  localparam int BubMax   = N / 16;
  // the bounds of slicer s (0 low p = 3/4, 1 middle 1/2, 2 high 1/4)
  localparam int Lo0 = 3 * N / 4 - Tol, Hi0 = 3 * N / 4 + Tol;
  localparam int Lo1 = N / 2 - Tol,     Hi1 = N / 2 + Tol;
  localparam int Lo2 = N / 4 - Tol,     Hi2 = N / 4 + Tol;
  localparam int SlW = $clog2(15 * WindowWords + 1);

  // the word's slips: pairs n, n + 1 of the word's 16 symbols (n = 4 c + u, both phases) whose
  // middle decisions agree (no crossing) while the edge sample between them (din[4 u + 3] of symbol
  // n, half a UI after it) disagrees with them: 0..15
  logic [3:0] slip_word;
  always_comb begin
    slip_word = '0;
    for (int n = 0; n < 15; n++) begin
      logic m0, m1, e0;
      m0 = raw_i[4*n + 1];
      m1 = raw_i[4*(n+1) + 1];
      e0 = raw_i[4*n + 3];
      slip_word = slip_word + {3'd0, (m0 == m1) && (e0 != m0)};
    end
  end

  // the word's ones a slicer (k = 4 ph + s, s < 3) and bubbles a pair (k = 4 ph + s, s < 2), 0..8 each
  logic [4*8-1:0] ones_word, bub_word;
  always_comb begin
    ones_word = '0;
    bub_word  = '0;
    for (int ph = 0; ph < 2; ph++) begin
      for (int c = 0; c < 4; c++) begin
        for (int i = 0; i < 2; i++) begin
          logic [2:0] d;
          d = raw_i[16*c + 4*(2*i + 1 - ph) +: 3];     // phase A (ph 0): u = 1, 3; B: u = 0, 2
          for (int s = 0; s < 3; s++) ones_word[4*(4*ph+s) +: 4] = ones_word[4*(4*ph+s) +: 4] + {3'd0, d[s]};
          for (int s = 0; s < 2; s++) bub_word[4*(4*ph+s) +: 4] = bub_word[4*(4*ph+s) +: 4] + {3'd0, d[s+1] & ~d[s]};
        end
      end
    end
  end

  logic [4*8-1:0] ones_q, bub_q;          // the word's counts, registered (no reset: read with in_q)
  logic [3:0]     slip_q;                 // ... its slips
  logic [SlW-1:0] ssum_q;                 // the window's slips
  logic           in_q;                   // ... and that word counted (a register of the window's run)
  logic [WinW-1:0] wcnt_q;                // words since quiet_i rose (settle, then the window)
  logic [CntW*8-1:0] sum_q;               // the window's ones a slicer (k = 0..2, 4..6)
  logic [CntW*8-1:0] bsum_q;              // ... bubbles a pair (k = 0, 1, 4, 5)
  logic           last_q;                 // the window's last word counted: judge next word clock
  logic [LockW-1:0] unl_q;                // word clocks in a row with the CDR's lock flag low
  logic [7:0]     alarm_q;
  logic [15:0]    slip_pk_q;              // the largest window's slips since DONE was entered
  logic [15:0]    thrw_q, integ_pk_q;
  logic           trip_q;
  logic           done_q;                 // done_i a word clock ago (INTEGPK restarts at DONE's entry)

  logic in_win, win_end;
  assign in_win  = quiet_i && (wcnt_q >= WinW'(SettleWords));
  assign win_end = quiet_i && (wcnt_q == WinW'(SettleWords + WindowWords - 1));

  // the datapath: no reset (quiet_i low clears it; see the header)
  always_ff @(posedge clk_i) begin
    ones_q <= ones_word;
    slip_q <= slip_word;
    if (!quiet_i || last_q) ssum_q <= '0;
    else if (in_q)          ssum_q <= ssum_q + SlW'(slip_q);
    bub_q  <= bub_word;
    if (!quiet_i)      wcnt_q <= '0;
    else if (win_end)  wcnt_q <= WinW'(SettleWords);
    else               wcnt_q <= wcnt_q + 1'b1;
    for (int k = 0; k < 8; k++) begin
      if (!quiet_i || last_q) begin
        sum_q[CntW*k +: CntW]  <= '0;      // last_q: ones_q holds the window's last word (judged now)
        bsum_q[CntW*k +: CntW] <= '0;
      end else if (in_q) begin
        sum_q[CntW*k +: CntW]  <= sum_q[CntW*k +: CntW] + CntW'(ones_q[4*k +: 4]);
        bsum_q[CntW*k +: CntW] <= bsum_q[CntW*k +: CntW] + CntW'(bub_q[4*k +: 4]);
      end
    end
    if (!quiet_i || cdr_locked_i)        unl_q <= '0;
    else if (unl_q != LockW'(LockLossWords)) unl_q <= unl_q + 1'b1;
  end

  // the window judged in the word clock of last_q, from registers: the sums of its first words and
  // the count of its last word (ones_q), one add and one compare to the flags' registers
  logic judge;                            // the window's last word is in ones_q: judged now
  assign judge = last_q && quiet_i;
  logic [15:0] thrw_new;
  logic [15:0] integ_abs;
  logic [SlW-1:0] ssum_win;
  always_comb begin
    thrw_new = '0;
    ssum_win = ssum_q + SlW'(slip_q);
    for (int ph = 0; ph < 2; ph++) begin
      logic [CntW-1:0] s0, s1, s2, b0, b1;
      s0 = sum_q[CntW*(4*ph+0) +: CntW] + CntW'(ones_q[4*(4*ph+0) +: 4]);
      s1 = sum_q[CntW*(4*ph+1) +: CntW] + CntW'(ones_q[4*(4*ph+1) +: 4]);
      s2 = sum_q[CntW*(4*ph+2) +: CntW] + CntW'(ones_q[4*(4*ph+2) +: 4]);
      b0 = bsum_q[CntW*(4*ph+0) +: CntW] + CntW'(bub_q[4*(4*ph+0) +: 4]);
      b1 = bsum_q[CntW*(4*ph+1) +: CntW] + CntW'(bub_q[4*(4*ph+1) +: 4]);
      thrw_new[4*ph+0]     = (s0 < CntW'(Lo0)) || (s0 > CntW'(Hi0));
      thrw_new[4*ph+1]     = (s1 < CntW'(Lo1)) || (s1 > CntW'(Hi1));
      thrw_new[4*ph+2]     = (s2 < CntW'(Lo2)) || (s2 > CntW'(Hi2));
      thrw_new[8+4*ph+0]   = b0 > CntW'(BubMax);
      thrw_new[8+4*ph+1]   = b1 > CntW'(BubMax);
    end
    integ_abs = integ_i[15] ? 16'(-integ_i) : integ_i;
  end

  logic dens_hit, bub_hit, lock_hit, beat_hit, slip_hit, eye_hit;
  assign slip_hit = judge && (ssum_win > SlW'(SlipMaxCount));
  assign dens_hit = judge && (thrw_new[7:0] != 8'd0);
  assign bub_hit  = judge && (thrw_new[15:8] != 8'd0);
  assign lock_hit = quiet_i && (unl_q == LockW'(LockLossWords));
  assign beat_hit = quiet_i && (integ_abs >= 16'(IntegBeatLsb));
  assign eye_hit  = quiet_i && eye_drop_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      in_q       <= 1'b0;
      last_q     <= 1'b0;
      alarm_q    <= '0;
      thrw_q     <= '0;
      integ_pk_q <= '0;
      trip_q     <= 1'b0;
      done_q     <= 1'b0;
      slip_pk_q  <= '0;
    end else begin
      in_q    <= in_win;
      last_q  <= win_end;
      alarm_q <= (alarm_q & ~clear_i)
               | {eye_hit, done_i && ref_lost_i, done_i && watch_lost_i, bub_hit, dens_hit, slip_hit, beat_hit,
                  lock_hit};
      thrw_q[7:0]  <= (clear_i[3] ? 8'd0 : thrw_q[7:0])  | (judge ? thrw_new[7:0]  : 8'd0);
      thrw_q[15:8] <= (clear_i[4] ? 8'd0 : thrw_q[15:8]) | (judge ? thrw_new[15:8] : 8'd0);
      if (done_i && !done_q)                        slip_pk_q <= '0;
      else if (judge && (16'(ssum_win) > slip_pk_q)) slip_pk_q <= 16'(ssum_win);
      done_q  <= done_i;
      if (done_i && !done_q)                     integ_pk_q <= integ_abs;   // DONE entered
      else if (done_i && (integ_abs > integ_pk_q)) integ_pk_q <= integ_abs;
      trip_q  <= dens_hit || bub_hit || lock_hit || beat_hit || slip_hit || eye_hit;
    end
  end

  assign trip_o     = trip_q;
  assign alarm_o    = alarm_q;
  assign thrw_o     = thrw_q;
  assign integ_pk_o = integ_pk_q;
  assign slip_pk_o  = slip_pk_q;
endmodule

`default_nettype wire
