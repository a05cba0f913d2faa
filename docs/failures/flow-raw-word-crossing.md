# flow: the raw word's crossing into word_clk timed on one clk_2g period

- Seen: in the stock OpenROAD flow on rx_logic (design run build/flow of 2026-12-19, before the
  multicycle constraints), hold repair after the clock tree inserted 845 buffers (+4.5 % area)
  and the worst setup slack then fell to -254.6 ps, at raw_q[2]/D (the word_clk register that
  takes deser_1to4's raw word).
- Cause: the generated word_clk's edges line up with clk_2g's at 0, so the timer checked the
  raw word (launched by clk_2g, caught by word_clk) for set-up within one clk_2g period (500 ps)
  and for hold against the clk_2g edge that raises word_clk, where word_clk arrives later by the
  word-clock flop and its tree. In the RTL, raw_o is loaded only when the counter goes 3 -> 0,
  two clk_2g periods before word_clk rises, and next two periods after: the buffers fixed a hold
  miss that does not exist and ate the set-up window.
- Fix: flow/constraint.sdc: set_multicycle_path -setup -start 2 and -hold -start 3 from clk_2g to
  word_clk (the only paths between the two clocks; the SDC's comment gives the reasoning), as
  clocks, because the flow clones registers. A single session on the placed design read the
  raw path's set-up window as 1000 ps and its hold window as 1000 ps (build/flow_dbg/m.tcl).
- After: hold repair inserted 210 buffers, and the whole flow ended with setup +55.6 ps and hold
  +27.1 ps (design run build/flow, figures in the datasheet's section The logic's flow).
