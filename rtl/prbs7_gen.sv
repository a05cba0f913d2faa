// prbs7_gen: PRBS7 (x^7 + x^6 + 1) generator, 32 bits a word clock in the decoded-word format, for the
// checker's loopback self-test. The state holds the last seven bits, b[n-1] in bit 0 ... b[n-7] in
// bit 6; each bit b[n] = b[n-7] xor b[n-6] (the bench transmitter's law, stimulus/tx_pam4.py).
// Stream bit t of the word belongs to symbol n = t/2: t even is the symbol's MSB (word[2n+1]), t odd
// its LSB (word[2n]), as the transmitter takes bits 2n (MSB) and 2n+1 (LSB) for symbol n.
// inject_i flips the first bit of the next word (a single error for the checker's test).
// Reset: the state keeps its asynchronous reset to Seed (nothing else loads it, and an all-zero
// state would never leave zero). word_q has none: it is loaded from the state at every word clock,
// and the checker reads it only in loopback, which a register write sets word clocks after reset.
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
    if (!rst_ni) state_q <= Seed;
    else         state_q <= state_d;
  end

  always_ff @(posedge clk_i) word_q <= word_d;   // datapath: no reset (see the header)

  assign word_o = word_q;
endmodule

`default_nettype wire
