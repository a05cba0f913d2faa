# flow: the two-corner hold slack on the word's port is no path of a chip

- Seen: bench flow prints flow_two_corner_hold_slack_ns = -0.0078408 (the flow's own 6_finish
  report, both library corners in one session) beside the per-corner hold slacks that the rows
  judge, +23.73 ps at the fast corner and +53.49 ps at the slow one (signoff sim run
  build/dev/w_flow of 2026-12-23, the RTL with the link watch; -1.87 ps on word[3] in the
  clean-clone CI run of 093711e from 2026-12-22, -6.3 ps at 806bed2).
- The path (build/dev/w_flow/spec/flow/tt/flow/reports/asap7/rx_logic/base/6_finish.rpt, "finish
  report_checks -path_delay min"): u_decode.word_o[21] (word_clk) to the port word[21], captured
  by word_clk_port (the port's copy of the word clock, u_deser.wclk_port_o). Both clocks are
  generated from clk_2g and share its tree: clk_2g (in), clkbuf_0_clk_2g, clkbuf_4_1_0_clk_2g. In
  the two-corner session the launch takes the early (fast library) delays and the capture the late
  (slow library) ones: the shared buffers' output reads 44.44 ps on the launch side and 116.77 ps
  on the capture side (clkbuf_0_clk_2g 20.44 against 44.97 ps, its net 32.10 against 38.86 fF).
  Clock reconvergence pessimism removal takes that spread out of a path whose two ends share a
  clock (the bst_code[1] path just before it in the report: -209.07 ps of it), but not between two
  clocks: here it is 0.00.
- Why it is not the chip's: one die is at one corner, and the cells the two clock paths share have
  one delay at one time; with the shared segment's 72.33 ps of early/late spread removed the path
  holds by +64.5 ps, and each corner alone (corner_report.tcl, the rows' figures) times the same
  path with both ends in its own library: +23.73 ps (fast) and +53.49 ps (slow) are the worst hold
  paths there.
- Fix: none in the design; the row keeps reading the per-corner figures, and the two-corner figure
  stays printed for what it is (a mixed-corner bound).
- Since (recorded 2026-12-23): flow_two_corner_hold_slack_ns +0.0051 ns with the link watch and the
  eye monitor merged, in the clean-clone CI run of 468c1cc from 2026-12-23T01:43Z (-7.84 ps with the
  link watch alone, build/dev/w_flow above); the rows' per-corner hold slacks +25.0 ps (fast) and
  +54.8 ps (slow) there.
