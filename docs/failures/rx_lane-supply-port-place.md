# rx_lane: the lane's supply port was cut off inside ngspice

- Seen: the first transistor lane run at tt (`benches/lane.py --dev --corner tt`, training
  deck) drew 20 uA from vdd, the bias source's alone; its operating point had the pads, the
  CTLE outputs and pbias at 0 V. The behavioural stand-ins had hidden it (their B-sources took
  the supply level from the parameter). `listing expand` showed `{vdd}` as a node name inside
  every block, e.g. `r.xlane.xterm.rct {vdd} xlane.xterm.cm`.
- Cause: ngspice 45 replaces a subcircuit port that is named like a global parameter (`vdd`)
  by that parameter's braces when the port stands past the 100th place. A two-port wrapper
  around rx_term showed it: 100 ports worked, 101 cut vdd off, 112 with vdd first worked, and a
  signal port past the 100th place still mapped right.
- Fix: `vdd vss` come first in rx_lane's port list (rx_lane is the top, not a leaf, so the
  blocks page's leaf port order does not bind it); the lane bench's instance follows, and
  `tests/test_lane_bench.py` pins the order.
- After: see the next lane run's operating point (the supply current of the CTLE alone is about
  2.6 mA at tt).
