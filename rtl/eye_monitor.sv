// eye_monitor: the live eye monitor. A ninth slicer (the monitor, circuits/rx_lane.sp Xmsl with its
// own threshold DAC Xmdac and demux12 Xmdmx) samples on phase A's data clock c0 beside phase A's
// three data slicers; its threshold code is mon_code (code_o). In DONE the monitor steps its code
// across each inner eye in turn and counts, over windows of a counted number of words, the symbols
// on which its decision differs from the data slicer of that eye (eye 0: slicer 0, A-low; eye 1:
// slicer 1, A-middle; eye 2: slicer 2, A-high). The data slicers, their thresholds and the decoded
// word are not touched: the monitor only reads them.
//
// What a window measures: with the monitor at threshold t above the data threshold T_k, the two
// decisions differ exactly when the sample lies between T_k and t (below T_k: between t and T_k), so
// the window's count is the number of phase-A symbols whose sample fell in that band. Inside the eye
// the band holds no sample; it takes in the next level's samples as t reaches them. The count is
// monotone in the distance |t - T_k| (the band only grows), so each edge is found by a successive
// approximation over the distance d = 0 .. 2^DistBits - 1: bit by bit from the top, a trial
// distance is kept when its window counts fewer than count_i disagreements. up (down) is the
// largest distance above (below) T_k kept; the eye's reading is
//     open = up + down + 1   (codes)                                                         [E]
// the number of monitor codes from T_k - down to T_k + up, at each of which the window's count
// stayed below count_i. An eye's reading below flag_thr_i raises its flag (flags_o[k]) and, for one
// word clock, low_o (rx_regs keeps a sticky copy).
//
// Against the eye's own reference: eye k's first reading since a training started (new_i) or
// since the enable (en_i) returned is its reference r_k; each later reading below 13/16 of it,
//     16 open < 13 r_k                                                                     [R]
// raises drop_o for one word clock, which link_watch takes as an alarm (ALARM[7]: the sequencer
// leaves DONE). Why 13/16: the drift over the operating box moves a reading with the DAC's step
// (mV a code) as well as with the eye: at ss the step at 0.735 V, 105 C is 14.4 % above the record's
// (2.2827 against 1.9958 mV a code), so a reading falls to about 0.87 of its reference with the
// eye's mV unchanged; at 7/8 bench model's drift tour at ss tripped the alarm and left DONE
// (drift_errors 65535, the clean-clone CI run of 8d92ddd of 2026-12-23). 13/16 keeps 0.06 below
// that. And over three whole scans on each corner's measured record and on the
// longest host channel a reading moved by one code at most (37-56 codes: 3 % at most; the logic
// bench's cases eye_alarm_quiet_*), while the front end's noise raised from 1 to 20 mV rms (which
// made 23 PRBS errors in 6,000 word clocks, and no alarm of link_watch's own) left eye 0 at 46 of
// 64 codes (0.72; case eye_drop_noise20; signoff sim run build/dev/logic/so_final3 of 2026-12-23).
// The flag against flag_thr_i stays as it was (an absolute threshold, no alarm). A data threshold moved within its eye changes no reading: the band between
// the monitor's code and the data slicer's threshold holds no sample until the monitor's code
// reaches a level, wherever in the eye the data threshold sits. new_i also clears valid_o and the
// flags: a new training has no whole scan yet.
//
// A window: SettleWords word clocks after the code's change, then 16 << win_i words counted, 8
// phase-A symbols a word (u = 1 and u = 3 of each of the word's four 2 GHz cycles). The settle
// covers the path from the code register to the count: the DAC and the slicer within the word
// clock after the change, then at most two words until a whole word of the new code is in mraw_q
// (the change need not fall at a word's start), mon_q and xor_q one word clock each: 4 word clocks
// at most, 8 allowed. Eyes in the order 0, 1, 2,
// up then down each, then again from eye 0 while run_i holds; scans_o counts the whole scans
// (saturating at 255). run_i low (not enabled, not DONE, or a margin scan stepping the data
// thresholds) returns to SIdle, the code to 128, and a whole scan starts again from eye 0 when run_i
// returns (so a write of EYECFG's enable to 0 and back to 1 starts a fresh scan); the readings of
// finished eyes are held.
//
// The monitor's 2 GHz word: mon_din_i (two bits a clk_2g cycle: [0] beside phase A's first data
// group din[6:4] (u = 1), [1] beside its second din[14:12] (u = 3)) is registered on clk_2g like din
// (deser_1to4's din_q), shifted through three cycles and loaded under a flop of the cycle count, at
// the clk_2g edge where deser_1to4 loads its raw word, so that mraw_q[2c +: 2] holds cycle c of the
// word whose din cycles are raw_i[16c +: 16]. The count (cnt2g_q) is this module's own, reset by
// the same clk_2g reset synchroniser as deser_1to4's and counting every edge, so the two step
// together. mraw_q changes only at that edge, as deser_1to4's raw_q, so the clk_2g -> word_clk
// multicycle of flow/constraint.sdc (two clk_2g periods of set-up and of hold) holds for it too.
//
// Reset: the clk_2g count and load flag, the state, the code (the port mon_code, 128 from reset),
// the eye, direction, mask and distance registers, the results (read through the register port),
// the flags, the references and drop_o keep an asynchronous reset. mdin_q, mpart_q and mraw_q (2 GHz datapath, loaded at
// every edge or every word), mon_q and xor_q (loaded at every word clock), the window's counters
// (set on every entry to SSettle and SCount) have none: nothing reads them before they are loaded.
`default_nettype none

module eye_monitor #(
  parameter int SettleWords = 8,   // word clocks from a code's change to the window's first word
  parameter int DistBits    = 6    // the search's distance from the data threshold: 0 .. 63 codes
) (
  input  wire         clk_2g_i,
  input  wire         rst_2g_ni,
  input  wire  [1:0]  mon_din_i,    // the monitor's demux12 outputs (clk_2g)
  input  wire         clk_i,        // word_clk
  input  wire         rst_ni,
  input  wire  [63:0] raw_i,        // rx_logic's raw word in word_clk (raw_q)
  input  wire  [23:0] thr_i,        // the data thresholds of slicers 0..2 (thr_code[23:0])
  input  wire         run_i,        // enabled, DONE and no margin scan
  input  wire  [1:0]  win_i,        // window: 16 << win_i words
  input  wire  [4:0]  count_i,      // a window with this many disagreements or more marks the edge
  input  wire  [7:0]  flag_thr_i,   // an eye's reading below this flags it
  input  wire         en_i,         // EYECFG's enable: low clears the references
  input  wire         new_i,        // one word clock: a training starts (valid, flags, references cleared)
  output logic [7:0]  code_o,       // mon_code
  output logic        busy_o,
  output logic [1:0]  eye_o,
  output logic        valid_o,      // a whole scan of the three eyes done since the training started
  output logic [2:0]  flags_o,      // eye k's latest reading below flag_thr_i
  output logic        low_o,        // one word clock: an eye's reading just ended below flag_thr_i
  output logic [7:0]  scans_o,
  output logic [23:0] open_o,       // eye k's reading [E] in [8k +: 8]
  output logic [47:0] edge_o,       // eye k's {up, down} in [16k +: 16], 8 bits each
  output logic [15:0] last_o,       // the last window: {its code, its count (saturating at 255)}
  output logic        drop_o        // one word clock: an eye's reading below 13/16 of its reference [R]
);
  localparam logic [7:0] ZeroCode = 8'd128;
  localparam logic [DistBits-1:0] TopBit = {1'b1, {(DistBits-1){1'b0}}};

  // ---------------------------------------------------------------- clk_2g: the monitor's word
  logic [1:0] cnt2g_q;
  logic       load_q;
  always_ff @(posedge clk_2g_i or negedge rst_2g_ni) begin
    if (!rst_2g_ni) begin
      cnt2g_q <= 2'd0;
      load_q  <= 1'b0;
    end else begin
      cnt2g_q <= cnt2g_q + 2'd1;
      load_q  <= (cnt2g_q == 2'd2);    // high while the count is 3: the word's last cycle
    end
  end

  logic [1:0] mdin_q;
  logic [5:0] mpart_q;                 // cycles 0..2 of the word being built, cycle c at [2c +: 2]
  logic [7:0] mraw_q;                  // the finished word, held for four clk_2g cycles
  always_ff @(posedge clk_2g_i) begin  // datapath: no reset (see the header)
    mdin_q  <= mon_din_i;
    mpart_q <= {mdin_q, mpart_q[5:2]};
    if (load_q) mraw_q <= {mdin_q, mpart_q};
  end

  // ---------------------------------------------------------------- word_clk: the disagreements
  typedef enum logic [1:0] {SIdle, SSettle, SCount, SDecide} state_e;
  state_e state_q, state_d;
  logic [1:0]          eye_q, eye_d;
  logic                down_q, down_d;     // 0: above the data threshold, 1: below
  logic [DistBits-1:0] mask_q, mask_d;     // the bit under trial
  logic [DistBits-1:0] dist_q, dist_d;     // the distance kept so far
  logic [DistBits-1:0] up_q, up_d;         // the eye's up result, while its down search runs
  logic [7:0]          code_q, code_d;
  logic [7:0]          wait_q, wait_d;     // words of the settle or of the window
  logic [7:0]          cnt_q, cnt_d;       // the window's disagreements (saturating)
  logic [23:0]         open_q, open_d;
  logic [47:0]         edge_q, edge_d;
  logic [2:0]          flags_q, flags_d;
  logic                valid_q, valid_d;
  logic                low_q, low_d;
  logic [7:0]          scans_q, scans_d;
  logic [15:0]         last_q, last_d;
  logic [23:0]         refr_q, refr_d;     // eye k's reference [R]: its first reading [E] since the
  logic [2:0]          refok_q, refok_d;   // ... training or the enable, and that it is held
  logic                drop_q, drop_d;

  logic [7:0] mon_q;    // the monitor's word beside raw_i (loaded with it: same clk_2g edge)
  logic [7:0] xor_q;    // its disagreements with the eye's data slicer, a symbol a bit
  always_ff @(posedge clk_i) begin     // loaded at every word clock: no reset (see the header)
    mon_q <= mraw_q;
    for (int c = 0; c < 4; c++) begin
      xor_q[2*c]     <= mon_q[2*c]     ^ raw_i[16*c + 4  + 32'(eye_q)];
      xor_q[2*c + 1] <= mon_q[2*c + 1] ^ raw_i[16*c + 12 + 32'(eye_q)];
    end
  end

  function automatic logic [3:0] ones8(input logic [7:0] v);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n = n + {3'd0, v[i]};
    return n;
  endfunction

  // the code of a trial: the eye's data threshold plus or minus the distance, held in 0 .. 255
  function automatic logic [7:0] trial_code(input logic [7:0] thr, input logic down,
                                            input logic [DistBits-1:0] d);
    logic [8:0] t;
    if (down) begin
      t = {1'b0, thr} - {{(9-DistBits){1'b0}}, d};
      return t[8] ? 8'd0 : t[7:0];
    end
    t = {1'b0, thr} + {{(9-DistBits){1'b0}}, d};
    return t[8] ? 8'd255 : t[7:0];
  endfunction

  logic [7:0] win_words;
  assign win_words = 8'd16 << win_i;

  always_comb begin
    logic [8:0] sum;
    logic [DistBits-1:0] kept;
    logic [7:0] reading;
    logic                drop;
    state_d = state_q;
    eye_d   = eye_q;
    down_d  = down_q;
    mask_d  = mask_q;
    dist_d  = dist_q;
    up_d    = up_q;
    code_d  = code_q;
    wait_d  = wait_q;
    cnt_d   = cnt_q;
    open_d  = open_q;
    edge_d  = edge_q;
    flags_d = flags_q;
    valid_d = valid_q;
    low_d   = 1'b0;
    scans_d = scans_q;
    last_d  = last_q;
    refr_d  = refr_q;
    refok_d = refok_q;
    drop_d  = 1'b0;
    drop    = 1'b0;
    sum     = {1'b0, cnt_q} + {5'd0, ones8(xor_q)};
    kept    = dist_q;
    reading = '0;
    unique case (state_q)
      SIdle: begin
        code_d = ZeroCode;
        if (run_i) begin                        // a whole scan from eye 0: up, top bit
          eye_d   = 2'd0;
          down_d  = 1'b0;
          mask_d  = TopBit;
          dist_d  = '0;
          code_d  = trial_code(thr_i[7:0], 1'b0, TopBit);
          wait_d  = '0;
          state_d = SSettle;
        end
      end
      SSettle: begin
        wait_d = wait_q + 8'd1;
        if (wait_q >= 8'(SettleWords - 1)) begin
          wait_d  = '0;
          cnt_d   = '0;
          state_d = SCount;
        end
      end
      SCount: begin
        cnt_d  = sum[8] ? 8'hFF : sum[7:0];
        wait_d = wait_q + 8'd1;
        if (wait_q >= win_words - 8'd1) state_d = SDecide;
      end
      SDecide: begin
        last_d = {code_q, cnt_q};
        if (cnt_q < {3'd0, count_i}) kept = dist_q | mask_q;    // fewer than count_i: inside the eye
        dist_d = kept;
        mask_d = mask_q >> 1;
        if (mask_q[0]) begin                    // this direction's last bit
          mask_d = TopBit;
          dist_d = '0;
          if (!down_q) begin
            up_d   = kept;
            down_d = 1'b1;
          end else begin                        // the eye's reading [E]
            reading = {{(8-DistBits){1'b0}}, up_q} + {{(8-DistBits){1'b0}}, kept} + 8'd1;
            open_d[8*eye_q +: 8]   = reading;
            edge_d[16*eye_q +: 16] = {{(8-DistBits){1'b0}}, up_q, {(8-DistBits){1'b0}}, kept};
            flags_d[eye_q] = reading < flag_thr_i;
            low_d   = reading < flag_thr_i;
            // against the eye's own reference [R]: a reading below 13/16 of it is a drop
            drop = {reading, 4'd0} < 12'(13 * {4'd0, refr_q[8*eye_q +: 8]});
            if (!refok_q[eye_q]) begin
              refr_d[8*eye_q +: 8] = reading;
              refok_d[eye_q] = 1'b1;
            end else begin
              drop_d = drop;
            end
            down_d  = 1'b0;
            if (eye_q == 2'd2) begin
              eye_d   = 2'd0;
              valid_d = 1'b1;
              scans_d = (scans_q == 8'hFF) ? scans_q : scans_q + 8'd1;
            end else begin
              eye_d = eye_q + 2'd1;
            end
          end
        end
        code_d  = trial_code(thr_i[8*eye_d +: 8], down_d, dist_d | mask_d);
        wait_d  = '0;
        state_d = SSettle;
      end
      default: state_d = SIdle;
    endcase
    if (!run_i) begin
      state_d = SIdle;
      code_d  = ZeroCode;
    end
    if (!en_i || new_i) begin                   // the references go (a new one from the next reading)
      refok_d = '0;
      drop_d  = 1'b0;
    end
    if (new_i) begin                            // a new training: no whole scan of it yet
      valid_d = 1'b0;
      flags_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= SIdle;
      eye_q   <= 2'd0;
      down_q  <= 1'b0;
      mask_q  <= TopBit;
      dist_q  <= '0;
      up_q    <= '0;
      code_q  <= ZeroCode;
      open_q  <= '0;
      edge_q  <= '0;
      flags_q <= '0;
      valid_q <= 1'b0;
      low_q   <= 1'b0;
      scans_q <= '0;
      last_q  <= '0;
      refr_q  <= '0;
      refok_q <= '0;
      drop_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      eye_q   <= eye_d;
      down_q  <= down_d;
      mask_q  <= mask_d;
      dist_q  <= dist_d;
      up_q    <= up_d;
      code_q  <= code_d;
      open_q  <= open_d;
      edge_q  <= edge_d;
      flags_q <= flags_d;
      valid_q <= valid_d;
      low_q   <= low_d;
      scans_q <= scans_d;
      last_q  <= last_d;
      refr_q  <= refr_d;
      refok_q <= refok_d;
      drop_q  <= drop_d;
    end
  end

  // the window's counters: set on entry to SSettle and SCount (see the header)
  always_ff @(posedge clk_i) begin
    wait_q <= wait_d;
    cnt_q  <= cnt_d;
  end

  assign code_o  = code_q;
  assign busy_o  = state_q != SIdle;
  assign eye_o   = eye_q;
  assign valid_o = valid_q;
  assign flags_o = flags_q;
  assign low_o   = low_q;
  assign scans_o = scans_q;
  assign open_o  = open_q;
  assign edge_o  = edge_q;
  assign last_o  = last_q;
  assign drop_o  = drop_q;
endmodule

`default_nettype wire
