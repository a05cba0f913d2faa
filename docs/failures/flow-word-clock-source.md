# flow: the word clock's generated clock and the clock-tree builder

- Seen: the stock OpenROAD flow on rx_logic (flow/, design runs build/flow of 2026-12-19) stopped
  in clock-tree synthesis with a segmentation fault (signal 11 in TritonCTS's set-up), three
  times over:
  1. with the generated clock word_clk on the output of the inverter that synthesis had put after
     deser_1to4's word-clock flop, when that flop had been merged with the counter's top bit;
  2. with the generated clock on the word-clock flop's own output QN (-invert), after the flop was
     made a flop of its own;
  3. the runs of the same step in a session of its own (build/flow_dbg) with one corner loaded
     passed, and with both corners crashed only after `repair_clock_inverters`, the stock step
     just before the tree.
- Cause: (1) synthesis merges registers with equal inputs, and the word-clock flop wclk_q had the
  same input as the counter's bit 1 (both cnt_d[1]): the clock tree's root then drove the
  counter's logic too, and CTS followed the clock into it. (2, 3) `repair_clock_inverters`
  clones each clock inverter next to its registers and removes the original: the pin that the
  generated clock names disappears, and the tree builder reads a freed pin. Without the
  generated clock (word_clk untimed) the same step passed.
- Fix: in the RTL, the word-clock flop toggles (wclk_d = wclk_q ^ cnt_q[0], the same waveform:
  high for cnt_q = 2, 3), so that no other register has its input, and a second flop of the
  same law drives the port word_clk. In the constraints, the generated clock goes on the output
  of the one gate after the flop (found once, on the synthesised netlist), as the sign-off
  command's tool notes ("closing") advise; flow/pre_cts.tcl (ORFS's PRE_CTS_TCL) marks that gate
  dont_touch so that the inverter repair leaves it in place.
- After: in a session of its own on the placed design, the tree builder found the word clock's
  net with 1083 sinks and built it (build/flow_dbg/N2d.log); the whole flow's figures are those
  of bench flow in the signoff run that the datasheet names.
