# The flow's CPU minutes above the aim of 45

**Seen.** Issue 12 asks the logic's flow to cost at most 45 CPU minutes (bench flow's
flow_cpu_min). Before it, the flow took about 90 CPU minutes, 67 of them in detailed routing
(design run build/flow of 2026-12-19).

**Attempts** (each a `signoff sim signoff/shortreach_pam4_rx.toml flow` run of 2026-12-20):
1. The settings of the stock asap7 designs: routability-driven placement off, no last-gasp
   repair, no GDS merge (flow/config.mk, flow/Makefile): 63.9 CPU minutes (build/dev/flow_1 in
   the flow's worktree, finished by hand after a Makefile target without a rule) and 58.6
   (build/dev/flow_3 there, 17.1 minutes wall on 8 threads): detailed routing 62 to 38 CPU
   minutes, part of the drop the load (the earlier run had a second flow beside it).
2. One site of cell padding and placement without its timing-driven mode (build/dev/flow_2
   there): 2009 violations after the router's first pass against 2268, the same 13.9 CPU minutes
   for that pass; stopped and reverted.
3. The smaller logic of issue 12 (resets only on state, control and output registers, the
   centring serialised; 7,825 generic cells against 9,549): 53.8 CPU minutes, detailed routing
   35.7 (build/dev/m_flow on the lead's tree at 02a1743), all six flow rows met.

**Cause.** The router's first two passes cost 12-14 CPU minutes each, mostly at the M1/M2 pins
of the cells; global routing shows no congestion (M2 26 %, M3 22 %), so layer adjustments are
unlikely to help. The remaining cost follows the number of cells and their pins.

**Open.** The aim stays unmet in `signoff/pending` (target-flow_cpu_min) with 53.8 CPU minutes;
the next lever is fewer cells (the register map's read multiplexer, 978 generic cells, and the
train_seq decide step still parallel over the four outer slicers).

**Clean-clone CI runs since** (recorded 2026-12-23; flow_cpu_min): 58.1 for f51576d; 43.3 for
7f370b3, on a machine faster a CPU second (bench rotator, unchanged, 426-453 CPU s there against
508-529 on the machine of the runs before); 57.6 for 2971c0b from 2026-12-22T02:15Z (the training
with boost and bias searches: 11,696 cells against 10,970; 43.7 CPU minutes in the design run
build/dev/i15tr_flow of 2026-12-22 in branch i15-train's worktree, 2 threads beside other work);
51.8 for 55e96db from 2026-12-22T13:40Z (clk_2g timed at 440 ps, 11,998 cells; a machine faster a
CPU second); 62.7 for 468c1cc from 2026-12-23T01:43Z (the link watch and the eye monitor: area
1944.1 um2 against 1541.7); 56.9 for b8e8322 from 2026-12-23T13:00Z. The aim stays unmet.
