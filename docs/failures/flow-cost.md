# The flow's CPU minutes above the aim of 45

**Seen.** The aim is a flow of the logic that costs at most 45 CPU minutes (bench flow's
flow_cpu_min). Before the attempts below, the flow took about 90 CPU minutes, 67 of them in detailed routing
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
3. A smaller logic (resets only on state, control and output registers, the
   centring serialised; 7,825 generic cells against 9,549): 53.8 CPU minutes, detailed routing
   35.7 (build/dev/m_flow on a working tree at 02a1743), all six flow rows met.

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

## The flow's cost without easing a row (CI on two cores)

**Seen.** CI must fit 240 CPU minutes (120 minutes on 2 cores). The flow cost 56.9 CPU minutes
in the clean-clone CI run of b8e8322 (2026-12-23, 8 threads, the machine full), detailed routing
35.8 of them (3108 violations after its first iteration, 6.6 GB at its peak), and the flow's fault
ran the whole flow a second time (50.8 CPU minutes there).

**Attempts** (each in the flow's worktree on 2026-12-23, one thread inside one core of the
project's budget):
1. One thread (bench flow holds one core, NUM_CORES=1): the steps before detailed routing fell
   from 19.0 to 6.0 CPU minutes (global placement 168.8 and 374.9 CPU s to 6.5 and 41.4; global
   routing 407.0 to 144.0, with attempt 2): on 8 threads they spent their extra threads waiting. Detailed routing
   runs its threads in earnest and kept its cost (first iteration 11.8-12.3 CPU minutes against
   12.0). On two threads (design run build/dev/flow/route_n2, global and detailed routing of
   final_n1's clock-tree design again inside two cores): global routing 316 CPU s in 160 s against
   144 in 144, detailed routing 1898 CPU s in 973 s against 1922 in 1923; two cores held for the
   whole flow to save 16 of its 41 minutes, so one thread stays.
2. One site of padding in detailed placement (signoff sim run build/dev/flow/pad1_n1, stopped in
   detailed routing): the router's pin access, run before global and before detailed routing,
   fell from 223 and 221 CPU s (8 threads, CI) to 16 and 21; without the padding one thread was
   still in the first pin access after 180 CPU s (design run build/dev/flow/grt_adj, its first
   start, stopped). The first iteration left 2986 violations against 3108: no fewer to speak of,
   as in attempt 2 above. Kept for the pin access.
3. M2 and M3 kept freer in global routing (flow/fastroute.tcl: 0.5 and 0.4 of their capacity,
   M4-M7 the platform's 0.25): on the same placed design the first iteration left 2521 violations
   (design run build/dev/flow/grt_adj), the second 187 against 325, the third 87 against 157. The
   detailed router's CPU did not follow: 1922 CPU s in all against 2149, its first two iterations
   12.3 and 13.7 CPU minutes (12.0 and 12.5 in CI). Kept: fewer violations, no row worse.
4. The flow's fault aimed at bench flow_sta (Yosys and OpenSTA on the synthesised netlist at both
   library corners, flow/synth_report.tcl): 0.81-0.92 CPU minutes a run (signoff sim runs
   build/dev/flow/sta_1 to sta_3), -5 % read back with the patch (design run
   build/dev/flow/fault_sta2), in place of a second routed flow.

**After** (signoff sim run build/dev/flow/final_n1, 17:24Z-18:05Z, load 5-9 on the 8 cores):
flow_cpu_min 40.4 (56.9), route_cpu_min 32.0 (35.8), 40.6 minutes of wall time, 4.7 GB at the
peak (6.6); every flow row met: setup +53.8 ps (+48.1), hold +21.7 ps (+25.0), derate 5 %, 0
violations, clk_2g 0.44 ns and word_clk 1.76 ns; 15,009 cells, 1942.6 um2. CI's flow work falls
from 107.7 CPU minutes (the flow in the spec group, 56.9, and again for its fault, 50.8: the
clean-clone CI run of b8e8322) to about 42 (the flow once, bench flow_sta twice).

**Cause of what is left.** Detailed routing is 32 of the 40 CPU minutes, and its first two
iterations cost about 12-14 CPU minutes each whatever their violations (2521 or 3108 after the
first): the router's own work on the cells' M1/M2 pins and the rails, not congestion (global
routing shows none). A lower density (the note above, sign-off: CI past its 120 minutes) and cell
padding did not change it; fewer cells remain the lever.

**Met in CI.** flow_cpu_min 41.42 in the clean-clone CI run of 6c43717 (2026-12-23T22:44Z, SIGNOFF
PASS) and 39.59 in that of d50fc4a (2026-12-24T00:55Z, SIGNOFF PASS): the aim of 45 is met and its
row left `signoff/pending`.
