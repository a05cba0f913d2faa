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
// Reset: only the counter, raw_q's load flag (load_q, the counter's decode a cycle ahead) and the
// two clock flops have an asynchronous reset (they set the word's phase and the clocks, and nothing
// else ever loads them). din_q, part_q and raw_q are datapath (and the count's pf_q, hc_part_q and
// hc_q beside them, loaded as din_q, part_q and raw_q): din_q and part_q are loaded at every
// clk_2g edge, during reset too (din_i is defined from the first edge); after the
// release, part_q holds cycles 0, 1, 2 at cnt_q = 3 and raw_q is loaded at the first 3 -> 0 edge, two clk_2g
// periods before word_clk's second rising edge. rx_logic's two-flop synchroniser holds the word_clk
// registers in reset until that second edge, so none of them takes raw_o before it is loaded (a
// register without reset that took it at the first edge is reloaded at the second).
// The word's crossing count for cdr_vote (its phase detector's early and late calls, cdr_vote.sv's
// header), made here beside the word and taken into word_clk with it: bal_o = early + 16 - late over
// the word's 16 symbol pairs (0..32), cross_o = a pair of the word crossed the middle threshold. A
// pair is symbol u of a cycle (middle decision bit 4u+1, edge bit 4u+3) against the symbol before
// it, for u = 0 the last symbol of the cycle before (the previous word's cycle 3 for the word's
// first pair: the pair across the word boundary). Three steps, none longer than a gate or three a
// step in clk_2g:
//   (1) the pair flags of din_q's cycle (against part_q's last symbol for u = 0), registered in
//       pf_q: fe (a crossing called early) and fn (no crossing) a pair;
//   (2) from pf_q, that cycle's two half-counts, pairs 0-1 and 2-3, each the sum of 2 fe + fn over
//       its two pairs (early 2, no crossing 1, late 0: 0..4), and its crossing flag, a clk_2g cycle
//       behind din_q: shifted in hc_part_q as part_q is, and those of the word's cycles 0-2 loaded
//       with the word into hc_q under load_q (cycle 2's straight from pf_q);
//   (3) the word's cycle 3, which reaches raw_q with no cycle to spare, counted from raw_q itself
//       (its four pairs, against cycle 2's last symbol), and bal_o, the sum of its two half-counts
//       and hc_q's six, and cross_o, the OR of the four cycles' flags: gates between raw_q, hc_q
//       and rx_logic's word_clk registers, on the raw word's clk_2g -> word_clk path (hc_q loaded
//       and held as raw_q: two clk_2g periods of setup and two of hold, the multicycle of
//       flow/constraint.sdc).
// In one word clock the count (a 32-bit popcount) before cdr_vote's compare and selection was the
// slowest word_clk path at 440 ps; summed within a clk_2g cycle it missed clk_2g by 334 ps; with
// the flags formed from din_i, on the input's hold-buffered path, it met with 0.2 ps
// (docs/failures/flow-clk_2g-over-speed.md, the fifth and sixth forms).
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
  logic [7:0]  pf_q, pf_d;       // the pair flags of the cycle before din_q's: {fe[3:0], fn[3:0]}
  logic [6:0]  hc_now;           // pf_q's cycle: {crossing, half-count of pairs 2-3, of pairs 0-1}
  logic [13:0] hc_part_q, hc_part_d;   // the word's cycles 0 and 1 (at cnt_q = 3), as part_q
  logic [20:0] hc_q, hc_d;       // the finished word's cycles 0-2, loaded with raw_q

  // part_q is a shift register, loaded at every edge with no enable: din_q enters at the top and
  // moves down a cycle at a time, so after the cycles c = 0, 1, 2 it holds {c2, c1, c0}, cycle c at
  // [16*c +: 16]. raw_q takes {din_q, part_q} at cnt_q = 3 under load_q, a flop (cnt_q = 2 a cycle
  // before), so that the 64 enables hang from a register, not from the counter's decode: at 500 ps
  // the decode of cnt_q into per-cycle enables of part_q and raw_q was the slowest clk_2g path
  // (3 ps of slack with ideal clocks and no wires at 440 ps; docs/failures/flow-clk_2g-over-speed.md).
  // A cycle's pair flags: symbol u (middle bit 4u+1, edge bit 4u+3 of cyc) against the symbol
  // before it (prev_m, prev_e for u = 0). A crossing: the middle decisions differ; early when the
  // edge between them equals the earlier symbol's decision (cdr_vote.sv's rule), late otherwise.
  function automatic logic [7:0] pair_flags(input logic [15:0] cyc, input logic prev_m, prev_e);
    logic dn, en, dn1;
    logic [7:0] f;
    for (int u = 0; u < 4; u++) begin
      dn  = (u == 0) ? prev_m : cyc[4*(u-1) + 1];
      en  = (u == 0) ? prev_e : cyc[4*(u-1) + 3];
      dn1 = cyc[4*u + 1];
      f[4 + u] = (dn != dn1) && (en == dn);   // fe: early
      f[u]     = (dn == dn1);                 // fn: no crossing
    end
    return f;
  endfunction
  // A cycle's half-counts from its flags: 2 fe + fn summed over two pairs (fe and fn never both 1),
  // with the crossing flag: {crossing, pairs 2-3, pairs 0-1}
  function automatic logic [2:0] half_count(input logic fe0, fn0, fe1, fn1);
    return {1'b0, fe0, fn0} + {1'b0, fe1, fn1};
  endfunction
  function automatic logic [6:0] cycle_count(input logic [7:0] f);
    return {~&f[3:0], half_count(f[6], f[2], f[7], f[3]), half_count(f[4], f[0], f[5], f[1])};
  endfunction

  // (1), (2): din_q's cycle against the one before it (part_q's top), then its counts a cycle later
  assign pf_d   = pair_flags(din_q, part_q[32 + 13], part_q[32 + 15]);
  assign hc_now = cycle_count(pf_q);

  // (3) the word's cycle 3 from raw_q (against cycle 2's last symbol), and the word's count
  always_comb begin
    logic [6:0] c3;
    logic [3:0] s01, s23, s45, s67;
    c3  = cycle_count(pair_flags(raw_q[63:48], raw_q[32 + 13], raw_q[32 + 15]));
    s01 = {1'b0, hc_q[2:0]}   + {1'b0, hc_q[5:3]};
    s23 = {1'b0, hc_q[9:7]}   + {1'b0, hc_q[12:10]};
    s45 = {1'b0, hc_q[16:14]} + {1'b0, hc_q[19:17]};
    s67 = {1'b0, c3[2:0]}     + {1'b0, c3[5:3]};
    bal_o   = ({2'b00, s01} + {2'b00, s23}) + ({2'b00, s45} + {2'b00, s67});
    cross_o = hc_q[6] | hc_q[13] | hc_q[20] | c3[6];
  end

  always_comb begin
    hc_part_d = {hc_now, hc_part_q[13:7]};
    hc_d      = load_q ? {hc_now, hc_part_q} : hc_q;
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
      wclk_q  <= 1'b0;
      wport_q <= 1'b0;
    end else begin
      cnt_q   <= cnt_d;
      load_q  <= load_d;
      wclk_q  <= wclk_d;
      wport_q <= wport_d;
    end
  end

  // datapath: no reset (loaded before any word_clk register reads it; see the header)
  always_ff @(posedge clk_2g_i) begin
    din_q  <= din_i;
    part_q <= part_d;
    raw_q  <= raw_d;
    pf_q   <= pf_d;
    hc_part_q <= hc_part_d;
    hc_q   <= hc_d;
  end

  assign word_clk_o  = wclk_q;
  assign wclk_port_o = wport_q;
  assign raw_o      = raw_q;
endmodule

`default_nettype wire
