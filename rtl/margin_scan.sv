// margin_scan: self-test margins. Each data threshold (A low, A middle, A high, B low, B middle,
// B high), then the phase code, is stepped away from its trained value, one code a step, up and then
// down, until the PRBS7 checker sees errors within a dwell of DwellWords words. The result of each
// direction is the number of steps reached without an error (MaxSteps, or the DAC's end, when errors
// never appear). During the phase item the CDR's votes are held (its integral keeps the frequency
// offset's rotation going) and the offset is added to phase_code. Between phase steps the scan goes
// back to the trained phase with the votes free for RecentreWords (SRecentre): a hold over the whole
// item let the integral's own error drift the phase by up to 3.5 codes (docs/failures/
// margin_scan-phase-hold-drift.md), so no hold now lasts longer than one step's settle and dwell.
// result_o[16*i +: 16] = {down steps, up steps} of item i (0..5 thresholds, 6 phase).
// mode_i (taken at start_i): 0 every item (the register port's CTRL[1]); 1 phase A's three
// data thresholds only (items 0..2: train_seq's eye measure of a boost code); 2 the phase item only
// (train_seq's bias search). The items a mode leaves out read 0 in result_o.
// Reset: the state and the results (result_o, read through the register port) keep an asynchronous
// reset. The item, direction, step and word counters, the error flag and the mode's end flag have none: start_i sets
// them all and is the only way out of SIdle, and they are read only in SSettle, SDwell and
// SRecentre (in SIdle and SDone thr_o is thr_i, the phase offset 0 and cdr_hold_o low).
`default_nettype none

module margin_scan #(
  parameter int SettleWords      = 6,    // thresholds: word clocks to the checker's output
  parameter int PhaseSettleWords = 32,   // phase: the PLL's move to the new phase
  parameter int DwellWords       = 16,   // words checked a step: 256 symbols, so that each phase
                                         // (every other symbol) sees every symbol of a PRBS7 period
  parameter int MaxSteps         = 64,
  parameter int RecentreWords    = 32    // phase: words back at the trained phase, the CDR free, between steps
) (
  input  wire        clk_i,
  input  wire        rst_ni,
  input  wire        start_i,
  input  wire [1:0]  mode_i,        // 0 all items, 1 items 0..2 (phase A thresholds), 2 item 6 (phase)
  input  wire [63:0] thr_i,         // trained thresholds
  input  wire [5:0]  err_word_i,    // checker mismatches in the last word
  output logic [63:0] thr_o,
  output logic [7:0]  phase_ofs_o,
  output logic        cdr_hold_o,
  output logic        busy_o,
  output logic        done_o,
  output logic [111:0] result_o
);
  typedef enum logic [2:0] {SIdle, SSettle, SDwell, SDone, SRecentre} state_e;
  state_e state_q, state_d;

  logic [2:0]   item_q, item_d;
  logic         down_q, down_d;
  logic [7:0]   step_q, step_d;
  logic [7:0]   wcnt_q, wcnt_d;
  logic         err_q, err_d;
  logic         athr_q, athr_d;   // mode 1: the scan ends after item 2
  logic [111:0] res_q, res_d;

  logic [2:0] k;        // slicer of the current item
  logic [7:0] thr_k;
  assign k     = (item_q >= 3'd3) ? item_q + 3'd1 : item_q;
  assign thr_k = thr_i[8*k +: 8];

  always_comb begin
    logic last_step;
    state_d = state_q;
    item_d  = item_q;
    down_d  = down_q;
    step_d  = step_q;
    wcnt_d  = wcnt_q;
    err_d   = err_q;
    athr_d  = athr_q;
    res_d   = res_q;
    last_step = 1'b0;
    unique case (state_q)
      SIdle, SDone: ;
      SRecentre: begin
        wcnt_d = wcnt_q + 8'd1;
        if (wcnt_q >= 8'(RecentreWords - 1)) begin
          wcnt_d  = '0;
          state_d = SSettle;
        end
      end
      SSettle: begin
        wcnt_d = wcnt_q + 8'd1;
        err_d  = 1'b0;
        if (wcnt_q >= ((item_q == 3'd6) ? 8'(PhaseSettleWords - 1) : 8'(SettleWords - 1))) begin
          wcnt_d  = '0;
          state_d = SDwell;
        end
      end
      SDwell: begin
        wcnt_d = wcnt_q + 8'd1;
        err_d  = err_q | (err_word_i != 6'd0);
        if (wcnt_q == 8'(DwellWords - 1)) begin
          wcnt_d = '0;
          if (step_q >= 8'(MaxSteps)) last_step = 1'b1;
          if (item_q != 3'd6) begin
            // the DAC's end: no further step
            if (!down_q && ({1'b0, thr_k} + {1'b0, step_q} >= 9'd255)) last_step = 1'b1;
            if ( down_q && ({1'b0, thr_k} <= {1'b0, step_q})) last_step = 1'b1;
          end
          if (err_d || last_step) begin
            res_d[16*item_q + (down_q ? 8 : 0) +: 8] = err_d ? step_q - 8'd1 : step_q;
            step_d  = 8'd1;
            if (item_q == 3'd6) state_d = SRecentre; else state_d = SSettle;
            if (!down_q) begin
              down_d = 1'b1;
            end else begin
              down_d = 1'b0;
              if ((item_q == 3'd6) || (athr_q && (item_q == 3'd2))) state_d = SDone;
              else                                                 item_d  = item_q + 3'd1;
            end
          end else begin
            step_d  = step_q + 8'd1;
            if (item_q == 3'd6) state_d = SRecentre; else state_d = SSettle;
          end
        end
      end
      default: state_d = SIdle;
    endcase
    if (start_i) begin
      state_d = SSettle;
      item_d  = (mode_i == 2'd2) ? 3'd6 : 3'd0;
      athr_d  = (mode_i == 2'd1);
      down_d  = 1'b0;
      step_d  = 8'd1;
      wcnt_d  = '0;
      err_d   = 1'b0;
      res_d   = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= SIdle;
      res_q   <= '0;
    end else begin
      state_q <= state_d;
      res_q   <= res_d;
    end
  end

  // the scan's counters: no reset (set by start_i before they are read; see the header)
  always_ff @(posedge clk_i) begin
    item_q <= item_d;
    down_q <= down_d;
    step_q <= step_d;
    wcnt_q <= wcnt_d;
    err_q  <= err_d;
    athr_q <= athr_d;
  end

  logic scanning;
  assign scanning = (state_q == SSettle) || (state_q == SDwell);

  always_comb begin
    thr_o       = thr_i;
    phase_ofs_o = '0;
    if (scanning) begin
      if (item_q == 3'd6) phase_ofs_o = down_q ? 8'd0 - step_q : step_q;
      else                thr_o[8*k +: 8] = down_q ? thr_k - step_q : thr_k + step_q;
    end
  end

  assign cdr_hold_o = scanning && (item_q == 3'd6);
  assign busy_o     = scanning || (state_q == SRecentre);
  assign done_o     = (state_q == SDone);
  assign result_o   = res_q;
endmodule

`default_nettype wire
