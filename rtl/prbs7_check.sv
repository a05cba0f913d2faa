// prbs7_check: self-synchronising PRBS7 (x^7 + x^6 + 1) checker on the decoded bit stream.
// The history holds the last seven received bits; each received bit is compared with the xor of the
// bits 7 and 6 before it, so the checker needs no seed and locks after 7 good bits. A single wrong
// bit counts up to three mismatches (itself and the two later bits it predicts). Stream order is the
// transmitter's: symbol n = 0 first, its MSB (word[2n+1]) before its LSB (word[2n]).
// Dead link: the all-zero history is the LFSR's one forbidden state (PRBS7's longest run of zeros is
// six), and an all-zero stream obeys b = 0 xor 0, so the recurrence alone passes it. Every bit that
// follows seven zeros counts as an error. With the recurrence's own mismatches this makes every
// stuck or transition-free stream an error stream: all zeros (every symbol at -3) by this rule; all
// ones (+1) by the recurrence (1 != 1 xor 1); the alternating streams of -1 and +3 (01, 10) on every
// second bit (the two bits 7 and 6 back differ, so the prediction is always 1).
// err_word_o: mismatches in the last word (0..32); err_cnt_o: saturating total since clear_i, one
// word clock behind err_word_o.
// Reset: the total (err_cnt_o, read through the register port and by train_seq) and the delayed
// clear keep an asynchronous reset. The history and the last word's count have none: a word holds
// more than seven bits, so every word clock loads the history from the word alone, and the count
// from that history and the word. rx_logic's reset synchroniser holds the reset registers for two
// word clocks after the release, while the word (pam4_decode's, or prbs7_gen's in loopback, which
// reset leaves off) is already defined: the history is loaded at the first, the count at the
// second, before the total first adds it.
`default_nettype none

module prbs7_check (
  input  wire        clk_i,
  input  wire        rst_ni,
  input  wire [31:0] word_i,
  input  wire        clear_i,
  output logic [5:0]  err_word_o,
  output logic [15:0] err_cnt_o
);
  logic [6:0]  hist_q, hist_d;
  logic [5:0]  errw_q, errw_d;
  logic [15:0] cnt_q, cnt_d;
  logic        clr_q;           // clear_i, one word clock later (the total lags the word by one)

  logic [31:0] miss;     // bit t: received bit t differs from its prediction
  logic [5:0]  n_miss;
  popcount32 u_count (.v_i(miss), .n_o(n_miss));   // a balanced tree

  always_comb begin
    logic b;
    logic [16:0] sum;
    hist_d = hist_q;
    for (int t = 0; t < 32; t++) begin
      b = (t % 2 == 0) ? word_i[2*(t/2) + 1] : word_i[2*(t/2)];
      miss[t] = (b != (hist_d[6] ^ hist_d[5])) || (hist_d == 7'd0);
      hist_d = {hist_d[5:0], b};
    end
    errw_d = n_miss;
    // the total adds the last word's registered count (one word clock later than the word), so
    // that no path runs from the word through the count into the total within one word clock;
    // clr_q drops the word that arrived with the clear, as the count did before.
    sum   = {1'b0, cnt_q} + {11'd0, errw_q};
    cnt_d = sum[16] ? 16'hFFFF : sum[15:0];
    if (clr_q) cnt_d = '0;
  end

  // the total and the clear: reset
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q <= '0;
      clr_q <= 1'b0;
    end else begin
      cnt_q <= cnt_d;
      clr_q <= clear_i;
    end
  end

  // loaded from the word at every word clock: no reset (see the header)
  always_ff @(posedge clk_i) begin
    hist_q <= hist_d;
    errw_q <= errw_d;
  end

  assign err_word_o = errw_q;
  assign err_cnt_o  = cnt_q;
endmodule

`default_nettype wire
