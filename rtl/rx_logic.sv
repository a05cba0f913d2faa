// rx_logic: the logic of the shortreach_pam4_rx receive slice (top; ports as spec/blocks.md).
//
// Clock domains:
//   clk_2g   the 2 GHz clock of the first div2: only deser_1to4's input register and word builder.
//   word_clk clk_2g / 4, made in deser_1to4: everything else, the register port included.
//   ref_clk  the 1 GHz reference: ref_monitor's reference side (the oscillator's count in windows of
//            reference cycles, the tick of every time-out, the watchdog and the port lol); the
//            crossings are ref_monitor's (two-flop synchronisers of single bits, and held buses).
// Reset: rst_n asserts asynchronously everywhere; its release is synchronised in each of the clk_2g,
// word_clk and ref_clk domains by two flops. Every output is a flop output with a defined reset
// value: word 0, phase_code 0, band_code 31 (the slowest band: the logic is never clocked above its
// rate, band_search.sv), thr_code 128 each (the DACs' zero), cal_en 0, lf_hold 0, reg_rdata 0,
// word_clk 0, lol 1, bst_code 2, mon_code 128.
// mon_din and mon_code: the eye monitor's ports (eye_monitor.sv's header): the monitor slicer's
// demux12 outputs, taken in clk_2g like din, and its threshold DAC's code, a word_clk register
// (eye_monitor's code register drives the port directly), 128 from reset.
// bst_code, a port the blocks page's logic table does not list: the CTLE's boost code
// (circuits/ctle.sp ports bst0 = bst_code[0], bst1 = bst_code[1]), chosen by train_seq's boost search
// (or fixed by CFG[12:10]); a word_clk register like the other plant controls, 2 from reset (the code
// every block was measured at before the training chose the boost).
// lol (loss of lock), the one port the blocks page does not list: a stopped oscillator stops every
// word_clk register, the register port included, so only a ref_clk register can say so. It is high
// from reset until training is done and locked, whenever the oscillator has not been seen
// counting for 512 reference cycles, once the reference's watch after DONE has counted the
// oscillator outside its window (until the next training), and while the reference is lost (a
// word_clk register, since a stopped reference stops the ref_clk ones): ref_monitor.sv.
// train_locked and train_done (train_seq's state decodes) are registered here in word_clk
// (locked_q, done_q) before ref_monitor's synchronisers take them into ref_clk.
// The plant controls (phase_code, band_code, thr_code, cal_en, lf_hold, bst_code) are registered once more here,
// so the DACs and switches see glitch-free levels, one word clock after the logic's decision.
// Which registers keep an asynchronous reset: the state, control and output registers of every
// module (each module's header says which and why). Here: the three reset synchronisers, lol's
// synchroniser into word_clk (STATUS), locked_q and done_q, and the registered plant controls (ports). raw_q, the word
// taken into word_clk, has none, nor have bal_q and cross_q, its crossing count taken with it: they
// are loaded at every word clock, and the word_clk synchroniser holds every word_clk register in
// reset for two word clocks after the release, so that they have been loaded from deser_1to4's
// finished word (deser_1to4.sv) before any of them reads them.
`default_nettype none

module rx_logic (
  input  wire         clk_2g,
  input  wire         ref_clk,
  input  wire         rst_n,
  input  wire  [15:0] din,
  output logic [31:0] word,
  output logic        word_clk,
  output logic [7:0]  phase_code,
  output logic [4:0]  band_code,
  output logic [63:0] thr_code,
  output logic        cal_en,
  output logic        lf_hold,
  input  wire  [5:0]  reg_addr,
  input  wire  [15:0] reg_wdata,
  input  wire         reg_we,
  output logic [15:0] reg_rdata,
  output logic        lol,
  output logic [1:0]  bst_code,
  // the eye monitor (eye_monitor.sv): its demux12's two bits a clk_2g cycle, taken like din ([0]
  // beside phase A's first data group din[6:4], [1] beside its second din[14:12]), and its
  // threshold code, a word_clk register like thr_code, 128 from reset
  input  wire  [1:0]  mon_din,
  output logic [7:0]  mon_code
);
  // cdr_vote's integral clamp (its parameter IntegMaxLsb, instantiated with its default below):
  // train_seq refuses a lock whose integral touches it (tests/test_logic_bench.py compares the two)
  localparam int CdrIntegMaxLsb = 8192;
  // ref_monitor's windows, which band_search's targets follow
  localparam int WordDivLog2    = 3;
  localparam int CountRefCycles = 1024;
  localparam int CheckRefCycles = 8192;

  // ---------------------------------------------------------------- resets
  logic [1:0] rst2g_q;   // clk_2g reset synchroniser
  always_ff @(posedge clk_2g or negedge rst_n) begin
    if (!rst_n) rst2g_q <= 2'b00;
    else        rst2g_q <= {rst2g_q[0], 1'b1};
  end
  logic rst_2g_n;
  assign rst_2g_n = rst2g_q[1];

  logic wclk;
  logic [1:0] rstw_q;    // word_clk reset synchroniser
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) rstw_q <= 2'b00;
    else        rstw_q <= {rstw_q[0], 1'b1};
  end
  logic rst_w_n;
  assign rst_w_n = rstw_q[1];

  // ref_clk reset synchroniser, released by the reference alone (not by the oscillator's clocks)
  logic [1:0] rstr_q;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rstr_q <= 2'b00;
    else        rstr_q <= {rstr_q[0], 1'b1};
  wire rst_r_n = rstr_q[1];

  // ---------------------------------------------------------------- 1:4 and the word_clk raw word
  logic [63:0] raw_2g;
  logic [5:0]  bal_2g;   // the word's crossing count for cdr_vote, made with it (deser_1to4)
  logic        cross_2g;
  logic wclk_port;       // the port's copy of the word clock (deser_1to4)
  deser_1to4 u_deser (
    .clk_2g_i  (clk_2g),
    .rst_ni    (rst_2g_n),
    .din_i     (din),
    .word_clk_o(wclk),
    .wclk_port_o(wclk_port),
    .raw_o     (raw_2g),
    .bal_o     (bal_2g),
    .cross_o   (cross_2g)
  );

  logic [63:0] raw_q;    // the 2 GHz word taken into word_clk (stable half a word either side)
  logic [5:0]  bal_q;    // its crossing count, taken with it
  logic        cross_q;
  always_ff @(posedge wclk) begin              // datapath: no reset (see the header)
    raw_q   <= raw_2g;
    bal_q   <= bal_2g;
    cross_q <= cross_2g;
  end

  logic [31:0] word_dec;
  pam4_decode u_decode (
    .clk_i (wclk),
    .rst_ni(rst_w_n),
    .raw_i (raw_q),
    .word_o(word_dec)
  );

  // ---------------------------------------------------------------- registers
  logic train_start, margin_start, prbs_clear, prbs_inject, prbs_loopback;
  logic train_locked, train_done, cdr_locked;
  logic [3:0] train_state;
  logic [12:0] train_fail;
  logic train_loss, relock, lost, locked_q, done_q;
  logic [15:0] watch_count, watch_long;
  logic band_busy, band_done, band_no_rate;
  logic check_go, check_done, check_ok;
  logic meas_req, meas_long, meas_done;
  logic [15:0] meas_count;
  logic tick, ref_lost, lol_r, lol_ref;
  logic [1:0] lol_w_q;    // lol into word_clk for STATUS (two-flop synchroniser)
  logic prbs_clear_t, prbs_live;
  logic [15:0] band_count;
  logic trim_busy, trim_done;
  logic [7:0] trim_fail;
  logic margin_busy, margin_done;
  logic [4:0] band;
  logic [7:0] phase;
  logic [15:0] freq;
  logic [63:0] thr_train, thr_trim, thr_margin, zero, levels;
  logic [15:0] prbs_err;
  logic [5:0]  prbs_err_word;
  logic [111:0] margin_res;
  logic band_go, trim_go, cdr_en, cdr_hold, lf_hold_t, cal_en_t;
  logic [7:0] phase_ofs;
  logic boost_fix, scan_go;
  logic [1:0] boost_fix_code, bst_train, scan_mode;
  logic [5:0] cdr_bias;
  logic [31:0] boost_scores;
  // the link watch after DONE (link_watch.sv)
  logic       link_trip;
  logic [7:0] link_alarm, link_clear;
  logic [15:0] link_thrw, link_integ_pk, link_slip_pk;

  // the eye monitor's controls and results (rx_regs' EYECFG .. EYELAST)
  logic eye_en, eye_busy, eye_valid, eye_low, eye_drop;
  logic [1:0] eye_win, eye_at;
  logic [4:0] eye_count;
  logic [7:0] eye_flag_thr, eye_scans;
  logic [2:0] eye_flags;
  logic [23:0] eye_open;
  logic [47:0] eye_edge;
  logic [15:0] eye_last;

  rx_regs u_regs (
    .clk_i          (wclk),
    .rst_ni         (rst_w_n),
    .addr_i         (reg_addr),
    .wdata_i        (reg_wdata),
    .we_i           (reg_we),
    .rdata_o        (reg_rdata),
    .train_start_o  (train_start),
    .margin_start_o (margin_start),
    .prbs_clear_o   (prbs_clear),
    .prbs_inject_o  (prbs_inject),
    .prbs_loopback_o(prbs_loopback),
    .relock_o       (relock),
    .boost_fix_o    (boost_fix),
    .boost_fix_code_o(boost_fix_code),
    .bst_i          (bst_code),
    .scores_i       (boost_scores),
    .bias_i         (cdr_bias),
    .locked_i       (train_locked),
    .train_done_i   (train_done),
    .train_state_i  (train_state),
    .train_fail_i   (train_fail),
    .loss_i         (train_loss),
    .cdr_locked_i   (cdr_locked),
    .band_busy_i    (band_busy),
    .band_done_i    (band_done),
    .band_no_rate_i (band_no_rate),
    .band_count_i   (band_count),
    .lol_i          (lol_w_q[1] || ref_lost),
    .ref_lost_i     (ref_lost),
    .trim_done_i    (trim_done),
    .trim_fail_i    (trim_fail),
    .margin_busy_i  (margin_busy),
    .margin_done_i  (margin_done),
    .band_i         (band),
    .phase_i        (phase),
    .freq_i         (freq),
    .thr_i          (thr_code),
    .zero_i         (zero),
    .levels_i       (levels),
    .prbs_err_i     (prbs_err),
    .watch_i        (watch_count),
    .watch_long_i   (watch_long),
    .margin_i       (margin_res),
    .alarm_i        (link_alarm),
    .thrw_i         (link_thrw),
    .integ_pk_i     (link_integ_pk),
    .slip_pk_i      (link_slip_pk),
    .alarm_clear_o  (link_clear),
    .eye_en_o       (eye_en),
    .eye_win_o      (eye_win),
    .eye_count_o    (eye_count),
    .eye_flag_thr_o (eye_flag_thr),
    .eye_busy_i     (eye_busy),
    .eye_eye_i      (eye_at),
    .eye_valid_i    (eye_valid),
    .eye_flags_i    (eye_flags),
    .eye_low_i      (eye_low),
    .eye_scans_i    (eye_scans),
    .eye_open_i     (eye_open),
    .eye_edge_i     (eye_edge),
    .eye_last_i     (eye_last)
  );

  // ---------------------------------------------------------------- PRBS self-test
  logic [31:0] word_gen;
  prbs7_gen u_gen (
    .clk_i   (wclk),
    .rst_ni  (rst_w_n),
    .inject_i(prbs_inject),
    .word_o  (word_gen)
  );

  // the training's check reads the live decisions whatever CFG's loopback says
  prbs7_check u_check (
    .clk_i     (wclk),
    .rst_ni    (rst_w_n),
    .word_i    ((prbs_loopback && !prbs_live) ? word_gen : word_dec),
    .clear_i   (prbs_clear || prbs_clear_t),
    .err_word_o(prbs_err_word),
    .err_cnt_o (prbs_err)
  );

  // ---------------------------------------------------------------- training
  cdr_vote u_cdr (
    .clk_i   (wclk),
    .rst_ni  (rst_w_n),
    .bal_i   (bal_q),
    .cross_i (cross_q),
    .en_i    (cdr_en),
    .hold_i  (cdr_hold),
    .offs_i  (phase_ofs),
    .bias_i  (cdr_bias),
    .phase_o (phase),
    .integ_o (freq),
    .locked_o(cdr_locked)
  );

  ref_monitor #(
    .WordDivLog2   (WordDivLog2),
    .CountRefCycles(CountRefCycles),
    .CheckRefCycles(CheckRefCycles)
  ) u_refmon (
    .clk_i     (wclk),
    .rst_ni    (rst_w_n),
    .req_i     (meas_req),
    .long_i    (meas_long),
    .done_o    (meas_done),
    .count_o   (meas_count),
    .tick_o    (tick),
    .ref_lost_o(ref_lost),
    .locked_i  (locked_q),
    .watch_i   (done_q),
    .lost_o    (lost),
    .watch_o   (watch_count),
    .watch_long_o(watch_long),
    .ref_clk_i (ref_clk),
    .rst_ref_ni(rst_r_n),
    .lol_o     (lol_r),
    .lol_ref_o (lol_ref)
  );

  // lol's reference register into word_clk (STATUS[14] ORs the lost reference, as the port does);
  // train_seq's locked and done decodes registered before ref_monitor's synchronisers
  always_ff @(posedge wclk or negedge rst_w_n) begin
    if (!rst_w_n) begin
      lol_w_q  <= 2'b11;
      locked_q <= 1'b0;
      done_q   <= 1'b0;
    end else begin
      lol_w_q  <= {lol_w_q[0], lol_ref};
      locked_q <= train_locked;
      done_q   <= train_done;
    end
  end

  band_search #(
    .WordDivLog2   (WordDivLog2),
    .CountRefCycles(CountRefCycles),
    .CheckRefCycles(CheckRefCycles)
  ) u_band (
    .clk_i       (wclk),
    .rst_ni      (rst_w_n),
    .start_i     (band_go),
    .check_i     (check_go),
    .band_o      (band),
    .busy_o      (band_busy),
    .done_o      (band_done),
    .no_rate_o   (band_no_rate),
    .check_done_o(check_done),
    .check_ok_o  (check_ok),
    .count_o     (band_count),
    .meas_req_o  (meas_req),
    .meas_long_o (meas_long),
    .meas_done_i (meas_done),
    .meas_count_i(meas_count)
  );

  offset_trim u_trim (
    .clk_i  (wclk),
    .rst_ni (rst_w_n),
    .start_i(trim_go),
    .raw_i  (raw_q),
    .thr_o  (thr_trim),
    .zero_o (zero),
    .fail_o (trim_fail),
    .busy_o (trim_busy),
    .done_o (trim_done)
  );

  train_seq #(.CdrIntegMaxLsb(CdrIntegMaxLsb)) u_train (
    .clk_i         (wclk),
    .rst_ni        (rst_w_n),
    .start_i       (train_start),
    .raw_i         (raw_q),
    .tick_i        (tick),
    .ref_lost_i    (ref_lost),
    .lost_i        (lost),
    .link_trip_i   (link_trip),
    .relock_i      (relock),
    .boost_fix_i   (boost_fix),
    .boost_fix_code_i(boost_fix_code),
    .band_start_o  (band_go),
    .band_done_i   (band_done),
    .band_no_rate_i(band_no_rate),
    .check_start_o (check_go),
    .check_done_i  (check_done),
    .check_ok_i    (check_ok),
    .trim_start_o  (trim_go),
    .trim_done_i   (trim_done),
    .trim_fail_i   (trim_fail),
    .trim_thr_i    (thr_trim),
    .zero_i        (zero),
    .cdr_en_o      (cdr_en),
    .cdr_locked_i  (cdr_locked),
    .cdr_integ_i   (freq),
    .prbs_clear_o  (prbs_clear_t),
    .prbs_live_o   (prbs_live),
    .prbs_err_i    (prbs_err),
    .scan_start_o  (scan_go),
    .scan_mode_o   (scan_mode),
    .scan_done_i   (margin_done),
    .scan_thr_i    (margin_res[47:0]),
    .scan_phase_i  (margin_res[111:96]),
    .bst_o         (bst_train),
    .bias_o        (cdr_bias),
    .scores_o      (boost_scores),
    .lf_hold_o     (lf_hold_t),
    .cal_en_o      (cal_en_t),
    .thr_o         (thr_train),
    .state_o       (train_state),
    .fail_o        (train_fail),
    .loss_o        (train_loss),
    .done_o        (train_done),
    .locked_o      (train_locked),
    .levels_o      (levels)
  );

  // ---------------------------------------------------------------- the link watch after DONE
  // the live data's alarms (link_watch.sv): its windows run in DONE while no margin scan runs
  link_watch u_link (
    .clk_i        (wclk),
    .rst_ni       (rst_w_n),
    .done_i       (train_done),
    .quiet_i      (train_done && !margin_busy),
    .raw_i        (raw_q),
    .cdr_locked_i (cdr_locked),
    .integ_i      (freq),
    .watch_lost_i (lost),
    .ref_lost_i   (ref_lost),
    .eye_drop_i   (eye_drop),
    .clear_i      (link_clear),
    .trip_o       (link_trip),
    .alarm_o      (link_alarm),
    .thrw_o       (link_thrw),
    .integ_pk_o   (link_integ_pk),
    .slip_pk_o    (link_slip_pk)
  );

  margin_scan u_margin (
    .clk_i      (wclk),
    .rst_ni     (rst_w_n),
    .start_i    ((margin_start && train_done) || scan_go),
    .mode_i     (scan_go ? scan_mode : 2'd0),
    .thr_i      (thr_train),
    .err_word_i (prbs_err_word),
    .thr_o      (thr_margin),
    .phase_ofs_o(phase_ofs),
    .cdr_hold_o (cdr_hold),
    .busy_o     (margin_busy),
    .done_o     (margin_done),
    .result_o   (margin_res)
  );

  // ---------------------------------------------------------------- the eye monitor
  // The ninth slicer's threshold stepped across phase A's three inner eyes while training is DONE
  // and no margin scan moves the data thresholds (eye_monitor.sv); it reads the raw word and the
  // registered data thresholds (the port thr_code), and drives only mon_code, a register of
  // its own (128 from reset and whenever it does not run). Its drop (an eye's reading below 13/16 of
  // the eye's own reference) is link_watch's eye alarm; each training's start (band_go) clears its
  // valid bit, flags and references.
  eye_monitor u_eye (
    .clk_2g_i  (clk_2g),
    .rst_2g_ni (rst_2g_n),
    .mon_din_i (mon_din),
    .clk_i     (wclk),
    .rst_ni    (rst_w_n),
    .raw_i     (raw_q),
    .thr_i     (thr_code[23:0]),
    .run_i     (eye_en && train_done && !margin_busy),
    .win_i     (eye_win),
    .count_i   (eye_count),
    .flag_thr_i(eye_flag_thr),
    .en_i      (eye_en),
    .new_i     (band_go),
    .code_o    (mon_code),
    .busy_o    (eye_busy),
    .eye_o     (eye_at),
    .valid_o   (eye_valid),
    .flags_o   (eye_flags),
    .low_o     (eye_low),
    .scans_o   (eye_scans),
    .open_o    (eye_open),
    .edge_o    (eye_edge),
    .last_o    (eye_last),
    .drop_o    (eye_drop)
  );

  // ---------------------------------------------------------------- registered plant controls
  logic [7:0]  phase_q;
  logic [4:0]  band_q;
  logic [63:0] thr_q;
  logic        cal_q, hold_q;
  logic [1:0]  bst_q;
  always_ff @(posedge wclk or negedge rst_w_n) begin
    if (!rst_w_n) begin
      phase_q <= '0;
      band_q  <= 5'd31;
      thr_q   <= {8{8'h80}};
      cal_q   <= 1'b0;
      hold_q  <= 1'b0;
      bst_q   <= 2'd2;
    end else begin
      phase_q <= phase;
      band_q  <= band;
      thr_q   <= margin_busy ? thr_margin : thr_train;
      cal_q   <= cal_en_t;
      hold_q  <= lf_hold_t;
      bst_q   <= bst_train;
    end
  end

  assign word       = word_dec;
  assign word_clk   = wclk_port;
  assign phase_code = phase_q;
  assign band_code  = band_q;
  assign thr_code   = thr_q;
  assign cal_en     = cal_q;
  assign lf_hold    = hold_q;
  assign lol        = lol_r;
  assign bst_code   = bst_q;

  // trim_busy is kept for the waveform; the sequencer follows trim_done
  logic unused_ok;
  assign unused_ok = trim_busy;
endmodule

`default_nettype wire
