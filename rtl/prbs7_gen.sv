// prbs7_gen: PRBS7 (x^7 + x^6 + 1) generator, 32 bits a word clock in the decoded-word format, for the
// checker's loopback self-test. The state holds the last seven bits, b[n-1] in bit 0 ... b[n-7] in
// bit 6; each bit b[n] = b[n-7] xor b[n-6] (the bench transmitter's law, benches/parts/tx_pam4.py).
// Stream bit t of the word belongs to symbol n = t/2: t even is the symbol's MSB (word[2n+1]), t odd
// its LSB (word[2n]), as the transmitter takes bits 2n (MSB) and 2n+1 (LSB) for symbol n.
// inject_i flips the first bit of the next word (a single error for the checker's test).
`default_nettype none

module prbs7_gen #(
  parameter logic [6:0] Seed = 7'b1010110
) (
  input  wire        clk_i,
  input  wire        rst_ni,
  input  wire        inject_i,
  output logic [31:0] word_o
);
  logic [6:0]  state_q, state_d;
  logic [31:0] word_q, word_d;

  always_comb begin
    logic b;
    state_d = state_q;
    word_d  = '0;
    for (int t = 0; t < 32; t++) begin
      b       = state_d[6] ^ state_d[5];
      state_d = {state_d[5:0], b};
      if (t % 2 == 0) word_d[2*(t/2) + 1] = b;
      else            word_d[2*(t/2)]     = b;
    end
    if (inject_i) word_d[1] = ~word_d[1];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Seed;
      word_q  <= '0;
    end else begin
      state_q <= state_d;
      word_q  <= word_d;
    end
  end

  assign word_o = word_q;
endmodule

`default_nettype wire
