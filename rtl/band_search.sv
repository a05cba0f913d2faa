// band_search: picks the ring band whose rate lies nearest 2 x ref (clk_2g 2 GHz for a 1 GHz
// reference) with the loop filter held at its preset (lf_hold, driven by train_seq), and checks the
// locked oscillator's frequency against the reference once the CDR has locked.
//
// Counting (ref_monitor.sv): each count is a window of reference cycles in which the reference counts
// the edges of the oscillator's square wave (one edge, an event, every EventWordClocks = 4 word
// clocks). The window is timed by the reference and the count can only fall with a slower oscillator:
// it cannot alias (ref_monitor.sv gives the bound). At clk_2g = 2 x ref a band window of
// CountRefCycles = 1024 holds CountTarget = 128 events (0.8 % a count) and the check window of
// CheckRefCycles = 8192 holds CheckTarget = 1024 (977 ppm a count).
//
// Search: always from the slow end. Band code Bands - 1 (the slowest band; band_o resets to it) is
// counted first, then each faster code in turn (one a window) while the count stays below the
// target; at the first count at or above it, the nearer of the last two codes is kept (ties keep the
// faster, the last counted). So the ring never runs faster than the first band at or above the rate
// at the preset: at most one band step above 2 x ref. A first count above the target (the slowest
// band already too fast) and a count still below it at code 0 both end in no_rate_o (no code reaches
// the rate); band_o then returns to the slowest code, so that a failed search never leaves the ring
// at a fast band.
//
// Check (check_i, after the CDR has locked): one window of CheckRefCycles at the present code;
// check_ok_o when the count is within CheckTolCounts of CheckTarget: with a count's uncertainty below
// one, every offset within (CheckTolCounts - 1) counts (977 ppm) is accepted and every offset beyond
// (CheckTolCounts + 1) counts (2930 ppm) is refused. check_done_o holds until the next start or check.
// Reset: the state, the band code (band_o, the port band_code through rx_logic: the slowest band from
// reset) and the count request to ref_monitor keep an asynchronous reset. The last code and count,
// the first-window flag and the request's window length have none: start_i (or check_i) loads them
// with the request, and they are read only in SEval (the last code and count after the first
// window). Nor have the check's flags: start_i and check_i clear them, and train_seq reads them only
// in its SFreq, long after a start.
`default_nettype none

module band_search #(
  parameter int Bands          = 32,
  parameter int WordDivLog2    = 3,       // ref_monitor's: an event every 2^(WordDivLog2-1) word clocks
  parameter int CountRefCycles = 1024,    // ref_monitor's band-search window
  parameter int CheckRefCycles = 8192,    // ref_monitor's check window
  parameter int CheckTolCounts = 2        // the check's window: +-2 counts of 1024 (+-1953 ppm)
) (
  input  wire        clk_i,        // word_clk
  input  wire        rst_ni,
  input  wire        start_i,      // one-word pulse: search
  input  wire        check_i,      // one-word pulse: the frequency check at the present code
  output logic [4:0] band_o,
  output logic       busy_o,
  output logic       done_o,       // a code was chosen (held until the next start)
  output logic       no_rate_o,    // the range ended without reaching the rate (held)
  output logic       check_done_o, // the check's count is in (held until the next start or check)
  output logic       check_ok_o,   // ... and within CheckTolCounts of CheckTarget
  output logic [15:0] count_o,     // events in the last window (search or check): ref_monitor's, held
  // ref_monitor
  output logic       meas_req_o,
  output logic       meas_long_o,
  input  wire        meas_done_i,
  input  wire [15:0] meas_count_i   // held from meas_done_i until the next count's
);
  localparam int EventWordClocks = 1 << (WordDivLog2 - 1);
  localparam int CountTarget = CountRefCycles / 2 / EventWordClocks;   // word_clk = ref / 2 at the rate
  localparam int CheckTarget = CheckRefCycles / 2 / EventWordClocks;

  typedef enum logic [2:0] {SIdle, SCount, SEval, SDone, SNoRate, SCheck} state_e;
  state_e state_q, state_d;

  logic [4:0]  code_q, code_d;
  logic [4:0]  prev_code_q, prev_code_d;
  logic [15:0] prev_cnt_q, prev_cnt_d;
  logic        first_q, first_d;      // first window of the search
  logic        chk_done_q, chk_done_d;
  logic        chk_ok_q, chk_ok_d;
  logic        req_q, req_d;          // a count requested this word (to ref_monitor)
  logic        long_q, long_d;

  function automatic logic [15:0] absdiff(input logic [15:0] a, input logic [15:0] b);
    return (a > b) ? (a - b) : (b - a);
  endfunction

  always_comb begin
    state_d     = state_q;
    code_d      = code_q;
    prev_code_d = prev_code_q;
    prev_cnt_d  = prev_cnt_q;
    first_d     = first_q;
    chk_done_d  = chk_done_q;
    chk_ok_d    = chk_ok_q;
    req_d       = 1'b0;
    long_d      = long_q;

    unique case (state_q)
      SIdle, SDone, SNoRate: ;
      SCount: begin
        if (meas_done_i) state_d = SEval;
      end
      SEval: begin
        // the window's count, held by ref_monitor until the next request (made here at the earliest)
        prev_code_d = code_q;
        prev_cnt_d  = meas_count_i;
        first_d     = 1'b0;
        if (meas_count_i >= 16'(CountTarget)) begin
          if (!first_q) begin
            // crossed: keep the nearer of the last two codes (ties keep the faster, counted last)
            if (absdiff(prev_cnt_q, 16'(CountTarget)) < absdiff(meas_count_i, 16'(CountTarget)))
              code_d = prev_code_q;
            state_d = SDone;
          end else if (meas_count_i == 16'(CountTarget)) begin
            state_d = SDone;
          end else begin
            code_d  = 5'(Bands - 1);     // the slowest band is already too fast
            state_d = SNoRate;
          end
        end else if (code_q == 5'd0) begin
          code_d  = 5'(Bands - 1);       // no band reaches the rate: back to the slowest
          state_d = SNoRate;
        end else begin
          code_d  = code_q - 5'd1;       // one band faster
          req_d   = 1'b1;
          long_d  = 1'b0;
          state_d = SCount;
        end
      end
      SCheck: begin
        if (meas_done_i) begin
          chk_ok_d   = absdiff(meas_count_i, 16'(CheckTarget)) <= 16'(CheckTolCounts);
          chk_done_d = 1'b1;
          state_d    = SDone;
        end
      end
      default: state_d = SIdle;
    endcase

    if (start_i) begin
      state_d    = SCount;
      code_d     = 5'(Bands - 1);
      first_d    = 1'b1;
      chk_done_d = 1'b0;
      chk_ok_d   = 1'b0;
      req_d      = 1'b1;
      long_d     = 1'b0;
    end else if (check_i) begin
      state_d    = SCheck;
      chk_done_d = 1'b0;
      chk_ok_d   = 1'b0;
      req_d      = 1'b1;
      long_d     = 1'b1;
    end
  end

  // state, band code and the request: reset
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= SIdle;
      code_q  <= 5'(Bands - 1);
      req_q   <= 1'b0;
    end else begin
      state_q <= state_d;
      code_q  <= code_d;
      req_q   <= req_d;
    end
  end

  // loaded by start_i or check_i before they are read: no reset (see the header)
  always_ff @(posedge clk_i) begin
    prev_code_q <= prev_code_d;
    prev_cnt_q  <= prev_cnt_d;
    first_q     <= first_d;
    chk_done_q  <= chk_done_d;
    chk_ok_q    <= chk_ok_d;
    long_q      <= long_d;
  end

  assign band_o       = code_q;
  assign busy_o       = (state_q == SCount) || (state_q == SEval);
  assign done_o       = (state_q == SDone) || (state_q == SCheck);
  assign no_rate_o    = (state_q == SNoRate);
  assign check_done_o = chk_done_q;
  assign check_ok_o   = chk_ok_q;
  assign count_o      = meas_count_i;
  assign meas_req_o   = req_q;
  assign meas_long_o  = long_q;
endmodule

`default_nettype wire
