// band_search: picks the ring band whose rate lies nearest 2 x ref (clk_2g 2 GHz for a 1 GHz
// reference) with the loop filter held at its preset (lf_hold, driven by train_seq).
//
// Counting: the reference is only counted. A free-running RefDivLog2-bit counter in the ref_clk
// domain divides it; its MSB (a square wave at ref / 2^RefDivLog2, 62.5 MHz for 1 GHz and 4 bits)
// is the only signal that crosses into word_clk, through a two-flop synchroniser. It changes once
// every 2^(RefDivLog2-1) reference cycles, far slower than word_clk (at least 8 word clocks a level
// at the slowest band of interest), so every level is seen and a metastable sample only shifts an
// edge by one word clock (a +-1 count error, 1/TargetWordClocks). The window is WindowDivEdges rising
// edges of the divided reference; the word clocks in it are counted. At clk_2g = 2 x ref the count is
// TargetWordClocks = WindowDivEdges * 2^RefDivLog2 / 2 (word_clk = clk_2g / 4).
//
// Search: start at start_code_i (either end of the range, or anywhere). The first count says the
// direction (too fast -> larger codes, which are slower; too slow -> smaller codes); the code steps
// one a window until the count crosses the target, then the nearer of the last two codes is kept.
// Reaching the end of the range without a crossing ends in no_rate_o (no code reaches the rate).
`default_nettype none

module band_search #(
  parameter int Bands             = 32,
  parameter int RefDivLog2        = 4,
  parameter int WindowDivEdges    = 32,
  parameter int SettleWordClocks  = 16    // after a band change, before the count
) (
  input  wire        clk_i,        // word_clk
  input  wire        rst_ni,
  input  wire        ref_clk_i,
  input  wire        start_i,      // one-word pulse
  input  wire [4:0]  start_code_i,
  output logic [4:0] band_o,
  output logic       busy_o,
  output logic       done_o,       // a code was chosen (held until the next start)
  output logic       no_rate_o,    // the range ended without reaching the rate (held)
  output logic [15:0] count_o      // word clocks in the last window
);
  localparam int TargetWordClocks = (WindowDivEdges << RefDivLog2) / 2;
  localparam int EdgeW = $clog2(WindowDivEdges + 1);

  // ---------------- ref_clk domain: the divider (free running; reset only for a defined start)
  logic [RefDivLog2-1:0] rdiv_q;
  always_ff @(posedge ref_clk_i or negedge rst_ni) begin
    if (!rst_ni) rdiv_q <= '0;
    else         rdiv_q <= rdiv_q + 1'b1;
  end

  // ---------------- word_clk domain: two-flop synchroniser and edge detect
  logic [2:0] sync_q;   // [0], [1]: synchroniser; [2]: previous synchronised level
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) sync_q <= '0;
    else         sync_q <= {sync_q[1:0], rdiv_q[RefDivLog2-1]};
  end
  logic ref_edge;
  assign ref_edge = sync_q[1] & ~sync_q[2];

  typedef enum logic [2:0] {SIdle, SSettle, SAlign, SCount, SEval, SDone, SNoRate} state_e;
  state_e state_q, state_d;

  logic [4:0]  code_q, code_d;
  logic [4:0]  prev_code_q, prev_code_d;
  logic [15:0] cnt_q, cnt_d;          // word clocks in the window / settle counter
  logic [15:0] prev_cnt_q, prev_cnt_d;
  logic [15:0] last_q, last_d;
  logic [EdgeW-1:0] edges_q, edges_d;
  logic        first_q, first_d;      // first window of the search
  logic        up_q, up_d;            // searching toward larger (slower) codes

  function automatic logic [15:0] absdiff(input logic [15:0] a, input logic [15:0] b);
    return (a > b) ? (a - b) : (b - a);
  endfunction

  always_comb begin
    state_d     = state_q;
    code_d      = code_q;
    prev_code_d = prev_code_q;
    cnt_d       = cnt_q;
    prev_cnt_d  = prev_cnt_q;
    last_d      = last_q;
    edges_d     = edges_q;
    first_d     = first_q;
    up_d        = up_q;

    unique case (state_q)
      SIdle, SDone, SNoRate: ;
      SSettle: begin
        cnt_d = cnt_q + 16'd1;
        if (cnt_q >= 16'(SettleWordClocks)) state_d = SAlign;
      end
      SAlign: begin
        cnt_d   = '0;
        edges_d = '0;
        if (ref_edge) state_d = SCount;
      end
      SCount: begin
        if (cnt_q != 16'hFFFF) cnt_d = cnt_q + 16'd1;
        if (ref_edge) begin
          edges_d = edges_q + 1'b1;
          if (edges_q == EdgeW'(WindowDivEdges - 1)) begin
            last_d  = cnt_q + 16'd1;
            state_d = SEval;
          end
        end
      end
      SEval: begin
        prev_code_d = code_q;
        prev_cnt_d  = last_q;
        first_d     = 1'b0;
        cnt_d       = '0;
        if (last_q == 16'(TargetWordClocks)) begin
          state_d = SDone;
        end else if (first_q) begin
          // too fast (count above target) -> larger, slower codes
          up_d = (last_q > 16'(TargetWordClocks));
          if ((last_q > 16'(TargetWordClocks)) ? (code_q == 5'(Bands - 1)) : (code_q == 5'd0)) begin
            state_d = SNoRate;
          end else begin
            code_d  = (last_q > 16'(TargetWordClocks)) ? code_q + 5'd1 : code_q - 5'd1;
            state_d = SSettle;
          end
        end else if (up_q ? (last_q < 16'(TargetWordClocks)) : (last_q > 16'(TargetWordClocks))) begin
          // crossed: keep the nearer of the last two codes (ties keep the current one)
          if (absdiff(prev_cnt_q, 16'(TargetWordClocks)) < absdiff(last_q, 16'(TargetWordClocks)))
            code_d = prev_code_q;
          state_d = SDone;
        end else if (up_q ? (code_q == 5'(Bands - 1)) : (code_q == 5'd0)) begin
          state_d = SNoRate;
        end else begin
          code_d  = up_q ? code_q + 5'd1 : code_q - 5'd1;
          state_d = SSettle;
        end
      end
      default: state_d = SIdle;
    endcase

    if (start_i) begin
      state_d = SSettle;
      code_d  = start_code_i;
      cnt_d   = '0;
      first_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= SIdle;
      code_q      <= '0;
      prev_code_q <= '0;
      cnt_q       <= '0;
      prev_cnt_q  <= '0;
      last_q      <= '0;
      edges_q     <= '0;
      first_q     <= 1'b1;
      up_q        <= 1'b1;
    end else begin
      state_q     <= state_d;
      code_q      <= code_d;
      prev_code_q <= prev_code_d;
      cnt_q       <= cnt_d;
      prev_cnt_q  <= prev_cnt_d;
      last_q      <= last_d;
      edges_q     <= edges_d;
      first_q     <= first_d;
      up_q        <= up_d;
    end
  end

  assign band_o    = code_q;
  assign busy_o    = (state_q != SIdle) && (state_q != SDone) && (state_q != SNoRate);
  assign done_o    = (state_q == SDone);
  assign no_rate_o = (state_q == SNoRate);
  assign count_o   = last_q;
endmodule

`default_nettype wire
