// ref_monitor: everything that times the oscillator against the reference, and the reference
// against the oscillator. It has a side in each clock domain:
//
// word_clk side (clk_i, rst_ni):
//   - a free-running WordDivLog2-bit counter; its MSB is a square wave of 2^WordDivLog2 word clocks,
//     each level 2^(WordDivLog2-1) word clocks long (4 for the default 3). It is the only signal of
//     the oscillator that crosses into ref_clk.
//   - the request of a count (req_i, long_i) as a toggle and a level, and the count's return
//     (done_o, count_o) through a synchronised acknowledge toggle. One request is in flight at most:
//     a request during another is sent when the first is answered, and only its count is done_o;
//   - tick_o: one word clock at each edge of the reference tick (below), through a two-flop
//     synchroniser: the time base of every time-out of train_seq;
//   - ref_lost_o: no tick for RefLossWordClocks word clocks (the reference has stopped), a register
//     (ref_lost_q) that the port lol also carries;
//   - lost_o: the watch's loss of lock (below) through a two-flop synchroniser; watch_o and
//     watch_long_o the watch's last short count and its last long count less its target (two's
//     complement), taken at its acknowledge toggle like count_o.
// ref_clk side (ref_clk_i, rst_ref_ni, its own reset synchroniser in rx_logic):
//   - the oscillator's square wave through a two-flop synchroniser; each of its edges, rising or
//     falling, is one event = 2^(WordDivLog2-1) word clocks;
//   - the count: after a request, SettleRefCycles of reference (the ring settles on its new band),
//     then a window of CountRefCycles (req with long_i low: the band search) or CheckRefCycles
//     (long_i high: the frequency check) reference cycles in which the events are counted;
//   - the tick: the MSB of a free-running TickLog2-bit counter (a level of 2^(TickLog2-1) = 256
//     reference cycles);
//   - the watchdog: reference cycles since the last event; at WatchdogRefCycles the oscillator is
//     taken as stopped;
//   - the watch: while watch_i (training done, a word_clk register) is high through its
//     two-flop synchroniser, back-to-back short windows of WatchRefCycles reference cycles in which
//     the events are counted, and long windows of WatchLongWindows short ones (the sum of the short
//     counts' deviations from their target, each taken modulo 16 as a signed 4-bit number: exact
//     while every short count is within 7 of its target, and a short count farther off is a loss
//     already); a short count outside WatchTarget +- WatchTolCounts (512 +- 2 at the rate), a long one
//     off its target by more than WatchTolCounts (4096 +- 2), or the watchdog run out, sets wlost_q,
//     the loss of lock, held until the synchronised watch_i and locked_i are both low (the word side
//     has left DONE). With a count's uncertainty below one, a window accepts every offset within
//     (WatchTolCounts - 1) counts and refuses every offset beyond (WatchTolCounts + 1) counts: the
//     short window (4.1 us) 1953 and 5859 ppm, the long one (32.8 us) 244 and 732 ppm. The short
//     window flags a large offset soon; the long one every offset beyond the CDR's reach (976 ppm),
//     while the reference's 100 ppm from the transmitter (which the ring follows through the
//     rotator) passes both.
//   - lol_q (a ref_clk register, reset 1): high while the watchdog has run out, while locked_i
//     (training done and locked, a word_clk register, through a two-flop synchroniser) is low, or
//     while wlost_q is set. lol_o = lol_q | ref_lost_q: the reference's register and, for a stopped
//     reference (which stops lol_q), the word side's lost-reference register. Each is glitch-free;
//     they never move opposite ways at once: ref_lost_q rises only with the reference stopped, when
//     lol_q cannot move, and it falls at the third word clock edge (over 4 ns) after the returning
//     reference's first tick edge, while lol_q is high by the third reference cycle (3 ns) after the
//     return, having seen locked_i low (a lost reference fails train_seq in every state that can be
//     locked). lol_ref_o is lol_q alone, for STATUS's synchroniser into word_clk.
//
// Why it cannot alias: the reference samples the oscillator's square wave, whose every level lasts
// 4 word clocks = 16 clk_2g cycles = 32 ring periods. A slower oscillator only gives fewer events (the
// count is the reference's time, never the oscillator's). A level is always sampled by at least one
// reference edge while it lasts longer than one reference period: word_clk below 4 GHz, a ring
// below 32 GHz. The fastest point of every ring table of the bench (band 0 at the top of the control
// range, ff: 17.5 GHz) gives a level of 1.83 reference periods. The reference's tick has levels of
// 256 reference cycles: every tick is seen by a word clock that the watchdog accepts (one event
// within 512 reference cycles: 4 word clocks in 512 ns, word_clk at least 7.8 MHz, a period of 128 ns
// at most, two samples a level at least).
//
// Bus crossings: count_o is taken from the ref-domain register cnt_hold_q when the synchronised
// acknowledge shows its change; cnt_hold_q was written at the same reference edge as the
// acknowledge and is held until the next request, so it has been stable for a word clock at least when
// it is sampled. long_q is written with the request toggle and sampled by the reference two
// synchroniser stages later, likewise stable. Both want a bounded skew in the flow's constraints (a
// datapath delay of at most the faster clock's period), not a timed path.
//
// Reset (each side by its own synchronised reset): kept on the states (busy_q, again_q, rstate_q),
// the toggles and every synchroniser (a toggle or synchroniser at a random level would make a
// false edge: a count with no request, a tick, an event), the free-running counters that nothing
// else loads (wdiv_q, the oscillator's square wave; tdiv_q, the tick; the watchdog wd_q; loss_q
// behind ref_lost_o), the outputs' registers (done_q; count_q, read through the register port as
// COUNT; wcount_q and wldev_w_q as WATCH and WATCHL, and wldev_hold_q behind WATCHL, copied at every
// short window's acknowledge; ref_lost_q; lol_q, 1 from reset), the watch's loss flag wlost_q and its
// acknowledge toggle wack_q, and the steps' flags (wgo_q, wlgo_q, wchk_q, wlchk_q). None on the data that travels with a request or a count and is
// read only at its edge: the requested window lengths (long_q, again_long_q with again_q,
// win_long_q at the request's edge) and the counts held for the word side (cnt_hold_q and
// whold_q, written before its acknowledge toggle, read at its edge); nor on the
// windows' counters (win_q, ev_q, which the request's edge and the settle's end clear before
// RSettle and RCount read them; wwin_q, wev_q, wsub_q, wldev_q, cleared at every reference cycle
// while the watch is off).
`default_nettype none

module ref_monitor #(
  parameter int WordDivLog2       = 3,      // the oscillator's square wave: 2^WordDivLog2 word clocks
  parameter int SettleRefCycles   = 32,     // after a request, before the window
  parameter int CountRefCycles    = 1024,   // band-search window (128 events at clk_2g = 2 x ref)
  parameter int CheckRefCycles    = 8192,   // frequency-check window (1024 events at 2 x ref)
  parameter int TickLog2          = 9,      // tick: every 2^(TickLog2-1) = 256 reference cycles
  parameter int WatchdogRefCycles = 512,    // no event for this long: the oscillator has stopped
  parameter int RefLossWordClocks = 4096,   // no tick for this long: the reference has stopped
  parameter int WatchRefCycles    = 4096,   // the watch's window after DONE (512 events at the rate)
  parameter int WatchLongWindows  = 8,      // the watch's long window: this many short ones (a power of 2)
  parameter int WatchTolCounts    = 2       // ... a count outside its target +- this: a loss of lock
) (
  // word_clk domain
  input  wire         clk_i,
  input  wire         rst_ni,
  input  wire         req_i,          // one-word pulse: count one window
  input  wire         long_i,         // with req_i: the check window, else the band-search window
  output logic        done_o,         // one-word pulse: count_o holds the new count
  output logic [15:0] count_o,        // events in the last window
  output logic        tick_o,         // one-word pulse every 2^(TickLog2-1) reference cycles
  output logic        ref_lost_o,     // no tick for RefLossWordClocks word clocks (a register)
  input  wire         locked_i,       // training done and locked (a word_clk register)
  input  wire         watch_i,        // training done (a word_clk register): the watch runs
  output logic        lost_o,         // the watch's loss of lock, synchronised into word_clk
  output logic [15:0] watch_o,        // events in the watch's last short window
  output logic [15:0] watch_long_o,   // the watch's last long count less its target (two's complement)
  // ref_clk domain
  input  wire         ref_clk_i,
  input  wire         rst_ref_ni,
  output logic        lol_o,          // loss of lock (see above): lol_q | ref_lost_q
  output logic        lol_ref_o       // lol_q alone (a ref_clk register)
);
  localparam int WinW  = $clog2(SettleRefCycles + CheckRefCycles + 1);
  localparam int EvW   = $clog2(CheckRefCycles + 1);   // at most one event a reference cycle
  localparam int WdW   = $clog2(WatchdogRefCycles + 1);
  localparam int LossW = $clog2(RefLossWordClocks + 1);
  localparam int WwW   = $clog2(WatchRefCycles);
  localparam int WeW   = $clog2(WatchRefCycles + 1);     // at most one event a reference cycle
  localparam int WatchTarget = WatchRefCycles / 2 / (1 << (WordDivLog2 - 1));   // word_clk = ref / 2
  localparam int WsW   = $clog2(WatchLongWindows);
  localparam int DevW  = 4 + WsW;                           // WatchLongWindows deviations of -8..7

  // ================================================================ word_clk side
  logic [WordDivLog2-1:0] wdiv_q;     // the oscillator's square wave is its MSB
  logic req_q;                        // request toggle
  logic long_q;                       // window of the request in flight
  logic busy_q;                       // a request is in flight (one at most)
  logic again_q, again_long_q;        // a request came while one was in flight: sent after it
  logic [2:0] ack_sync_q;             // [1:0] synchroniser, [2] previous level
  logic [2:0] tick_sync_q;            // the same for the tick
  logic [EvW-1:0] count_q;            // the count, taken from the reference side at its acknowledge
  logic done_q;
  logic [LossW-1:0] loss_q, loss_d;   // word clocks since the last tick (saturating)
  logic ref_lost_q;                   // loss_q at its end (the reference lost)
  logic [2:0] wack_sync_q;            // the watch's acknowledge toggle: synchroniser, previous level
  logic [1:0] lost_sync_q;            // the watch's loss flag
  logic [WeW-1:0] wcount_q;           // the watch's last count
  logic [DevW-1:0] wldev_w_q;         // ... and its last long count less its target
  logic ack_edge, tick_edge, wack_edge;
  assign ack_edge  = ack_sync_q[1] ^ ack_sync_q[2];
  assign tick_edge = tick_sync_q[1] ^ tick_sync_q[2];
  assign wack_edge = wack_sync_q[1] ^ wack_sync_q[2];

  // ref-domain registers read by the word_clk side (declared here for the crossing)
  logic ack_q;
  logic [TickLog2-1:0] tdiv_q;        // the tick is its MSB
  logic [EvW-1:0] cnt_hold_q;
  logic wack_q, wlost_q;
  logic [WeW-1:0] whold_q;
  logic [DevW-1:0] wldev_hold_q;

  always_comb begin
    if (tick_edge)                                loss_d = '0;
    else if (loss_q != LossW'(RefLossWordClocks)) loss_d = loss_q + 1'b1;
    else                                          loss_d = loss_q;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wdiv_q      <= '0;
      req_q       <= 1'b0;
      busy_q      <= 1'b0;
      again_q     <= 1'b0;
      ack_sync_q  <= '0;
      tick_sync_q <= '0;
      count_q     <= '0;
      done_q      <= 1'b0;
      loss_q      <= '0;
      ref_lost_q  <= 1'b0;
      wack_sync_q <= '0;
      lost_sync_q <= '0;
      wcount_q    <= '0;
      wldev_w_q   <= '0;
    end else begin
      wdiv_q      <= wdiv_q + 1'b1;
      ack_sync_q  <= {ack_sync_q[1:0], ack_q};
      tick_sync_q <= {tick_sync_q[1:0], tdiv_q[TickLog2-1]};
      done_q      <= 1'b0;
      if (ack_edge) begin
        count_q <= cnt_hold_q;
        if (again_q || req_i) begin
          // the count answers a request that a later one replaced: send the later one, no done
          req_q   <= ~req_q;
          again_q <= 1'b0;
        end else begin
          busy_q <= 1'b0;
          done_q <= 1'b1;
        end
      end else if (req_i) begin
        if (busy_q) begin
          again_q <= 1'b1;
        end else begin
          req_q  <= ~req_q;
          busy_q <= 1'b1;
        end
      end
      loss_q      <= loss_d;
      ref_lost_q  <= (loss_d == LossW'(RefLossWordClocks));
      wack_sync_q <= {wack_sync_q[1:0], wack_q};
      lost_sync_q <= {lost_sync_q[0], wlost_q};
      if (wack_edge) begin
        wcount_q  <= whold_q;
        wldev_w_q <= wldev_hold_q;
      end
    end
  end

  // the windows' lengths, loaded with the request they travel with: no reset (see the header)
  always_ff @(posedge clk_i) begin
    if (ack_edge) begin
      if (again_q || req_i) long_q <= req_i ? long_i : again_long_q;
    end else if (req_i) begin
      if (busy_q) again_long_q <= long_i;
      else        long_q       <= long_i;
    end
  end

  assign done_o     = done_q;
  assign count_o    = 16'(count_q);
  assign tick_o     = tick_edge;
  assign ref_lost_o = ref_lost_q;
  assign lost_o     = lost_sync_q[1];
  assign watch_o      = 16'(wcount_q);
  assign watch_long_o = 16'($signed(wldev_w_q));

  // ================================================================ ref_clk side
  typedef enum logic [1:0] {RIdle, RSettle, RCount} rstate_e;
  rstate_e rstate_q;

  logic [2:0] osc_sync_q;             // the oscillator's square wave: [1:0] synchroniser, [2] previous
  logic [2:0] req_sync_q;             // the request toggle, likewise
  logic [1:0] lock_sync_q;            // locked_i
  logic [1:0] watch_sync_q;           // watch_i
  logic [WwW-1:0] wwin_q;             // the watch: reference cycles in its window
  logic [WeW-1:0] wev_q;              // ... events in it
  logic [WsW-1:0] wsub_q;             // ... short windows done in the long one
  logic [DevW-1:0] wldev_q;           // ... their counts' deviations from the target, summed
  logic [WinW-1:0] win_q;             // reference cycles in the settle or the window
  logic [EvW-1:0]  ev_q;              // events in the window
  logic            win_long_q;        // the window's length, taken at the request
  logic [WdW-1:0]  wd_q;              // reference cycles since the last event (saturating)
  logic            lol_q;
  logic osc_event, req_edge, stalled;
  assign osc_event = osc_sync_q[1] ^ osc_sync_q[2];
  assign req_edge  = req_sync_q[1] ^ req_sync_q[2];
  assign stalled   = (wd_q == WdW'(WatchdogRefCycles));

  logic win_end;                      // the window's last reference cycle
  assign win_end = (win_q == (win_long_q ? WinW'(CheckRefCycles - 1) : WinW'(CountRefCycles - 1)));

  // the watch, in three steps a reference cycle apart, each from registers (one ref_clk period
  // holds one step: the flow's slow corner missed 1000 ps by 389 ps with the three in one cycle,
  // flow run build/dev/lol_flow of 2026-12-21, and by 127 ps at global placement with a 16-bit
  // long sum in step 2, build/dev/lol_flow2): (1) at a short window's end its count into whold_q;
  // (2) the long window's deviation sum (wldev_q, 7 bits) and, at its end, into wldev_hold_q;
  // (3) both against their windows, the loss flag and the acknowledge toggle
  logic watching, wend, wout, wlend, wlout;
  logic [WeW-1:0] wcnt;
  logic [DevW-1:0] wldev;
  logic [3:0] wdev4;
  logic wgo_q, wlgo_q, wchk_q, wlchk_q;   // step 2 (a short, a long window ended), step 3
  assign watching = watch_sync_q[1];
  assign wend     = (wwin_q == WwW'(WatchRefCycles - 1));
  assign wcnt     = wev_q + WeW'(osc_event);
  assign wlend    = wend && (wsub_q == WsW'(WatchLongWindows - 1));
  assign wdev4    = whold_q[3:0] - 4'(WatchTarget);           // the short count's deviation mod 16
  assign wldev    = wldev_q + DevW'($signed(wdev4));
  assign wout     = (whold_q < WeW'(WatchTarget - WatchTolCounts)) || (whold_q > WeW'(WatchTarget + WatchTolCounts));
  assign wlout    = ($signed(wldev_hold_q) < -$signed(DevW'(WatchTolCounts)))
                 || ($signed(wldev_hold_q) > $signed(DevW'(WatchTolCounts)));

  always_ff @(posedge ref_clk_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      rstate_q    <= RIdle;
      lol_q       <= 1'b1;
      osc_sync_q  <= '0;
      req_sync_q  <= '0;
      lock_sync_q <= '0;
      watch_sync_q <= '0;
      ack_q       <= 1'b0;
      wack_q      <= 1'b0;
      wlost_q     <= 1'b0;
      wgo_q       <= 1'b0;
      wlgo_q      <= 1'b0;
      wchk_q      <= 1'b0;
      wlchk_q     <= 1'b0;
      tdiv_q      <= '0;
      wd_q        <= '0;
    end else begin
      osc_sync_q  <= {osc_sync_q[1:0], wdiv_q[WordDivLog2-1]};
      req_sync_q  <= {req_sync_q[1:0], req_q};
      lock_sync_q <= {lock_sync_q[0], locked_i};
      watch_sync_q <= {watch_sync_q[0], watch_i};
      tdiv_q      <= tdiv_q + 1'b1;
      if (osc_event)    wd_q <= '0;
      else if (!stalled) wd_q <= wd_q + 1'b1;
      lol_q <= stalled || !lock_sync_q[1] || wlost_q;
      // the watch: its count to the word side at each window's end; a count outside its window,
      // or the watchdog run out, while watching is a loss of lock, held until the word side has
      // left DONE (watch_i and locked_i both low)
      wgo_q   <= watching && wend;
      wlgo_q  <= watching && wlend;
      wchk_q  <= watching && wgo_q;
      wlchk_q <= watching && wlgo_q;
      if (wchk_q) wack_q <= ~wack_q;
      if (watching && (stalled || (wchk_q && wout) || (wlchk_q && wlout))) wlost_q <= 1'b1;
      else if (!watching && !lock_sync_q[1])      wlost_q <= 1'b0;
      unique case (rstate_q)
        RIdle: ;
        RSettle: if (win_q == WinW'(SettleRefCycles - 1)) rstate_q <= RCount;
        RCount: begin
          if (win_end) begin
            ack_q    <= ~ack_q;
            rstate_q <= RIdle;
          end
        end
        default: rstate_q <= RIdle;
      endcase
      if (req_edge) rstate_q <= RSettle;   // a request (the word side has one in flight at most)
    end
  end

  // the window's counters, its length and the held count: no reset (the request's edge and the
  // settle's end load them before they are read; see the header)
  always_ff @(posedge ref_clk_i) begin
    unique case (rstate_q)
      RIdle: ;
      RSettle: begin
        win_q <= win_q + 1'b1;
        if (win_q == WinW'(SettleRefCycles - 1)) begin
          win_q <= '0;
          ev_q  <= '0;
        end
      end
      RCount: begin
        win_q <= win_q + 1'b1;
        if (osc_event) ev_q <= ev_q + 1'b1;
        if (win_end) cnt_hold_q <= ev_q + EvW'(osc_event);
      end
      default: ;
    endcase
    if (req_edge) begin
      win_q      <= '0;
      win_long_q <= long_q;
    end
    // the watch's window: back to back while watching, cleared while not
    if (!watching || wend) begin
      wwin_q <= '0;
      wev_q  <= '0;
    end else begin
      wwin_q <= wwin_q + 1'b1;
      wev_q  <= wcnt;
    end
    // the long window: the sum of WatchLongWindows short counts (its end is a short window's end),
    // formed in step 2 from the short count held in step 1
    if (!watching) wsub_q <= '0;
    else if (wend) wsub_q <= wsub_q + 1'b1;
    if (!watching) begin
      wldev_q <= '0;
    end else if (wgo_q) begin
      wldev_q <= wlgo_q ? '0 : wldev;
    end
    if (watching && wend) whold_q <= wcnt;
  end

  // the long count's deviation held for the word side: reset (0), since the acknowledge of every
  // short window copies it into WATCHL while it is written only at a long window's end, so that
  // WATCHL reads 0 from reset until the first long window (it read X after power-up, and the last
  // run's value after a reset, in the logic bench's case registers on the RTL of 806bed2)
  always_ff @(posedge ref_clk_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni)            wldev_hold_q <= '0;
    else if (wgo_q && wlgo_q)   wldev_hold_q <= wldev;
  end

  assign lol_o     = lol_q | ref_lost_q;
  assign lol_ref_o = lol_q;
endmodule

`default_nettype wire
