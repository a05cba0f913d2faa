// prbs7_check: self-synchronising PRBS7 (x^7 + x^6 + 1) checker on the decoded bit stream.
// The history holds the last seven received bits; each received bit is compared with the xor of the
// bits 7 and 6 before it, so the checker needs no seed and locks after 7 good bits. A single wrong
// bit counts up to three mismatches (itself and the two later bits it predicts). Stream order is the
// transmitter's: symbol n = 0 first, its MSB (word[2n+1]) before its LSB (word[2n]).
// err_word_o: mismatches in the last word (0..32); err_cnt_o: saturating total since clear_i.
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

  always_comb begin
    logic b;
    logic [16:0] sum;
    hist_d = hist_q;
    errw_d = '0;
    for (int t = 0; t < 32; t++) begin
      b = (t % 2 == 0) ? word_i[2*(t/2) + 1] : word_i[2*(t/2)];
      if (b != (hist_d[6] ^ hist_d[5])) errw_d = errw_d + 6'd1;
      hist_d = {hist_d[5:0], b};
    end
    sum   = {1'b0, cnt_q} + {11'd0, errw_d};
    cnt_d = sum[16] ? 16'hFFFF : sum[15:0];
    if (clear_i) cnt_d = '0;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q <= '0;
      errw_q <= '0;
      cnt_q  <= '0;
    end else begin
      hist_q <= hist_d;
      errw_q <= errw_d;
      cnt_q  <= cnt_d;
    end
  end

  assign err_word_o = errw_q;
  assign err_cnt_o  = cnt_q;
endmodule

`default_nettype wire
