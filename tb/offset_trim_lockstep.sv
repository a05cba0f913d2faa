// offset_trim_lockstep: Seeds copies of the logic's own offset_trim (rtl/offset_trim.sv), one a
// mismatch seed of the slicer_offset bench (benches/slicer_offset.py, cocotb side
// tb/offset_trim_cosim.py), on one word clock, reset and start, so that the seeds' searches run in
// lockstep: every copy changes its trial codes at the same word clock, and the bench runs the
// transistor decks of all seeds at once. Bench only, never synthesised.
// Each copy is instantiated exactly as rx_logic instantiates u_trim: with the module's default
// parameters (SettleWords, CountWords), no override; tests/test_slicer_offset.py checks that
// rx_logic.sv overrides none either. Seed j owns bits [64j +: 64] of raw_i, thr_o and zero_o,
// [8j +: 8] of fail_o and bit j of busy_o and done_o.
`timescale 1ps/1ps
`default_nettype none

module offset_trim_lockstep #(
  parameter int Seeds = 30
) (
  input  wire                 clk_i,
  input  wire                 rst_ni,
  input  wire                 start_i,
  input  wire  [64*Seeds-1:0] raw_i,
  output wire  [64*Seeds-1:0] thr_o,
  output wire  [64*Seeds-1:0] zero_o,
  output wire  [8*Seeds-1:0]  fail_o,
  output wire  [Seeds-1:0]    busy_o,
  output wire  [Seeds-1:0]    done_o
);
  for (genvar j = 0; j < Seeds; j++) begin : g_seed
    offset_trim u_trim (
      .clk_i  (clk_i),
      .rst_ni (rst_ni),
      .start_i(start_i),
      .raw_i  (raw_i[64*j +: 64]),
      .thr_o  (thr_o[64*j +: 64]),
      .zero_o (zero_o[64*j +: 64]),
      .fail_o (fail_o[8*j +: 8]),
      .busy_o (busy_o[j]),
      .done_o (done_o[j])
    );
  end
endmodule

`default_nettype wire
