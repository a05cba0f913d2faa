// rx_regs: the register map of rx_logic (documented in rtl/README.md). One write port (reg_we with
// reg_addr and reg_wdata, sampled on word_clk) and one read port (reg_rdata, registered: it shows
// the register at reg_addr one word clock later). Control bits of CTRL are one-word pulses.
// CFG[4:0] once held the band search's start code; the search now always starts at the slowest band
// (band_search.sv), so those bits are reserved: writes are ignored and they read 0.
// LOSS: [0] sticky, set by every loss of lock after DONE (train_seq's loss_o: the
// reference's watch, or a lost reference), [15:8] their count (saturating at 255); a write with
// bit 0 set clears both (a loss in the same word clock wins). CFG[9] relock: a loss of lock by the
// watch starts a new training (train_seq.sv). WATCH: the watch's last short count; WATCHL its last
// long count less its target, two's complement (ref_monitor.sv).
// CFG[12] fixes the CTLE's boost at CFG[11:10] for the next training, which then skips the
// boost search and the bias search (the bias stays 0; train_seq.sv); BOOST (0x21) [1:0] the boost
// code at the port bst_code; SCORE01 (0x22) and SCORE23 (0x23) the boost search's eye measure of
// codes 0, 1 (low byte, high byte) and 2, 3; BIAS (0x24) the CDR's vote bias, two's complement,
// sign-extended to 16 bits. The margin registers hold the last scan, the training's own included
// (its boost search scans items 0..2, its bias search the phase item; the others read 0).
// The eye monitor's registers (0x2C..0x35: EYECFG, EYESTAT, EYE0..EYE2, EDGE0..EDGE2, EYEMIN, EYELAST)
// are described in their block below and in rtl/README.md.
// Reset: every register here keeps its asynchronous reset: the CTRL pulses (starts and clears to the
// other modules), CFG's loopback, relock and boost override (the checker's input select, the
// sequencer's restart, its boost),
// LOSS (read through the port) and the read data (the port reg_rdata), ALARM's clear pulse.
// The link watch (link_watch.sv): ALARM (0x25) [7:0] its eight sticky alarms after DONE (a write clears the
// bits written 1: aclr_q, one word clock), THRW (0x26) the threshold watch's flags by slicer, INTEGPK
// (0x27) the largest |CDR integral| since DONE was entered, SLIPPK (0x28) the largest window's slips.
`default_nettype none

module rx_regs (
  input  wire         clk_i,
  input  wire         rst_ni,
  input  wire  [5:0]  addr_i,
  input  wire  [15:0] wdata_i,
  input  wire         we_i,
  output logic [15:0] rdata_o,
  // control
  output logic        train_start_o,
  output logic        margin_start_o,
  output logic        prbs_clear_o,
  output logic        prbs_inject_o,
  output logic        prbs_loopback_o,
  output logic        relock_o,       // CFG[9]
  output logic        boost_fix_o,    // CFG[12]
  output logic [1:0]  boost_fix_code_o, // CFG[11:10]
  // status
  input  wire         locked_i,
  input  wire         train_done_i,
  input  wire  [3:0]  train_state_i,
  input  wire  [12:0] train_fail_i,
  input  wire         loss_i,         // one word clock: a loss of lock after DONE (train_seq)
  input  wire         cdr_locked_i,
  input  wire         band_busy_i,
  input  wire         band_done_i,
  input  wire         band_no_rate_i,
  input  wire  [15:0] band_count_i,
  input  wire         lol_i,          // the port lol, through a two-flop synchroniser (rx_logic)
  input  wire         ref_lost_i,
  input  wire         trim_done_i,
  input  wire  [7:0]  trim_fail_i,
  input  wire         margin_busy_i,
  input  wire         margin_done_i,
  input  wire  [4:0]  band_i,
  input  wire  [7:0]  phase_i,
  input  wire  [15:0] freq_i,
  input  wire  [63:0] thr_i,
  input  wire  [63:0] zero_i,
  input  wire  [63:0] levels_i,
  input  wire  [15:0] prbs_err_i,
  input  wire  [15:0] watch_i,        // the watch's last count
  input  wire  [15:0] watch_long_i,   // ... and its last long count
  input  wire  [111:0] margin_i,
  input  wire  [1:0]  bst_i,          // the port bst_code
  input  wire  [31:0] scores_i,       // train_seq: the boost search's scores, code k in byte k
  input  wire  [5:0]  bias_i,         // train_seq: the CDR's vote bias, two's complement
  // the link watch after DONE (link_watch.sv): ALARM, THRW, INTEGPK, and ALARM's clear
  input  wire  [7:0]  alarm_i,
  input  wire  [15:0] thrw_i,
  input  wire  [15:0] integ_pk_i,
  input  wire  [15:0] slip_pk_i,
  output logic [7:0]  alarm_clear_o,  // one word clock: ALARM written, its bits written 1 cleared
  // the eye monitor (eye_monitor.sv; EYECFG, EYESTAT, EYE0..2, EDGE0..2, EYEMIN, EYELAST)
  output logic        eye_en_o,       // EYECFG[0]
  output logic [1:0]  eye_win_o,      // EYECFG[2:1]: the window, 16 << this words
  output logic [4:0]  eye_count_o,    // EYECFG[7:3]: the edge's count a window
  output logic [7:0]  eye_flag_thr_o, // EYECFG[15:8]: a reading below this flags
  input  wire         eye_busy_i,
  input  wire  [1:0]  eye_eye_i,
  input  wire         eye_valid_i,
  input  wire  [2:0]  eye_flags_i,
  input  wire         eye_low_i,      // one word clock: a reading below the threshold
  input  wire  [7:0]  eye_scans_i,
  input  wire  [23:0] eye_open_i,
  input  wire  [47:0] eye_edge_i,
  input  wire  [15:0] eye_last_i
);
  localparam logic [5:0] AddrId      = 6'h00;
  localparam logic [5:0] AddrCtrl    = 6'h01;
  localparam logic [5:0] AddrCfg     = 6'h02;
  localparam logic [5:0] AddrStatus  = 6'h03;
  localparam logic [5:0] AddrFail    = 6'h04;
  localparam logic [5:0] AddrBand    = 6'h05;
  localparam logic [5:0] AddrCount   = 6'h06;
  localparam logic [5:0] AddrPhase   = 6'h07;
  localparam logic [5:0] AddrFreq    = 6'h08;
  localparam logic [5:0] AddrThr0    = 6'h09;   // 0x09..0x0C
  localparam logic [5:0] AddrZero0   = 6'h0D;   // 0x0D..0x10
  localparam logic [5:0] AddrPrbs    = 6'h11;
  localparam logic [5:0] AddrMargin0 = 6'h12;   // 0x12..0x18
  localparam logic [5:0] AddrLevels0 = 6'h19;   // 0x19..0x1C
  localparam logic [5:0] AddrFail2   = 6'h1D;
  localparam logic [5:0] AddrLoss    = 6'h1E;
  localparam logic [5:0] AddrWatch   = 6'h1F;
  localparam logic [5:0] AddrWatchL  = 6'h20;
  localparam logic [5:0] AddrBoost   = 6'h21;
  localparam logic [5:0] AddrScore01 = 6'h22;
  localparam logic [5:0] AddrScore23 = 6'h23;
  localparam logic [5:0] AddrBias    = 6'h24;
  // the link watch's addresses (0x25..0x2B)
  localparam logic [5:0] AddrAlarm   = 6'h25;
  localparam logic [5:0] AddrThrw    = 6'h26;
  localparam logic [5:0] AddrIntegPk = 6'h27;
  localparam logic [5:0] AddrSlipPk  = 6'h28;
  localparam logic [15:0] IdValue    = 16'h5034;
  logic        eye_hit;      // the eye monitor's addresses (0x2C..0x35, their block below) and
  logic [15:0] eye_rdata;    // ... the register there

  logic [3:0]  pulse_q, pulse_d;   // train_start, margin_start, prbs_clear, prbs_inject
  logic        loopback_q, loopback_d;
  logic        relock_q, relock_d;
  logic [2:0]  boost_q, boost_d;     // CFG[12:10]
  logic        sticky_q, sticky_d;   // LOSS[0]
  logic [7:0]  nloss_q, nloss_d;     // LOSS[15:8]
  logic [15:0] rdata_q, rdata_d;
  logic [7:0]  aclr_q;               // ALARM's clear (a register: the write's pulse)

  always_comb begin
    pulse_d    = '0;
    loopback_d = loopback_q;
    relock_d   = relock_q;
    boost_d    = boost_q;
    sticky_d   = sticky_q;
    nloss_d    = nloss_q;
    if (we_i) begin
      if (addr_i == AddrCtrl) pulse_d = wdata_i[3:0];
      if (addr_i == AddrCfg) begin
        loopback_d = wdata_i[8];
        relock_d   = wdata_i[9];
        boost_d    = wdata_i[12:10];
      end
      if ((addr_i == AddrLoss) && wdata_i[0]) begin
        sticky_d = 1'b0;
        nloss_d  = '0;
      end
    end
    if (loss_i) begin
      sticky_d = 1'b1;
      nloss_d  = (nloss_q == 8'hFF) ? nloss_q : nloss_q + 8'd1;
    end
  end

  always_comb begin
    rdata_d = '0;
    if (addr_i == AddrId)          rdata_d = IdValue;
    else if (addr_i == AddrCtrl)   rdata_d = {12'd0, pulse_q};
    else if (addr_i == AddrCfg)    rdata_d = {3'd0, boost_q, relock_q, loopback_q, 8'd0};
    else if (addr_i == AddrStatus) rdata_d = {ref_lost_i, lol_i, margin_done_i, margin_busy_i, trim_done_i, band_no_rate_i,
                                              band_done_i, band_busy_i, train_state_i, cdr_locked_i,
                                              train_state_i == 4'd8, train_done_i, locked_i};
    else if (addr_i == AddrFail)   rdata_d = {trim_fail_i, train_fail_i[7:0]};
    else if (addr_i == AddrFail2)  rdata_d = {11'd0, train_fail_i[12:8]};
    else if (addr_i == AddrLoss)   rdata_d = {nloss_q, 7'd0, sticky_q};
    else if (addr_i == AddrWatch)  rdata_d = watch_i;
    else if (addr_i == AddrWatchL) rdata_d = watch_long_i;
    else if (addr_i == AddrBoost)  rdata_d = {14'd0, bst_i};
    else if (addr_i == AddrScore01) rdata_d = scores_i[15:0];
    else if (addr_i == AddrScore23) rdata_d = scores_i[31:16];
    else if (addr_i == AddrBias)   rdata_d = {{10{bias_i[5]}}, bias_i};
    else if (addr_i == AddrAlarm)  rdata_d = {8'd0, alarm_i};
    else if (addr_i == AddrThrw)   rdata_d = thrw_i;
    else if (addr_i == AddrIntegPk) rdata_d = integ_pk_i;
    else if (addr_i == AddrSlipPk) rdata_d = slip_pk_i;
    else if (addr_i == AddrBand)   rdata_d = {11'd0, band_i};
    else if (addr_i == AddrCount)  rdata_d = band_count_i;
    else if (addr_i == AddrPhase)  rdata_d = {8'd0, phase_i};
    else if (addr_i == AddrFreq)   rdata_d = freq_i;
    else if (addr_i == AddrPrbs)   rdata_d = prbs_err_i;
    else if ((addr_i >= AddrThr0) && (addr_i < AddrThr0 + 6'd4))
      rdata_d = thr_i[16*(addr_i - AddrThr0) +: 16];
    else if ((addr_i >= AddrZero0) && (addr_i < AddrZero0 + 6'd4))
      rdata_d = zero_i[16*(addr_i - AddrZero0) +: 16];
    else if ((addr_i >= AddrMargin0) && (addr_i < AddrMargin0 + 6'd7))
      rdata_d = margin_i[16*(addr_i - AddrMargin0) +: 16];
    else if ((addr_i >= AddrLevels0) && (addr_i < AddrLevels0 + 6'd4))
      rdata_d = levels_i[16*(addr_i - AddrLevels0) +: 16];
    if (eye_hit) rdata_d = eye_rdata;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pulse_q    <= '0;
      loopback_q <= 1'b0;
      relock_q   <= 1'b0;
      boost_q    <= '0;
      sticky_q   <= 1'b0;
      nloss_q    <= '0;
      rdata_q    <= '0;
      aclr_q     <= '0;
    end else begin
      pulse_q    <= pulse_d;
      loopback_q <= loopback_d;
      relock_q   <= relock_d;
      boost_q    <= boost_d;
      sticky_q   <= sticky_d;
      nloss_q    <= nloss_d;
      rdata_q    <= rdata_d;
      aclr_q     <= (we_i && (addr_i == AddrAlarm)) ? wdata_i[7:0] : 8'd0;
    end
  end

  // ---------------------------------------------------------------- the eye monitor (0x2C..0x35)
  // EYECFG (0x2C, read and write): [0] enable (1 from reset: the monitor scans whenever training is
  // DONE and no margin scan runs), [2:1] the window, 16 << this words (1 from reset: 32 words, 256
  // phase-A symbols), [7:3] the count a window that marks an eye's edge (4 from reset), [15:8] the
  // flag threshold in codes: an eye's reading below it flags (20 from reset, about 40 mV at
  // 2 mV a code: the specification's least eye at the slow corner).
  // EYESTAT (0x2D): [0] busy, [2:1] the eye under way, [3] a whole scan done since the training
  // started (cleared at each training's start, eye_monitor.sv), [6:4] the
  // flags of eyes 0..2 (the latest reading below the threshold), [7] sticky: a reading below the
  // threshold since the last clear (a write with bit 7 set clears it; a flag in the same word clock
  // wins), [15:8] whole scans done (saturating at 255).
  // EYE0..EYE2 (0x2E..0x30): [7:0] eye k's reading in codes (up + down + 1, eye_monitor.sv [E]).
  // EDGE0..EDGE2 (0x31..0x33): eye k's up distance [15:8] and down distance [7:0] in codes.
  // EYEMIN (0x34): [7:0] the least of the three readings, [9:8] its eye (the lower on a tie).
  // EYELAST (0x35): the last window's code [15:8] and count [7:0] (saturating at 255).
  // Reset: EYECFG and the sticky bit keep an asynchronous reset (the monitor's controls, a
  // register read through the port).
  localparam logic [5:0]  AddrEyeCfg   = 6'h2C;
  localparam logic [5:0]  AddrEyeStat  = 6'h2D;
  localparam logic [5:0]  AddrEye0     = 6'h2E;   // 0x2E..0x30
  localparam logic [5:0]  AddrEdge0    = 6'h31;   // 0x31..0x33
  localparam logic [5:0]  AddrEyeMin   = 6'h34;
  localparam logic [5:0]  AddrEyeLast  = 6'h35;
  localparam logic [15:0] EyeCfgReset  = {8'd20, 5'd4, 2'd1, 1'b1};

  logic [15:0] eyecfg_q, eyecfg_d;
  logic        eyelow_q, eyelow_d;
  always_comb begin
    eyecfg_d = eyecfg_q;
    eyelow_d = eyelow_q;
    if (we_i && (addr_i == AddrEyeCfg)) eyecfg_d = wdata_i;
    if (we_i && (addr_i == AddrEyeStat) && wdata_i[7]) eyelow_d = 1'b0;
    if (eye_low_i) eyelow_d = 1'b1;
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      eyecfg_q <= EyeCfgReset;
      eyelow_q <= 1'b0;
    end else begin
      eyecfg_q <= eyecfg_d;
      eyelow_q <= eyelow_d;
    end
  end

  always_comb begin
    logic [7:0] o0, o1, o2, lo;
    logic [1:0] at;
    o0 = eye_open_i[7:0];
    o1 = eye_open_i[15:8];
    o2 = eye_open_i[23:16];
    lo = o0;
    at = 2'd0;
    if (o1 < lo) begin
      lo = o1;
      at = 2'd1;
    end
    if (o2 < lo) begin
      lo = o2;
      at = 2'd2;
    end
    eye_hit   = 1'b1;
    eye_rdata = '0;
    if (addr_i == AddrEyeCfg)       eye_rdata = eyecfg_q;
    else if (addr_i == AddrEyeStat) eye_rdata = {eye_scans_i, eyelow_q, eye_flags_i, eye_valid_i, eye_eye_i,
                                                 eye_busy_i};
    else if ((addr_i >= AddrEye0) && (addr_i < AddrEye0 + 6'd3))
      eye_rdata = {8'd0, eye_open_i[8*(addr_i - AddrEye0) +: 8]};
    else if ((addr_i >= AddrEdge0) && (addr_i < AddrEdge0 + 6'd3))
      eye_rdata = eye_edge_i[16*(addr_i - AddrEdge0) +: 16];
    else if (addr_i == AddrEyeMin)  eye_rdata = {6'd0, at, lo};
    else if (addr_i == AddrEyeLast) eye_rdata = eye_last_i;
    else                            eye_hit = 1'b0;
  end

  assign eye_en_o       = eyecfg_q[0];
  assign eye_win_o      = eyecfg_q[2:1];
  assign eye_count_o    = eyecfg_q[7:3];
  assign eye_flag_thr_o = eyecfg_q[15:8];

  // bits of wdata without a meaning in the map (CTRL uses [3:0], CFG [12:8], LOSS [0]; CFG [4:0],
  // the old band start, is reserved); named unused_* so that Verilator's UNUSED check accepts them,
  // the reason being written here
  logic unused_wdata;
  assign unused_wdata = ^{wdata_i[15:13], wdata_i[7:4]};

  assign rdata_o         = rdata_q;
  assign train_start_o   = pulse_q[0];
  assign margin_start_o  = pulse_q[1];
  assign prbs_clear_o    = pulse_q[2];
  assign prbs_inject_o   = pulse_q[3];
  assign prbs_loopback_o = loopback_q;
  assign relock_o        = relock_q;
  assign boost_fix_o     = boost_q[2];
  assign boost_fix_code_o = boost_q[1:0];
  assign alarm_clear_o    = aclr_q;
endmodule

`default_nettype wire
