// pam4_decode: thermometer (low, middle, high slicer) to Gray PAM4 symbols, registered on word_clk.
// Levels -3 -1 +1 +3 = 00 01 11 10; symbol n = 4*c + u (c = cycle, u = unit interval, n = 0 first in
// time) in word_o[2n+1:2n]. The level is the count of slicers that say "above" (0..3), so a bubble
// (e.g. high = 1 with middle = 0) decodes to the nearest level by count instead of to an X.
// Reset: word_q keeps its asynchronous reset: it drives the port word, and word_clk does not run
// during reset, so without it the port would be unknown until the first word after the release.
`default_nettype none

module pam4_decode (
  input  wire        clk_i,
  input  wire        rst_ni,
  input  wire [63:0] raw_i,     // raw[16*c + 4*u + s], from deser_1to4 (registered in word_clk)
  output logic [31:0] word_o
);
  logic [31:0] word_q, word_d;

  always_comb begin
    word_d = '0;
    for (int n = 0; n < 16; n++) begin
      logic [1:0] ones;
      ones = {1'b0, raw_i[4*n + 0]} + {1'b0, raw_i[4*n + 1]} + {1'b0, raw_i[4*n + 2]};
      case (ones)
        2'd0:    word_d[2*n +: 2] = 2'b00;  // -3
        2'd1:    word_d[2*n +: 2] = 2'b01;  // -1
        2'd2:    word_d[2*n +: 2] = 2'b11;  // +1
        default: word_d[2*n +: 2] = 2'b10;  // +3
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) word_q <= '0;
    else         word_q <= word_d;
  end

  assign word_o = word_q;
endmodule

`default_nettype wire
