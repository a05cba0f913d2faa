// rx_logic: the logic of the shortreach_pam4_rx receive slice (top; ports as spec/blocks.md).
//
// Clock domains:
//   clk_2g   the 2 GHz clock of the first div2: only deser_1to4's input register and word builder.
//   word_clk clk_2g / 4, made in deser_1to4: everything else, the register port included.
//   ref_clk  the 1 GHz bench reference: only counted by band_search (a divider in its own domain whose
//            MSB crosses into word_clk through a two-flop synchroniser; see band_search.sv).
// Reset: rst_n asserts asynchronously everywhere; its release is synchronised in each of the clk_2g
// and word_clk domains by two flops. Every output is a flop output with a defined reset value:
// word 0, phase_code 0, band_code 0, thr_code 128 each (the DACs' zero), cal_en 0, lf_hold 0,
// reg_rdata 0, word_clk 0.
// The plant controls (phase_code, band_code, thr_code, cal_en, lf_hold) are registered once more here,
// so the DACs and switches see glitch-free levels, one word clock after the logic's decision.
`default_nettype none

module rx_logic #(
  parameter logic [4:0] BandStartDefault = 5'd0
) (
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
  output logic [15:0] reg_rdata
);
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

  // ---------------------------------------------------------------- 1:4 and the word_clk raw word
  logic [63:0] raw_2g;
  logic wclk_port;       // the port's copy of the word clock (deser_1to4)
  deser_1to4 u_deser (
    .clk_2g_i  (clk_2g),
    .rst_ni    (rst_2g_n),
    .din_i     (din),
    .word_clk_o(wclk),
    .wclk_port_o(wclk_port),
    .raw_o     (raw_2g)
  );

  logic [63:0] raw_q;    // the 2 GHz word taken into word_clk (stable half a word either side)
  always_ff @(posedge wclk or negedge rst_w_n) begin
    if (!rst_w_n) raw_q <= '0;
    else          raw_q <= raw_2g;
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
  logic [4:0] band_start_code;
  logic train_locked, train_done, cdr_locked;
  logic [3:0] train_state;
  logic [7:0] train_fail;
  logic band_busy, band_done, band_no_rate;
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

  rx_regs #(.BandStartDefault(BandStartDefault)) u_regs (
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
    .band_start_o   (band_start_code),
    .locked_i       (train_locked),
    .train_done_i   (train_done),
    .train_state_i  (train_state),
    .train_fail_i   (train_fail),
    .cdr_locked_i   (cdr_locked),
    .band_busy_i    (band_busy),
    .band_done_i    (band_done),
    .band_no_rate_i (band_no_rate),
    .band_count_i   (band_count),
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
    .margin_i       (margin_res)
  );

  // ---------------------------------------------------------------- PRBS self-test
  logic [31:0] word_gen;
  prbs7_gen u_gen (
    .clk_i   (wclk),
    .rst_ni  (rst_w_n),
    .inject_i(prbs_inject),
    .word_o  (word_gen)
  );

  prbs7_check u_check (
    .clk_i     (wclk),
    .rst_ni    (rst_w_n),
    .word_i    (prbs_loopback ? word_gen : word_dec),
    .clear_i   (prbs_clear),
    .err_word_o(prbs_err_word),
    .err_cnt_o (prbs_err)
  );

  // ---------------------------------------------------------------- training
  cdr_vote u_cdr (
    .clk_i   (wclk),
    .rst_ni  (rst_w_n),
    .raw_i   (raw_q),
    .en_i    (cdr_en),
    .hold_i  (cdr_hold),
    .offs_i  (phase_ofs),
    .phase_o (phase),
    .integ_o (freq),
    .locked_o(cdr_locked)
  );

  band_search u_band (
    .clk_i       (wclk),
    .rst_ni      (rst_w_n),
    .ref_clk_i   (ref_clk),
    .start_i     (band_go),
    .start_code_i(band_start_code),
    .band_o      (band),
    .busy_o      (band_busy),
    .done_o      (band_done),
    .no_rate_o   (band_no_rate),
    .count_o     (band_count)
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

  train_seq u_train (
    .clk_i         (wclk),
    .rst_ni        (rst_w_n),
    .start_i       (train_start),
    .raw_i         (raw_q),
    .band_start_o  (band_go),
    .band_done_i   (band_done),
    .band_no_rate_i(band_no_rate),
    .trim_start_o  (trim_go),
    .trim_done_i   (trim_done),
    .trim_fail_i   (trim_fail),
    .trim_thr_i    (thr_trim),
    .zero_i        (zero),
    .cdr_en_o      (cdr_en),
    .cdr_locked_i  (cdr_locked),
    .lf_hold_o     (lf_hold_t),
    .cal_en_o      (cal_en_t),
    .thr_o         (thr_train),
    .state_o       (train_state),
    .fail_o        (train_fail),
    .done_o        (train_done),
    .locked_o      (train_locked),
    .levels_o      (levels)
  );

  margin_scan u_margin (
    .clk_i      (wclk),
    .rst_ni     (rst_w_n),
    .start_i    (margin_start && train_done),
    .thr_i      (thr_train),
    .err_word_i (prbs_err_word),
    .thr_o      (thr_margin),
    .phase_ofs_o(phase_ofs),
    .cdr_hold_o (cdr_hold),
    .busy_o     (margin_busy),
    .done_o     (margin_done),
    .result_o   (margin_res)
  );

  // ---------------------------------------------------------------- registered plant controls
  logic [7:0]  phase_q;
  logic [4:0]  band_q;
  logic [63:0] thr_q;
  logic        cal_q, hold_q;
  always_ff @(posedge wclk or negedge rst_w_n) begin
    if (!rst_w_n) begin
      phase_q <= '0;
      band_q  <= '0;
      thr_q   <= {8{8'h80}};
      cal_q   <= 1'b0;
      hold_q  <= 1'b0;
    end else begin
      phase_q <= phase;
      band_q  <= band;
      thr_q   <= margin_busy ? thr_margin : thr_train;
      cal_q   <= cal_en_t;
      hold_q  <= lf_hold_t;
    end
  end

  assign word       = word_dec;
  assign word_clk   = wclk_port;
  assign phase_code = phase_q;
  assign band_code  = band_q;
  assign thr_code   = thr_q;
  assign cal_en     = cal_q;
  assign lf_hold    = hold_q;

  // trim_busy is kept for the waveform; the sequencer follows trim_done
  logic unused_ok;
  assign unused_ok = trim_busy;
endmodule

`default_nettype wire
