// deser_1to4: the RTL 1:4 stage. din_i arrives at 2 GHz from the transistor demux12 stages (16 bits
// a cycle: 4 unit intervals x 4 slicers); four cycles make one 64-bit raw word at 500 MHz.
// word_clk_o = clk_2g_i / 4 is made here from a 2-bit counter (it is the recovered word clock).
//
// raw_o[16*c + 4*u + s]: cycle c = 0..3 in time order (c = 0 first), unit interval u, slicer s.
// Timing: raw_q is loaded at the clk_2g edge where cnt_q goes 3 -> 0 (word_clk falls); word_clk rises
// two clk_2g cycles later (cnt_q 1 -> 2), so the word_clk domain samples raw_o with half a word period
// of setup and of hold (raw_o is quasi-static for the word_clk domain, no synchroniser needed: both
// clocks come from the same counter).
`default_nettype none

module deser_1to4 (
  input  wire        clk_2g_i,
  input  wire        rst_ni,      // active-low asynchronous reset
  input  wire [15:0] din_i,
  output logic       word_clk_o,
  output logic [63:0] raw_o
);
  logic [1:0]  cnt_q, cnt_d;     // position of the current 2 GHz cycle in the word
  logic [15:0] din_q;            // input register: din sampled on clk_2g
  logic [47:0] part_q, part_d;   // the first three cycles of the word being built
  logic [63:0] raw_q, raw_d;     // the finished word, held for four clk_2g cycles
  logic        wclk_q, wclk_d;   // word clock flop (cnt = 2, 3 high), glitch-free

  always_comb begin
    cnt_d  = cnt_q + 2'd1;
    part_d = part_q;
    raw_d  = raw_q;
    case (cnt_q)
      2'd0: part_d[15:0]  = din_q;
      2'd1: part_d[31:16] = din_q;
      2'd2: part_d[47:32] = din_q;
      default: raw_d = {din_q, part_q};
    endcase
    wclk_d = (cnt_d == 2'd2) || (cnt_d == 2'd3);
  end

  always_ff @(posedge clk_2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q  <= 2'd0;
      din_q  <= 16'd0;
      part_q <= 48'd0;
      raw_q  <= 64'd0;
      wclk_q <= 1'b0;
    end else begin
      cnt_q  <= cnt_d;
      din_q  <= din_i;
      part_q <= part_d;
      raw_q  <= raw_d;
      wclk_q <= wclk_d;
    end
  end

  assign word_clk_o = wclk_q;
  assign raw_o      = raw_q;
endmodule

`default_nettype wire
