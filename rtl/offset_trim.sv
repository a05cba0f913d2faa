// offset_trim: start-up offset trim of the eight slicers through their threshold DACs.
// With cal_en high (driven by train_seq) the CTLE's input is nulled: every slicer sees zero
// differential, so its decisions are set by its own offset and noise only. For each slicer the DAC
// code is searched, by successive approximation from the MSB, for its toggle point: the largest code
// whose decisions are 1 at least half the time over CountWords words (8 samples a word a slicer:
// two unit intervals of its phase in each of the four 2 GHz cycles). That code is the slicer's zero.
// A last count at the result checks the ends: a slicer still 1 at least half the time at code 255,
// or below half at code 0, never toggles inside the DAC range and its fail bit is set.
// Slicer k = 4*ph + s (ph = 0 phase A, 1 phase B; s = 0 low, 1 middle, 2 high, 3 edge), as
// thr_code[8k+7:8k]. Phase B samples the even unit intervals u = 0, 2 of din (c180), phase A the odd
// ones u = 1, 3 (c0): the demultiplexer table of circuits/rx_lane.sp, as model/plant.py packs din.
// Reset: the state, the results (zero_o, read through the register port and by train_seq), the
// codes under trial (thr_o, toward the DACs) and the fail bits keep an asynchronous reset. The
// window counts (ones_q, cleared in every settle state before a count), the bit under trial and
// the word counter (both set by start_i) have none: only start_i leaves SIdle.
`default_nettype none

module offset_trim #(
  parameter int SettleWords = 4,    // words from a code change to its first counted sample
  parameter int CountWords  = 16    // words counted a code (8 samples a word a slicer)
) (
  input  wire        clk_i,
  input  wire        rst_ni,
  input  wire        start_i,
  input  wire [63:0] raw_i,
  output logic [63:0] thr_o,      // codes under trial (to the DACs while busy)
  output logic [63:0] zero_o,     // results: each slicer's zero code
  output logic [7:0]  fail_o,     // slicer never toggles inside the DAC range
  output logic        busy_o,
  output logic        done_o
);
  localparam int CntW  = $clog2(CountWords * 8 + 1);
  localparam int Half  = CountWords * 4;
  localparam int WordW = $clog2(SettleWords + CountWords + 1);

  typedef enum logic [2:0] {SIdle, SSettle, SCount, SVerSettle, SVerCount, SDone} state_e;
  state_e state_q, state_d;

  logic [63:0]      res_q, res_d;      // codes kept so far
  logic [63:0]      trial_q, trial_d;  // codes at the DACs
  logic [8*CntW-1:0] ones_q, ones_d;   // decisions = 1 in the window, per slicer
  logic [2:0]       bit_q, bit_d;
  logic [WordW-1:0] wcnt_q, wcnt_d;
  logic [7:0]       fail_q, fail_d;

  // decisions = 1 of each slicer in this word
  logic [8*4-1:0] ones_word;
  always_comb begin
    ones_word = '0;
    for (int k = 0; k < 8; k++) begin
      for (int c = 0; c < 4; c++) begin
        for (int ui = 0; ui < 2; ui++) begin
          ones_word[4*k +: 4] = ones_word[4*k +: 4]
                               + {3'd0, raw_i[16*c + 4*(2*ui + 1 - k/4) + (k%4)]};
        end
      end
    end
  end

  always_comb begin
    state_d = state_q;
    res_d   = res_q;
    trial_d = trial_q;
    ones_d  = ones_q;
    bit_d   = bit_q;
    wcnt_d  = wcnt_q;
    fail_d  = fail_q;
    unique case (state_q)
      SIdle, SDone: ;
      SSettle, SVerSettle: begin
        wcnt_d = wcnt_q + 1'b1;
        ones_d = '0;
        if (wcnt_q == WordW'(SettleWords - 1)) begin
          wcnt_d  = '0;
          if (state_q == SSettle) state_d = SCount;
          else                    state_d = SVerCount;
        end
      end
      SCount, SVerCount: begin
        wcnt_d = wcnt_q + 1'b1;
        for (int k = 0; k < 8; k++)
          ones_d[CntW*k +: CntW] = ones_q[CntW*k +: CntW] + CntW'(ones_word[4*k +: 4]);
        if (wcnt_q == WordW'(CountWords - 1)) begin
          wcnt_d = '0;
          if (state_q == SCount) begin
            // keep the trial bit where the slicer still says 1 at least half the time
            for (int k = 0; k < 8; k++)
              if (ones_d[CntW*k +: CntW] >= CntW'(Half)) res_d[8*k +: 8] = trial_q[8*k +: 8];
            if (bit_q == 3'd0) begin
              trial_d = res_d;
              state_d = SVerSettle;
            end else begin
              bit_d = bit_q - 3'd1;
              for (int k = 0; k < 8; k++) trial_d[8*k +: 8] = res_d[8*k +: 8] | (8'd1 << (bit_q - 3'd1));
              state_d = SSettle;
            end
          end else begin
            for (int k = 0; k < 8; k++) begin
              fail_d[k] = ((res_q[8*k +: 8] == 8'hFF) && (ones_d[CntW*k +: CntW] >= CntW'(Half)))
                       || ((res_q[8*k +: 8] == 8'h00) && (ones_d[CntW*k +: CntW] <  CntW'(Half)));
            end
            state_d = SDone;
          end
        end
      end
      default: state_d = SIdle;
    endcase

    if (start_i) begin
      state_d = SSettle;
      res_d   = '0;
      trial_d = {8{8'h80}};
      bit_d   = 3'd7;
      wcnt_d  = '0;
      fail_d  = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= SIdle;
      res_q   <= {8{8'h80}};
      trial_q <= {8{8'h80}};
      fail_q  <= '0;
    end else begin
      state_q <= state_d;
      res_q   <= res_d;
      trial_q <= trial_d;
      fail_q  <= fail_d;
    end
  end

  // counts: no reset (set by start_i or in a settle state before they are read; see the header)
  always_ff @(posedge clk_i) begin
    ones_q <= ones_d;
    bit_q  <= bit_d;
    wcnt_q <= wcnt_d;
  end

  assign thr_o  = trial_q;
  assign zero_o = res_q;
  assign fail_o = fail_q;
  assign busy_o = (state_q != SIdle) && (state_q != SDone);
  assign done_o = (state_q == SDone);
endmodule

`default_nettype wire
