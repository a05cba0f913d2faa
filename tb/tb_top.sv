// tb_top: the cocotb wrapper of rx_logic (bench only, not synthesised).
// The Python bench (tb/bench.py) plays four 2 GHz cycles at a time (one word clock): it writes
// batch = {hi3, lo3, ..., hi0, lo0 (16 bits each, ps), din3, ..., din0 (16 bits each)} and toggles go;
// this wrapper then drives din and clk_2g for the four cycles (din changes at the falling edge, half a
// cycle before the rising edge that samples it) and toggles need when done. One awaited event per
// word clock instead of eight keeps the bench fast; the plant is still called once per 2 GHz cycle
// with the controls of the latest word.
// ref_clk: a free-running clock of half period ref_half_fs (fs, written by the bench for the
// plant's ppm), its edges rounded to the 1 ps time step with the rounding error carried (no drift).
// ref_stop high holds it (the reference stopped at the logic's pin) until ref_stop falls again.
// The oscillator stopped: the bench plays no batch (clk_2g holds) while simulated time runs on.
// ctl packs the plant controls for one read a word: {bst_code, lf_hold, cal_en, band_code, phase_code, thr_code}.
// The eye monitor: mon_batch = {mon3, ..., mon0} (2 bits a cycle) goes to mon_din with din, cycle for
// cycle; mon_code is read beside ctl (the harness plays the monitor's decisions when its plant
// makes them, else 0).
`timescale 1ps/1ps
`default_nettype none

module tb_top;
  reg          clk_2g = 1'b0;
  reg          ref_clk = 1'b0;
  reg          rst_n = 1'b1;   // driven low by the bench at t = 0: a real falling edge for the async reset
  reg  [15:0]  din = 16'd0;
  reg  [5:0]   reg_addr = 6'd0;
  reg  [15:0]  reg_wdata = 16'd0;
  reg          reg_we = 1'b0;
  reg  [191:0] batch = 192'd0;
  reg          go = 1'b0;
  reg          need = 1'b0;
  reg          ref_run = 1'b0;
  reg  [31:0]  ref_half_fs = 32'd500000;
  reg          ref_stop = 1'b0;
  reg  [7:0]   mon_batch = 8'd0;
  reg  [1:0]   mon_din = 2'd0;

  wire [31:0]  word;
  wire         word_clk;
  wire [7:0]   phase_code;
  wire [4:0]   band_code;
  wire [63:0]  thr_code;
  wire         cal_en;
  wire         lf_hold;
  wire [15:0]  reg_rdata;
  wire         lol;
  wire [1:0]   bst_code;
  wire [7:0]   mon_code;
  wire [80:0]  ctl = {bst_code, lf_hold, cal_en, band_code, phase_code, thr_code};

  rx_logic dut (
    .clk_2g(clk_2g), .ref_clk(ref_clk), .rst_n(rst_n), .din(din),
    .word(word), .word_clk(word_clk), .phase_code(phase_code), .band_code(band_code),
    .thr_code(thr_code), .cal_en(cal_en), .lf_hold(lf_hold),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .lol(lol),
    .bst_code(bst_code),
    .mon_din(mon_din), .mon_code(mon_code)
  );

  integer i;
  initial begin
    forever begin
      @(go);
      for (i = 0; i < 4; i = i + 1) begin
        din = batch[16*i +: 16];
        mon_din = mon_batch[2*i +: 2];
        #(batch[64 + 32*i +: 16]) clk_2g = 1'b1;
        #(batch[64 + 32*i + 16 +: 16]) clk_2g = 1'b0;
      end
      need = ~need;
    end
  end

  reg [63:0] ref_acc_fs = 64'd0;
  reg [63:0] ref_next_ps;
  initial begin
    wait (ref_run);
    ref_acc_fs = $time * 1000;
    forever begin
      if (ref_stop) begin
        wait (!ref_stop);
        ref_acc_fs = $time * 1000;
      end
      ref_acc_fs  = ref_acc_fs + ref_half_fs;
      ref_next_ps = (ref_acc_fs + 500) / 1000;
      #(ref_next_ps - $time) ref_clk = ~ref_clk;
    end
  end
endmodule

`default_nettype wire
