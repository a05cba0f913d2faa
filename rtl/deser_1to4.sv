// deser_1to4: the RTL 1:4 stage. din_i arrives at 2 GHz from the transistor demux12 stages (16 bits
// a cycle: 4 unit intervals x 4 slicers); four cycles make one 64-bit raw word at 500 MHz.
// word_clk_o = clk_2g_i / 4 is made here (it is the recovered word clock): a flop that toggles on every
// other clk_2g edge, high while cnt_q is 2 or 3, and drives the word_clk clock tree alone. A second
// flop of the same law drives the port copy wclk_port_o (the recovered clock output), so that the
// port's buffer is not on the tree. Both toggle (wclk_d = wclk_q ^ cnt_q[0]) rather than copy cnt_q[1]:
// synthesis merges registers whose inputs are equal, and a clock flop merged into the counter would
// put the clock tree on the counter's logic (flow/constraint.sdc names the flop).
//
// raw_o[16*c + 4*u + s]: cycle c = 0..3 in time order (c = 0 first), unit interval u, slicer s.
// Reset: only the counter, raw_q's load flag (load_q, the counter's decode a cycle ahead), the
// two clock flops and the crossing count's partial sum (cnt_sum_q, crs_q: below) have an asynchronous reset (they set the word's phase and the clocks, and nothing
// else ever loads them). din_q, part_q and raw_q are datapath: din_q and part_q are loaded at every
// clk_2g edge, during reset too (din_i is defined from the first edge); after the
// release, part_q holds cycles 0, 1, 2 at cnt_q = 3 and raw_q is loaded at the first 3 -> 0 edge, two clk_2g
// periods before word_clk's second rising edge. rx_logic's two-flop synchroniser holds the word_clk
// registers in reset until that second edge, so none of them takes raw_o before it is loaded (a
// register without reset that took it at the first edge is reloaded at the second).
// The word's crossing count for cdr_vote (its phase detector's early and late calls, cdr_vote.sv's
// header), made here a clk_2g cycle at a time and loaded with the word: bal_o = early + 16 - late
// over the word's 16 symbol pairs (0..32), cross_o = a pair of the word crossed the middle
// threshold. Each cycle brings its four pairs: symbol u of the cycle (middle din_q[4u+1], edge
// din_q[4u+3]) against the symbol before it, for u = 0 the last symbol of the cycle before
// (part_q[47:32], the previous word's cycle 3 for the word's first pair: the pair across the word
// boundary). The cycle's share is added to cnt_sum_q (cleared at the word's last cycle); bal_q and
// cross_q take the finished sum with raw_q, under load_q, so the word_clk domain reads the count
// with the word's own setup and hold (flow/constraint.sdc's raw-word multicycle covers every
// clk_2g -> word_clk path). In one word clock the count (a 32-bit popcount), then the compare and
// the vote's selection were the slowest word_clk path at 440 ps
// (docs/failures/flow-clk_2g-over-speed.md, the fifth form). cnt_sum_q has the asynchronous reset
// (0), so the first word after reset is counted from its first cycle; bal_q and cross_q are loaded
// with raw_q and have none.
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
  output logic       wclk_port_o,  // the same clock for the port word_clk
  output logic [63:0] raw_o,
  output logic [5:0]  bal_o,      // the word's early + 16 - late (cdr_vote's phase detector)
  output logic        cross_o     // a crossing of the middle threshold in the word
);
  logic [1:0]  cnt_q, cnt_d;     // position of the current 2 GHz cycle in the word
  logic [15:0] din_q;            // input register: din sampled on clk_2g
  logic [47:0] part_q, part_d;   // the first three cycles of the word being built
  logic [63:0] raw_q, raw_d;     // the finished word, held for four clk_2g cycles
  logic        wclk_q, wclk_d;   // word clock flop (cnt = 2, 3 high), glitch-free
  logic        wport_q, wport_d; // its copy for the port
  logic        load_q, load_d;   // raw_q's load: high while cnt_q = 3
  logic [4:0]  cnt_sum_q, cnt_sum_d;  // early + 4 - late of the word's cycles so far (0..24)
  logic        crs_q, crs_d;          // a crossing in the word's cycles so far
  logic [5:0]  bal_q, bal_d;          // the finished word's early + 16 - late, loaded with raw_q
  logic        cross_q, cross_d;      // the finished word's crossing flag, likewise
  logic [3:0]  cyc_bal;               // this cycle's share: early + 4 - late of its four pairs (0..8)
  logic        cyc_crs;               // a crossing among them

  // part_q is a shift register, loaded at every edge with no enable: din_q enters at the top and
  // moves down a cycle at a time, so after the cycles c = 0, 1, 2 it holds {c2, c1, c0}, cycle c at
  // [16*c +: 16]. raw_q takes {din_q, part_q} at cnt_q = 3 under load_q, a flop (cnt_q = 2 a cycle
  // before), so that the 64 enables hang from a register, not from the counter's decode: at 500 ps
  // the decode of cnt_q into per-cycle enables of part_q and raw_q was the slowest clk_2g path
  // (3 ps of slack with ideal clocks and no wires at 440 ps; docs/failures/flow-clk_2g-over-speed.md).
  // The cycle's four pairs: a crossing (the middle decisions differ) called early when the edge
  // between them equals the earlier symbol's decision, late otherwise (cdr_vote.sv's rule); each
  // pair adds 2 (early), 1 (no crossing) or 0 (late): the ones of {is_early, ~is_late}.
  always_comb begin
    logic dn, en, dn1, crs;
    cyc_bal = '0;
    cyc_crs = 1'b0;
    for (int u = 0; u < 4; u++) begin
      dn  = (u == 0) ? part_q[32 + 13] : din_q[4*(u-1) + 1];
      en  = (u == 0) ? part_q[32 + 15] : din_q[4*(u-1) + 3];
      dn1 = din_q[4*u + 1];
      crs = (dn != dn1);
      cyc_bal = cyc_bal + {2'b00, crs && (en == dn), !crs};
      cyc_crs = cyc_crs | crs;
    end
  end

  always_comb begin
    cnt_sum_d = load_q ? 5'd0 : cnt_sum_q + {1'b0, cyc_bal};
    crs_d     = load_q ? 1'b0 : crs_q | cyc_crs;
    bal_d     = load_q ? {1'b0, cnt_sum_q} + {2'b00, cyc_bal} : bal_q;
    cross_d   = load_q ? crs_q | cyc_crs : cross_q;
  end

  always_comb begin
    cnt_d  = cnt_q + 2'd1;
    part_d = {din_q, part_q[47:16]};
    raw_d  = load_q ? {din_q, part_q} : raw_q;
    load_d = (cnt_q == 2'd2);      // high while cnt_q = 3: the word's last cycle
    wclk_d  = wclk_q ^ cnt_q[0];   // toggles at cnt 1 -> 2 and 3 -> 0: high for cnt_q = 2, 3
    wport_d = wport_q ^ cnt_q[0];
  end

  // state and clocks: reset
  always_ff @(posedge clk_2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q   <= 2'd0;
      load_q  <= 1'b0;
      cnt_sum_q <= '0;
      crs_q   <= 1'b0;
      wclk_q  <= 1'b0;
      wport_q <= 1'b0;
    end else begin
      cnt_q   <= cnt_d;
      load_q  <= load_d;
      cnt_sum_q <= cnt_sum_d;
      crs_q   <= crs_d;
      wclk_q  <= wclk_d;
      wport_q <= wport_d;
    end
  end

  // datapath: no reset (loaded before any word_clk register reads it; see the header)
  always_ff @(posedge clk_2g_i) begin
    din_q  <= din_i;
    part_q <= part_d;
    raw_q  <= raw_d;
    bal_q  <= bal_d;
    cross_q <= cross_d;
  end

  assign word_clk_o  = wclk_q;
  assign wclk_port_o = wport_q;
  assign raw_o      = raw_q;
  assign bal_o      = bal_q;
  assign cross_o    = cross_q;
endmodule

`default_nettype wire
