# logic bench: the harness crashed on an RTL without the monitor's ports

- Seen: design run build/dev/eyem_old of 2026-12-23 (its second attempt; the first one crashed on
  the plant's import, since 806bed2's model has no model/loop.py, and took that commit's plant with
  the monitor's change applied instead): both cases crashed at the harness's first word with
  "tb_top contains no child object named mon_code", so no case reached a check.
- Cause: the scratch copy's tb_top left its mon_code wire unconnected (806bed2's rx_logic has no
  such port), and Icarus drops an undriven, unread wire, so cocotb finds no handle; the harness
  tested only for mon_batch (a reg, which stays).
- Fix: the harness plays the monitor only when tb_top has both mon_batch and mon_code
  (tb/bench.py, Harness.tb_monitor); else mon_din stays 0 and the monitor's registers are read as
  any other. A mon_code that is not resolvable (x or z) reads as no code.
- After: the third attempt ran both cases to their checks on 806bed2 (nothing flagged, every
  monitor register 0: eye_monitor-noise-rise-unseen).
